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


def test_search_keeps_the_highest_band_under_the_threshold():
    curves = [[4.60, 5.40], [4.68, 5.50], [4.70, 5.60], [5.30, 5.90]]
    # The limit for 5.0 GHz is 4.6875 GHz at 240 and 4.58984375 GHz at 235
    assert bench.searched_band(curves, 5.0, 240) == 1
    assert bench.searched_band(curves, 5.0 * 4.70 / 4.6875, 240) == 2
    assert bench.searched_band(curves, 5.0, 235) is None
    assert bench.searched_band(curves, 5.0 * 4.68 / 4.58984375, 235) == 1


@pytest.mark.parametrize("threshold", [0, 257, -240])
def test_search_refuses_a_threshold_outside_the_count(threshold):
    with pytest.raises(ValueError):
        bench.searched_band([[4.6, 5.4], [4.9, 5.6]], 5.0, threshold)


def test_headroom_is_the_top_of_the_kept_band_over_the_target():
    curves = [[4.60, 5.50], [4.90, 5.95]]
    band, margin = bench.headroom(curves, 5.0, 240)
    assert band == 0
    assert margin == pytest.approx(10.0, rel=1e-12)


def test_headroom_fails_for_a_ratio_that_no_band_can_lock():
    with pytest.raises(ValueError):
        bench.headroom([[4.7, 5.9], [5.5, 6.3]], 5.0, 240)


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
        bench.searched_band(curves, 5.0, 240)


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
    found = bench.figures(VCTRL, curves, 240)
    assert found["fmin_ghz"] == pytest.approx(4.0)
    assert found["fmax_ghz"] == pytest.approx(11.0)
    assert found["top_band_ghz"] == pytest.approx(11.0)
    assert found["overlap_min_pct"] == pytest.approx(bench.band_overlaps(curves).min())

    # Work the N = 28 case by hand
    band = max(b for b in range(16) if curves[b, 0] <= 7.0 * 240 / 256)
    assert found["band_n28"] == band
    assert found["f_vlow_n28_ghz"] == pytest.approx(curves[band, 0])
    slope = curves[band, 0] * 0.18 / (VCTRL[-1] - VCTRL[0])
    assert found["kvco_n28_ghz_per_v"] == pytest.approx(slope, rel=1e-9)
    margins = [100 * (curves[max(b for b in range(16) if curves[b, 0] <= n * 0.25 * 240 / 256), -1] / (n * 0.25) - 1)
               for n in range(20, 32)]
    assert found["headroom_min_pct"] == pytest.approx(min(margins))


def test_figures_leave_out_headroom_when_a_ratio_cannot_lock():
    found = bench.figures(VCTRL, plan(low=4.9), 240)
    assert "headroom_min_pct" not in found
    assert "kvco_n28_ghz_per_v" not in found
    assert found["fmin_ghz"] == pytest.approx(4.9)


# Drift over temperature and the search threshold

def test_drift_is_the_largest_change_either_way_of_the_mean():
    hot = plan()
    cold = hot * 1.02
    cold[3, 4] = hot[3, 4] * 1.05
    assert bench.drift(cold, hot) == pytest.approx(100 * 0.05 / 2.05, rel=1e-12)
    assert bench.drift(hot, cold) == pytest.approx(100 * 0.05 / 2.05, rel=1e-12)


def test_drift_refuses_curves_of_another_shape():
    with pytest.raises(ValueError):
        bench.drift(plan(), plan()[:, :-1])


@pytest.mark.parametrize("drift_pct, threshold", [(0.0, 240), (1.5, 240), (1.51, 235), (3.0, 235), (3.01, None)])
def test_threshold_follows_the_drift(drift_pct, threshold):
    assert bench.search_threshold(drift_pct) == threshold


