#!/usr/bin/env python3
"""Charge pump and bias bench"""
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import kitcells, ngspice  # noqa: E402

CODES = tuple(range(16, 32))
NOMINAL_CODE = 24
STEP_LIMIT_PCT = 6.5
OFF_CHARGE_LIMIT = 1e-15
WINDOW = (0.3, 0.7)
GRID = np.linspace(WINDOW[0], WINDOW[1], 9)
SWEEP_SPAN = 0.24
SWEEP_POINTS = 48
TURN = 1 / 3
HOLD_OHMS = 100
EDGE = 15e-12
T_REF = 4e-9
T_VCO = 1 / 7.0e9
OVERLAP = 40e-12
CYCLES = 10
SKIPPED = 4
# Detector pulses as the loop closes, fb 120 ps ahead of ref and a 35 ps reset, into 0.42 vdd
OFF_LEAD = 120e-12
OFF_RESET = 35e-12
OFF_LEVEL = 0.42
HOLD_STEP = 600e-9
SETTLE_BAND = 2e-3
DRIVER = "INVx1_ASAP7_75t_R"
SWITCH_DRIVER = "INVx2_ASAP7_75t_R"
FIGURES = (*(f"icp{code}_ua" for code in CODES), *(f"step{code}_pct" for code in CODES[1:]), "step_max_pct",
           *(f"updn_mismatch_icp{code}_pct" for code in CODES), "updn_mismatch_max_pct",
           f"icp{NOMINAL_CODE}_spread_pct", "hold_low_error_mv", "hold_mid_error_mv", "hold_error_mv",
           "hold_span_error_pct", "hold_settle_ns", "net_charge_fc", "net_charge_lsb", "overlap_ps", "power_uw",
           "off_charge_fc", "bias_start_ns", "vbn_mv", "pump_bias_start_ns", "step_ms")


class LimitError(ValueError):
    """A figure beyond the bound that the bench itself enforces."""


def log(message):
    print(f"pump: {message}", file=sys.stderr, flush=True)


# Measurements

def waveform(time, value, names="time and value", rising=True):
    """Two equal, finite one-dimensional arrays, the first strictly rising unless told otherwise."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError(f"{names} must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{names} hold a value that is not finite")
    if rising and np.any(np.diff(time) <= 0):
        raise ValueError(f"{names.split()[0]} does not rise")
    return time, value


def on_grid(vout, current, grid):
    """Current at each grid voltage, interpolated along a sweep of the output voltage."""
    vout, current = waveform(vout, current, "vout and current")
    grid = np.asarray(grid, dtype=float)
    if grid.min() < vout[0] or grid.max() > vout[-1]:
        raise ValueError("sweep does not cover the grid")
    return np.interp(grid, vout, current)


def rising_part(sweep, vout, current):
    """The part of a mid, bottom, top sweep from the bottom up."""
    sweep = np.asarray(sweep, dtype=float)
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    if sweep.ndim != 1 or sweep.shape != vout.shape or sweep.shape != current.shape:
        raise ValueError("sweep, vout and current must be equal one-dimensional arrays")
    rising = sweep >= TURN - 1e-6
    if np.count_nonzero(rising) < 2:
        raise ValueError("the sweep never turns up")
    return vout[rising], current[rising]


def mismatch_pct(up, down):
    """UP against DN at each point, in percent of their mean; positive when UP is larger."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise ValueError("UP and DN currents must be equal non-empty arrays")
    mean = (up + down) / 2
    if np.any(mean <= 0) or np.any(up < 0) or np.any(down < 0):
        raise ValueError("pump currents must be positive magnitudes")
    return 100 * (up - down) / mean


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(values[np.argmax(np.abs(values))])


def charge_per_cycle(time, current, start, cycles, period):
    """Mean charge per cycle of a current over whole cycles from start."""
    time, current = waveform(time, current, "time and current")
    if cycles < 1 or period <= 0:
        raise ValueError("need at least one cycle of positive length")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError("the cycles lie outside the waveform")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    ends = np.interp([start, min(stop, time[-1])], time, running)
    return (ends[1] - ends[0]) / cycles


