#!/usr/bin/env python3
"""Divider bench"""
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import kitcells, ngspice, phase  # noqa: E402
from garvane.mismatch import mismatched  # noqa: E402

INVERTERS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
EDGE = 12e-12
SHARPNESS = 4
START = 100e-12
RAMP = 1e-9
STEPS_PER_CYCLE = (50, 75)
P_DELAY = 0.5e-9
RELEASE_CYCLES = 2
FIRST_EDGE_CYCLES = 10
TAIL_CYCLES = 40
DWIN_LOAD = 3e-15
REF_LAG = 1 / 7.0e9 - 20e-12
SEEDS = 8
LOADED = ("divider", "pfd", "bang_bang", "pfd_replica")
DELTA_BUDGET_PS = 0.35

# Each segment runs its ratios at one clock. The clock changes halfway through the last period of
# a segment, so that period serves for its count only.
TIMING = (7.0e9, (16, 16, 63))
MAIN = (7.75e9, (20, 28, 29, 28, 29, 31, 32))
FAST = (10.0e9, (31, 33))
FALLBACK_GHZ = 8.75
COUNT_RATIOS = (16, 20, 28, 31, 32, 63)
ALTERNATION = (28, 29, 28, 29)
POWER_RATIO = 31
SKEW = (7.0e9, (16, 16, 16, 16))


def log(message):
    print(f"divider: {message}", file=sys.stderr, flush=True)


# Edge measurements

def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    return time, signal