def test_drift_margin_of_a_band_searched_at_each_end():
    # One band, 5.0 to 6.0 GHz when cold and 4 % lower when hot, and a 5.0 GHz target at 240
    cold = np.array([[4.6, 5.2, 6.0], [6.0, 6.5, 7.0]])
    hot = cold / 1.04
    rows = bench.drift_margins(cold, hot, [5.0], 240)
    assert [(name, band) for _, name, band, _ in rows] == [("cold", 0), ("hot", 0)]

    # Searched cold and held hot, the top falls to 6.0/1.04; searched hot and held cold, the bottom is 4.6
    assert rows[0][3] == pytest.approx(min(100 * (1 - 4.6 / 1.04 / 5.0), 100 * (6.0 / 1.04 / 5.0 - 1)))
    assert rows[1][3] == pytest.approx(min(100 * (1 - 4.6 / 5.0), 100 * (6.0 / 5.0 - 1)))


def test_drift_margin_is_negative_when_the_target_leaves_the_window():
    # Searched hot, the band at 4.66 GHz holds 5.0 GHz, but cold its bottom rises to 5.1 GHz
    hot = np.array([[4.2, 4.9], [4.66, 5.5], [5.5, 6.5]])
    cold = hot * 5.1 / 4.66
    rows = bench.drift_margins(cold, hot, [5.0], 240)
    searched_hot = [margin for _, name, _, margin in rows if name == "hot"][0]
    assert searched_hot == pytest.approx(100 * (1 - 5.1 / 5.0))


def test_drift_margin_fails_when_no_band_is_low_enough():
    hot = np.array([[4.66, 5.5], [5.5, 6.5]])
    with pytest.raises(ValueError):
        bench.drift_margins(hot * 1.02, hot, [5.0], 240)


def test_drift_margins_of_a_whole_plan():
    hot = plan(low=4.2, top=9.5, tuning=0.22)
    cold = hot * 1.02
    targets = [n * 0.25 for n in range(20, 32)]
    rows = bench.drift_margins(cold, hot, targets, 240)
    assert len(rows) == 2 * len(targets)
    for target, name, band, margin in rows:
        searched, held = (cold, hot) if name == "cold" else (hot, cold)
        assert band == max(b for b in range(16) if searched[b, 0] <= target * 240 / 256)
        assert margin == pytest.approx(min(100 * (1 - held[band, 0] / target), 100 * (held[band, -1] / target - 1)))


# Start of the starving bias

def test_bias_start_reads_the_settling_time():
    # The centred average of an exponential over a span s lags it by the factor sinh(a)/a, a = s/(2 tau)
    tau, span = 0.1e-9, 0.5e-9
    time = np.linspace(0, 3e-9, 3001)
    bias = 0.3 * (1 - np.exp(-time / tau))
    settled, final = bench.bias_start(time, bias, 1e-9, span)
    half = span / (2 * tau)
    assert final == pytest.approx(0.3, rel=1e-4)
    # The average is taken on a grid of span/100
    assert settled == pytest.approx(tau * np.log(100 * np.sinh(half) / half), abs=span / 100)


def test_bias_start_ignores_ripple_of_a_few_percent():
    # Ripple of 2% either way at 5 GHz, averaged over 2.5 of its periods
    time = np.linspace(0, 3e-9, 6001)
    bias = 0.3 * (1 - np.exp(-time / 0.1e-9)) * (1 + 0.02 * np.sin(2 * np.pi * 5e9 * time))
    settled, final = bench.bias_start(time, bias, 1e-9, 0.5e-9)
    assert settled < 0.7e-9
    assert final == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("bias, span", [
    (np.zeros(31), 0.5e-9),
    (np.linspace(0, 0.3, 31), 0.5e-9),
    (0.3 * (1 - np.exp(-np.linspace(0, 3e-9, 31) / 0.5e-9)), 0.5e-9),
    (np.full(31, np.nan), 0.5e-9),
    (np.full(31, 0.3), 4e-9),
])
def test_bias_start_refuses_a_bias_that_never_settles(bias, span):
    with pytest.raises(ValueError):
        bench.bias_start(np.linspace(0, 3e-9, 31), bias, 1e-9, span)


# Tables and the corners' plot

def test_table_round_trip(tmp_path):
    curves = plan()
    bench.write_table(tmp_path / "tt.csv", VCTRL, curves, VDD)
    fraction, read = bench.read_table(tmp_path / "tt.csv")
    assert fraction == pytest.approx(VCTRL / VDD, abs=1e-3)
    assert read == pytest.approx(curves, abs=1e-5)


