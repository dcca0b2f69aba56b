"""Edge-timing measurement tests."""
import numpy as np
import pytest

from garvane import phase as measure

FREF = 250e6
RATIO = 28
PERIOD = 1.0 / (RATIO * FREF)
T0 = 1.3e-9
TOLERANCE = 0.05


def train(advance, ratio=RATIO, first=0):
    # Place one edge per grid point, advanced by the given LSB
    advance = np.asarray(advance, dtype=float)
    index = first + np.arange(advance.size)
    return T0 + index * PERIOD - advance * PERIOD / 128


def per_cycle(values, ratio=RATIO):
    return np.repeat(np.asarray(values, dtype=float), ratio)


def loop_profile():
    # Build a run: start error, lock, a 16-LSB move with overshoot, rest
    start = np.linspace(25.0, 5.0, 90)
    lock = [5.0, 5.2, 4.9, 5.1, 5.0, 4.8, 5.3, 5.0, 5.0, 4.7]
    move = [13.0, 24.0, 23.5, 22.5, 21.5]
    rest = np.full(55, 21.0)
    profile = np.concatenate((start[:80], lock, move, rest))
    return profile, 90


# Rising edges

def test_rising_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]) * 1e-12
    signal = np.array([0.0, 0.2, 0.7, 0.7, 0.1, 0.0, 0.6, 0.7])
    edges = measure.rising_edges(time, signal, 0.35)
    assert edges == pytest.approx([1.3e-12, 5.5833333e-12], abs=1e-18)


def test_rising_edges_skip_falling_edges():
    period = 100e-12
    time = np.arange(0, 1000e-12, 1e-12) + 0.37e-12
    phase = (time % period) / period
    signal = np.where((phase < 0.3) | (phase >= 0.95), 0.7, 0.0)
    ramp = np.abs(phase - 0.9) < 0.05
    signal[ramp] = 0.7 * (phase[ramp] - 0.85) / 0.1
    edges = measure.rising_edges(time, signal, 0.35)
    assert np.allclose(edges % period, 0.9 * period, atol=1e-16)
    assert edges.size == 10


def test_hysteresis_merges_ringing():
    time = np.arange(12) * 1e-12
    signal = np.array([0.0, 0.2, 0.4, 0.33, 0.5, 0.7, 0.7, 0.2, 0.0, 0.5, 0.7, 0.7])
    assert measure.rising_edges(time, signal, 0.35).size == 3
    edges = measure.rising_edges(time, signal, 0.35, hysteresis=0.1)
    assert edges == pytest.approx([1.75e-12, 8.7e-12], abs=1e-18)


@pytest.mark.parametrize("time, signal, threshold", [
    ([], [], 0.35),
    ([0.0], [0.0], 0.35),
    ([0.0, 1.0, 2.0], [0.0, 0.7], 0.35),
    ([0.0, 1.0, 1.0, 2.0], [0.0, 0.7, 0.0, 0.7], 0.35),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 0.7, 0.0, 0.7], 0.35),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 0.0, 0.7], 0.35),
    ([0.0, np.nan, 2.0, 3.0], [0.0, 0.7, 0.0, 0.7], 0.35),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.inf, 0.0, 0.7], 0.35),
    ([0.0, 1.0, 2.0, 3.0], [0.7, 0.5, 0.2, 0.0], 0.35),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 0.7, 0.0, 0.7], 0.8),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 0.7, 0.0, 0.7], -0.1),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 0.7, 0.0, 0.7], 0.7),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 0.7, 0.0, 0.7], np.nan),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 0.7], [0.0, 0.7]], 0.35),
    (["a", "b"], [0.0, 0.7], 0.35),
])
def test_rising_edges_refuse_garbled_input(time, signal, threshold):
    with pytest.raises(ValueError):
        measure.rising_edges(time, signal, threshold)


def test_rising_edges_refuse_negative_hysteresis():
    with pytest.raises(ValueError):
        measure.rising_edges([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], 0.35, hysteresis=-0.1)


# Phase against the grid

@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_constant_shift_reads_with_its_sign(shift):
    result = measure.cycle_phase(train(np.full(40 * RATIO, shift)), FREF, RATIO, T0)
    assert result.phase.size == 40
    assert np.all(np.abs(result.phase - shift) < TOLERANCE)
    assert result.cycle[0] == 0
    assert result.time == pytest.approx(T0 + np.arange(40) / FREF, abs=1e-15)