def mean_over(time, value, start, stop):
    """Time-weighted mean of a waveform from start to stop."""
    time, value = waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the span lies outside the waveform")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    ends = np.interp([start, stop], time, running)
    return float((ends[1] - ends[0]) / (stop - start))


def settle_time(time, value, target, band, start):
    """Time after start until value stays within band of target to the end of the waveform."""
    time, value = waveform(time, value, rising=False)
    if band <= 0:
        raise ValueError("band must be positive")
    after = time >= start
    if not np.any(after):
        raise ValueError("start lies after the waveform")
    outside = after & (np.abs(value - target) > band)
    if outside[-1]:
        raise ValueError("value does not settle within the waveform")
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return float(time[last + 1] - start)


def pulse_overlap(time, first, second, threshold):
    """Mean time per pulse that both signals spend above threshold."""
    time = np.asarray(time, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if time.ndim != 1 or time.shape != first.shape or time.shape != second.shape or time.size < 2:
        raise ValueError("time and signals must be equal one-dimensional arrays")
    both = ((first > threshold) & (second > threshold)).astype(float)
    starts = np.count_nonzero(np.diff(both) > 0)
    if starts == 0:
        raise ValueError("the signals never overlap")
    return float(np.sum(np.diff(time) * (both[1:] + both[:-1]) / 2) / starts)


def steps_pct(currents):
    """Rise from each code's current to the next one's, in percent of the lower."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)):
        raise ValueError("need two or more finite currents in code order")
    if np.any(currents <= 0):
        raise ValueError("pump currents must be positive")
    return 100 * (currents[1:] / currents[:-1] - 1)


def check_off_charge(charge):
    """Fail when the charge a cycle with the bias off is beyond its bound."""
    if not np.isfinite(charge):
        raise ValueError("no finite charge with the bias off")
    if abs(charge) > OFF_CHARGE_LIMIT:
        raise LimitError(f"off_charge_fc = {1e15 * charge:.4g}: the bias-off charge is beyond "
                         f"{1e15 * OFF_CHARGE_LIMIT:.0f} fC a cycle")


def check_steps(steps):
    """Fail when a step between codes in use reaches the architecture's bound."""
    largest = float(np.max(steps))
    if not np.isfinite(largest):
        raise ValueError("no finite step between codes")
    if largest >= STEP_LIMIT_PCT:
        raise LimitError(f"step_max_pct = {largest:.4g}: a step between codes in use is not under "
                         f"{STEP_LIMIT_PCT}%")


def cost_ms(log_text):
    """CPU milliseconds per accepted transient step from ngspice's rusage lines."""
    seconds = re.search(r"Transient analysis time\s*=\s*([-+0-9.eE]+)", log_text)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log_text)
    if not seconds or not points or int(points.group(1)) == 0:
        raise ValueError("no transient time or step count in the log")
    return 1e3 * float(seconds.group(1)) / int(points.group(1))


# Decks

def drivers(vdd, levels, switch=()):
    """A kit inverter for every digital input, its input fed through 100 ohm from a DC source."""
    lines = []
    for node, level in levels.items():
        cell = SWITCH_DRIVER if node in switch else DRIVER
        lines += [f"vs_{node} s_{node} 0 {0 if level else vdd}",
                  f"rs_{node} s_{node} i_{node} 100",
                  f"xd_{node} 0 vdrv i_{node} {node} {cell}"]
    return lines


def opening(header, netlist, kit, title):
    return [f"* {title}", ngspice.include_lines(header, netlist, [kit]), "",
            "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}"]


PUMP = "xpump vdd 0 vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid out nbias charge_pump"
BIAS = "xbias vdd 0 en vbn vmid vlow bias"
FILTER = "xfilter out 0 loop_filter"


def code_levels(code):
    return {f"icp{bit}": code >> bit & 1 for bit in range(5)}


def dc_states():
    return [(code, name) for code in CODES for name in ("up", "dn")]


