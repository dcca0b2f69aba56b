"""Residue DAC bench measurement tests."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from garvane import ngspice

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


def test_bits_of_the_offset_word():
    report("offset word bits")
    assert dac.bits(-128, 8) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert dac.bits(-1, 8) == [1] * 8
    assert dac.bits(127, 8) == [1] * 7 + [0]
    with pytest.raises(ValueError):
        dac.bits(-129, 8)


def test_pump_lsb_is_icp_over_128_of_a_vco_cycle():
    report("LSB charge from the pump current")
    assert dac.pump_lsb_charge(100e-6) == pytest.approx(100e-6 / 128 / 7.0e9, rel=1e-12)
    assert dac.pump_lsb_charge(50e-6) == pytest.approx(dac.pump_lsb_charge(100e-6) / 2, rel=1e-12)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError):
            dac.pump_lsb_charge(bad)


# Offset leg reach and DAC-to-pump spread

@pytest.mark.parametrize("zero, pump, low, high, share", [
    (20.0, 4.0, -64.0, 63.5, 24 / 64),
    (-20.0, -4.0, -64.0, 63.5, 24 / 63.5),
    (20.0, -30.0, -32.0, 40.0, 10 / 40),
    (-10.0, 30.0, -50.0, 63.5, 20 / 50),
])
def test_offset_headroom_uses_the_side_that_nulls(zero, pump, low, high, share):
    report("offset leg share")
    assert dac.offset_headroom(zero, pump, low, high) == pytest.approx(share, rel=1e-12)


@pytest.mark.parametrize("values", [(1.0, 0.0, 10.0, 64.0), (1.0, 0.0, -64.0, -1.0), (float("nan"), 0.0, -64.0, 64.0)])
def test_offset_headroom_refuses_a_leg_without_both_signs(values):
    report("one-sided leg refused")
    with pytest.raises(ValueError):
        dac.offset_headroom(*values)


def test_ratio_spread_of_known_seeds():
    report("full scale against pump")
    pump = np.array([50e-6, 52e-6, 48e-6, 50e-6])
    ratio = np.array([0.9, 1.1, 1.0, 1.0])
    mean, spread = dac.ratio_spread(ratio * pump, pump)
    assert mean == pytest.approx(1.0, rel=1e-12)
    assert spread == pytest.approx(3 * np.std(ratio, ddof=1), rel=1e-12)
    swapped_mean, swapped_spread = dac.ratio_spread(pump, ratio * pump)
    assert swapped_mean > 1.0 and swapped_spread > spread


@pytest.mark.parametrize("dac_currents, pump_currents", [
    ([1e-6, 2e-6], [1e-6]),
    ([1e-6], [1e-6]),
    ([1e-6, float("nan")], [1e-6, 1e-6]),
    ([1e-6, 1e-6], [1e-6, 0.0]),
])
def test_ratio_spread_refuses_bad_seeds(dac_currents, pump_currents):
    report("bad seeds refused")
    with pytest.raises(ValueError):
        dac.ratio_spread(dac_currents, pump_currents)


def test_sequence_marks_every_code_once():
    report("period plan")
    periods, marks = dac.sequence(24)
    assert all(period["icp"] == 24 for period in periods)
    for code in dac.CODES:
        assert periods[marks[f"code{code}"]]["code"] == code
    assert periods[marks["offset_low"]]["offset"] == -128
    assert periods[marks["trim255_full"]] == {"icp": 24, "trim": 255, "code": 127}
    assert periods[marks["trim255_full"] - 1]["trim"] == 255
    assert "vlow_zero" in marks and "vlow_zero" not in dac.sequence(16)[1]


def test_sequence_reads_the_gain_at_a_lock_point_when_asked():
    report("lock point")
    periods, marks = dac.sequence(18, 0.49)
    assert periods[marks["lock_full"]] == {"icp": 18, "hold": 0.49, "code": 127}
    assert periods[marks["lock_zero"]] == {"icp": 18, "hold": 0.49}
    assert "lock_zero" not in dac.sequence(18)[1]


@pytest.mark.parametrize("icp, lock_hold", [(18, 0.49), (24, 0.5), (24, None)])
def test_sequence_settles_every_pair_alike_after_one_at_vdd_half(icp, lock_hold):
    report("pairs against vdd/2")
    periods, marks = dac.sequence(icp, lock_hold)
    pairs = [name[:-5] for name in marks if name.endswith("_zero") and name != "zero_again" and name != "code0"]
    assert pairs[0] == "mid" and periods[marks["mid_zero"]]["hold"] == 0.5
    for name in pairs:
        zero = marks[f"{name}_zero"]
        assert marks[f"{name}_full"] == zero + 1 and periods[zero + 1]["code"] == 127
        assert all(periods[index] == periods[zero] for index in range(zero - dac.HOLD_SETTLE, zero + 1))
        assert periods[zero - dac.HOLD_SETTLE - 1] != periods[zero]


def _pairs_result(icp, lock_hold, full, zero=0.2e-15, mid_full=None, lock_full=None, devices=0.0):
    # Windows of an ideal DAC whose pairs read their own full scale
    periods, marks = dac.sequence(icp, lock_hold)
    steps = [period.get("code", 0) + 0.5 * period.get("offset", 0) + 8 * period.get("r0en", 0) for period in periods]
    charges = np.array([zero + step * full / 127 for step in steps])
    if mid_full is not None:
        charges[marks["mid_full"]] = zero + mid_full
    if lock_full is not None:
        charges[marks["lock_full"]] = zero + lock_full
    return {"charges": charges, "devices": charges - devices, "supply": charges}, marks


@pytest.mark.parametrize("lock_scale, gain", [(1.02, 2.0), (0.97, -3.0), (1.0, 0.0)])
def test_lock_gain_is_read_against_the_pair_at_vdd_half(lock_scale, gain):
    report("lock gain against vdd/2")
    full = 127 * 79e-6 / 128 / 7e9
    result, marks = _pairs_result(18, 0.49, full, mid_full=1.004 * full, lock_full=1.004 * lock_scale * full)
    found = dac.figures_at(18, result, marks, 79e-6, 0.7)
    assert found["icp18_gain_mid_pct"] == pytest.approx(0.4, abs=1e-9)
    assert found["icp18_gain_lock_pct"] == pytest.approx(gain, abs=1e-9)


def test_window_gains_are_read_against_the_pair_at_vdd_half():
    report("window ends against vdd/2")
    full = 127 * 79e-6 / 128 / 7e9
    result, marks = _pairs_result(24, None, full, mid_full=0.99 * full)
    result["charges"][marks["vlow_full"]] = 0.2e-15 + 0.99 * 1.03 * full
    result["charges"][marks["vhigh_full"]] = 0.2e-15 + 0.99 * 0.95 * full
    found = dac.figures_at(24, result, marks, 79e-6, 0.7)
    assert found["icp24_gain_vlow_pct"] == pytest.approx(3.0, abs=1e-9)
    assert found["icp24_gain_vhigh_pct"] == pytest.approx(-5.0, abs=1e-9)
    assert "icp24_gain_lock_pct" not in found


@pytest.mark.parametrize("extra", [0.37e-15, -0.1e-15])
def test_feedthrough_is_the_node_charge_less_the_devices(extra):
    report("edge feedthrough")
    full = 127 * 79e-6 / 128 / 7e9
    result, marks = _pairs_result(24, None, full, devices=extra)
    found = dac.figures_at(24, result, marks, 79e-6, 0.7)
    for code in dac.CODES:
        assert found[f"icp24_feedthrough_code{code}_fc"] == pytest.approx(1e15 * extra, abs=1e-9)


DAC_OUT = """.subckt residue_dac vdd vss vbn dwin
+ out
Nsign_out out window sign_middle vss nmos_slvt nfin=8 l=21n
Nclamp node clamp_gate
+ out vss nmos_lvt nfin=2 l=21n
Ndump_in_b dump_error out dump_tail vss nmos_slvt nfin=16 l=21n
.ends
"""


def test_deck_writes_the_output_devices_beside_the_held_node(tmp_path):
    report("devices on the output")
    cells = tmp_path / "cells.spice"
    cells.write_text(DAC_OUT)
    text, _ = dac.deck("header.spice", cells, "kit.spice", [{}, {"code": 1}], "run.dat")
    assert "let idevices = -@n.xdac.nsign_out[ids] + @n.xdac.nclamp[ids]" in text.splitlines()
    assert "save vhold#branch vdac#branch dwin @n.xdac.nsign_out[ids] @n.xdac.nclamp[ids]" in text.splitlines()
    assert "wrdata run.dat iout idac v(dwin) idevices" in text.splitlines()


def test_deck_refuses_a_dac_without_devices_on_its_output(tmp_path):
    report("no devices on the output")
    cells = tmp_path / "cells.spice"
    cells.write_text(DAC_OUT.replace("Nsign_out out", "Nsign_out node1").replace("+ out vss", "+ node3 vss"))
    with pytest.raises(ngspice.SimulationError):
        dac.deck("header.spice", cells, "kit.spice", [{}], "run.dat")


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


def seed_set(msb_errors, pump=50e-6, lsb=0.4e-6):
    """Seeds whose bit currents are binary except for a known MSB error, with the pump at pump."""
    seeds = []
    for error in msb_errors:
        weights = [lsb * (1 << bit) for bit in range(7)]
        weights[6] += error * lsb
        seeds.append({code: (weights, pump) for code in dac.PUMP_CODES})
    return seeds


def test_spread_of_matched_seeds_is_zero():
    report("matched seeds")
    figures = dac.spread(seed_set([0.0, 0.0, 0.0]))
    code = dac.PUMP_CODES[0]
    assert figures[f"icp{code}_inl_3sigma_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert figures[f"icp{code}_fullscale_to_pump_3sigma_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures[f"icp{code}_fullscale_to_pump_mean"] == pytest.approx(127 * 0.4e-6 / 50e-6, rel=1e-12)


def test_spread_grows_with_the_msb_error():
    report("MSB spread")
    small = dac.spread(seed_set([0.5, -0.5, 0.0]))
    large = dac.spread(seed_set([2.0, -2.0, 0.0]))
    code = dac.PUMP_CODES[-1]
    assert large[f"icp{code}_dnl_3sigma_lsb"] > 3.5 * small[f"icp{code}_dnl_3sigma_lsb"] > 0
    assert large[f"icp{code}_inl_worst_seed_lsb"] == pytest.approx(2.0 * 63 / 125, rel=1e-9)
