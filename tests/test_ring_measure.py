"""Ring bench measurement tests."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from garvane import phase

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ring.py"
SPEC = importlib.util.spec_from_file_location("ring_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
VCTRL = np.linspace(0.3, 0.7, 9) * VDD


def plan(low=4.0, top=11.0, tuning=0.18):
    # Build 16 bands by the 1/C law, each rising linearly by the given tuning
    load = np.linspace(1 / low, (1 + tuning) / top, 16)
    bottom = 1 / load
    return np.array([f * (1 + tuning * np.linspace(0, 1, 9)) for f in bottom])


# Frequency in a window

def test_window_frequency_of_an_even_train():
    period = 1 / 7.0e9
    edges = 0.31e-9 + period * np.arange(20)
    assert bench.window_frequency(edges, 1e-9, 2e-9) == pytest.approx(7.0e9, rel=1e-9)


def test_window_frequency_from_a_sampled_sine():
    # Sample a 5.5 GHz sine at T/50 and read its edges at vdd/2
    period = 1 / 5.5e9
    time = np.arange(0, 3e-9, period / 50) + 0.17e-12
    signal = VDD / 2 * (1 + np.sin(2 * np.pi * time / period + 0.4))
    edges = phase.rising_edges(time, signal, VDD / 2)
    assert bench.window_frequency(edges, 0.5e-9, 2.9e-9) == pytest.approx(5.5e9, rel=2e-4)


def test_window_frequency_uses_only_the_window():
    # Slow periods before the window must not count
    early = np.arange(5) * 200e-12
    late = 1e-9 + np.arange(10) * 100e-12
    edges = np.concatenate((early, late))
    assert bench.window_frequency(edges, 1e-9, 2e-9) == pytest.approx(10e9, rel=1e-9)


@pytest.mark.parametrize("edges, start, stop", [
    ([1.0e-9], 0.0, 2e-9),
    ([1.0e-9, 1.1e-9], 1.05e-9, 2e-9),
    ([1.0e-9, np.nan, 1.2e-9], 0.0, 2e-9),
    ([1.2e-9, 1.1e-9, 1.0e-9], 0.0, 2e-9),
    ([1.0e-9, 1.1e-9, 1.2e-9], 2e-9, 1e-9),
    ([1.0e-9, 1.1e-9, 1.25e-9], 0.0, 2e-9),
    ([[1.0e-9, 1.1e-9]], 0.0, 2e-9),
])
def test_window_frequency_refuses_garbled_input(edges, start, stop):
    with pytest.raises(ValueError):
        bench.window_frequency(edges, start, stop)


# Overlap, search and headroom

def test_overlap_in_percent_of_the_frequency_there():
    curves = [[5.0, 5.6], [5.4, 6.0]]
    assert bench.band_overlaps(curves) == pytest.approx([100 * 0.2 / 5.5], rel=1e-12)


def test_overlap_is_negative_for_a_gap():
    assert bench.band_overlaps([[5.0, 5.3], [5.4, 6.0]])[0] == pytest.approx(-100 * 0.1 / 5.35, rel=1e-12)


def test_overlap_refuses_bands_in_the_wrong_order():
    with pytest.raises(ValueError):
        bench.band_overlaps([[5.4, 6.0], [5.0, 5.6]])


@pytest.mark.parametrize("curves, worst, value", [
    ([[5.0, 5.6], [5.5, 6.2], [5.9, 6.7]], 0, 100 * 0.1 / 5.55),
    ([[5.0, 5.6], [5.3, 6.2], [6.1, 6.7]], 1, 100 * 0.1 / 6.15),
])
def test_least_overlap_is_found_in_either_order(curves, worst, value):
    overlaps = bench.band_overlaps(curves)
    assert int(np.argmin(overlaps)) == worst
    assert overlaps.min() == pytest.approx(value, rel=1e-12)


def test_search_keeps_the_highest_band_under_252_of_256():
    curves = [[4.80, 5.40], [4.92, 5.50], [4.93, 5.60], [5.30, 5.90]]
    # The limit for 5.0 GHz is 4.921875 GHz
    assert bench.searched_band(curves, 5.0) == 1
    assert bench.searched_band(curves, 5.0 * 4.93 / 4.921875) == 2
    assert bench.searched_band(curves, 4.8) is None


def test_headroom_is_the_top_of_the_kept_band_over_the_target():
    curves = [[4.80, 5.50], [5.10, 5.95]]
    band, margin = bench.headroom(curves, 5.0)
    assert band == 0
    assert margin == pytest.approx(10.0, rel=1e-12)


def test_headroom_fails_for_a_ratio_that_no_band_can_lock():
    with pytest.raises(ValueError):
        bench.headroom([[5.2, 5.9], [5.5, 6.3]], 5.0)


@pytest.mark.parametrize("curves", [
    [[5.0, 5.6]],
    [5.0, 5.6, 6.0],
    [[5.0, np.nan], [5.5, 6.0]],
    [[5.0, 5.6], [0.0, 6.0]],
    [["a", "b"], [5.5, 6.0]],
])
def test_curve_functions_refuse_garbled_input(curves):
    with pytest.raises(ValueError):
        bench.band_overlaps(curves)
    with pytest.raises(ValueError):
        bench.searched_band(curves, 5.0)


# Slope at the lock point

def test_lock_slope_of_a_line():
    curve = 5.0 + 3.0 * VCTRL
    lock, slope = bench.lock_slope(VCTRL, curve, 6.0)
    assert lock == pytest.approx(1 / 3, rel=1e-12)
    assert slope == pytest.approx(3.0, rel=1e-9)


def test_lock_slope_of_a_parabola_is_taken_at_the_lock_point():
    curve = 5.0 + 2.0 * VCTRL + 4.0 * VCTRL ** 2
    target = 5.0 + 2.0 * 0.3 + 4.0 * 0.3 ** 2
    lock, slope = bench.lock_slope(VCTRL, curve, target)
    assert lock == pytest.approx(0.3, abs=2e-3)
    assert slope == pytest.approx(2.0 + 8.0 * lock, rel=1e-9)


@pytest.mark.parametrize("vctrl, curve, target", [
    (VCTRL, 5.0 + 3.0 * VCTRL, 4.0),
    (VCTRL, 5.0 + 3.0 * VCTRL, 7.0),
    (VCTRL, 6.0 - 3.0 * VCTRL, 5.5),
    (VCTRL[::-1], 5.0 + 3.0 * VCTRL, 6.0),
    (VCTRL[:2], 5.0 + 3.0 * VCTRL[:2], 5.7),
    (VCTRL, (5.0 + 3.0 * VCTRL)[:-1], 6.0),
    (VCTRL, np.where(VCTRL > 0.4, np.nan, 5.0 + 3.0 * VCTRL), 6.0),
])
def test_lock_slope_refuses_garbled_input(vctrl, curve, target):
    with pytest.raises(ValueError):
        bench.lock_slope(vctrl, curve, target)


def test_slope_spread_in_either_order():
    vctrl = np.array([0.0, 1.0, 2.0, 3.0])
    assert bench.slope_spread(vctrl, [0.0, 1.0, 3.0, 4.5]) == pytest.approx(2.0)
    assert bench.slope_spread(vctrl, [0.0, 2.0, 3.0, 4.5]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        bench.slope_spread(vctrl, [0.0, 1.0, 1.0, 2.0])


# Figures of a whole plan

def test_figures_of_a_plan_with_a_known_answer():
    curves = plan()
    found = bench.figures(VCTRL, curves)
    assert found["fmin_ghz"] == pytest.approx(4.0)
    assert found["fmax_ghz"] == pytest.approx(11.0)
    assert found["overlap_min_pct"] == pytest.approx(bench.band_overlaps(curves).min())

    # Work the N = 28 case by hand
    band = max(b for b in range(16) if curves[b, 0] <= 7.0 * 252 / 256)
    assert found["band_n28"] == band
    assert found["f_vlow_n28_ghz"] == pytest.approx(curves[band, 0])
    slope = curves[band, 0] * 0.18 / (VCTRL[-1] - VCTRL[0])
    assert found["kvco_n28_ghz_per_v"] == pytest.approx(slope, rel=1e-9)
    margins = [100 * (curves[max(b for b in range(16) if curves[b, 0] <= n * 0.25 * 252 / 256), -1] / (n * 0.25) - 1)
               for n in range(20, 32)]
    assert found["headroom_min_pct"] == pytest.approx(min(margins))


def test_figures_leave_out_headroom_when_a_ratio_cannot_lock():
    found = bench.figures(VCTRL, plan(low=5.1))
    assert "headroom_min_pct" not in found
    assert "kvco_n28_ghz_per_v" not in found
    assert found["fmin_ghz"] == pytest.approx(5.1)


# Divider clock load

DIVIDER = """* test netlist
.subckt divider vdd vss clk p[0] fb
Na1 ckb clk vss vss nmos_lvt nfin=3 l=21n
Na2 ckb clk vdd vdd pmos_lvt nfin=3 l=21n
Nb1 ck ckb vss vss nmos_lvt nfin=6 l=21n
Nb2 ck ckb vdd vdd pmos_lvt nfin=6 l=21n
Nc1 x ck y vss nmos_lvt nfin=4 l=21n
Nd1 fb x vss vss nmos_lvt nfin=2 l=21n
Cw1 ckb vss {cwire*cscale}
Cw2 x vss {cwire*cscale}
.ends
"""


def test_divider_clock_load_keeps_two_levels_and_the_next_gates():
    lines = bench.divider_clock_load(DIVIDER).splitlines()
    assert lines[0] == ".subckt divider_clock_load vdd vss clk"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["Na1", "Na2", "Nb1", "Nb2", "Nc1", "Cw1"]
    assert "Nc1 vss ck vss vss nmos_lvt nfin=4 l=21n" in lines


@pytest.mark.parametrize("text", [
    "* nothing\n",
    DIVIDER.replace("clk", "clock", 1),
    DIVIDER.replace("ckb clk ", "ckb fb "),
])
def test_divider_clock_load_refuses_a_missing_divider_or_clock(text):
    with pytest.raises(ValueError):
        bench.divider_clock_load(text)
