"""Agreement of the model's 16-LSB move with a reference move"""
import sys

import pytest

from garvane import model, phase, rules
from model_blocks import ideal

RATIO = 28
T_VCO = 1 / (RATIO * rules.FREF)
RESIDUE = 120
START_ERROR_LSB = 20.0
WORD = 8
CYCLES = 2
# Bound of the agreement rows on excursion and settling time
AGREE_PCT = 20.0
# The records of a gain 30 % off part by several percent of the move
RMS_APART_PCT = 5.0


def progress(text):
    print(f"test_agreement: {text}", file=sys.stderr, flush=True)


def move(pump_scale):
    """Time, phase and move start of the model's 16-LSB move, locked from a start 20 LSB off."""
    loop = model.Loop(ideal(pump_scale=pump_scale), model.Setting(ratio=RATIO, band=6, icp=24))
    loop.preset_residue(RESIDUE)
    lead = RESIDUE + rules.R0 - START_ERROR_LSB
    loop.start(model.ring_voltage(loop.ring, RATIO * rules.FREF), lead / rules.LSB * T_VCO)
    loop.run(150, grid=True)
    record, start = model.move_record(loop, 20, WORD, CYCLES, 100)
    return record.time, record.phase, start


@pytest.fixture(scope="module")
def nominal():
    return move(1.0)


def compare(nominal, scale):
    agreed = phase.agreement(nominal, move(scale), WORD, CYCLES)
    progress(f"loop gain x{scale}: excursion {agreed.model_excursion_lsb:.2f} against {agreed.excursion_lsb:.2f} LSB "
             f"({agreed.excursion_diff_pct:.1f} %), settling {agreed.model_settling_ns:.1f} against "
             f"{agreed.settling_ns:.1f} ns ({agreed.settling_diff_pct:.1f} %), rms {agreed.rms_diff_pct:.2f} %")
    return agreed


def test_the_nominal_model_agrees_with_itself(nominal):
    agreed = compare(nominal, 1.0)
    assert agreed.excursion_diff_pct == pytest.approx(0.0, abs=1e-9)
    assert agreed.settling_diff_pct == pytest.approx(0.0, abs=1e-9)
    assert agreed.rms_diff_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale", [0.7, 1.4])
def test_a_loop_gain_off_by_its_scale_fails(nominal, scale):
    # Scale the pump, and with it the DAC, whose charge per LSB follows the pump current
    agreed = compare(nominal, scale)
    assert max(agreed.excursion_diff_pct, agreed.settling_diff_pct) > AGREE_PCT
    assert agreed.rms_diff_pct > RMS_APART_PCT
