"""Output phase from edge times."""
import math
import numbers
from typing import NamedTuple

import numpy as np

from garvane.rules import LSB

SPACING_TOLERANCE = 0.2
AVERAGE_CYCLES = 10
MOVE_CHECK_CYCLES = 30
SETTLE_BAND_LSB = 2.0
# The agreement rows settle to 1 LSB, a band that the decay crosses; at 2 LSB the band
# sits on the overshoot of a 16-LSB move itself
AGREE_BAND_LSB = 1.0
AGREE_RMS_CYCLES = 40


class EdgePhase(NamedTuple):
    time: np.ndarray
    phase: np.ndarray
    cycle: np.ndarray


class CyclePhase(NamedTuple):
    time: np.ndarray
    phase: np.ndarray
    cycle: np.ndarray


def _samples(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not {array.ndim}-dimensional")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def _number(name, value, positive=False):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def _whole(name, value, least=None):
    number = _number(name, value)
    if number != round(number):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if least is not None and number < least:
        raise ValueError(f"{name} must be at least {least}, not {value!r}")
    return int(number)


def _ratios(ratio):
    if isinstance(ratio, (str, bytes)):
        raise ValueError(f"ratio must be a number or a sequence of numbers, not {ratio!r}")
    if np.ndim(ratio) == 0:
        if isinstance(ratio, np.ndarray):
            ratio = ratio.item()
        return _whole("ratio", ratio, least=1), None
    values = np.asarray(ratio, dtype=object)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("a ratio per reference cycle must be a non-empty flat sequence")
    return None, np.array([_whole("ratio", value, least=1) for value in values])


def rising_edges(time, signal, threshold, hysteresis=0.0):
    """Times at which signal rises through threshold, interpolated linearly between samples.

    With hysteresis, a crossing counts only if the signal has been at or
    below threshold - hysteresis since the crossing before it, so ringing
    near the threshold gives one edge.
    """
    time = _samples("time", time, least=2)
    signal = _samples("signal", signal, least=2)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} samples and signal {signal.size}")
    _increasing("time", time)
    threshold = _number("threshold", threshold)
    hysteresis = _number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, not {hysteresis}")
    low, high = float(signal.min()), float(signal.max())
    if not low < threshold < high:
        raise ValueError(f"threshold {threshold} is outside the signal's range {low} to {high}")

    # Find sample pairs that straddle the threshold going up
    start = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))

    # Keep crossings armed by a low sample since the crossing before
    if hysteresis > 0 and start.size:
        armed = np.where(signal <= threshold - hysteresis, np.arange(signal.size), -1)
        last_low = np.maximum.accumulate(armed)[start]
        previous = np.concatenate(([-1], start[:-1]))
        start = start[last_low > previous]
    if start.size == 0:
        raise ValueError(f"the signal never rises through {threshold}")

    fraction = (threshold - signal[start]) / (signal[start + 1] - signal[start])
    return time[start] + fraction * (time[start + 1] - time[start])


def _grid(start, period_ref, ratios):
    # List every grid point with its period and cycle
    cycle = np.repeat(np.arange(ratios.size), ratios)
    opening = np.repeat(np.cumsum(ratios) - ratios, ratios)
    slot = np.arange(cycle.size) - opening
    period = period_ref / np.repeat(ratios, ratios)
    return start + cycle * period_ref + slot * period, period, cycle


