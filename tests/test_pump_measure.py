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