@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_shift_from_sampled_waveform(shift):
    # Sample a 0.7 V sine at T/50 off the grid and read its edges at vdd/2
    step = PERIOD / 50
    time = np.arange(0.0, 30 / FREF, step) + 0.123 * step
    delay = T0 - shift * PERIOD / 128
    signal = 0.35 + 0.35 * np.sin(2 * np.pi * (time - delay) / PERIOD)
    edges = measure.rising_edges(time, signal, 0.35)
    result = measure.cycle_phase(edges, FREF, RATIO, T0)
    assert result.phase.size == 29
    assert np.all(np.abs(result.phase - shift) < TOLERANCE)


def test_edges_before_the_anchor_count_as_earlier_cycles():
    result = measure.cycle_phase(train(np.full(10 * RATIO, 1.5), first=-4 * RATIO), FREF, RATIO, T0)
    assert list(result.cycle) == list(range(-4, 6))
    assert np.all(np.abs(result.phase - 1.5) < TOLERANCE)


def test_partial_cycles_are_left_out():
    result = measure.cycle_phase(train(np.full(10 * RATIO, 2.0), first=5)[:-3], FREF, RATIO, T0)
    assert list(result.cycle) == list(range(1, 10))


def test_slow_ramp_reads_cycle_means():
    rate = 0.5
    advance = rate * np.arange(50 * RATIO) / RATIO
    result = measure.cycle_phase(train(advance), FREF, RATIO, T0)
    expected = rate * (np.arange(50) + (RATIO - 1) / (2 * RATIO))
    assert np.all(np.abs(result.phase - expected) < TOLERANCE)


def test_edge_phase_per_edge():
    advance = np.linspace(-7.0, 9.0, 3 * RATIO)
    result = measure.edge_phase(train(advance, first=3), FREF, RATIO, T0)
    assert np.all(np.abs(result.phase - advance) < 1e-6)
    assert list(np.unique(result.cycle)) == [0, 1, 2, 3]


@pytest.mark.parametrize("slip, sign, whole", [("extra", 1.0, 19), ("missing", -1.0, 18)])
def test_slip_reads_a_whole_cycle(slip, sign, whole):
    edges = train(np.full(40 * RATIO, 2.0))
    position = 20 * RATIO + 11
    if slip == "extra":
        edges = np.insert(edges, position, 0.5 * (edges[position - 1] + edges[position]))
    else:
        edges = np.delete(edges, position)
    result = measure.cycle_phase(edges, FREF, RATIO, T0)
    before = result.phase[result.cycle < 20]
    after = result.phase[result.cycle > 20]
    assert before.size == 20 and after.size == whole
    assert np.all(np.abs(before - 2.0) < TOLERANCE)
    assert np.all(np.abs(after - (2.0 + sign * 128)) < TOLERANCE)


def test_ratio_per_cycle_scales_each_cycle():
    ratios = [28] * 6 + [29] * 6
    grid = np.concatenate([T0 + cycle / FREF + np.arange(ratio) / (ratio * FREF)
                           for cycle, ratio in enumerate(ratios)])
    extra = T0 + np.array([-3.0, 12.2]) / FREF
    edges = np.sort(np.concatenate((grid - 20e-12, extra)))
    result = measure.cycle_phase(edges, FREF, ratios, T0)
    assert list(result.cycle) == list(range(12))
    expected = 20e-12 * FREF * np.array(ratios) * 128
    assert np.all(np.abs(result.phase - expected) < TOLERANCE)
    assert expected[-1] - expected[0] > 10 * TOLERANCE


@pytest.mark.parametrize("ratio", [28.5, 0, -28, True, "28", None, [], [[28, 28]], [28, 0], [28, 28.5], [28, "29"]])
def test_bad_ratio_is_refused(ratio):
    with pytest.raises(ValueError):
        measure.cycle_phase(train(np.zeros(4 * RATIO)), FREF, ratio, T0)


@pytest.mark.parametrize("scale", [0.5, 0.75, 1.25, 2.0])
def test_train_far_from_the_grid_is_refused(scale):
    edges = T0 + np.arange(40 * RATIO) * PERIOD * scale
    with pytest.raises(ValueError):
        measure.cycle_phase(edges, FREF, RATIO, T0)


