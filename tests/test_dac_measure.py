"""Residue DAC bench measurement tests."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dac.py"
spec = importlib.util.spec_from_file_location("dac_bench", BENCH)
dac = importlib.util.module_from_spec(spec)
sys.modules["dac_bench"] = dac
spec.loader.exec_module(dac)

LSB = 0.1e-15


def report(name):
    print(f"test_dac_measure: {name}", file=sys.stderr)


def ideal_charges(scale=1.0, zero=0.0):
    codes = sorted({0, 127} | {1 << bit for bit in range(7)} | {carry - 1 for carry in dac.CARRIES})
    return {code: zero + scale * code * LSB for code in codes}


# Charge per interval

def test_window_charges_integrates_each_interval():
    report("charge per interval")
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time > 1e-9) & (time < 2e-9), 1e-6, 0.0)
    current += np.where((time > 5e-9) & (time < 6e-9), 2e-6, 0.0)
    charges = dac.window_charges(time, current, [0.0, 4e-9], 8e-9)
    assert charges == pytest.approx([1e-15, 2e-15], rel=2e-3)


def test_window_charges_splits_a_sample_at_the_bound():
    report("bound between samples")
    time = np.array([0.0, 1.0, 3.0, 4.0]) * 1e-9
    current = np.full(4, 1e-6)
    charges = dac.window_charges(time, current, [0.0, 2e-9], 4e-9)
    assert charges == pytest.approx([2e-15, 2e-15], rel=1e-12)


def test_window_charges_keeps_the_sign():
    report("sign of the charge")
    time = np.linspace(0, 2e-9, 201)
    charges = dac.window_charges(time, np.full(201, -3e-6), [0.0, 1e-9], 2e-9)
    assert charges == pytest.approx([-3e-15, -3e-15], rel=1e-9)


@pytest.mark.parametrize("time, current, starts, stop", [
    (np.array([0.0, 2e-9, 1e-9, 4e-9]), np.zeros(4), [0.0], 4e-9),
    (np.linspace(0, 4e-9, 5), np.array([0.0, np.nan, 0.0, 0.0, 0.0]), [0.0], 4e-9),
    (np.linspace(0, 4e-9, 5), np.zeros(4), [0.0], 4e-9),
    (np.linspace(0, 4e-9, 5), np.zeros(5), [0.0, 3e-9], 8e-9),
    (np.linspace(0, 4e-9, 5), np.zeros(5), [2e-9, 1e-9], 4e-9),
    (np.array([0.0]), np.array([0.0]), [0.0], 1e-9),
])
def test_window_charges_refuses_bad_input(time, current, starts, stop):
    report("bad waveform refused")
    with pytest.raises(ValueError):
        dac.window_charges(time, current, starts, stop)


# Linearity from the measured codes

def test_linearity_of_an_ideal_array():
    report("ideal array")
    figures = dac.linearity(ideal_charges(zero=0.3e-15), LSB)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_linearity_reports_a_gain_error():
    report("gain error of 10 percent")
    figures = dac.linearity(ideal_charges(scale=1.1), LSB)
    assert figures["gain_error_pct"] == pytest.approx(10.0, rel=1e-9)
    assert figures["lsb_charge"] == pytest.approx(1.1 * LSB, rel=1e-9)


def test_linearity_reports_a_low_gain():
    report("gain error of -50 percent")
    figures = dac.linearity(ideal_charges(scale=0.5), LSB)
    assert figures["gain_error_pct"] == pytest.approx(-50.0, rel=1e-9)


@pytest.mark.parametrize("errors, worst_dnl, worst_inl", [
    ({64: 0.5, 32: -0.3}, 0.5, 0.5),
    ({64: -0.3, 32: 0.5}, 0.5, 0.5),
    ({64: 0.2, 63: -0.4}, 0.6, 0.4),
    ({64: -0.4, 63: 0.2}, 0.6, 0.4),
])
def test_linearity_picks_the_worst_in_either_order(errors, worst_dnl, worst_inl):
    report("worst DNL and INL")
    charges = ideal_charges()
    for code, error in errors.items():
        charges[code] += error * LSB
    figures = dac.linearity(charges, LSB)
    assert figures["dnl_max_lsb"] == pytest.approx(worst_dnl, rel=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(worst_inl, rel=1e-9)


def test_linearity_refuses_a_missing_code():
    report("missing code refused")
    charges = ideal_charges()
    del charges[63]
    with pytest.raises(ValueError):
        dac.linearity(charges, LSB)


def test_linearity_refuses_a_garbled_charge():
    report("garbled charge refused")
    charges = ideal_charges()
    charges[16] = float("nan")
    with pytest.raises(ValueError):
        dac.linearity(charges, LSB)


def test_linearity_refuses_a_dead_array():
    report("dead array refused")
    with pytest.raises(ValueError):
        dac.linearity(ideal_charges(scale=0.0), LSB)


# Stimulus and reference helpers

def test_bits_are_lsb_first_in_twos_complement():
    report("two's complement bits")
    assert dac.bits(-16, 6) == [0, 0, 0, 0, 1, 1]
    assert dac.bits(16, 6) == [0, 0, 0, 0, 1, 0]
    assert dac.bits(100, 7) == [0, 0, 1, 0, 0, 1, 1]
    with pytest.raises(ValueError):
        dac.bits(-33, 6)
    with pytest.raises(ValueError):
        dac.bits(128, 7)


def test_ideal_lsb_follows_vdd_over_r():
    report("ideal LSB charge")
    nominal = dac.ideal_lsb_charge(7, 0.7, 1.0)
    assert nominal == pytest.approx(100e-6 / 128 / 7.0e9, rel=1e-12)
    assert dac.ideal_lsb_charge(15, 0.7, 1.0) == pytest.approx(2 * nominal, rel=1e-12)
    assert dac.ideal_lsb_charge(7, 0.665, 1.2) == pytest.approx(nominal * 0.95 / 1.2, rel=1e-12)


def test_pulse_width_at_half_swing():
    report("window width")
    time = np.linspace(0, 1e-9, 10001)
    wave = np.interp(time, [0, 200e-12, 215e-12, 350e-12, 365e-12, 1e-9], [0, 0, 0.7, 0.7, 0, 0])
    assert dac.pulse_width(time, wave, 100e-12) == pytest.approx(150e-12, abs=0.05e-12)


def test_pulse_width_refuses_a_pulse_that_never_ends():
    report("open pulse refused")
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where(time > 300e-12, 0.7, 0.0)
    with pytest.raises(ValueError):
        dac.pulse_width(time, wave, 100e-12)


def test_cost_reads_rusage():
    report("milliseconds per step")
    text = "Transient analysis time = 12.5\nTransient timepoints = 5000\n"
    assert dac.cost(text) == pytest.approx(2.5)
    assert np.isnan(dac.cost("Transient analysis time = 12.5\n"))


# Seeded mismatch

CELLS = """.subckt bias vdd vss en vbn vmid vlow
Nb vbn vbn vss vss nmos_lvt nfin=2 l=21n
.ends bias
.subckt residue_dac vdd vss out
Ncell6_a out vdd vdd vdd pmos_rvt nfin=896 l=21n
Ncell0_a out vdd vdd vdd pmos_rvt nfin=14 l=21n
Cw1 out vss {cwire*cscale}
.ends
"""


def test_seeded_copy_renames_and_offsets_every_finfet():
    report("seeded copy")
    copy = dac.seeded_copy(CELLS, "residue_dac", 5)
    assert copy.splitlines()[0].startswith(".subckt residue_dac_seed5 ")
    assert copy == dac.seeded_copy(CELLS, "residue_dac", 5)
    assert copy != dac.seeded_copy(CELLS, "residue_dac", 6)
    assert "Nb " not in copy
    devices = [line for line in copy.splitlines() if line.startswith("N")]
    assert len(devices) == 2 and all("delvtrand=" in line for line in devices)
    assert "delvtrand" not in [line for line in copy.splitlines() if line.startswith("Cw1")][0]


def test_seeded_copy_refuses_a_missing_cell_or_fin_count():
    report("missing cell refused")
    with pytest.raises(ValueError):
        dac.seeded_copy(CELLS, "pfd", 1)
    with pytest.raises(ValueError):
        dac.seeded_copy(CELLS.replace("nfin=14 ", ""), "residue_dac", 1)


def test_step_linearity_of_binary_weights():
    report("binary weights")
    inl, dnl = dac.step_linearity([1, 2, 4, 8, 16, 32, 64])
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("msb, step", [(64.5, 1.5 * 127 / 127.5 - 1), (63.5, 0.5 * 127 / 126.5 - 1)])
def test_step_linearity_finds_the_major_carry_of_either_sign(msb, step):
    report("major carry")
    inl, dnl = dac.step_linearity([1, 2, 4, 8, 16, 32, msb])
    assert dnl[63] == pytest.approx(step, rel=1e-9)
    assert np.argmax(np.abs(dnl)) == 63
    assert inl[0] == pytest.approx(0.0, abs=1e-12) and inl[127] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("weights", [[1, 2, 4, 8, 16, 32], [1, 2, 4, np.nan, 16, 32, 64], [0] * 7])
def test_step_linearity_refuses_bad_weights(weights):
    report("bad weights refused")
    with pytest.raises(ValueError):
        dac.step_linearity(weights)
