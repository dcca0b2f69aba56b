"""Charge pump bench measurement tests."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "pump.py"
spec = importlib.util.spec_from_file_location("pump_bench", BENCH)
pump = importlib.util.module_from_spec(spec)
sys.modules["pump_bench"] = pump
spec.loader.exec_module(pump)


def report(name):
    print(f"test_pump_measure: {name}", file=sys.stderr)


# Currents on the window grid

def test_on_grid_interpolates_a_linear_sweep():
    report("grid interpolation")
    vout = np.linspace(0.1, 0.6, 11)
    current = 100e-6 + 20e-6 * (vout - 0.35)
    values = pump.on_grid(vout, current, [0.21, 0.35, 0.49])
    assert values == pytest.approx([97.2e-6, 100e-6, 102.8e-6], rel=1e-9, abs=0)


def test_on_grid_refuses_a_sweep_short_of_the_grid():
    report("grid outside the sweep")
    vout = np.linspace(0.25, 0.6, 8)
    with pytest.raises(ValueError):
        pump.on_grid(vout, np.ones(8), [0.21, 0.35])


@pytest.mark.parametrize("vout, current", [
    (np.array([0.1, 0.3, 0.2, 0.6]), np.ones(4)),
    (np.linspace(0.1, 0.6, 4), np.array([1.0, np.nan, 1.0, 1.0])),
    (np.linspace(0.1, 0.6, 4), np.ones(3)),
    (np.array([0.1]), np.array([1.0])),
])
def test_on_grid_refuses_garbled_sweeps(vout, current):
    report("garbled sweep")
    with pytest.raises(ValueError):
        pump.on_grid(vout, current, [0.35])


# UP against DN

def test_mismatch_sign_and_size():
    report("mismatch sign and size")
    up = np.array([110e-6, 100e-6, 90e-6])
    down = np.array([90e-6, 100e-6, 110e-6])
    assert pump.mismatch_pct(up, down) == pytest.approx([20.0, 0.0, -20.0])


def test_mismatch_refuses_signed_or_unequal_currents():
    report("mismatch input checks")
    with pytest.raises(ValueError):
        pump.mismatch_pct([100e-6, 100e-6], [-100e-6, -100e-6])
    with pytest.raises(ValueError):
        pump.mismatch_pct([100e-6], [100e-6, 90e-6])


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    report("worst of unequal values")
    assert pump.worst(values) == expected
    assert pump.worst(values[::-1]) == expected


def test_worst_refuses_nothing_to_judge():
    report("worst of nothing")
    with pytest.raises(ValueError):
        pump.worst([])
    with pytest.raises(ValueError):
        pump.worst([1.0, np.nan])


# Net charge per cycle

def pulse_train(charge, period=4e-9, cycles=10, width=40e-12, step=1e-12):
    # One rectangular current pulse a cycle, carrying the given charge
    time = np.arange(0, cycles * period + step / 2, step)
    phase = np.mod(time, period)
    current = np.where((phase >= period / 2) & (phase < period / 2 + width), charge / width, 0.0)
    return time, current


@pytest.mark.parametrize("charge", [0.5e-15, -0.25e-15])
def test_charge_per_cycle_known_pulses(charge):
    report(f"charge per cycle of {charge * 1e15:+.2f} fC pulses")
    time, current = pulse_train(charge)
    assert pump.charge_per_cycle(time, current, 8e-9, 6, 4e-9) == pytest.approx(charge, rel=0.03, abs=0)


def test_charge_per_cycle_refuses_cycles_past_the_end():
    report("charge cycles past the waveform")
    time, current = pulse_train(1e-15)
    with pytest.raises(ValueError):
        pump.charge_per_cycle(time, current, 8e-9, 9, 4e-9)


def test_charge_per_cycle_refuses_garbled_waveforms():
    report("garbled charge waveform")
    time, current = pulse_train(1e-15)
    with pytest.raises(ValueError):
        pump.charge_per_cycle(time[::-1], current, 8e-9, 2, 4e-9)
    with pytest.raises(ValueError):
        pump.charge_per_cycle(time, current[:-1], 8e-9, 2, 4e-9)
    bad = current.copy()
    bad[100] = np.inf
    with pytest.raises(ValueError):
        pump.charge_per_cycle(time, bad, 8e-9, 2, 4e-9)


# Settling

def test_settle_time_of_an_exponential():
    report("settling of an exponential")
    time = np.linspace(0, 1e-6, 20001)
    start = 100e-9
    value = np.where(time < start, 0.0, 0.14 * np.exp(-(time - start) / 50e-9))
    expected = 50e-9 * np.log(0.14 / 2e-3)
    assert pump.settle_time(time, value, 0.0, 2e-3, start) == pytest.approx(expected, rel=0.01, abs=0)
    assert pump.settle_time(time, -value, 0.0, 2e-3, start) == pytest.approx(expected, rel=0.01, abs=0)


def test_settle_time_refuses_a_value_that_never_settles():
    report("settling that never ends")
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        pump.settle_time(time, np.sin(time * 1e8), 0.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        pump.settle_time(time, np.zeros(1000), 0.0, 1e-3, 0.0)


# Overlap of UP and DN

def test_pulse_overlap_of_offset_pulses():
    report("overlap of two offset pulses")
    time = np.arange(0, 8e-9, 0.5e-12)
    phase = np.mod(time, 4e-9)
    up = np.where((phase >= 2e-9) & (phase < 2.06e-9), 0.7, 0.0)
    down = np.where((phase >= 2.02e-9) & (phase < 2.1e-9), 0.7, 0.0)
    assert pump.pulse_overlap(time, up, down, 0.35) == pytest.approx(40e-12, rel=0.03, abs=0)


def test_pulse_overlap_refuses_signals_that_never_meet():
    report("overlap that never happens")
    time = np.arange(0, 4e-9, 1e-12)
    up = np.where(time < 1e-9, 0.7, 0.0)
    with pytest.raises(ValueError):
        pump.pulse_overlap(time, up, 0.7 - up, 0.35)


# Simulator cost

def test_cost_reads_rusage_lines():
    report("cost from the log")
    text = "Transient analysis time = 12.5\nTransient timepoints = 2500\n"
    assert pump.cost_ms(text) == pytest.approx(5.0)


def test_cost_refuses_a_log_without_figures():
    report("cost from an empty log")
    with pytest.raises(ValueError):
        pump.cost_ms("run simulation(s) aborted\n")


# Charge with the bias off

def write_off_data(path, charge, vbn):
    # wrdata layout: time and value for the held current, then for vbn
    time, current = pulse_train(charge)
    columns = [time, current, time, np.full_like(time, vbn)]
    np.savetxt(path / "off.dat", np.column_stack(columns))


def test_off_charge_of_known_pulses(tmp_path):
    report("charge per cycle with the bias off")
    write_off_data(tmp_path, -0.2e-15, 0.0)
    figures = pump.off_figures(tmp_path)
    assert figures["off_charge_fc"] == pytest.approx(-0.2, rel=0.03, abs=0)


def test_off_charge_refuses_a_bias_that_came_on(tmp_path):
    report("bias on in the bias-off run")
    write_off_data(tmp_path, -0.2e-15, 0.3)
    with pytest.raises(ValueError):
        pump.off_figures(tmp_path)


# Steps between pump codes

def test_steps_of_the_unit_mapping():
    report("steps of (1 + icp) units")
    codes = np.arange(16, 32)
    steps = pump.steps_pct(3.125e-6 * (codes + 1))
    assert steps == pytest.approx(100 / (codes[:-1] + 1), rel=1e-9)
    assert steps.max() == pytest.approx(100 / 17, rel=1e-9)


def test_steps_show_a_missing_unit():
    report("step across a short leg")
    currents = 3.125e-6 * (np.arange(22, 27) + 1)
    currents[2:] -= 1e-6
    steps = pump.steps_pct(currents)
    assert steps[1] == pytest.approx(100 * (currents[2] / currents[1] - 1))
    assert steps[1] < steps[0] < steps[2] + 1


def test_steps_refuse_nothing_to_compare():
    report("steps of garbled currents")
    with pytest.raises(ValueError):
        pump.steps_pct([50e-6])
    with pytest.raises(ValueError):
        pump.steps_pct([50e-6, np.nan])
    with pytest.raises(ValueError):
        pump.steps_pct([50e-6, -53e-6])


# Bound on the bias-off charge

@pytest.mark.parametrize("charge", [0.0, -0.99e-15, 0.99e-15])
def test_off_charge_within_the_bound_passes(charge):
    report(f"bias-off charge of {charge * 1e15:+.2f} fC")
    pump.check_off_charge(charge)


@pytest.mark.parametrize("charge", [-1.01e-15, 1.5e-15, np.nan])
def test_off_charge_beyond_the_bound_fails(charge):
    report(f"bias-off charge of {charge * 1e15:+.2f} fC fails")
    with pytest.raises(ValueError):
        pump.check_off_charge(charge)


def test_off_charge_failure_is_named():
    report("bias-off failure names its figure")
    with pytest.raises(pump.LimitError, match="off_charge_fc"):
        pump.check_off_charge(-2e-15)


# Mean level of a ringing reference

def test_mean_over_removes_step_to_step_ringing():
    report("mean of a node ringing from step to step")
    time = np.arange(0, 200e-9, 200e-12)
    value = 0.3666 + 1.6e-3 * np.where(np.arange(time.size) % 2, -1.0, 1.0)
    assert pump.mean_over(time, value, 99e-9, 199e-9) == pytest.approx(0.3666, abs=2e-5)


def test_mean_over_of_a_ramp():
    report("mean of a ramp")
    time = np.linspace(0, 1e-6, 1001)
    assert pump.mean_over(time, 2 * time / 1e-6, 0.2e-6, 0.6e-6) == pytest.approx(0.8, rel=1e-9)


def test_mean_over_refuses_a_span_outside_the_waveform():
    report("mean past the waveform")
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        pump.mean_over(time, np.ones(101), 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError):
        pump.mean_over(time, np.ones(101), 0.6e-6, 0.5e-6)


# Bound on the steps between codes

def test_steps_under_the_bound_pass():
    report("steps of the unit mapping pass")
    pump.check_steps(pump.steps_pct(3.125e-6 * (np.arange(16, 32) + 1)))


def test_a_step_at_the_bound_fails():
    report("a 6.5 % step fails")
    with pytest.raises(pump.LimitError, match="step_max_pct"):
        pump.check_steps([5.9, 6.5, 3.2])
    with pytest.raises(ValueError):
        pump.check_steps([5.9, np.nan])


# Sweep from mid-window to the bottom and up to the top

def test_rising_part_runs_from_the_bottom_up():
    report("rising part of a turned sweep")
    sweep = np.linspace(0, 1, 49)
    vout = 0.35 - 0.168 * np.where(sweep < 1 / 3, 3 * sweep, 2 - 3 * sweep)
    current = 50e-6 + 1e-6 * (vout - 0.35)
    rising, values = pump.rising_part(sweep, vout, current)
    assert np.all(np.diff(rising) > 0)
    assert rising[0] == pytest.approx(0.182) and rising[-1] == pytest.approx(0.518)
    assert pump.on_grid(rising, values, [0.21, 0.35, 0.49]) == pytest.approx(50e-6 + 1e-6 * np.array([-0.14, 0, 0.14]))


def test_rising_part_refuses_a_sweep_that_never_turns():
    report("sweep that never turns up")
    sweep = np.linspace(0, 0.3, 10)
    with pytest.raises(ValueError):
        pump.rising_part(sweep, sweep, sweep)
    with pytest.raises(ValueError):
        pump.rising_part(np.linspace(0, 1, 10), np.ones(9), np.ones(10))


# Sweeps that stop short are found and retried

def write_sweep(path, stop, points=49):
    # ngspice's last point falls a little short of 1 with a rounded step
    sweep = np.linspace(0, stop, points) * (1 - 1.6e-5)
    np.savetxt(path, np.column_stack([sweep, 0.35 + 0 * sweep, sweep, 5e-5 + 0 * sweep]))


def test_sweep_complete_accepts_a_whole_sweep(tmp_path):
    report("whole sweep")
    write_sweep(tmp_path / "dc_16_up.dat", 1.0)
    assert pump.sweep_complete(tmp_path / "dc_16_up.dat", 48)


def test_sweep_complete_finds_a_short_or_missing_sweep(tmp_path):
    report("sweep stopped short or missing")
    write_sweep(tmp_path / "dc_16_up.dat", 0.708, points=35)
    assert not pump.sweep_complete(tmp_path / "dc_16_up.dat", 48)
    assert not pump.sweep_complete(tmp_path / "dc_17_up.dat", 48)
    (tmp_path / "dc_18_up.dat").write_text("")
    assert not pump.sweep_complete(tmp_path / "dc_18_up.dat", 48)


def test_retry_deck_holds_only_the_states_asked_for():
    report("retry deck states")
    deck = pump.dc_deck("header.spice", "cells.spice", "kit.spice", 0.7, [(21, "up")], 96, 1e12, "dc_retry")
    assert deck.count("dc vsweep") == 1 and "wrdata dc_21_up.dat" in deck
    assert "rshunt=1e+12" in deck and "dc_retry_done" in deck