def test_train_near_the_grid_is_measured():
    edges = T0 + np.arange(40 * RATIO) * PERIOD * 1.001
    result = measure.cycle_phase(edges, FREF, RATIO, T0)
    assert result.phase[-1] < result.phase[0] - 100


@pytest.mark.parametrize("edges, fref, t0", [
    ([], FREF, T0),
    ([T0], FREF, T0),
    ([T0, np.nan, T0 + 2 * PERIOD], FREF, T0),
    ([T0, T0 + 2 * PERIOD, T0 + PERIOD], FREF, T0),
    ([T0, T0, T0 + PERIOD], FREF, T0),
    (list(T0 + np.arange(4 * RATIO) * PERIOD), 0.0, T0),
    (list(T0 + np.arange(4 * RATIO) * PERIOD), -FREF, T0),
    (list(T0 + np.arange(4 * RATIO) * PERIOD), np.nan, T0),
    (list(T0 + np.arange(4 * RATIO) * PERIOD), FREF, np.nan),
    (list(T0 + np.arange(RATIO) * PERIOD + PERIOD), FREF, T0),
])
def test_garbled_edges_are_refused(edges, fref, t0):
    with pytest.raises(ValueError):
        measure.cycle_phase(edges, fref, RATIO, t0)


def test_edges_off_a_ratio_list_are_refused():
    with pytest.raises(ValueError):
        measure.cycle_phase(train(np.zeros(4 * RATIO), first=10 * RATIO), FREF, [RATIO] * 5, T0)


# Loop run figures

def test_loop_figures_from_an_edge_train():
    profile, move_start = loop_profile()
    result = measure.cycle_phase(train(per_cycle(profile)), FREF, RATIO, T0)
    assert np.all(np.abs(result.phase - profile) < 1e-6)
    figures = measure.loop_figures(result.phase, move_start, 8, 2)
    assert figures["start_error_lsb"] == pytest.approx(20.0, abs=TOLERANCE)
    assert figures["lock_spread_at_move_lsb"] == pytest.approx(0.6, abs=TOLERANCE)
    assert figures["lock_wander_lsb"] == pytest.approx(0.0, abs=TOLERANCE)
    assert figures["move16_error_lsb"] == pytest.approx(0.0, abs=TOLERANCE)
    assert measure.excursion(result.phase, move_start, 8, 2) == pytest.approx(3.0, abs=TOLERANCE)
    assert measure.settling_time(result.time, result.phase, move_start) == pytest.approx(10.0, abs=TOLERANCE)
    assert measure.backward_step_max(result.phase, move_start, 8, 2) == pytest.approx(1.0, abs=TOLERANCE)


def test_smooth_step_of_16_meets_the_law():
    profile = np.full(150, -2.5)
    settle = np.arange(60)
    profile[90:] += 16 * (1 - np.exp(-settle / 4.0) * np.cos(settle / 5.0))
    edges = train(np.interp(np.arange(150 * RATIO) / RATIO, np.arange(150), profile))
    result = measure.cycle_phase(edges, FREF, RATIO, T0)
    assert measure.move_error(result.phase, 90, 8, 2) < TOLERANCE
    moved = result.phase + np.where(np.arange(150) >= 90, 1.0, 0.0)
    assert measure.move_error(moved, 90, 8, 2) == pytest.approx(1.0, abs=TOLERANCE)
    assert measure.move_error(result.phase, 90, 16, 2) == pytest.approx(16.0, abs=TOLERANCE)


def test_move_error_is_read_thirty_cycles_on():
    after = 16.0 + 0.5 * (np.arange(40) - 30)
    phase = np.concatenate((np.full(10, -3.0), after - 3.0))
    assert measure.move_error(phase, 10, 8, 2) == pytest.approx(0.0, abs=TOLERANCE)
    assert measure.move_error(phase, 10, 4, 4) == pytest.approx(0.0, abs=TOLERANCE)
    assert measure.move_error(phase, 10, 8, 1) == pytest.approx(8.0, abs=TOLERANCE)


def test_lock_and_final_phase_windows():
    phase = np.arange(40.0) ** 1.5
    assert measure.lock_phase(phase, 20) == pytest.approx(np.mean(np.arange(10.0, 20.0) ** 1.5), abs=1e-9)
    assert measure.final_phase(phase, 20) == pytest.approx(np.mean(np.arange(30.0, 40.0) ** 1.5), abs=1e-9)


