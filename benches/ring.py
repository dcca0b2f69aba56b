#!/usr/bin/env python3
"""Ring VCO tuning bench"""
import argparse
import csv
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import kitcells, model, ngspice, phase, ring  # noqa: E402
from garvane.rules import (FREF, ICP_NOMINAL_UA, KVCO_NOMINAL, NOMINAL_RATIO, SEARCH_WINDOW, VHIGH,  # noqa: E402
                           VLOW)

BANDS = 16
POINTS = 9
FREF_GHZ = FREF / 1e9
RATIOS = range(20, 32)
LOCK_RATIO = 28
# Search thresholds by the drift over temperature that they allow, in percent either way
THRESHOLDS = ((1.5, 240), (3.0, 235))
COLD, HOT = 0.0, 105.0
BIAS_NODE = "xvco.vb"
BIAS_SETTLED = 0.01
FMIN_GHZ = 5.0
FMAX_GHZ = 7.75

# Footer gate: its gain at the lock point of N = 28, the bias noise's jitter through the nominal loop,
# and the supply pushing at 7.0 GHz
FOOTER_STEP = 5e-3
NOISE_LOW, NOISE_HIGH = 1e4, 125e6
NOISE_SWEEP = (1e3, 1e9)
NOISE_POINTS_PER_DECADE = 40
PUSHING_GHZ = 7.0
PUSHING_STEP = 10e-3
NOMINAL_FILTER = {"filter_r": 3.66e3, "filter_c1": 21.7e-12, "filter_c2": 285e-15, "vctrl_load_f": 621e-15}

INVERTER = "INVx1_ASAP7_75t_R"
RATIO_CODE = 28
STEPS_PER_CYCLE = 50
LOAD_CAP = "20f"

# vctrl carries the loop filter's ripple capacitor, as in the loop. With the varactors' load a 20-ohm source
# left the first period after a step 0.27% long, so a 5-ohm source settles each step in about 40 ps
SOURCE_OHMS = 5
FILTER_CAP = "285f"
RAMP = 200e-12
START_CYCLES = 4.0
SETTLE = 100e-12
WINDOW_CYCLES = 2.1
PERIOD_SPREAD = 0.002
FIRST_GUESS_GHZ = 2.5
FIRST_FASTEST_GHZ = 7.0
CELLS = ("bias", "ring_vco", "clock_buffer", "divider")
SWEEP_TRIES = ((STEPS_PER_CYCLE, ""), (100, ""), (150, "reltol=1e-4"))
WHOLE_TRIES = ((100, ""), (150, ""), (200, "reltol=1e-4"))
DIVIDER_TOLERANCE_PCT = 0.1


def log(message):
    print(f"ring: {message}", file=sys.stderr, flush=True)


# Tuning-curve measurements

