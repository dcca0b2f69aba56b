"""Phase detector and sampler bench measurement tests."""
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "pfd.py"
spec = importlib.util.spec_from_file_location("pfd_bench", BENCH)
pfd = importlib.util.module_from_spec(spec)
sys.modules["pfd_bench"] = pfd
spec.loader.exec_module(pfd)


def report(name):
    print(f"test_pfd_measure: {name}", file=sys.stderr)


def pulse(time, rise, fall, edge=10e-12, high=0.7):
    return np.interp(time, [0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, time[-1]],
                     [0, 0, high, high, 0, 0])


# Edge times

def test_crossings_find_each_direction():
    report("rising and falling crossings")
    time = np.linspace(0, 1e-9, 2001)
    wave = pulse(time, 200e-12, 530e-12)
    assert pfd.crossings(time, wave, 0.35, True) == pytest.approx([200e-12], abs=1e-15)
    assert pfd.crossings(time, wave, 0.35, False) == pytest.approx([530e-12], abs=1e-15)


def test_crossings_interpolate_between_samples():
    report("interpolated crossing")
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-12
    wave = np.array([0.0, 0.2, 0.6, 0.7])
    assert pfd.crossings(time, wave, 0.35, True) == pytest.approx([1.375e-12], rel=1e-12)
    assert pfd.crossings(time, wave, 0.35, False).size == 0


@pytest.mark.parametrize("time, wave", [
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 0.7, 0.7, 0.0])),
    (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, np.inf, 0.7, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.7])),
])
def test_crossings_refuse_bad_input(time, wave):
    report("bad waveform refused")
    with pytest.raises(ValueError):
        pfd.crossings(time, wave, 0.35, True)


def test_first_after_picks_the_first_in_the_window():
    report("first edge in a window")
    times = np.array([1.0, 2.0, 3.0])
    assert pfd.first_after(times, 1.5, 3.5) == 2.0
    with pytest.raises(ValueError):
        pfd.first_after(times, 3.5, 4.0)


# Detector linearity

def test_linearity_of_a_unity_detector_with_offset():
    report("unity gain and offset")
    errors = np.linspace(-5, 5, 11)
    fit = pfd.linearity(errors, errors + 0.3)
    assert fit["slope"] == pytest.approx(1.0, rel=1e-9)
    assert fit["offset"] == pytest.approx(0.3, abs=1e-9)
    assert fit["nonlinearity"] == pytest.approx(0.0, abs=1e-9)


def test_linearity_sees_a_gain_of_two_and_a_sign():
    report("gain of two and inverted sign")
    errors = np.linspace(-5, 5, 11)
    assert pfd.linearity(errors, 2 * errors)["slope"] == pytest.approx(2.0, rel=1e-9)
    assert pfd.linearity(errors, -errors)["slope"] == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("bumps, worst", [((0.2, -0.5), 0.5), ((-0.5, 0.2), 0.5), ((0.5, -0.2), 0.5)])