def test_retard_move_mirrors_the_figures():
    profile, move_start = loop_profile()
    time = T0 + np.arange(profile.size) / FREF
    advance = measure.loop_figures(profile, move_start, 8, 2)
    retard = measure.loop_figures(-profile, move_start, -8, 2)
    assert retard == pytest.approx(advance, abs=1e-9)
    assert measure.settling_time(time, -profile, move_start) == pytest.approx(
        measure.settling_time(time, profile, move_start), abs=1e-9)
    assert measure.backward_step_max(-profile, move_start, -8, 2) == pytest.approx(
        measure.backward_step_max(profile, move_start, 8, 2), abs=1e-9)
    assert measure.excursion(-profile, move_start, 8, 2) == pytest.approx(8.0, abs=TOLERANCE)


def test_lock_spread_picks_the_extremes_in_either_order():
    for lock in ([5.0, 5.9, 5.0, 4.2, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0],
                 [5.0, 4.2, 5.0, 5.9, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0]):
        phase = np.concatenate(([30.0], lock, [9.0]))
        assert measure.lock_spread(phase, 11) == pytest.approx(1.7, abs=TOLERANCE)


def test_lock_wander_is_read_over_the_last_ten_cycles():
    # The move's overshoot and the lock before it stay out of the wander
    lock = [5.0, 5.9, 5.0, 4.2, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0]
    tail = [21.0, 21.2, 20.9, 21.0, 21.1, 21.0, 20.8, 21.0, 21.0, 21.0]
    phase = np.concatenate(([30.0], lock, [13.0, 24.0, 22.5], np.full(20, 21.0), tail))
    assert measure.lock_wander(phase, 11) == pytest.approx(0.4, abs=TOLERANCE)
    assert measure.lock_spread(phase, 11) == pytest.approx(1.7, abs=TOLERANCE)
    figures = measure.loop_figures(np.concatenate((phase, tail, tail, tail)), 11, 8, 2)
    assert figures["lock_wander_lsb"] == pytest.approx(0.4, abs=TOLERANCE)
    with pytest.raises(ValueError):
        measure.lock_wander(phase[:15], 11)


def test_excursion_picks_the_larger_overshoot_in_either_order():
    base = np.concatenate((np.zeros(10), [16.0] * 30))
    for first, second in ((19.0, 17.5), (17.5, 19.0)):
        phase = base.copy()
        phase[12], phase[15] = first, second
        assert measure.excursion(phase, 10, 8, 2) == pytest.approx(3.0, abs=TOLERANCE)


def test_settling_picks_the_last_departure_in_either_order():
    time = np.arange(40) * 4e-9
    base = np.concatenate((np.zeros(10), [16.0] * 30))
    for early, late in ((25.0, 19.0), (19.0, 25.0)):
        phase = base.copy()
        phase[12], phase[16] = early, late
        expected = (6 + (abs(late - 16) - 2) / abs(late - 16)) * 4.0
        assert measure.settling_time(time, phase, 10) == pytest.approx(expected, abs=TOLERANCE)


def test_settling_from_below_and_at_once():
    time = np.arange(40) * 4e-9
    phase = np.concatenate((np.zeros(10), [4.0, 12.0, 15.0], [16.0] * 27))
    assert measure.settling_time(time, phase, 10) == pytest.approx(4.0 * (1 + 2 / 3), abs=TOLERANCE)
    assert measure.settling_time(time, np.concatenate((np.zeros(10), [0.5] * 30)), 10) == 0.0


def test_excursion_and_settling_against_a_given_final_phase():
    # The tail settles 1 LSB short of the target, so the target and the tail's mean differ
    time = np.arange(40) * 4e-9
    phase = np.concatenate((np.zeros(10), [9.0, 18.5, 17.5], [15.0] * 27))
    assert measure.excursion(phase, 10, 8, 2) == pytest.approx(3.5, abs=TOLERANCE)
    assert measure.excursion(phase, 10, 8, 2, final=16.0) == pytest.approx(2.5, abs=TOLERANCE)
    assert measure.settling_time(time, phase, 10, final=16.0) == pytest.approx(4.0 * (1 + 0.5 / 1.0), abs=TOLERANCE)
    assert measure.settling_time(time, phase, 10) == pytest.approx(4.0 * (2 + 0.5 / 2.5), abs=TOLERANCE)
    with pytest.raises(ValueError):
        measure.excursion(phase, 10, 8, 2, final=float("nan"))