def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold."""
    time, signal = _waveform(time, signal)
    return phase.rising_edges(time, -signal, -threshold)


def _edges(name, edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise ValueError(f"{name} needs at least {least} edges, has {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not finite and increasing")
    return edges


def cycle_counts(clock_edges, fb_edges):
    """Clock edges in each fb period, counting those after one fb edge up to and including the next.

    fb is launched by a clock edge less than one period before it, so every period holds
    exactly its ratio of clock edges.
    """
    clock_edges = _edges("clock", clock_edges, 2)
    fb_edges = _edges("fb", fb_edges, 2)
    if fb_edges[0] < clock_edges[0] or fb_edges[-1] > clock_edges[-1]:
        raise ValueError("fb edges lie outside the clock record")
    index = np.searchsorted(clock_edges, fb_edges, side="right")
    return np.diff(index)


def ratio_at(time, bits, threshold, instants):
    """The ratio held on bits (p[0] first) at each instant."""
    if len(bits) == 0:
        raise ValueError("no ratio bits")
    instants = np.asarray(instants, dtype=float)
    value = np.zeros(instants.size, dtype=int)
    for weight, bit in enumerate(bits):
        time, level = _waveform(time, bit)
        if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
            raise ValueError("an instant lies outside the waveform")
        sample = np.interp(instants, time, level)
        span = level.max() - level.min()
        if np.any(np.abs(sample - threshold) < 0.25 * max(span, threshold)):
            raise ValueError(f"p[{weight}] is between levels at a sampling instant")
        value += (sample > threshold).astype(int) << weight
    return value


def next_edge_delays(starts, ends):
    """Delay from each start to the first end at or after it."""
    starts = _edges("start", starts, 1)
    ends = _edges("end", ends, 1)
    index = np.searchsorted(ends, starts, side="left")
    if np.any(index >= ends.size):
        raise ValueError("a start has no end after it")
    return ends[index] - starts


def average_power(time, current, vdd, start, stop):
    """Mean supply power from start to stop; current flows out of the source's positive node."""
    time, current = _waveform(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError("the power window lies outside the waveform")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    charge = np.diff(np.interp([start, stop], time, running))[0]
    return -vdd * charge / (stop - start)


# Decks

def clock_pieces(segments, start):
    """(from, phase at from, frequency) for each (frequency, until) segment; phase is in cycles."""
    pieces, begin, phase_now = [], start, -0.25
    for frequency, until in segments:
        pieces.append((begin, phase_now, frequency))
        phase_now += frequency * (until - begin)
        begin = until
    return pieces


def clock_expression(segments, start):
    """The clock source: zero until start, then a square wave with edges of about 12 ps at 7 GHz."""
    text = "0"
    for begin, offset, frequency in clock_pieces(segments, start):
        text = f"(time < {begin:.9e} ? {text} : {offset:.9f} + {frequency:.9e} * (time - {begin:.9e}))"
    return f"{{vdd}} * (time < {start:.9e} ? 0 : 0.5 * (1 + tanh({SHARPNESS} * sin(2 * pi * {text}))))"


def plan(segments, first_edge):
    """Clock segments (frequency, until) and the ratio sequence for (frequency, ratios) segments.

    fb edges are predicted from the first one by counting clock cycles. Every segment but the
    last ends halfway through its last period, which the next segment's clock finishes. The
    sequencer stops the run after the last period, well before the end of the last segment.
    """
    now, carry, schedule, ratios = first_edge, 0.0, [], []
    for index, (frequency, values) in enumerate(segments):
        now += carry / frequency
        ratios += list(values)
        if index == len(segments) - 1:
            now += (sum(values) + TAIL_CYCLES) / frequency
            carry = 0.0
        else:
            now += (sum(values[:-1]) + values[-1] / 2) / frequency
            carry = values[-1] / 2
        schedule.append((frequency, now))
    return schedule, ratios


def state_file(path, first, ratios):
    """Sequencer states: the first ratio while reset is held, one ratio for each fb edge, then done."""
    values = (first,) + tuple(ratios) + (ratios[-1],)
    lines = []
    for state, value in enumerate(values):
        following = min(state + 1, len(values) - 1)
        done = "1s" if state == len(values) - 1 else "0s"
        # The kit inverters restore the polarity, so each bit is stored inverted
        levels = " ".join("0s" if (value >> bit) & 1 else "1s" for bit in range(5, -1, -1))
        lines += [f"{state} {done} {levels} 0 -> {following}", f"{state} {done} {levels} 1 -> {following}"]
    Path(path).write_text("\n".join(lines) + "\n")


def deck(header, netlist, kit, folder, name, segments, first, ratios, release, steps):
    # Divide the first segment's period into whole steps, so that fb and fb1, one period apart,
    # are sampled alike and the integration error cancels in their difference
    lead, fastest = segments[0][0], max(frequency for frequency, _ in segments)
    step = 1 / lead / math.ceil(steps * fastest / lead)
    stop = segments[-1][1]
    waveform = clock_expression(segments, START)
    state_file(folder / f"{name}.states", first, ratios)
    return f"""* divider bench, {name}
.include {header}
.include {netlist}
.include {kit}

* Supplies ramp over 1 ns with the clock running, so the cells leave their power-up state gradually
Vbench vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})
Vdut vdut 0 pwl(0 0 {RAMP:.4e} {{vdd}})

* Clock through 100 ohm into two kit inverters
* The source is smooth because a PULSE's corners cost a fifth more time steps.
Bclk source 0 V = {waveform}
Rclk source drive 100
Cclk drive 0 2f
xclkin 0 vdd drive drive_b INVx1_ASAP7_75t_R
xclk 0 vdd drive_b clk INVx2_ASAP7_75t_R

* Ratio sequencer, advanced 0.5 ns after each fb rising edge
afb [fb reset] [fb_d reset_d] sense
.model sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
Vreset reset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)
Vzero zero 0 0
azero [zero] [zero_d] sense
aseq [zero_d] fb_d reset_d [done_d pn5_d pn4_d pn3_d pn2_d pn1_d pn0_d] sequence
.model sequence d_state(clk_delay={P_DELAY:.4e} reset_delay=1e-12 state_file="{name}.states" reset_state=0)
adrive [done_d pn5_d pn4_d pn3_d pn2_d pn1_d pn0_d] [done pn5 pn4 pn3 pn2 pn1 pn0] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
""" + "\n".join(f"xp{bit} 0 vdd pn{bit} p{bit} INVx1_ASAP7_75t_R" for bit in range(6)) + f"""

* Divider under test on its own supply
xdut vdut 0 clk p5 p4 p3 p2 p1 p0 fb fb1 dwin divider

* Loads as in the loop: the detector and the sampler on fb, the detector's input replica and
* the sampler on fb1, a kit inverter into the logic on each, and the DAC switches on dwin
xlfb 0 vdd fb fb_load INVx1_ASAP7_75t_R
xlfb1 0 vdd fb1 fb1_load INVx1_ASAP7_75t_R
xpfd vdd 0 ref fb up upb dn dnb pfd
xfb1_load vdd 0 fb1 pfd_replica
xsampler vdd 0 ref fb fb1 sel q bang_bang
xlq 0 vdd q q_load INVx1_ASAP7_75t_R
""" + "\n".join(f"Cw{net} {net} 0 {{cwire*cscale}}" for net in (
        "up", "upb", "dn", "dnb")) + f"""
Cdwin dwin 0 {DWIN_LOAD:g}

* The sampler compares ref with fb1, as in the trim state with the larger DAC charge, where
* ref arrives one VCO period after fb. ref is fb delayed in the bench and driven through
* 100 ohm and two kit inverters, so the detector resets and the sampler kicks back as in lock.
Vsel sel_b 0 0
xsel 0 vdd sel_b sel INVx1_ASAP7_75t_R
alag fb_d ref_d lag
.model lag d_buffer(rise_delay={REF_LAG:.6e} fall_delay={REF_LAG:.6e})
aref [ref_d] [ref_source] refdrive
.model refdrive dac_bridge(out_low=0 out_high={{vdd}} t_rise=15p t_fall=15p)
Rref ref_source ref_drive 100
xref1 0 vdd ref_drive ref_b INVx1_ASAP7_75t_R
xref2 0 vdd ref_b ref INVx2_ASAP7_75t_R

.options method=trap klu
.control
stop when v(done) > 0.3
tran {step:.6e} {stop:.6e} 0 {step:.6e} uic
wrdata {name}.txt v(clk) v(fb) v(fb1) v(dwin) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) i(vdut) v(ref)
let points = length(time)
echo "points = $&points"
.endc
.end
"""


def simulate(context, name, segments, first, ratios, release, steps):
    header, netlist, kit, folder = context
    stop = segments[-1][1]
    text = deck(header, netlist, kit, folder, name, segments, first, ratios, release, steps)
    started = clock.time()
    figures, log_text = ngspice.run(text, folder, name, expect=("points",))
    elapsed = clock.time() - started
    time, columns = ngspice.read_wrdata(folder / f"{name}.txt")
    if len(columns) != 12:
        raise ngspice.SimulationError(f"{name}: {len(columns)} vectors written, 12 expected")
    if time[-1] < stop * (1 - 1e-5) and "condition met" not in log_text:
        raise ngspice.SimulationError(f"{name}: stopped at {time[-1]:.4e} s of {stop:.4e} s")
    log(f"{name}: {figures['points']:.0f} time points in {elapsed:.0f} s")
    return time, columns, 1e3 * elapsed / figures["points"]


# Analysis

class Record:
    """Edges of one run, with the ratio that the sequencer set for each fb period."""

    def __init__(self, time, columns, vdd, release):
        self.time = time
        self.vdd = vdd
        threshold = vdd / 2
        clk, fb, fb1, dwin = columns[:4]
        self.bits = columns[4:10]
        self.current = columns[10]
        self.clock = phase.rising_edges(time, clk, threshold)
        fb_rise = phase.rising_edges(time, fb, threshold)
        self.fb = fb_rise[fb_rise > release]
        if self.fb.size < 2:
            raise ValueError(f"{self.fb.size} fb edges after the sequencer starts")
        self.fb_fall = falling_edges(time, fb, threshold)
        self.fb1 = phase.rising_edges(time, fb1, threshold)
        self.dwin = phase.rising_edges(time, dwin, threshold)
        self.dwin_fall = falling_edges(time, dwin, threshold)
        self.ref = phase.rising_edges(time, columns[11], threshold)
        self.counts = cycle_counts(self.clock, self.fb)
        self.ratios = ratio_at(time, self.bits, threshold, self.fb[:-1] + 2 * P_DELAY)

    def follows(self, intended):
        """Check that the sequencer set the intended ratios, in order, and return how many periods ran.

        An fb edge during the reset release can reach the record and not the sequencer, which
        then shows as an extra leading period at the reset ratio; that period is dropped.
        """
        for skip in (0, 1):
            n = min(len(intended), self.ratios.size - skip)
            if skip and self.ratios[0] != intended[0]:
                continue
            if n > 0 and list(self.ratios[skip:skip + n]) == list(intended[:n]):
                self.fb = self.fb[skip:]
                self.counts = self.counts[skip:]
                self.ratios = self.ratios[skip:]
                return n
        raise ValueError(f"sequencer set {list(self.ratios)}, intended {list(intended)}")

    def errors(self):
        return np.abs(self.counts - self.ratios)

    def high_cycles(self):
        """Clock edges while fb is high, for each fb pulse."""
        falls = self.fb[:-1] + next_edge_delays(self.fb[:-1], self.fb_fall)
        return np.searchsorted(self.clock, falls) - np.searchsorted(self.clock, self.fb[:-1])

    def window_pulses(self):
        """dwin rising edges in each fb period."""
        return np.diff(np.searchsorted(self.dwin, self.fb))

    def p_delays(self):
        """Delay from each fb edge that starts a new ratio to the first ratio bit that moves after it."""
        moves = np.sort(np.concatenate([crossings(self.time, bit, self.vdd / 2) for bit in self.bits]))
        changes = 1 + np.flatnonzero(self.ratios[1:] != self.ratios[:-1])
        delays = []
        for edge in self.fb[changes]:
            later = moves[moves > edge]
            if later.size:
                delays.append(later[0] - edge)
        if not delays:
            raise ValueError("no ratio bit moved after an fb edge")
        return np.array(delays)


def crossings(time, signal, threshold):
    """Times at which signal crosses threshold in either direction."""
    time, signal = _waveform(time, signal)
    above = signal > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def inside(record, begin, end):
    """Indices of the fb periods that lie wholly between begin and end."""
    return np.flatnonzero((record.fb[:-1] >= begin) & (record.fb[1:] <= end))


def find_run(ratios, pattern):
    """Index of the first period where the ratios follow pattern."""
    pattern = list(pattern)
    for start in range(len(ratios) - len(pattern) + 1):
        if list(ratios[start:start + len(pattern)]) == pattern:
            return start
    raise ValueError(f"the ratios never run {pattern}")


def run_sequence(context, vdd, name, segments):
    """Simulate (frequency, ratios) segments and read back the record and segment bounds.

    The first fb edge after the supplies settle comes up to one period later, depending on the
    state that the cells power up in; the plan tolerates that.
    """
    frequency = segments[0][0]
    release = RAMP + RELEASE_CYCLES / frequency
    schedule, ratios = plan(segments, release + FIRST_EDGE_CYCLES / frequency)
    log(f"{name}: " + ", then ".join(f"{f / 1e9:g} GHz through {list(r)}" for f, r in segments))
    for steps in STEPS_PER_CYCLE:
        try:
            time, columns, ms_step = simulate(context, name, schedule, ratios[0], ratios, release, steps)
            break
        except ngspice.SimulationError as error:
            # The step control can stall where the FinFET model's internal nodes go singular;
            # a finer step gets past it
            if "Timestep too small" not in str(error) or steps == STEPS_PER_CYCLE[-1]:
                raise
            log(f"{name}: {error}; repeating with {STEPS_PER_CYCLE[-1]} steps a cycle")
    record = Record(time, columns, vdd, release)
    record.follows(ratios)
    bounds = [0.0] + [until for _, until in schedule]
    return record, bounds, ms_step


def passes(record, begin, end, ratios):
    """True when the periods between begin and end run exactly the ratios, each counted right."""
    index = inside(record, begin, end)
    run = list(record.ratios[index])
    try:
        start = find_run(run, ratios)
    except ValueError:
        return False
    chosen = index[start:start + len(ratios)]
    log(f"counts {list(map(int, record.counts[chosen]))} for ratios {list(ratios)}")
    return bool(np.all(record.errors()[chosen] == 0))


# Bench

def steady_edges(record, end, period):
    """fb edges between two periods of the same ratio, ending four clock periods before end."""
    edges = np.arange(1, record.ratios.size)
    edges = edges[(record.ratios[edges] == record.ratios[edges - 1]) & (record.fb[edges] < end - 4 * period)]
    if edges.size == 0:
        raise ValueError("no fb edge between two equal periods")
    return record.fb[edges]


def skew(record, end, period):
    """delta: fb1 against fb plus one clock period, averaged over the steady edges."""
    steady = steady_edges(record, end, period)
    return float(np.mean(next_edge_delays(steady, record.fb1) - period))


def clock_to_fb(record, steady):
    """Mean delay from the clock edge that launches each of the steady fb edges to that edge."""
    launch = record.clock[np.searchsorted(record.clock, steady) - 1]
    return float(np.mean(steady - launch))


def spread(deltas):
    """Mean, sample sigma and the 3-sigma bound |mean| + 3 sigma of a set of skews."""
    deltas = np.asarray(deltas, dtype=float)
    if deltas.ndim != 1 or deltas.size < 2 or not np.all(np.isfinite(deltas)):
        raise ValueError("need at least two finite skews")
    mean, sigma = float(np.mean(deltas)), float(np.std(deltas, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def measure(record, bounds, vdd):
    """Figures of the main run: counts, timing at 7.0 GHz and power at 7.75 GHz."""
    results = {}
    errors = record.errors()
    periods = np.arange(record.ratios.size)

    # Count each ratio and the 28/29 alternation
    for ratio in COUNT_RATIOS:
        chosen = periods[record.ratios == ratio]
        if chosen.size == 0:
            raise ValueError(f"no period at ratio {ratio}")
        results[f"cycles_p{ratio}"] = record.counts[chosen[0]]
    results["ratio_error_max"] = errors[np.isin(record.ratios, COUNT_RATIOS)].max()
    start = find_run(list(record.ratios), ALTERNATION)
    results["alternation_error_max"] = errors[start:start + len(ALTERNATION)].max()
    results["sequence_error_max"] = errors.max()
    results["fb_high_cycles_min"] = record.high_cycles().min()
    results["dwin_pulse_errors"] = np.count_nonzero(record.window_pulses() != 1)
    results["p_delay_ns"] = 1e9 * np.mean(record.p_delays())

    # Time fb1 and dwin against fb at 7.0 GHz
    period = 1 / TIMING[0]
    steady = steady_edges(record, bounds[1], period)
    fb1_delay = next_edge_delays(steady, record.fb1)
    results["fb1_delay_cycles"] = np.mean(fb1_delay) / period
    results["fb1_delay_error_ps"] = 1e12 * (np.mean(fb1_delay) - period)
    results["ref_after_fb1_ps"] = 1e12 * np.mean(next_edge_delays(steady + period / 2, record.ref) - period / 2)
    opens = steady + next_edge_delays(steady, record.dwin)
    results["dwin_width_error_ps"] = 1e12 * (np.mean(next_edge_delays(opens, record.dwin_fall)) - period)
    results["clk_to_fb_ps"] = 1e12 * clock_to_fb(record, steady)

    # Average power over the N = 31 period at 7.75 GHz
    index = inside(record, bounds[1], bounds[2])
    index = index[record.ratios[index] == POWER_RATIO]
    if index.size == 0:
        raise ValueError(f"no whole period at ratio {POWER_RATIO} at {MAIN[0] / 1e9:g} GHz")
    k = index[0]
    results["power_mw"] = 1e3 * average_power(record.time, record.current, vdd, record.fb[k], record.fb[k + 1])
    return results


def seeded_skew(context, vdd, cells, seed):
    """delta with seeded mismatch in the divider, the detector, its input replica and the sampler."""
    header, _, kit, folder = context
    path = folder / f"cells_seed{seed}.spice"
    path.write_text(mismatched(cells, LOADED, seed))
    record, bounds, _ = run_sequence((header, path, kit, folder), vdd, f"seed{seed}", (SKEW,))
    delta = 1e12 * skew(record, bounds[1], 1 / SKEW[0])
    log(f"seed {seed}: delta {delta:+.3f} ps")
    return delta


def fast_check(context, vdd, ghz):
    """True when the top-speed ratios all count right at ghz."""
    record, bounds, _ = run_sequence(context, vdd, f"fast{ghz:g}", ((ghz * 1e9, FAST[1]),))
    return passes(record, bounds[0], bounds[1], FAST[1])


def main():
    header, netlist, folder = (path.resolve() for path in ngspice.corner())
    vdd = ngspice.corner_value("vdd")
    kit = folder / "kit_cells.spice"
    kit.write_text(kitcells.extract(INVERTERS))
    context = (header, netlist, kit, folder)
    cells = netlist.read_text()
    for name in LOADED:
        if not re.search(rf"^\.subckt\s+{name}\s", cells, re.M | re.I):
            raise ngspice.SimulationError(f"{name} is not in the cell netlist")

    with ThreadPoolExecutor(max_workers=2) as pool:
        # Run the timing and count segments in one transient, beside the seeded skew runs
        main_run = pool.submit(run_sequence, context, vdd, "main", (TIMING, MAIN))
        seeded = [pool.submit(seeded_skew, context, vdd, cells, seed) for seed in range(1, SEEDS + 1)]
        record, bounds, ms_step = main_run.result()
        results = measure(record, bounds, vdd)
        deltas = [job.result() for job in seeded]

    for seed, delta in enumerate(deltas, 1):
        results[f"delta_seed{seed}_ps"] = delta
    results["delta_mean_ps"], results["delta_sigma_ps"], results["delta_3sigma_ps"] = spread(deltas)
    log(f"delta at 3 sigma {results['delta_3sigma_ps']:.3f} ps against the budget of {DELTA_BUDGET_PS} ps "
        f"({'within' if results['delta_3sigma_ps'] <= DELTA_BUDGET_PS else 'over'})")

    # Take the fastest clock at which every count is right
    results["fmax_ghz"] = 0.0
    if results["sequence_error_max"] == 0:
        results["fmax_ghz"] = MAIN[0] / 1e9
        for ghz in (FAST[0] / 1e9, FALLBACK_GHZ):
            if fast_check(context, vdd, ghz):
                results["fmax_ghz"] = ghz
                break
    results["bench_ms_per_step"] = ms_step

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