def test_linearity_picks_the_worst_residual_in_either_order(bumps, worst):
    report("worst residual")
    errors = np.linspace(-5, 5, 21)
    nets = errors.copy()
    nets[5] += bumps[0]
    nets[15] += bumps[1]
    fit = pfd.linearity(errors, nets)
    residual = nets - (fit["slope"] * errors + fit["offset"])
    assert fit["nonlinearity"] == pytest.approx(np.max(np.abs(residual)), rel=1e-12)
    assert fit["nonlinearity"] == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize("errors, nets", [
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_linearity_refuses_bad_input(errors, nets):
    report("bad sweep refused")
    with pytest.raises(ValueError):
        pfd.linearity(errors, nets)


def test_detector_deck_runs_the_model_phases():
    report("detector deck phases against the model's width table")
    from garvane import blocks
    assert pfd.ERRORS_PS == blocks.pfd_errors()
    steps = pfd.ERRORS_PS[pfd.WARMUP:]
    assert min(steps) == -150 and max(steps) == 150
    assert {-10, -5, 0, 5, 10} <= set(steps)


def test_detector_deck_holds_the_flops_at_rest():
    report("detector deck starts with both flops at rest")
    text, rises = pfd.pfd_deck("header.spice", "cells.spice", "kit.spice", "pfd.dat", (0, 0, 3))
    assert len(rises) == 3
    assert re.search(r"^\.ic .*v\(xpfd\.up_state\)=\{vdd\}.*v\(xpfd\.dn_state\)=\{vdd\}", text, re.M)
    assert f" 0 {pfd.DETECTOR_STEP:.6e}" in text


# Sampler flip point

def test_flip_point_of_a_clean_step():
    report("clean step")
    leads = np.arange(-2.0, 2.01, 0.5)
    decisions = (leads > 0.3).astype(int)
    assert pfd.flip_point(leads, decisions) == pytest.approx(0.25, abs=1e-12)


def test_flip_point_does_not_depend_on_sweep_order():
    report("sweep order")
    leads = np.arange(-2.0, 2.01, 0.5)
    decisions = (leads > -0.7).astype(int)
    order = np.array([3, 0, 8, 5, 1, 7, 2, 6, 4])
    assert pfd.flip_point(leads[order], decisions[order]) == pytest.approx(-0.75, abs=1e-12)


def test_flip_point_moves_with_the_sign_of_the_offset():
    report("sign of the flip")
    leads = np.arange(-3.0, 3.01, 1.0)
    early = pfd.flip_point(leads, (leads > 1.2).astype(int))
    late = pfd.flip_point(leads, (leads > -1.2).astype(int))
    assert early == pytest.approx(1.5) and late == pytest.approx(-1.5)


def test_flip_point_counts_scattered_decisions():
    report("metastable scatter")
    leads = np.arange(0.0, 0.81, 0.1)
    decisions = np.array([0, 0, 1, 0, 1, 1, 1, 1, 1])
    assert pfd.flip_point(leads, decisions) == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("leads, decisions", [
    ([0.0, 1.0, 2.0], [1, 1, 1]),
    ([0.0, 1.0, 2.0], [0, 0, 0]),
    ([0.0, 1.0, 2.0], [1, 0, 0]),
    ([0.0, 1.0, 2.0], [0, 2, 1]),
    ([0.0, 1.0, 3.0], [0, 0, 1]),
    ([0.0, 1.0, 2.0], [0, 1]),
])
def test_flip_point_refuses_bad_sweeps(leads, decisions):
    report("bad sweep refused")
    with pytest.raises(ValueError):
        pfd.flip_point(leads, decisions)


# Seeded mismatch

CELLS = """.subckt other a b
Nx a b a a nmos_lvt nfin=4 l=21n
.ends
.subckt bang_bang vdd vss q
Nbig q vdd vss vss nmos_lvt nfin=100 l=21n
Nsmall q vdd vss vss nmos_lvt nfin=1 l=21n
.ends
"""


def test_mismatch_touches_only_the_named_cell_and_repeats():
    report("seeded mismatch")
    first = pfd.mismatched(CELLS, "bang_bang", 3)
    assert first == pfd.mismatched(CELLS, "bang_bang", 3)
    assert first != pfd.mismatched(CELLS, "bang_bang", 4)
    lines = {line.split()[0]: line for line in first.splitlines() if line.startswith("N")}
    assert "delvtrand" not in lines["Nx"]
    assert "delvtrand" in lines["Nbig"] and "delvtrand" in lines["Nsmall"]


def test_mismatch_sigma_scales_with_fins():
    report("sigma over root fins")
    small, big = [], []
    for seed in range(1, 401):
        text = pfd.mismatched(CELLS, "bang_bang", seed)
        values = dict(re.findall(r"^(N\w+) .*delvtrand=(\S+)", text, re.M))
        big.append(float(values["Nbig"]))
        small.append(float(values["Nsmall"]))
    assert np.std(small) == pytest.approx(0.010, rel=0.15)
    assert np.std(big) == pytest.approx(0.001, rel=0.15)


def test_mismatch_refuses_a_device_without_fins():
    report("device without nfin refused")
    with pytest.raises(ValueError):
        pfd.mismatched(CELLS.replace("nfin=1 ", ""), "bang_bang", 1)


# Sampler decision time

def evaluation(time, ref_rise, parts, winner_low=True):
    """ref pulse and two decision nodes, one of which falls over 20 ps from parts after the ref edge."""
    ref = pulse(time, ref_rise, ref_rise + 2e-9)
    lost = np.clip(0.7 - 0.7 * (time - ref_rise - parts) / 20e-12, 0, 0.7)
    won = np.full_like(time, 0.7)
    return (ref, lost, won) if winner_low else (ref, won, lost)


def test_decision_time_of_known_cycles():
    report("decision times")
    time = np.arange(0, 8e-9, 0.5e-12)
    ref1, low1, high1 = evaluation(time, 1e-9, 30e-12)
    ref2, high2, low2 = evaluation(time, 5e-9, 200e-12, winner_low=False)
    window = time < 4e-9
    ref = np.where(window, ref1, ref2)
    decide_p = np.where(window, low1, high2)
    decide_n = np.where(window, high1, low2)
    delays = pfd.decision_times(time, ref, decide_p, decide_n, 0.7, [1e-9, 5e-9], 4e-9)
    # The nodes stand vdd/2 apart 10 ps after the losing side starts to fall
    assert delays == pytest.approx([40e-12, 210e-12], abs=0.6e-12)


def test_decision_time_refuses_an_undecided_cycle():
    report("no decision")
    time = np.arange(0, 4e-9, 0.5e-12)
    ref = pulse(time, 1e-9, 3e-9)
    flat = np.full_like(time, 0.5)
    with pytest.raises(ValueError):
        pfd.decision_times(time, ref, flat, flat + 0.2, 0.7, [1e-9], 4e-9)


def test_bracket_finds_the_first_turn_in_either_order():
    report("metastable bracket")
    leads = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    decisions = np.array([0, 0, 1, 1, 1])
    assert pfd.bracket(leads, decisions) == (0.1, 0.2)
    order = np.array([4, 2, 0, 3, 1])
    assert pfd.bracket(leads[order], decisions[order]) == (0.1, 0.2)
    assert pfd.bracket(leads, np.array([0, 1, 0, 1, 1])) == (0.0, 0.1)


@pytest.mark.parametrize("leads, decisions", [
    ([0.0, 0.1, 0.2], [1, 1, 1]),
    ([0.0, 0.1, 0.2], [0, 0, 0]),
    ([0.0, 0.1, 0.2], [1, 0, 0]),
    ([0.0, 0.1, 0.1], [0, 1, 1]),
    ([0.0, 0.1, 0.2], [0, 3, 1]),
])
def test_bracket_refuses_bad_rounds(leads, decisions):
    report("bad round refused")
    with pytest.raises(ValueError):
        pfd.bracket(leads, decisions)


def test_hand_written_devices_carry_junctions():
    report("pump load junctions")
    lines = [line for line in pfd.pump_load() if line.startswith("nload")]
    assert len(lines) == 4
    for line in lines:
        assert "asej=9.3312e-14" in line and "psej=6.966e-06" in line