def _curves(curves):
    array = np.asarray(curves, dtype=float)
    if array.ndim != 2 or array.shape[0] < 2 or array.shape[1] < 2:
        raise ValueError(f"tuning curves must be bands by points, at least 2 by 2, not {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError("tuning curves hold a frequency that is missing or not positive")
    return array


def window_frequency(edges, start, stop):
    """Mean frequency of the whole periods between start and stop, from rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be increasing finite times")
    if not stop > start:
        raise ValueError(f"window {start} to {stop} is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} rising edges between {start:.4g} and {stop:.4g} s, at least 2 needed")
    periods = np.diff(inside)
    if periods.max() > (1 + PERIOD_SPREAD) * periods.min():
        raise ValueError(f"periods in the window differ by {100 * (periods.max() / periods.min() - 1):.2f}%")
    return (inside.size - 1) / (inside[-1] - inside[0])


def band_overlaps(curves):
    """Overlap of each band with the next, in percent of the frequency at the overlap."""
    curves = _curves(curves)
    if np.any(np.diff(curves[:, 0]) <= 0):
        raise ValueError("bands are out of order: each must start above the one below")
    top = curves[:-1].max(axis=1)
    bottom = curves[1:].min(axis=1)
    return 100 * (top - bottom) / (0.5 * (top + bottom))


def searched_band(curves, target, threshold):
    """The highest band whose count at vlow is at most the threshold of 256, or None."""
    curves = _curves(curves)
    if not target > 0:
        raise ValueError(f"target frequency must be positive, not {target}")
    if not 0 < threshold <= SEARCH_WINDOW:
        raise ValueError(f"search threshold {threshold} is outside 1 to {SEARCH_WINDOW}")
    limit = target * threshold / SEARCH_WINDOW
    allowed = np.flatnonzero(curves[:, 0] <= limit)
    return int(allowed[-1]) if allowed.size else None


def headroom(curves, target, threshold):
    """Band that the counted search keeps for target, and its tuning above target at vhigh in percent."""
    curves = _curves(curves)
    band = searched_band(curves, target, threshold)
    if band is None:
        raise ValueError(f"no band runs at or below the search limit for {target:.4g}")
    return band, 100 * (curves[band, -1] / target - 1)


def drift(cold, hot):
    """Largest change of frequency between the cold and hot curves, in percent either way of their mean."""
    cold, hot = _curves(cold), _curves(hot)
    if cold.shape != hot.shape:
        raise ValueError(f"cold and hot curves differ in shape, {cold.shape} and {hot.shape}")
    return float(np.max(np.abs(100 * (cold - hot) / (cold + hot))))


def search_threshold(drift_pct):
    """Search threshold that a drift of drift_pct either way needs, or None past the last one."""
    for limit, threshold in THRESHOLDS:
        if drift_pct <= limit:
            return threshold
    return None


def drift_margins(cold, hot, targets, threshold):
    """For each target and each end of the temperature range, the band searched there and the least tuning,
    in percent of the target, left to either end of the window once the die is at the other end."""
    cold, hot = _curves(cold), _curves(hot)
    rows = []
    for target in targets:
        for searched, held, name in ((cold, hot, "cold"), (hot, cold, "hot")):
            band = searched_band(searched, target, threshold)
            if band is None:
                raise ValueError(f"no band runs at or below the search limit for {target:.4g} when {name}")
            below = 100 * (1 - held[band, 0] / target)
            above = 100 * (held[band, -1] / target - 1)
            rows.append((target, name, band, min(below, above)))
    return rows


def bias_start(time, bias, ready, span):
    """Time at which the bias, averaged over span about each instant, enters and stays within BIAS_SETTLED of
    its mean over the last span of the trace, and that mean. The bias must have settled by ready.

    The average removes the ring's ripple on the bias, which reaches 2% at ff."""
    time, bias = np.asarray(time, dtype=float), np.asarray(bias, dtype=float)
    if time.ndim != 1 or time.shape != bias.shape or time.size < 2 or not np.all(np.isfinite(bias)):
        raise ValueError("bias trace must be finite and match its time points")
    if not 0 < span < time[-1] - time[0]:
        raise ValueError(f"averaging span {span:.4g} s does not fit in the trace")

    # Average on an even grid with a running sum, centred on each grid point
    points = 100
    grid = np.linspace(time[0], time[-1], int(np.ceil(points * (time[-1] - time[0]) / span)) + 1)
    values = np.interp(grid, time, bias)
    sums = np.concatenate(([0.0], np.cumsum(values)))
    average = (sums[points:] - sums[:-points]) / points
    centres = grid[:average.size] + 0.5 * (points - 1) * (grid[1] - grid[0])

    final = float(average[-1])
    if not final > 0:
        raise ValueError(f"the bias ends at {final:.4g} V and never started")
    outside = np.flatnonzero(np.abs(average - final) > BIAS_SETTLED * final)
    settled = float(centres[outside[-1] + 1]) if outside.size else float(centres[0])
    if settled > ready:
        raise ValueError(f"the bias settles at {1e9 * settled:.3f} ns, after the first window at {1e9 * ready:.3f} ns")
    return settled, final


def lock_slope(vctrl, curve, target):
    """Control voltage where curve meets target and the slope there, from the three nearest points."""
    vctrl = np.asarray(vctrl, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if vctrl.ndim != 1 or curve.shape != vctrl.shape or vctrl.size < 3:
        raise ValueError("vctrl and curve must be equal one-dimensional arrays of at least 3 points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(curve))):
        raise ValueError("vctrl or curve holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(curve) <= 0):
        raise ValueError("vctrl and curve must both increase")
    if not curve[0] <= target <= curve[-1]:
        raise ValueError(f"target {target:.4g} is outside the curve, {curve[0]:.4g} to {curve[-1]:.4g}")

    # Locate the crossing, then differentiate a parabola through the nearest three points
    lock = float(np.interp(target, curve, vctrl))
    centre = int(np.clip(np.argmin(np.abs(vctrl - lock)), 1, vctrl.size - 2))
    fit = np.polyfit(vctrl[centre - 1:centre + 2], curve[centre - 1:centre + 2], 2)
    return lock, float(np.polyval(np.polyder(fit), lock))


def slope_spread(vctrl, curve):
    """Ratio of the steepest to the flattest segment slope of a curve."""
    slopes = np.diff(np.asarray(curve, dtype=float)) / np.diff(np.asarray(vctrl, dtype=float))
    if slopes.size == 0 or not np.all(np.isfinite(slopes)) or np.any(slopes <= 0):
        raise ValueError("curve must rise between every pair of points")
    return float(slopes.max() / slopes.min())


# Sweep of one band

def _schedule(estimate):
    # Give each control point a settling time and two whole periods at its expected frequency
    starts, windows, time = [], [], 0.0
    for index, frequency in enumerate(estimate):
        period = 1 / (frequency * 1e9)
        dwell = SETTLE + WINDOW_CYCLES * period + (RAMP + START_CYCLES * period if index == 0 else 0)
        starts.append(time)
        windows.append((time + dwell - WINDOW_CYCLES * period, time + dwell))
        time += dwell
    return starts, windows, time


def divider_clock_load(netlist_text):
    """The divider's clock input stage and the gates it drives, as a subcircuit divider_clock_load vdd vss clk."""
    lines, inside, ports = [], False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "divider"]:
            inside, ports = True, words[2:]
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and not words[0].startswith("*"):
            lines.append(words)
    if len(ports) < 3:
        raise ValueError("the netlist has no divider subcircuit with vdd, vss and clk first")
    supply, ground, clock = ports[:3]
    devices = [words for words in lines if words[0][0] in "Nn"]

    # Keep the devices gated by clk, then those gated by the nets they drive
    kept, reached = [], {clock}
    for _ in range(2):
        level = [words for words in devices if words[2] in reached and words not in kept]
        if not level:
            break
        kept += level
        reached |= {net for words in level for net in (words[1], words[3])} - {supply, ground}
    if not kept:
        raise ValueError("no device of the divider has its gate on clk")
    capacitors = [words for words in lines if words[0][0] in "Cc" and {words[1], words[2]} & (reached - {clock})]

    # Tie the source and drain of the next level to its body, so only its gates load the copy
    loads = [[words[0], words[4], words[2], words[4]] + words[4:] for words in devices
             if words[2] in reached - {clock} and words not in kept]
    body = [" ".join(words) for words in kept + loads + capacitors]
    return "\n".join([f".subckt divider_clock_load {supply} {ground} {clock}"] + body + [".ends divider_clock_load"])


def deck(header, netlist, kit, band, vdd, estimate, data, options="", fastest=None, levels=None, full=False,
         steps_per_cycle=STEPS_PER_CYCLE, temperature=None, footer=None, forced=False, supply=None):
    """A transient of the ring at one band over the control levels.

    footer is the footer gate's operating point, where the run starts it, or with forced where a source
    holds it. supply replaces the corner's vdd on the supply node."""
    if footer is None:
        raise ValueError("the ring's footer gate needs its starting voltage")
    vctrl = np.linspace(VLOW, VHIGH, POINTS) * vdd if levels is None else np.asarray(levels)
    starts, windows, stop = _schedule(estimate)
    step = 1 / ((fastest or max(estimate)) * 1e9) / steps_per_cycle

    # Step the control source at each point with 10 ps edges, rising from 0 with the supply
    points = [f"0 0 {RAMP:.4g} {vctrl[0]:.5f}"]
    for start, level in zip(starts[1:], vctrl[1:]):
        points.append(f"{start:.5g} {points[-1].split()[-1]} {start + 10e-12:.5g} {level:.5f}")
    points.append(f"{stop:.5g} {vctrl[-1]:.5f}")

    # Load the ring with the whole divider, or with its clock input stage
    if full:
        divider = f"""Xdivider vdd 0 ring p5 p4 p3 p2 p1 p0 fb fb1 dwin divider
Xfb 0 vdd fb fbn {INVERTER}
Xfb1 0 vdd fb1 fb1n {INVERTER}
Xdwin 0 vdd dwin dwinn {INVERTER}"""
    else:
        divider = f"{divider_clock_load(Path(netlist).read_text())}\nXdivider vdd 0 ring divider_clock_load"

    # Drive band and ratio bits through kit inverters from their complements
    drives = []
    groups = [("band", band, 4)] + ([("p", RATIO_CODE, 6)] if full else [])
    for name, value, width in groups:
        for bit in range(width):
            level = (value >> bit) & 1
            drives.append(f"V{name}{bit}n {name}{bit}n 0 {{vdd*{1 - level}}}")
            drives.append(f"X{name}{bit} 0 vdd {name}{bit}n {name}{bit} {INVERTER}")

    # Start the footer gate at its operating point, or hold it there
    if forced:
        gate = f"Vfooter {ring.FOOTER_GATE} 0 {footer:.6f}"
    else:
        gate = f".ic v({ring.FOOTER_GATE})={footer:.6f}"
    level = "{vdd}" if supply is None else f"{supply:.6f}"

    # Damp trap slightly (xmu 0.45), which removed most step collapses seen at the default 0.5
    # A later .temp overrides the corner's, while .options temp does not
    text = f"""Ring VCO tuning, band {band}
.include {header}
{'' if temperature is None else f'.temp {temperature:g}'}
.include {netlist}
.include {kit}
Vdd vdd 0 pwl(0 0 {RAMP:.4g} {level})
Vctrl source 0 pwl({' '.join(points)})
Rsource source vctrl {SOURCE_OHMS}
Cfilter vctrl 0 {{{FILTER_CAP}*cscale}}
{chr(10).join(drives)}
Xbias vdd 0 vdd vbn vmid vlow bias
{gate}
Xvco vdd 0 vbn vctrl band3 band2 band1 band0 ring ring_vco
Xbuffer vdd 0 ring clk clock_buffer
Cload clk 0 {LOAD_CAP}
{divider}
.options method=trap xmu=0.45 klu {options}
.tran {step:.4e} {stop:.5e} 0 {step:.4e} uic
.control
run
wrdata {data} v(clk) v(vctrl) v({BIAS_NODE})
let steps = length(time)
print steps
.endc
.end
"""
    return text, vctrl, windows, step


def sweep_band(header, netlist, kit, folder, band, vdd, estimate, fastest=None, levels=None, full=False, name=None,
               tries=SWEEP_TRIES, temperature=None, bias_record=None, footer=None, forced=False, supply=None):
    """Frequencies at the clock buffer output over the control window in GHz, the step, step count and setting.

    A list given as bias_record receives the bias start time and value."""
    base = name or f"band{band}"
    data = f"{base}.dat"

    # Repeat a run whose time step collapsed with a finer step, still on trap
    for attempt, (steps_per_cycle, options) in enumerate(tries):
        run = base + (f"_retry{attempt}" if attempt else "")
        if footer is None and not forced:
            footer = ring.footer_gate(header, netlist, folder, vdd, temperature, supply)
        text, vctrl, windows, step = deck(header, netlist, kit, band, vdd, estimate, data, options, fastest,
                                          levels, full, steps_per_cycle, temperature, footer, forced, supply)
        try:
            _, log_text = ngspice.run(text, folder, run)
            break
        except ngspice.SimulationError:
            last = attempt == len(tries) - 1
            if last or "Timestep too small" not in (Path(folder) / f"{run}.log").read_text(errors="replace"):
                raise
            log(f"{base}: the time step collapsed, repeating at T/{tries[attempt + 1][0]}")
    time, (clk, control, bias) = ngspice.read_wrdata(Path(folder) / data)
    edges = phase.rising_edges(time, clk, vdd / 2)
    frequency = np.array([window_frequency(edges, start, stop) for start, stop in windows]) / 1e9

    # Check that vctrl sat at each point through its window
    for (start, stop), level in zip(windows, vctrl):
        inside = (time >= start) & (time <= stop)
        error = abs(np.mean(control[inside]) - level)
        if error > 2e-3:
            raise ngspice.SimulationError(f"band {band}: vctrl is {1e3 * error:.1f} mV off {level:.3f} V")
    if bias_record is not None:
        try:
            first = time <= windows[0][1]
            bias_record[:] = bias_start(time[first], bias[first], windows[0][0], windows[0][1] - windows[0][0])
        except ValueError as error:
            raise ngspice.SimulationError(f"band {band}: {error}") from None
    steps = ngspice.figures(log_text).get("steps", time.size)
    return vctrl, frequency, step, steps, (steps_per_cycle, options)


def measure_band(header, netlist, kit, folder, band, vdd, estimate, fastest=None, temperature=None, name=None,
                 bias_record=None, levels=None):
    # Rerun with the measured curve when the guess left a step longer than T/50 or a window too short
    for attempt in range(3):
        try:
            vctrl, frequency, step, steps, _ = sweep_band(header, netlist, kit, folder, band, vdd, estimate, fastest,
                                                          levels=levels, name=name, temperature=temperature,
                                                          bias_record=bias_record)
        except ValueError as error:
            if attempt == 2:
                raise
            log(f"band {band}: {error}; repeating with a lower frequency guess")
            estimate = np.asarray(estimate) * 0.8
            continue
        if step * frequency.max() * 1e9 <= 1 / STEPS_PER_CYCLE:
            return vctrl, frequency, steps
        estimate, fastest = frequency * 1.03, None
        log(f"band {band}: the step was over T/50, repeating")
    raise ngspice.SimulationError(f"band {band}: no run met the step and window rules")


def divider_check(header, netlist, kit, folder, vdd, band, frequency):
    """Frequency error of the clock-input copy against the whole divider, in percent, at one point."""
    levels = np.full(3, 0.5 * vdd)
    estimate = np.full(3, frequency)
    whole = sweep_band(header, netlist, kit, folder, band, vdd, estimate, levels=levels, full=True,
                       name="divider_whole", tries=WHOLE_TRIES)

    # Run the copy with the step and tolerance that the whole divider needed, so that only the load differs
    copy = sweep_band(header, netlist, kit, folder, band, vdd, estimate, levels=levels, name="divider_copy",
                      tries=(whole[4],))
    return 100 * (copy[1][-1] / whole[1][-1] - 1)


# Footer gate: gain, bias noise and supply pushing

def bench_netlist(netlist, folder):
    """The bench's cells, with the bias block that feeds the ring's vbn."""
    text = Path(netlist).read_text()
    if ".subckt bias " not in text:
        raise ngspice.SimulationError(f"{netlist} holds no bias block, which the ring's footers need")
    path = Path(folder) / "ring_cells.spice"
    path.write_text(text)
    return path


def point_frequency(header, netlist, kit, folder, band, vdd, vctrl, guess, name, **settings):
    """Frequency in GHz at one band and control voltage, the mean of three windows."""
    levels = np.full(3, vctrl)
    _, frequency, _ = measure_point(header, netlist, kit, folder, band, vdd, levels, np.full(3, guess), name, settings)
    return float(np.mean(frequency))


def measure_point(header, netlist, kit, folder, band, vdd, levels, estimate, name, settings):
    for attempt in range(3):
        try:
            vctrl, frequency, step, steps, _ = sweep_band(header, netlist, kit, folder, band, vdd, estimate,
                                                          levels=levels, name=name, **settings)
        except ValueError as error:
            if attempt == 2:
                raise
            log(f"{name}: {error}; repeating with a lower frequency guess")
            estimate = np.asarray(estimate) * 0.8
            continue
        if step * frequency.max() * 1e9 <= 1 / STEPS_PER_CYCLE:
            return vctrl, frequency, steps
        estimate = frequency * 1.03
    raise ngspice.SimulationError(f"{name}: no run met the step and window rules")


def footer_gain(header, netlist, kit, folder, band, vdd, vctrl, guess):
    """The ring's gain on its footer gate in GHz/V, with the gate held either side of its operating point."""
    gate = ring.footer_gate(header, netlist, folder, vdd)
    found = []
    for sign in (-1, 1):
        level = gate + sign * FOOTER_STEP
        found.append(point_frequency(header, netlist, kit, folder, band, vdd, vctrl, guess,
                                     f"footer_{'low' if sign < 0 else 'high'}", footer=level, forced=True))
    return (found[1] - found[0]) / (2 * FOOTER_STEP), gate


def supply_pushing(header, netlist, kit, folder, band, vdd, vctrl, guess):
    """Change of frequency with the supply in MHz/mV, vctrl held, the bias block on the same supply."""
    found = []
    for sign in (-1, 1):
        supply = vdd + sign * PUSHING_STEP
        found.append(point_frequency(header, netlist, kit, folder, band, vdd, vctrl, guess,
                                     f"pushing_{'low' if sign < 0 else 'high'}", supply=supply))
    return 1e3 * (found[1] - found[0]) / (2 * 1e3 * PUSHING_STEP)


def noise_deck(header, netlist, band, vctrl, data):
    drives = [f"Vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(4)]
    return f"""Ring footer gate noise
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}} ac 1
Vctrl vctrl 0 {vctrl:.5f}
{chr(10).join(drives)}
Xbias vdd 0 vdd vbn vmid vlow bias
Xvco vdd 0 vbn vctrl band3 band2 band1 band0 ring ring_vco
.nodeset v(vbn)=0.3 v(xbias.pgate)={{vdd-0.3}}
* Noise on the sparse solver, never KLU
.options sparse
.control
noise v({ring.FOOTER_GATE}) vdd dec {NOISE_POINTS_PER_DECADE} {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}
setplot noise1
wrdata {data} onoise_spectrum
.endc
.end
"""


def footer_noise(header, netlist, folder, band, vctrl):
    """Noise density of the footer gate in V/rtHz against frequency, from the sparse solver's .noise."""
    data = "footer_noise.dat"
    _, text = ngspice.run(noise_deck(header, netlist, band, vctrl, data), folder, "footer_noise")
    if "Using SPARSE" not in text:
        raise ngspice.SimulationError("the noise run did not use the sparse solver")
    table = np.loadtxt(Path(folder) / data, ndmin=2)
    frequency, density = table[:, 0], np.abs(table[:, 1])
    if frequency.size < 2 or not np.all(np.isfinite(density)):
        raise ngspice.SimulationError("the noise run gave no finite spectrum")
    return frequency, density


def nominal_loop(frequency):
    """Open-loop gain of the model's nominal loop: Icp at code 24, the nominal Kvco at N = 28, the filter."""
    blocks = type("Nominal", (), NOMINAL_FILTER)
    return model.open_loop(blocks, ICP_NOMINAL_UA * 1e-6, KVCO_NOMINAL, NOMINAL_RATIO, frequency)


def loop_jitter(frequency, density, gain, carrier, low=NOISE_LOW, high=NOISE_HIGH, loop=nominal_loop):
    """Rms jitter in seconds that a noise density (V/rtHz) on a node of gain (Hz/V) adds to a carrier, through
    the loop's high-pass on the oscillator's phase, from low to high."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal one-dimensional arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low or frequency[-1] < high:
        raise ValueError(f"the spectrum must rise over {low:g} to {high:g} Hz")
    if not carrier > 0:
        raise ValueError(f"carrier must be positive, not {carrier}")

    # Integrate the phase noise on a fine logarithmic grid
    grid = np.geomspace(low, high, 4001)
    noise = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30))))
    open_ = loop(grid)
    phase_density = (gain * noise / grid) ** 2 * np.abs(1 / (1 + open_)) ** 2
    variance = float(np.sum(0.5 * (phase_density[1:] + phase_density[:-1]) * np.diff(grid)))
    return np.sqrt(variance) / (2 * np.pi * carrier)


# Figures, table and plot

def figures(vctrl, curves, threshold):
    overlaps = band_overlaps(curves)
    found = {"fmin_ghz": curves[0].min(), "fmax_ghz": curves[-1].max(), "overlap_min_pct": overlaps.min(),
             "top_band_ghz": curves[-1, -1]}

    # Apply the counted search at every ratio
    rows, spreads = [], []
    for ratio in RATIOS:
        target = ratio * FREF_GHZ
        try:
            band, margin = headroom(curves, target, threshold)
        except ValueError as error:
            log(f"N = {ratio}: {error}")
            rows = None
            break
        rows.append((ratio, band, margin))
        spreads.append(slope_spread(vctrl, curves[band]))
    if rows is not None:
        found["headroom_min_pct"] = min(margin for _, _, margin in rows)
        found["slope_spread_max"] = max(spreads)
        for ratio, band, margin in rows:
            log(f"N = {ratio}: band {band}, headroom {margin:.1f}%")

    # Report the gain at the lock point of N = 28 and over the other lock points
    if rows is not None:
        slopes = {}
        for ratio, band, _ in rows:
            try:
                slopes[ratio] = lock_slope(vctrl, curves[band], ratio * FREF_GHZ)[1]
            except ValueError as error:
                log(f"N = {ratio}: {error}")
        band = dict((ratio, band) for ratio, band, _ in rows)[LOCK_RATIO]
        found["band_n28"] = band
        found["f_vlow_n28_ghz"] = curves[band, 0]
        if LOCK_RATIO in slopes:
            found["kvco_n28_ghz_per_v"] = slopes[LOCK_RATIO]
        if slopes:
            found["kvco_min_ghz_per_v"] = min(slopes.values())
            found["kvco_max_ghz_per_v"] = max(slopes.values())
    return found


def write_table(path, vctrl, curves, vdd):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "vctrl_of_vdd", "frequency_ghz"])
        for band, curve in enumerate(curves):
            for level, frequency in zip(vctrl, curve):
                writer.writerow([band, f"{level:.5f}", f"{level / vdd:.3f}", f"{frequency:.5f}"])


def plot(path, vctrl, curves, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    colours = pyplot.cm.viridis(np.linspace(0, 0.95, len(curves)))
    for band, (curve, colour) in enumerate(zip(curves, colours)):
        axes.plot(vctrl, curve, color=colour, marker=".", markersize=3, linewidth=1)
        axes.annotate(str(band), (vctrl[-1], curve[-1]), fontsize=6, xytext=(3, -2), textcoords="offset points")
    for limit in (FMIN_GHZ, FMAX_GHZ):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency at the clock buffer (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def read_table(path):
    """Control window as a fraction of vdd and the curves of a table written by write_table."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{path} holds no tuning points")
    bands = sorted({int(row["band"]) for row in rows})
    fraction = np.array([float(row["vctrl_of_vdd"]) for row in rows if int(row["band"]) == bands[0]])
    curves = np.array([[float(row["frequency_ghz"]) for row in rows if int(row["band"]) == band] for band in bands])
    return fraction, _curves(curves)


def plot_corners(path, tables):
    """Tuning curves of several corners on one plot, against vctrl as a fraction of vdd."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4.5), dpi=80)
    colours = pyplot.cm.tab10(np.arange(len(tables)))
    for (name, table), colour in zip(tables.items(), colours):
        fraction, curves = read_table(table)
        for band, curve in enumerate(curves):
            axes.plot(fraction, curve, color=colour, linewidth=0.8, label=name if band == 0 else None)
    for limit in (FMIN_GHZ, FMAX_GHZ):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl / vdd")
    axes.set_ylabel("frequency at the clock buffer (GHz)")
    axes.set_title("Ring VCO tuning, 16 bands, schematic with junctions", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def sweep(header, netlist, kit, folder, vdd, temperature=None, bias_record=None, levels=None):
    """Tuning curves of every band, each guessed from the one below, and the time steps they took.

    levels replaces the control window's POINTS voltages."""
    curves, steps = [], 0
    points = POINTS if levels is None else len(levels)
    estimate, fastest = np.full(points, FIRST_GUESS_GHZ), FIRST_FASTEST_GHZ
    suffix = "" if temperature is None else f"_t{temperature:g}"
    for band in range(BANDS):
        started = clock.time()
        vctrl, frequency, count = measure_band(header, netlist, kit, folder, band, vdd, estimate, fastest,
                                               temperature, f"band{band}{suffix}", bias_record if band == 0 else None,
                                               levels)
        fastest = None
        curves.append(frequency)
        steps += count
        where = "" if temperature is None else f" at {temperature:g} C"
        log(f"band {band}{where}: {frequency[0]:.3f} to {frequency[-1]:.3f} GHz, {clock.time() - started:.1f} s")
        ratio = frequency / curves[-2] if band > 0 else np.full(points, 1.05)
        estimate = frequency * np.clip(ratio, 1.02, 1.15) * 1.03
    return vctrl, np.array(curves), steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="also write the tuning plot to this path")
    parser.add_argument("--corners", nargs="+", metavar="NAME=TABLE",
                        help="only draw the tables of several corners' runs into the --plot path")
    arguments = parser.parse_args()
    if arguments.corners:
        if not arguments.plot:
            parser.error("--corners needs --plot")
        plot_corners(arguments.plot, dict(item.split("=", 1) for item in arguments.corners))
        return 0

    header, netlist, folder = ngspice.corner()
    vdd = ngspice.corner_value("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    here = ngspice.header_temperature(header)
    netlist = bench_netlist(netlist, folder)
    text = netlist.read_text()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
    if missing:
        raise ngspice.SimulationError(f"the netlist has no {', '.join(missing)}")
    kit = folder / "kit_cells.spice"
    kit.write_text(kitcells.extract([INVERTER]))

    # Sweep every band at the corner, with the bias start read from band 0
    began = clock.time()
    bias = []
    vctrl, curves, steps = sweep(header, netlist, kit, folder, vdd, bias_record=bias)
    log(f"bias: the footer gate holds {1e3 * bias[1]:.1f} mV from {1e9 * bias[0]:.3f} ns, before the first window")

    # Sweep again at each end of the temperature range that the corner does not sit at
    ends = {}
    for temperature in (COLD, HOT):
        if temperature == here:
            ends[temperature] = curves
            continue
        _, ends[temperature], count = sweep(header, netlist, kit, folder, vdd, temperature)
        steps += count
    elapsed = clock.time() - began

    # Compare the clock-input copy with the whole divider at mid-band and mid-window
    middle = BANDS // 2
    error = divider_check(header, netlist, kit, folder, vdd, middle, float(np.interp(0.5 * vdd, vctrl, curves[middle])))
    log(f"divider copy against the whole divider: {error:+.3f}% at band {middle}, vctrl = vdd/2")

    # Choose the search threshold from the drift, then hold each end's band at the other end
    drift_pct = drift(ends[COLD], ends[HOT])
    threshold = search_threshold(drift_pct)
    log(f"drift over {COLD:g} to {HOT:g} C: {drift_pct:.2f}% either way, threshold {threshold}")
    found = {"bias_start_ns": 1e9 * bias[0], "bias_vb_mv": 1e3 * bias[1], "drift_pct": drift_pct}
    if threshold is not None:
        found["search_threshold"] = threshold
        found.update(figures(vctrl, curves, threshold))
        try:
            rows = drift_margins(ends[COLD], ends[HOT], [ratio * FREF_GHZ for ratio in RATIOS], threshold)
        except ValueError as failure:
            log(f"drift: {failure}")
        else:
            for target, name, band, margin in rows:
                log(f"N = {round(target / FREF_GHZ)}: band {band} searched {name}, {margin:.1f}% left at the other end")
            found["drift_margin_min_pct"] = min(margin for _, _, _, margin in rows)
    else:
        log(f"a drift of {drift_pct:.2f}% is past every search threshold")

    # Gain on the footer gate, its bias noise through the nominal loop, and supply pushing, at N = 28
    if "band_n28" in found:
        band = int(found["band_n28"])
        target = LOCK_RATIO * FREF_GHZ
        try:
            lock = lock_slope(vctrl, curves[band], target)[0]
        except ValueError as error:
            log(f"footer gate: {error}")
        else:
            gain, gate = footer_gain(header, netlist, kit, folder, band, vdd, lock, target)
            frequency, density = footer_noise(header, netlist, folder, band, lock)
            jitter = loop_jitter(frequency, density, gain * 1e9, target * 1e9)
            at_megahertz = float(np.interp(1e6, frequency, density))
            log(f"footer gate {1e3 * gate:.1f} mV at band {band}, vctrl {lock:.4f} V: gain {gain:.2f} GHz/V, "
                f"noise {1e9 * at_megahertz:.3f} nV/rtHz at 1 MHz, {1e12 * jitter:.4f} ps rms through the nominal loop")
            found["footer_gain_ghz_per_v"] = gain
            found["footer_gate_mv"] = 1e3 * gate
            found["footer_noise_nv_1mhz"] = 1e9 * at_megahertz
            found["bias_jitter_ps"] = 1e12 * jitter
            pushing_band = searched_band(curves, PUSHING_GHZ, threshold or THRESHOLDS[0][1])
            pushing_v = float(np.interp(PUSHING_GHZ, curves[pushing_band], vctrl))
            found["supply_pushing_mhz_per_mv"] = supply_pushing(header, netlist, kit, folder, pushing_band, vdd,
                                                                pushing_v, PUSHING_GHZ)
            log(f"supply pushing at {PUSHING_GHZ:g} GHz, band {pushing_band}, vctrl {pushing_v:.4f} V: "
                f"{found['supply_pushing_mhz_per_mv']:.3f} MHz/mV")

    # Write the tables and plot beside the run
    write_table(folder / "ring_tuning.csv", vctrl, curves, vdd)
    for temperature, table in ends.items():
        write_table(folder / f"ring_tuning_t{temperature:g}.csv", vctrl, table, vdd)
    title = f"Ring VCO tuning, schematic, corner {corner or 'unknown'}"
    plot(folder / "ring_tuning.png", vctrl, curves, title)
    if arguments.plot:
        arguments.plot.parent.mkdir(parents=True, exist_ok=True)
        plot(arguments.plot, vctrl, curves, title)
    log(f"{steps} time steps in {elapsed:.0f} s, {1e3 * elapsed / steps:.2f} ms a step")

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"divider_load_error_pct = {error:.4f}")
    print(f"sweep_seconds = {elapsed:.1f}")
    if abs(error) > DIVIDER_TOLERANCE_PCT:
        log(f"the divider copy is {error:+.3f}% off the whole divider, over {DIVIDER_TOLERANCE_PCT}%")
        return 1
    wanted = ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "headroom_min_pct", "kvco_n28_ghz_per_v", "f_vlow_n28_ghz",
              "top_band_ghz", "search_threshold", "drift_margin_min_pct", "footer_gain_ghz_per_v", "bias_jitter_ps",
              "supply_pushing_mhz_per_mv")
    absent = [name for name in wanted if name not in found]
    if absent:
        log(f"no value for {', '.join(absent)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