def edge_phase(edges, fref, ratio, t0):
    """Phase advance of each output edge against the ideal grid, in LSB.

    edges and t0 are in seconds and fref in hertz. t0 is a reference rising
    edge, so grid points fall at t0 + j/fref + k/(N*fref). ratio is N, or one
    N per reference cycle from the cycle that opens at t0, in which case edges
    off that stretch of grid are dropped. The first edge is matched to its
    nearest grid point and every later edge to the next point in turn, so a
    missing or extra edge reads as a whole cycle (128 LSB). Phase is positive
    when the edge is early. Returns the edge times, their phase and the
    reference cycle of each matched grid point (0 opens at t0).
    """
    edges = _samples("edges", edges, least=2)
    _increasing("edges", edges)
    fref = _number("fref", fref, positive=True)
    t0 = _number("t0", t0)
    period_ref = 1.0 / fref
    fixed, ratios = _ratios(ratio)

    # Lay the grid over the whole train
    if ratios is None:
        first = math.floor((edges[0] - t0) * fref) - 1
        span = max(edges.size // fixed, math.ceil((edges[-1] - edges[0]) * fref))
        ratios = np.full(span + 3, fixed)
    else:
        first = 0
    grid, period, cycle = _grid(t0 + first * period_ref, period_ref, ratios)
    cycle += first

    # Drop edges off the grid
    inside = (edges >= grid[0] - period[0] / 2) & (edges < grid[-1] + period[-1] / 2)
    edges = edges[inside]
    if edges.size < 2:
        raise ValueError("fewer than two edges fall on the grid")

    # Match the first edge to its nearest point and count the rest on
    index = int(np.searchsorted(grid, edges[0]))
    if index == grid.size or (index > 0 and edges[0] - grid[index - 1] < grid[index] - edges[0]):
        index -= 1
    matched = index + np.arange(edges.size)
    kept = matched < grid.size
    edges, matched = edges[kept], matched[kept]
    if edges.size < 2:
        raise ValueError("fewer than two edges fall on the grid")

    # Refuse a train that is not running near the grid frequency
    spread = (edges[-1] - edges[0]) / (grid[matched[-1]] - grid[matched[0]])
    if abs(spread - 1.0) > SPACING_TOLERANCE:
        raise ValueError(f"edges are spaced {spread:.3f} times the grid period on average, "
                         f"more than {SPACING_TOLERANCE:.0%} off")

    phase = (grid[matched] - edges) / period[matched] * LSB
    return EdgePhase(edges, phase, cycle[matched])


def cycle_phase(edges, fref, ratio, t0):
    """Mean phase advance over each whole reference cycle, in LSB.

    Arguments are those of edge_phase. A cycle counts only when all of its N
    grid points were matched, so a partial cycle at either end is left out.
    Returns the time of the reference edge that opens each cycle (seconds),
    its phase, and its cycle number (0 opens at t0, one apart throughout).
    """
    measured = edge_phase(edges, fref, ratio, t0)
    fixed, ratios = _ratios(ratio)

    # Average the edges of each cycle
    cycles, opening, counts = np.unique(measured.cycle, return_index=True, return_counts=True)
    mean = np.add.reduceat(measured.phase, opening) / counts

    # Keep whole cycles only
    expected = np.full(cycles.size, fixed) if ratios is None else ratios[cycles]
    whole = counts == expected
    if not np.any(whole):
        raise ValueError("the edges cover no whole reference cycle")
    cycles = cycles[whole]
    return CyclePhase(float(t0) + cycles / float(fref), mean[whole], cycles)


def _run(phase, move_start, after, before=AVERAGE_CYCLES):
    phase = _samples("phase", phase)
    move_start = _whole("move_start", move_start)
    if move_start < before:
        raise ValueError(f"move_start {move_start} leaves fewer than {before} cycles of lock before it")
    if phase.size < move_start + after:
        raise ValueError(f"{phase.size} cycles, at least {move_start + after} needed "
                         f"for a move starting at cycle {move_start}")
    return phase, move_start


def _direction(move_word, move_cycles):
    word = _whole("move_word", move_word)
    cycles = _whole("move_cycles", move_cycles, least=1)
    if word == 0:
        raise ValueError("move_word is 0, so there is no move")
    return word, cycles, 1.0 if word > 0 else -1.0


def lock_phase(phase, move_start):
    """Mean phase over the ten cycles before the move, in LSB."""
    phase, move_start = _run(phase, move_start, 0)
    return float(np.mean(phase[move_start - AVERAGE_CYCLES:move_start]))


def final_phase(phase, move_start):
    """Mean phase over the last ten cycles, which must all follow the move start, in LSB."""
    phase, move_start = _run(phase, move_start, AVERAGE_CYCLES)
    return float(np.mean(phase[-AVERAGE_CYCLES:]))


def start_error(phase, move_start):
    """Distance of the first cycle's phase from the lock phase before the move, in LSB."""
    phase, move_start = _run(phase, move_start, 0)
    return abs(float(phase[0]) - lock_phase(phase, move_start))


def lock_wander(phase, move_start):
    """Peak-to-peak phase over the last ten cycles, which must all follow the move start, in LSB."""
    phase, move_start = _run(phase, move_start, AVERAGE_CYCLES)
    return float(np.ptp(phase[-AVERAGE_CYCLES:]))


def lock_spread(phase, move_start):
    """Peak-to-peak phase over the ten cycles before the move, in LSB."""
    phase, move_start = _run(phase, move_start, 0)
    return float(np.ptp(phase[move_start - AVERAGE_CYCLES:move_start]))


def move_error(phase, move_start, move_word, move_cycles):
    """Distance from the phase law 30 cycles after the move starts, in LSB.

    The law is the lock phase before the move plus move_word * move_cycles.
    """
    phase, move_start = _run(phase, move_start, MOVE_CHECK_CYCLES + 1)
    word, cycles, _ = _direction(move_word, move_cycles)
    law = lock_phase(phase, move_start) + word * cycles
    return abs(float(phase[move_start + MOVE_CHECK_CYCLES]) - law)


def excursion(phase, move_start, move_word, move_cycles, final=None):
    """Peak overshoot beyond the final phase in the direction of the move, in LSB.

    final defaults to the mean of the last ten cycles. Negative when the
    phase never reaches the final phase after the move starts.
    """
    phase, move_start = _run(phase, move_start, AVERAGE_CYCLES, 0 if final is not None else AVERAGE_CYCLES)
    _, _, direction = _direction(move_word, move_cycles)
    final = final_phase(phase, move_start) if final is None else _number("final", final)
    return float(np.max(direction * (phase[move_start:] - final)))


def settling_time(time, phase, move_start, final=None, band=SETTLE_BAND_LSB):
    """Time from the move start until the phase stays within band LSB of the final phase, in ns.

    time is each cycle's time in seconds, and final defaults to the mean of
    the last ten cycles. The crossing into the band is interpolated linearly
    between cycles. With final given, no cycles of lock are needed before
    the move.
    """
    phase, move_start = _run(phase, move_start, AVERAGE_CYCLES, 0 if final is not None else AVERAGE_CYCLES)
    time = _samples("time", time)
    if time.size != phase.size:
        raise ValueError(f"time has {time.size} values and phase {phase.size}")
    _increasing("time", time)
    final = final_phase(phase, move_start) if final is None else _number("final", final)
    band = _number("band", band, positive=True)

    # Find the last cycle outside the band
    error = phase[move_start:] - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == error.size - 1:
        raise ValueError(f"the phase is still more than {band} LSB from its final value at the end of the run")

    # Interpolate the crossing into the band
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    cycle = move_start + last
    settled = time[cycle] + fraction * (time[cycle + 1] - time[cycle])
    return float((settled - time[move_start]) * 1e9)


def rms_difference_pct(first, first_start, second, second_start, move_lsb, cycles=AGREE_RMS_CYCLES):
    """Rms difference of two phase records over cycles from their move starts, in percent of the move.

    Each record is taken relative to its own phase at the cycle before its
    move, so a constant offset between the two does not count.
    """
    records = []
    for name, values, start in (("first", first, first_start), ("second", second, second_start)):
        values = _samples(name, values)
        start = _whole(f"{name}_start", start, least=1)
        if values.size < start + cycles:
            raise ValueError(f"the {name} record holds {values.size - start} cycles from its move, {cycles} needed")
        records.append(values[start:start + cycles] - values[start - 1])
    move_lsb = _number("move_lsb", move_lsb)
    if move_lsb == 0:
        raise ValueError("move_lsb is 0, so no difference in percent of it can be taken")
    return float(100 * np.sqrt(np.mean((records[0] - records[1]) ** 2)) / abs(move_lsb))


def percent_apart(model_value, transistor_value):
    """Model against transistors, in percent of the transistor figure."""
    model_value = _number("model_value", model_value)
    transistor_value = _number("transistor_value", transistor_value)
    if transistor_value == 0:
        raise ValueError("the transistor figure is zero, so no difference in percent can be taken")
    return 100 * abs(model_value - transistor_value) / abs(transistor_value)


class Agreement(NamedTuple):
    excursion_lsb: float
    model_excursion_lsb: float
    settling_ns: float
    model_settling_ns: float
    excursion_diff_pct: float
    settling_diff_pct: float
    rms_diff_pct: float


def agreement(transistor, model, move_word, move_cycles, finals=(None, None)):
    """Excursion, settling to 1 LSB and the rms difference of a move, transistors against the model.

    transistor and model are (time, phase, move_start) with phase in LSB per
    reference cycle; finals holds each record's final phase, or None for the
    mean of its last ten cycles.
    """
    figures = []
    for (time, values, start), final in zip((transistor, model), finals):
        figures.append((excursion(values, start, move_word, move_cycles, final=final),
                        settling_time(time, values, start, final=final, band=AGREE_BAND_LSB)))
    (excursion_t, settling_t), (excursion_m, settling_m) = figures
    rms = rms_difference_pct(transistor[1], transistor[2], model[1], model[2], move_word * move_cycles)
    return Agreement(excursion_t, excursion_m, settling_t, settling_m, percent_apart(excursion_m, excursion_t),
                     percent_apart(settling_m, settling_t), rms)


def backward_step_max(phase, move_start, move_word, move_cycles):
    """Largest step against the move between successive cycles, in LSB, or 0 if none.

    Steps are taken from the last cycle before the move to the end of the
    run, which holds the move and its settling.
    """
    phase, move_start = _run(phase, move_start, AVERAGE_CYCLES)
    _, _, direction = _direction(move_word, move_cycles)
    steps = np.diff(phase[move_start - 1:])
    return max(0.0, float(np.max(-direction * steps)))


def loop_figures(phase, move_start, move_word, move_cycles):
    """Figures of the settle run that its rows read, from the per-cycle phase.

    phase (LSB) is as cycle_phase returns it, and move_start is the index in
    it of the first cycle of the move. The wander is read over the record's
    last ten cycles, so the record must run on until the loop has settled
    again; the spread over the ten cycles before the move is printed beside it.
    """
    return {
        "start_error_lsb": start_error(phase, move_start),
        "lock_wander_lsb": lock_wander(phase, move_start),
        "lock_spread_at_move_lsb": lock_spread(phase, move_start),
        "move16_error_lsb": move_error(phase, move_start, move_word, move_cycles),
    }


def dac_charge_error(charges, codes, charge_lsb):
    """Largest distance of a window's charge from its code, in LSB.

    charges are per DAC window in coulombs, codes the expected charge of
    each window in LSB (r + r0), and charge_lsb is Q_LSB = Icp*T_VCO/128.
    """
    charges = _samples("charges", charges)
    codes = _samples("codes", codes)
    if charges.size != codes.size:
        raise ValueError(f"{charges.size} charges and {codes.size} codes")
    charge_lsb = _number("charge_lsb", charge_lsb, positive=True)
    return float(np.max(np.abs(charges / charge_lsb - codes)))