def test_corners_plot_is_written(tmp_path):
    tables = {}
    for name, scale in (("tt", 1.0), ("ss", 0.8), ("ff", 1.2)):
        tables[name] = tmp_path / f"{name}.csv"
        bench.write_table(tables[name], VCTRL, plan() * scale, VDD)
    bench.plot_corners(tmp_path / "corners.png", tables)
    assert (tmp_path / "corners.png").stat().st_size > 1000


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


# Footer gate: bias noise through the loop and the deck's bias

def test_loop_jitter_of_white_noise_on_a_flat_loop_is_the_integral():
    # With no loop the phase noise is (K S / f)^2, whose integral from a to b is (K S)^2 (1/a - 1/b)
    frequency = np.geomspace(1e3, 1e9, 50)
    density = np.full(50, 2e-9)
    found = bench.loop_jitter(frequency, density, 10e9, 7e9, low=1e6, high=1e8, loop=lambda f: np.zeros(f.size))
    expected = 10e9 * 2e-9 * np.sqrt(1 / 1e6 - 1 / 1e8) / (2 * np.pi * 7e9)
    assert found == pytest.approx(expected, rel=1e-3)


def test_loop_jitter_falls_with_a_filtered_spectrum_and_scales_with_gain():
    frequency = np.geomspace(1e3, 1e9, 200)
    white = bench.loop_jitter(frequency, np.full(200, 5e-9), 20e9, 7e9)
    filtered = bench.loop_jitter(frequency, 5e-9 / np.sqrt(1 + (frequency / 1e6) ** 2), 20e9, 7e9)
    assert filtered < 0.3 * white
    assert bench.loop_jitter(frequency, np.full(200, 5e-9), 40e9, 7e9) == pytest.approx(2 * white)


@pytest.mark.parametrize("frequency", [np.geomspace(1e5, 1e9, 10), np.geomspace(1e3, 1e7, 10)])
def test_loop_jitter_refuses_a_spectrum_short_of_the_band(frequency):
    with pytest.raises(ValueError):
        bench.loop_jitter(frequency, np.full(10, 1e-9), 1e9, 7e9)


def test_nominal_loop_crosses_near_7_mhz():
    magnitude = np.abs(bench.nominal_loop(np.array([6e6, 8e6])))
    assert magnitude[0] > 1 > magnitude[1]


def test_deck_starts_or_holds_the_footer_gate_and_feeds_vbn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider vdd vss clk\nNa x clk vss vss nmos_lvt nfin=2 l=21n\n.ends\n")
    args = ("header.spice", netlist, "kit.spice", 8, VDD, np.full(9, 6.0), "band8.dat")
    started, *_ = bench.deck(*args, footer=0.37)
    held, *_ = bench.deck(*args, footer=0.375, forced=True, supply=0.71)
    assert ".ic v(xvco.vb)=0.370000" in started and "Vfooter" not in started
    assert "Vfooter xvco.vb 0 0.375000" in held and ".ic v(xvco.vb)" not in held
    assert "pwl(0 0 2e-10 0.710000)" in held
    for text in (started, held):
        assert "Xbias vdd 0 vdd vbn vmid vlow bias" in text
        assert "Xvco vdd 0 vbn vctrl band3 band2 band1 band0 ring ring_vco" in text
    with pytest.raises(ValueError):
        bench.deck(*args)


def test_bench_netlist_needs_the_bias_block(tmp_path):
    with_bias = tmp_path / "with.spice"
    with_bias.write_text(".subckt bias vdd vss en vbn vmid vlow\n.ends\n")
    folder = tmp_path / "run"
    folder.mkdir()
    assert bench.bench_netlist(with_bias, folder).read_text() == with_bias.read_text()
    without = tmp_path / "without.spice"
    without.write_text(".subckt ring_vco vdd vss vbn vctrl band[3] band[2] band[1] band[0] out\n.ends\n")
    with pytest.raises(bench.ngspice.SimulationError):
        bench.bench_netlist(without, folder)
