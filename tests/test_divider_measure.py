"""Divider bench measurement tests."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "divider_bench", Path(__file__).resolve().parent.parent / "benches" / "divider.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
PERIOD = 1 / 7.75e9
LAUNCH = 30e-12
RAMP = 5e-12
STEP = 1e-12
REF_AFTER = 2e-12


def levels(time, rises, falls, start_high=False):
    # Build a logic waveform with short linear ramps at the given edges
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    points_t, points_v = [time[0]], [VDD if start_high else 0.0]
    for when, high in events:
        points_t += [when - RAMP / 2, when + RAMP / 2]
        points_v += [points_v[-1], VDD if high else 0.0]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def clock_edges(start, count, period=PERIOD):
    return start + period * np.arange(count)


def fb_edges(clock, first, ratios):
    # Launch each fb edge a fixed delay after the clock edge that ends the previous period
    index = [first]
    for ratio in ratios:
        index.append(index[-1] + ratio)
    return clock[np.array(index)] + LAUNCH


# Cycle counts

def test_counts_follow_alternating_ratios():
    clock = clock_edges(1e-9, 200)
    fb = fb_edges(clock, 5, [28, 29, 28, 29])
    assert list(bench.cycle_counts(clock, fb)) == [28, 29, 28, 29]


def test_counts_hold_for_a_launch_near_one_period():
    clock = clock_edges(1e-9, 100)
    fb = clock[[3, 19, 39]] + 0.9 * PERIOD
    assert list(bench.cycle_counts(clock, fb)) == [16, 20]


def test_counts_reject_swapped_inputs():
    clock = clock_edges(1e-9, 100)
    fb = fb_edges(clock, 2, [16, 20])
    with pytest.raises(ValueError):
        bench.cycle_counts(fb, clock)


def test_counts_reject_missing_fb():
    with pytest.raises(ValueError):
        bench.cycle_counts(clock_edges(0, 50), [3e-10])


# Edges, delays and widths

def test_falling_edges_find_falls_not_rises():
    time = np.arange(0, 2e-9, STEP)
    rises = [0.3e-9, 1.1e-9]
    falls = [0.5e-9, 1.4e-9]
    signal = levels(time, rises, falls)
    assert bench.falling_edges(time, signal, VDD / 2) == pytest.approx(falls, abs=1e-15)


def test_fb1_delay_reads_a_sub_picosecond_error_with_its_sign():
    fb = np.array([1e-9, 5e-9, 9e-9])
    late = bench.next_edge_delays(fb, fb + PERIOD + 0.3e-12) - PERIOD
    early = bench.next_edge_delays(fb, fb + PERIOD - 0.3e-12) - PERIOD
    assert late == pytest.approx([0.3e-12] * 3, abs=1e-18)
    assert early == pytest.approx([-0.3e-12] * 3, abs=1e-18)


def test_swapped_fb_and_fb1_give_a_period_not_one_cycle():
    fb = np.array([1e-9, 5e-9, 9e-9])
    delays = bench.next_edge_delays(fb[:-1] + PERIOD, fb)
    assert delays == pytest.approx([4e-9 - PERIOD] * 2, abs=1e-18)


def test_delays_reject_a_start_with_no_end():
    with pytest.raises(ValueError):
        bench.next_edge_delays([1e-9, 2e-9], [1.5e-9])


# Ratio bits

def bit_waveforms(time, values, switch_times):
    # Each value holds from its switch time; p[0] first
    columns = []
    for bit in range(6):
        state = [(v >> bit) & 1 for v in values]
        rises = [t for t, now, before in zip(switch_times[1:], state[1:], state) if now and not before]
        falls = [t for t, now, before in zip(switch_times[1:], state[1:], state) if before and not now]
        columns.append(levels(time, rises, falls, start_high=bool(state[0])))
    return columns


def test_ratio_bits_decode_before_and_after_a_switch():
    time = np.arange(0, 4e-9, STEP)
    bits = bit_waveforms(time, [31, 32], [0.0, 2e-9])
    assert list(bench.ratio_at(time, bits, VDD / 2, [1e-9, 3e-9])) == [31, 32]


def test_ratio_bits_in_order_lsb_first():
    time = np.arange(0, 4e-9, STEP)
    bits = bit_waveforms(time, [1], [0.0])
    assert list(bench.ratio_at(time, bits, VDD / 2, [1e-9])) == [1]
    assert list(bench.ratio_at(time, bits[::-1], VDD / 2, [1e-9])) == [32]


def test_ratio_bits_reject_a_sample_mid_transition():
    time = np.arange(0, 4e-9, STEP)
    bits = bit_waveforms(time, [28, 29], [0.0, 2e-9])
    with pytest.raises(ValueError):
        bench.ratio_at(time, bits, VDD / 2, [2e-9])


def test_ratio_bits_reject_garbled_input():
    time = np.arange(0, 4e-9, STEP)
    bits = bit_waveforms(time, [28], [0.0])
    bits[2] = bits[2].copy()
    bits[2][100] = np.nan
    with pytest.raises(ValueError):
        bench.ratio_at(time, bits, VDD / 2, [1e-9])
    with pytest.raises(ValueError):
        bench.ratio_at(time, [], VDD / 2, [1e-9])


# Power

def test_power_of_a_known_supply_current():
    time = np.linspace(0, 4e-9, 401)
    current = np.full(time.size, -130e-6)
    assert bench.average_power(time, current, VDD, 1e-9, 3e-9) == pytest.approx(91e-6, rel=1e-9)


def test_power_averages_only_the_window():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where(time < 2e-9, -100e-6, -300e-6)
    assert bench.average_power(time, current, VDD, 2.5e-9, 3.5e-9) == pytest.approx(210e-6, rel=1e-6)
    assert bench.average_power(time, current, VDD, 1.5e-9, 2.5e-9) == pytest.approx(140e-6, rel=1e-3)


def test_power_rejects_a_window_outside_the_record():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        bench.average_power(time, np.zeros(time.size), VDD, 3e-9, 5e-9)


# Clock, plan and sequencer

def test_clock_phase_keeps_counting_across_a_frequency_change():
    pieces = bench.clock_pieces([(7e9, 2e-9), (10e9, 4e-9)], 1e-10)
    assert pieces[0] == pytest.approx((1e-10, -0.25, 7e9))
    assert pieces[1] == pytest.approx((2e-9, -0.25 + 7e9 * 1.9e-9, 10e9))


def test_clock_expression_switches_at_the_segment_bound():
    text = bench.clock_expression([(7e9, 2e-9), (10e9, 4e-9)], 1e-10)
    assert "time < 2.000000000e-09" in text and "1.000000000e+10" in text
    assert text.count("?") == 3



def test_plan_switches_halfway_through_each_straddling_period():
    schedule, ratios = bench.plan(((7e9, (16, 63)), (7.75e9, (16, 20))), 2e-9)
    assert ratios == [16, 63, 16, 20]
    assert schedule[0][1] == pytest.approx(2e-9 + (16 + 31.5) / 7e9)
    assert schedule[1][1] == pytest.approx(schedule[0][1] + (31.5 + 16 + 20 + bench.TAIL_CYCLES) / 7.75e9)


def test_sequencer_stores_bits_inverted_msb_first(tmp_path):
    path = tmp_path / "states"
    bench.state_file(path, 28, [29])
    lines = path.read_text().splitlines()
    assert lines[0] == "0 0s 1s 0s 0s 0s 1s 1s 0 -> 1"
    assert lines[2] == "1 0s 1s 0s 0s 0s 1s 0s 0 -> 2"
    assert lines[4] == "2 1s 1s 0s 0s 0s 1s 0s 0 -> 2"


# Whole run

def clock_phase(time, segments, start):
    # Evaluate the clock source's phase in cycles from the bench's segment pieces
    phase_now = np.full(time.shape, -0.25)
    for begin, offset, frequency in bench.clock_pieces(segments, start):
        phase_now = np.where(time >= begin, offset + frequency * (time - begin), phase_now)
    return phase_now


def synthetic_run(segments, first_edge, shift=None):
    # Lay a clean divider run on the bench's own clock plan; shift moves one fb edge by whole cycles
    schedule, ratios = bench.plan(segments, first_edge)
    stop = schedule[-1][1]
    time = np.arange(0, stop, STEP)
    phase_now = clock_phase(time, schedule, bench.START)
    clk = np.where(time < bench.START, 0.0, VDD / 2 * (1 + np.tanh(bench.SHARPNESS * np.sin(2 * np.pi * phase_now))))
    starts = bench.phase.rising_edges(time, clk, VDD / 2)
    first = int(np.searchsorted(starts, first_edge - LAUNCH))
    index = [first]
    for ratio in ratios:
        index.append(index[-1] + ratio)
    index = np.array(index)
    if shift is not None:
        index[shift[0]:] += shift[1]
    fb = starts[index] + LAUNCH
    local = np.diff(starts)[index]
    fb_wave = levels(time, fb, fb + 8 * local)
    fb1_wave = levels(time, fb + local, fb + 9 * local)
    dwin = levels(time, fb + 3e-12, fb + local + 3e-12)
    switches = np.concatenate(([0.0], fb[:-1] + bench.P_DELAY))
    bits = bit_waveforms(time, [ratios[0]] + ratios, switches)
    current = np.full(time.size, -130e-6)
    ref = levels(time, fb + local + REF_AFTER, fb + 8 * local)
    columns = [clk, fb_wave, fb1_wave, dwin] + bits + [current, ref]
    record = bench.Record(time, columns, VDD, first_edge - 1e-9)
    return record, [0.0] + [until for _, until in schedule]


def test_whole_run_reads_every_figure():
    segments = (bench.TIMING, bench.MAIN)
    record, bounds = synthetic_run(segments, 3e-9)
    results = bench.measure(record, bounds, VDD)
    assert results["ratio_error_max"] == 0
    assert results["alternation_error_max"] == 0
    assert [results[f"cycles_p{ratio}"] for ratio in bench.COUNT_RATIOS] == list(bench.COUNT_RATIOS)
    assert results["fb_high_cycles_min"] == 8
    assert results["ref_after_fb1_ps"] == pytest.approx(1e12 * REF_AFTER, abs=0.01)
    assert results["dwin_pulse_errors"] == 0
    assert results["fb1_delay_error_ps"] == pytest.approx(0.0, abs=1e-3)
    assert results["dwin_width_error_ps"] == pytest.approx(0.0, abs=1e-3)
    assert results["clk_to_fb_ps"] == pytest.approx(LAUNCH * 1e12, abs=1e-3)
    assert results["p_delay_ns"] == pytest.approx(0.5, abs=1e-3)
    assert results["power_mw"] == pytest.approx(0.091, rel=1e-6)


def test_whole_run_catches_a_29_period_one_cycle_long():
    segments = (bench.TIMING, bench.MAIN)
    record, bounds = synthetic_run(segments, 3e-9, shift=(6, 1))
    results = bench.measure(record, bounds, VDD)
    assert list(record.ratios[5:7]) == [29, 28]
    assert results["alternation_error_max"] == 1
    assert results["sequence_error_max"] == 1
    assert results["ratio_error_max"] == 0


def test_whole_run_catches_a_63_period_one_cycle_short():
    segments = (bench.TIMING, bench.MAIN)
    record, bounds = synthetic_run(segments, 3e-9, shift=(3, -1))
    results = bench.measure(record, bounds, VDD)
    assert results["cycles_p63"] == 62
    assert results["ratio_error_max"] == 1
    assert results["alternation_error_max"] == 0


def test_whole_run_fails_without_a_required_ratio():
    segments = ((7e9, (16, 16, 63)), (7.75e9, (20, 28, 29, 28, 29, 31, 31)))
    record, bounds = synthetic_run(segments, 3e-9)
    with pytest.raises(ValueError):
        bench.measure(record, bounds, VDD)


def test_crossings_find_both_directions_and_none():
    time = np.arange(0, 2e-9, STEP)
    signal = levels(time, [0.3e-9], [1.2e-9])
    assert bench.crossings(time, signal, VDD / 2) == pytest.approx([0.3e-9, 1.2e-9], abs=1e-15)
    assert bench.crossings(time, np.zeros(time.size), VDD / 2).size == 0


def test_top_speed_passes_only_when_every_count_is_right():
    segments = (bench.FAST,)
    record, bounds = synthetic_run(segments, 1e-9)
    assert bench.passes(record, bounds[0], bounds[1], bench.FAST[1])
    record, bounds = synthetic_run(segments, 1e-9, shift=(2, 1))
    assert not bench.passes(record, bounds[0], bounds[1], bench.FAST[1])


def test_record_drops_a_period_that_the_sequencer_missed():
    segments = (bench.FAST,)
    record, _ = synthetic_run(segments, 1e-9)
    record.ratios = np.concatenate(([31], record.ratios))
    record.counts = np.concatenate(([31], record.counts))
    record.fb = np.concatenate(([record.fb[0] - 3.1e-9], record.fb))
    assert record.follows([31, 33]) == 2
    assert list(record.ratios) == [31, 33]


def test_record_rejects_a_sequence_out_of_order():
    record, _ = synthetic_run((bench.FAST,), 1e-9)
    with pytest.raises(ValueError):
        record.follows([33, 31])


def test_step_divides_the_timing_period_and_respects_the_fastest(tmp_path):
    text = bench.deck("h", "n", "k", tmp_path, "run", [(7e9, 5e-9), (7.75e9, 9e-9)], 16, [16, 63], 1e-9, 50)
    step = float(text.split("\ntran ")[1].split()[0])
    assert step == pytest.approx(1 / 7e9 / 56, rel=1e-6)
    assert step <= 1 / 7.75e9 / 50


def test_fb1_carries_the_detector_input_replica(tmp_path):
    text = bench.deck("h", "n", "k", tmp_path, "run", [(7e9, 5e-9)], 16, [16, 16], 1e-9, 50)
    assert "xpfd vdd 0 ref fb up upb dn dnb pfd" in text
    assert "xfb1_load vdd 0 fb1 pfd_replica" in text
    assert "fb1_load_up" not in text


# Skew of fb1 with seeded mismatch

def test_skew_reads_a_late_fb1_with_its_sign():
    record, bounds = synthetic_run((bench.SKEW,), 3e-9)
    clean = bench.skew(record, bounds[1], 1 / bench.SKEW[0])
    assert clean == pytest.approx(0.0, abs=2e-15)
    record.fb1 = record.fb1 + 0.2e-12
    assert bench.skew(record, bounds[1], 1 / bench.SKEW[0]) == pytest.approx(0.2e-12, abs=2e-15)
    record.fb1 = record.fb1 - 0.5e-12
    assert bench.skew(record, bounds[1], 1 / bench.SKEW[0]) == pytest.approx(-0.3e-12, abs=2e-15)


def test_spread_bounds_either_sign_of_the_mean():
    for sign in (1, -1):
        mean, sigma, bound = bench.spread(sign * np.array([0.1, 0.2, 0.3]))
        assert mean == pytest.approx(sign * 0.2)
        assert sigma == pytest.approx(0.1)
        assert bound == pytest.approx(0.5)


@pytest.mark.parametrize("deltas", [[0.1], [0.1, np.nan], []])
def test_spread_refuses_too_few_or_bad_skews(deltas):
    with pytest.raises(ValueError):
        bench.spread(deltas)


CELLS = """.subckt divider vdd vss clk
Nflop a clk vss vss nmos_lvt nfin=8 l=21n
.ends
.subckt pfd vdd vss ref fb
Ninput b fb vss vss nmos_lvt nfin=4 l=21n
.ends
.subckt ring_vco vdd vss
Nstage c d vss vss nmos_lvt nfin=4 l=21n
.ends
"""
REPLICA = """.subckt pfd_replica vdd vss fb
Nclock_n b fb vss vss nmos_lvt nfin=4 l=21n
.ends
"""


def test_mismatch_touches_the_named_cells_and_the_replica_draws_its_own():
    text = bench.mismatched(CELLS + REPLICA, bench.LOADED, 5)
    assert text == bench.mismatched(CELLS + REPLICA, bench.LOADED, 5)
    draws = [line for line in text.splitlines() if "delvtrand" in line]
    assert [line.split()[0] for line in draws] == ["Nflop", "Ninput", "Nclock_n"]
    assert draws[1].split("delvtrand=")[1] != draws[2].split("delvtrand=")[1]


def test_the_replica_last_leaves_the_other_draws_alone():
    alone = bench.mismatched(CELLS, bench.LOADED, 5).splitlines()
    loaded = bench.mismatched(CELLS + REPLICA, bench.LOADED, 5).splitlines()
    assert loaded[:len(alone)] == alone


def test_mismatch_sigma_scales_with_fins():
    values = {1: [], 16: []}
    for seed in range(1, 301):
        for fins in values:
            text = bench.mismatched(f".subckt pfd a\nNx a a a a nmos_lvt nfin={fins} l=21n\n.ends\n", ("pfd",), seed)
            values[fins].append(float(text.split("delvtrand=")[1].split()[0]))
    assert np.std(values[1]) == pytest.approx(0.010, rel=0.15)
    assert np.std(values[16]) == pytest.approx(0.0025, rel=0.15)


def test_mismatch_refuses_a_device_without_fins():
    with pytest.raises(ValueError):
        bench.mismatched(CELLS.replace("nfin=8 ", ""), bench.LOADED, 1)