def test_backward_step_picks_the_larger_in_either_order():
    for first, second in ((0.4, 1.3), (1.3, 0.4)):
        phase = np.concatenate((np.zeros(10), [8.0, 20.0, 20.0 - first, 20.0 - first - second], [18.3] * 26))
        assert measure.backward_step_max(phase, 10, 8, 2) == pytest.approx(1.3, abs=TOLERANCE)


def test_backward_step_at_the_move_start():
    phase = np.concatenate((np.zeros(10), [-13.0, 3.0, 16.0], [16.0] * 27))
    assert measure.backward_step_max(phase, 10, 8, 2) == pytest.approx(13.0, abs=TOLERANCE)
    assert measure.backward_step_max(np.concatenate((np.zeros(10), [8.0], [16.0] * 29)), 10, 8, 2) == 0.0


def test_settling_refuses_a_short_time_record_and_an_unsettled_end():
    profile, move_start = loop_profile()
    time = T0 + np.arange(profile.size) / FREF
    with pytest.raises(ValueError):
        measure.settling_time(time[:-1], profile, move_start)
    profile[-1] = 30.0
    with pytest.raises(ValueError):
        measure.settling_time(time, profile, move_start)


def test_settling_to_a_given_final_phase_needs_no_lock_before_the_move():
    profile, move_start = loop_profile()
    time = T0 + np.arange(profile.size) / FREF
    final = float(np.mean(profile[-10:]))
    early = move_start - 7
    whole = measure.settling_time(time, profile, move_start, final=final)
    assert measure.settling_time(time[early:], profile[early:], 7, final=final) == pytest.approx(whole, abs=TOLERANCE)
    assert measure.excursion(profile[early:], 7, 8, 2, final=final) == pytest.approx(
        measure.excursion(profile, move_start, 8, 2, final=final), abs=TOLERANCE)
    with pytest.raises(ValueError):
        measure.settling_time(time[early:], profile[early:], 7)


@pytest.mark.parametrize("change", ["early", "short", "late", "nan", "fraction", "word", "cycles"])
def test_loop_figures_refuse_garbled_runs(change):
    profile, move_start = loop_profile()
    word, cycles = 8, 2
    if change == "early":
        move_start = 9
    elif change == "short":
        profile = profile[:move_start + 30]
    elif change == "late":
        move_start = profile.size - 5
    elif change == "nan":
        profile[100] = np.nan
    elif change == "fraction":
        move_start = 90.5
    elif change == "word":
        word = 0
    else:
        cycles = 0
    with pytest.raises(ValueError):
        measure.loop_figures(profile, move_start, word, cycles)


# DAC charge

def test_dac_charge_error_picks_the_largest_in_either_order():
    charge_lsb = 12.5e-6 * 8 / 7e9 / 128
    codes = np.array([8, 16, 72, 135])
    for errors in ([0.0, 0.3, -0.7, 0.1], [0.0, -0.7, 0.3, 0.1]):
        charges = (codes + np.array(errors)) * charge_lsb
        assert measure.dac_charge_error(charges, codes, charge_lsb) == pytest.approx(0.7, abs=TOLERANCE)
    assert measure.dac_charge_error(-codes * charge_lsb, codes, charge_lsb) == pytest.approx(270.0, abs=TOLERANCE)
    assert measure.dac_charge_error(codes * charge_lsb, codes, 2 * charge_lsb) == pytest.approx(67.5, abs=TOLERANCE)


@pytest.mark.parametrize("charges, codes, charge_lsb", [
    ([], [], 1e-15),
    ([1e-15, 2e-15], [1], 1e-15),
    ([1e-15, np.nan], [1, 2], 1e-15),
    ([1e-15, 2e-15], [1, 2], 0.0),
    ([1e-15, 2e-15], [1, 2], np.nan),
])
def test_dac_charge_error_refuses_garbled_input(charges, codes, charge_lsb):
    with pytest.raises(ValueError):
        measure.dac_charge_error(charges, codes, charge_lsb)