def dc_deck(header, netlist, kit, vdd, states, points, shunt, name="dc", span=SWEEP_SPAN):
    levels = {"en": 1, "hold": 0, "hold_mid": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **code_levels(CODES[0])}
    lines = opening(header, netlist, kit, "pump DC currents across the window")
    lines += drivers(vdd, levels, switch=("up", "upb", "dn", "dnb"))

    # Run out from mid-window to the bottom and up to the top in one sweep, so that each state needs one
    # operating point, solved at mid-window where it converges without source stepping. Sweeping down across
    # the window fails now and then at ff, so the long part rises.
    lines += [BIAS, PUMP, "vsweep sweep 0 0",
              f"bhold hsrc 0 v = {{vdd}} * (0.5 - {span} * (v(sweep) < {TURN} ? v(sweep) / {TURN} : "
              f"(1 + {TURN} - 2 * v(sweep)) / (1 - {TURN})))",
              "vhold held hsrc 0", f"rhold held out {HOLD_OHMS}", "",

              # Allow 200 iterations a point and put a conductance from every node to ground, because at ff and
              # ss the default 50 falls back to gmin stepping along the sweep and the follower's stacked nodes
              # leave the matrix near singular; 100 pS moves the currents by under 0.03%
              f".options itl2=200 rshunt={shunt:.0e}", ".control"]
    drive = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, "dn": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}}
    for code, state in states:
        for node, level in {**code_levels(code), **drive[state]}.items():
            lines.append(f"alter vs_{node} dc={0 if level else vdd}")
        lines += [f"dc vsweep 0 {1 + 0.25 / points:.9f} {1 / points:.9f}",
                  f"wrdata dc_{code}_{state}.dat v(out) i(vhold)"]
    lines += [f"echo {name}_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_complete(path, points):
    """True when a sweep's file holds every point of the sweep."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        return False
    data = np.loadtxt(path, ndmin=2)
    return data.shape[1] == 4 and data.shape[0] == points + 1 and data[-1, 0] > 1 - 0.5 / points


def run_sweeps(header, netlist, kit, vdd, folder, states=None, span=SWEEP_SPAN):
    """Every DC state, or those given, with one retry at a finer step and a smaller shunt for sweeps that stopped.

    span is the sweep's reach either side of mid-window, as a share of vdd."""
    states = dc_states() if states is None else list(states)
    attempts = (("dc", SWEEP_POINTS, 1e10), ("dc_retry", 2 * SWEEP_POINTS, 1e12))
    for name, points, shunt in attempts:
        begun = clock.time()
        try:
            simulate(dc_deck(header, netlist, kit, vdd, states, points, shunt, name, span), folder, name)
        except ngspice.SimulationError as error:
            log(f"{name}: stopped after {clock.time() - begun:.0f} s: {error}")
        states = [(code, state) for code, state in states
                  if not sweep_complete(folder / f"dc_{code}_{state}.dat", points)]
        if not states:
            return
        log(f"{name}: {len(states)} sweeps stopped short: "
            f"{', '.join(f'icp {code} {state.upper()}' for code, state in states)}")
    raise ngspice.SimulationError(f"DC sweeps stopped short after a retry: "
                                  f"{', '.join(f'icp {code} {state.upper()}' for code, state in states)}")


def pulse_source(node, vdd, high, delay):
    """The inverter input for a node that must be high (or low) for OVERLAP at each reference edge."""
    # The drivers' unequal edges stretch the pulse by about 10 ps at tt, so the source is that much shorter
    width = OVERLAP - 10e-12
    low, peak = (vdd, 0) if high else (0, vdd)
    return [f"vs_{node} s_{node} 0 PULSE({low} {peak} {delay:.4e} {EDGE:.1e} {EDGE:.1e} {width:.4e} {T_REF:.1e})",
            f"rs_{node} s_{node} i_{node} 100",
            f"xd_{node} 0 vdrv i_{node} {node} {SWITCH_DRIVER}"]


def charge_deck(header, netlist, kit, vdd):
    lines = opening(header, netlist, kit, "pump net charge of repeated UP and DN overlaps")
    lines += drivers(vdd, {"en": 1, "hold": 0, "hold_mid": 0, **code_levels(NOMINAL_CODE)})
    delay = T_REF / 2
    for node, high in (("up", True), ("upb", False), ("dn", True), ("dnb", False)):
        lines += pulse_source(node, vdd, high, delay)
    lines += [BIAS, PUMP, FILTER, "vhold hsrc 0 {vdd/2}", f"rhold hsrc out {HOLD_OHMS}", "",
              ".options method=trap",
              f".tran 0.5p {CYCLES * T_REF:.4e} 0 {T_VCO / 50:.4e}",
              ".control", "run", "rusage trantime tranpoints",
              "wrdata charge.dat i(vhold) i(vdd) v(up) v(dn)",
              "echo charge_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def off_deck(header, netlist, kit, vdd):
    """Detector pulses into a held output with the bias off."""
    lines = opening(header, netlist, kit, "pump with the bias off under detector pulses")
    lines += drivers(vdd, {"en": 0, "hold": 0, "hold_mid": 0, **code_levels(NOMINAL_CODE)})
    edge = T_REF / 2
    pulses = {"dn": (edge - OFF_LEAD, OFF_LEAD + OFF_RESET), "up": (edge, OFF_RESET)}
    for node, (start, width) in pulses.items():
        for name, high in ((node, True), (f"{node}b", False)):
            low, peak = (vdd, 0) if high else (0, vdd)
            lines += [f"vs_{name} s_{name} 0 PULSE({low} {peak} {start:.4e} {EDGE:.1e} {EDGE:.1e} "
                      f"{width - EDGE:.4e} {T_REF:.1e})",
                      f"rs_{name} s_{name} i_{name} 100",
                      f"xd_{name} 0 vdrv i_{name} {name} {SWITCH_DRIVER}"]
    lines += [BIAS, PUMP, FILTER, f"vhold hsrc 0 {{{OFF_LEVEL}*vdd}}", f"rhold hsrc out {HOLD_OHMS}", "",
              ".options method=trap",
              f".tran 0.5p {CYCLES * T_REF:.4e} 0 {T_VCO / 50:.4e}",
              ".control", "run",
              "wrdata off.dat i(vhold) v(vbn)",
              "echo off_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck(header, netlist, kit, vdd):
    """Held at vlow, stepped to vmid, then back to vlow; out drives the loop filter."""
    lines = opening(header, netlist, kit, "pump hold and hold_mid into the loop filter")
    lines += drivers(vdd, {"en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **code_levels(NOMINAL_CODE)})
    first, second = 20e-9, 20e-9 + HOLD_STEP
    for node, levels in (("hold", (1, 0, 1)), ("hold_mid", (0, 1, 0))):
        points = []
        for at, before, after in ((first, levels[0], levels[1]), (second, levels[1], levels[2])):
            points += [f"{at:.4e} {0 if before else vdd}", f"{at + EDGE:.4e} {0 if after else vdd}"]
        lines += [f"vs_{node} s_{node} 0 PWL(0 {0 if levels[0] else vdd} {' '.join(points)})",
                  f"rs_{node} s_{node} i_{node} 100",
                  f"xd_{node} 0 vdrv i_{node} {node} {DRIVER}"]
    stop = second + HOLD_STEP

    # Force 5 ps steps across each mode change, where a 200 ps step makes ngspice stop on a too-small timestep
    ticks = [at + 5e-12 * step for at in (first, second) for step in range(-20, 61)]
    points = " ".join(f"{at:.6e} {index % 2}" for index, at in enumerate(ticks))
    lines += [f"vtick tick 0 PWL(0 0 {points})", "rtick tick 0 1k"]

    lines += [BIAS, PUMP, FILTER, "", ".options method=trap",
              f".tran 1p {stop:.4e} 0 200p",
              ".control", "run",
              "wrdata hold.dat v(out) v(vlow) v(vmid)",
              "echo hold_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", (first, second, stop)


def start_deck(header, netlist, kit, vdd):
    """The blocks' supply ramps from zero in 1 ns; the drivers sit on their own supply."""
    lines = ["* bias start-up", ngspice.include_lines(header, netlist, [kit]), "",
             f"vdd vdd 0 PWL(0 0 1n {vdd})", "vdrv vdrv 0 {vdd}"]
    lines += drivers(vdd, {"en": 1, "hold": 1, "hold_mid": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1,
                              **code_levels(NOMINAL_CODE)})
    lines += [BIAS, PUMP, FILTER, "", ".options method=trap",
              ".tran 1p 80n 0 20p",
              ".control", "run",
              "wrdata start.dat v(vbn) v(xpump.nbias) v(xpump.pbias)",
              "echo start_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def simulate(deck, folder, name):
    begun = clock.time()
    _, text = ngspice.run(deck, folder, name, expect=(f"{name}_done",))
    log(f"{name}: done in {clock.time() - begun:.0f} s")
    return text


def dc_figures(folder, vdd):
    grid = GRID * vdd
    middle = len(GRID) // 2
    found, mismatches, means = {}, [], []
    for code in CODES:

        # Take both currents at the same output voltages
        currents = {}
        for name, sign in (("up", 1), ("dn", -1)):
            sweep, (vout, current) = ngspice.read_wrdata(folder / f"dc_{code}_{name}.dat")
            vout, current = rising_part(sweep, vout, current)
            currents[name] = sign * on_grid(vout, current, grid)
        spread = mismatch_pct(currents["up"], currents["dn"])
        mismatches.append(spread)
        mean = (currents["up"] + currents["dn"]) / 2
        means.append(mean[middle])
        found[f"icp{code}_ua"] = 1e6 * mean[middle]
        found[f"updn_mismatch_icp{code}_pct"] = worst(spread)
        if code == NOMINAL_CODE:
            found[f"icp{code}_spread_pct"] = 100 * (mean.max() - mean.min()) / mean[middle]

    # Step from each code to the next at mid-window
    steps = steps_pct(means)
    for code, step in zip(CODES[1:], steps):
        found[f"step{code}_pct"] = step
    found["step_max_pct"] = float(np.max(steps))
    found["updn_mismatch_max_pct"] = worst(mismatches)

    for index, code in enumerate(CODES):
        step = f"{steps[index - 1]:5.2f}%" if index else "     -"
        log(f"icp {code}: {1e6 * means[index]:6.2f} uA, step {step}, "
            f"UP/DN mismatch {found[f'updn_mismatch_icp{code}_pct']:+.2f}% over the window")
    return found


def charge_figures(folder, vdd, text, icp_ua):
    time, (held, supply, up, down) = ngspice.read_wrdata(folder / "charge.dat")
    start = SKIPPED * T_REF
    cycles = CYCLES - SKIPPED
    # Read the pump's output as the current taken by the holding source
    charge = charge_per_cycle(time, held, start, cycles, T_REF)
    drawn = -charge_per_cycle(time, supply, start, cycles, T_REF)
    lsb = 1e-6 * icp_ua * T_VCO / 128
    return {"net_charge_fc": 1e15 * charge, "net_charge_lsb": charge / lsb,
            "overlap_ps": 1e12 * pulse_overlap(time, up, down, vdd / 2),
            "power_uw": 1e6 * vdd * drawn / T_REF, "step_ms": cost_ms(text)}


def off_figures(folder):
    time, (held, vbn) = ngspice.read_wrdata(folder / "off.dat")
    if np.max(np.abs(vbn)) > 0.05:
        raise ValueError(f"vbn reaches {np.max(np.abs(vbn)):.3f} V with the bias off")
    charge = charge_per_cycle(time, held, SKIPPED * T_REF, CYCLES - SKIPPED, T_REF)
    return {"off_charge_fc": 1e15 * charge}


def hold_figures(folder, times):
    first, second, stop = times
    time, (out, low, mid) = ngspice.read_wrdata(folder / "hold.dat")

    # Take vmid and vlow as their mean over the last 100 ns of each phase, because trap rings from step
    # to step on the divider's high-impedance nodes (about 3 mV peak to peak at ff) while out stays still
    mid_level = mean_over(time, mid, second - 101e-9, second - 1e-9)
    low_level = mean_over(time, low, stop - 101e-9, stop - 1e-9)

    # Compare the held output with its targets 1 ns before each phase ends
    at_mid = np.interp(second - 1e-9, time, out) - mid_level
    at_low = np.interp(stop - 1e-9, time, out) - low_level
    held_span = np.interp(second - 1e-9, time, out) - np.interp(stop - 1e-9, time, out)

    # Time each step into a 2 mV band
    window = time <= second
    rise = settle_time(time[window], out[window], mid_level, SETTLE_BAND, first)
    fall = settle_time(time, out, low_level, SETTLE_BAND, second)
    return {"hold_low_error_mv": 1e3 * at_low, "hold_mid_error_mv": 1e3 * at_mid,
            "hold_error_mv": 1e3 * max(abs(at_low), abs(at_mid)),
            "hold_span_error_pct": 100 * (held_span / (mid_level - low_level) - 1),
            "hold_settle_ns": 1e9 * max(rise, fall)}


def start_figures(folder):
    time, (vbn, nbias, pbias) = ngspice.read_wrdata(folder / "start.dat")
    final = vbn[-1]
    if not final > 0.1:
        raise ValueError(f"vbn ends at {final:.3f} V, the bias did not start")

    # Time the pump's own bias lines into 2% of their final values as well
    legs = max(settle_time(time, line, line[-1], 0.02 * abs(line[-1]), 0.0) for line in (nbias, pbias))
    return {"bias_start_ns": 1e9 * settle_time(time, vbn, final, 0.02 * final, 0.0), "vbn_mv": 1e3 * final,
            "pump_bias_start_ns": 1e9 * legs}


def main():
    header, netlist, folder = ngspice.corner()
    vdd = ngspice.corner_value("vdd")
    kit = folder / "kit_cells.spice"
    kit.write_text(kitcells.extract([DRIVER, SWITCH_DRIVER]))
    log(f"corner at {vdd} V in {folder}")

    # Sweep the output across the window with the switches held
    found = {}
    log(f"DC sweeps at icp {CODES[0]} to {CODES[-1]}")
    run_sweeps(header, netlist, kit, vdd, folder)
    found.update(dc_figures(folder, vdd))

    # Run overlap pulses into a held mid-window output
    log(f"{CYCLES} reference cycles of {1e12 * OVERLAP:.0f} ps overlaps at icp {NOMINAL_CODE}")
    text = simulate(charge_deck(header, netlist, kit, vdd), folder, "charge")
    found.update(charge_figures(folder, vdd, text, found[f"icp{NOMINAL_CODE}_ua"]))

    # Pulse the switches with the bias off
    log(f"{CYCLES} reference cycles of detector pulses with the bias off")
    simulate(off_deck(header, netlist, kit, vdd), folder, "off")
    found.update(off_figures(folder))

    # Step between the hold modes into the filter
    log("hold, hold_mid and hold again into the filter")
    deck, times = hold_deck(header, netlist, kit, vdd)
    simulate(deck, folder, "hold")
    found.update(hold_figures(folder, times))

    # Ramp the supply and watch vbn and the pump bias lines
    log("bias start-up from a 1 ns supply ramp")
    simulate(start_deck(header, netlist, kit, vdd), folder, "start")
    found.update(start_figures(folder))

    # Print every figure or fail
    missing = [name for name in FIGURES if name not in found or not np.isfinite(found[name])]
    if missing:
        raise ngspice.SimulationError(f"no value for {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")

    # Judge the bounded figures once every figure is out
    problems = []
    for check, value in ((check_steps, [found[f"step{code}_pct"] for code in CODES[1:]]),
                         (check_off_charge, 1e-15 * found["off_charge_fc"])):
        try:
            check(value)
        except LimitError as error:
            problems.append(str(error))
    if problems:
        raise LimitError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
