#!/usr/bin/env python3
"""Charge pump and bias bench"""
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import kitcells, ngspice  # noqa: E402

CODES = (0, 7, 31)
WINDOW = (0.3, 0.7)
GRID = np.linspace(WINDOW[0], WINDOW[1], 9)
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
FIGURES = ("icp0_ua", "icp7_ua", "icp31_ua", "icp7_spread_pct", "updn_mismatch_max_pct", "updn_mismatch_icp7_pct",
           "hold_low_error_mv", "hold_mid_error_mv", "hold_error_mv", "hold_span_error_pct", "hold_settle_ns",
           "net_charge_fc", "net_charge_lsb", "overlap_ps", "power_uw", "off_charge_fc", "bias_start_ns", "vbn_mv",
           "step_ms")


def log(message):
    print(f"pump: {message}", file=sys.stderr, flush=True)


# Measurements

def on_grid(vout, current, grid):
    """Current at each grid voltage, interpolated along a sweep of the output voltage."""
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if vout.ndim != 1 or vout.shape != current.shape or vout.size < 2:
        raise ValueError("vout and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(current))):
        raise ValueError("sweep holds a value that is not finite")
    if np.any(np.diff(vout) <= 0):
        raise ValueError("output voltage does not rise along the sweep")
    if grid.min() < vout[0] or grid.max() > vout[-1]:
        raise ValueError("sweep does not cover the grid")
    return np.interp(grid, vout, current)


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
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    if cycles < 1 or period <= 0:
        raise ValueError("need at least one cycle of positive length")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError("the cycles lie outside the waveform")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    ends = np.interp([start, min(stop, time[-1])], time, running)
    return (ends[1] - ends[0]) / cycles


def settle_time(time, value, target, band, start):
    """Time after start until value stays within band of target to the end of the waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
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


PUMP = "xpump vdd 0 vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid out charge_pump"
BIAS = "xbias vdd 0 en vbn vmid vlow bias"
FILTER = "xfilter out 0 loop_filter"


def code_levels(code):
    return {f"icp{bit}": code >> bit & 1 for bit in range(5)}


def dc_deck(header, netlist, kit, vdd):
    levels = {"en": 1, "hold": 0, "hold_mid": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **code_levels(0)}
    lines = opening(header, netlist, kit, "pump DC currents across the window")
    lines += drivers(vdd, levels, switch=("up", "upb", "dn", "dnb"))
    lines += [BIAS, PUMP, "vhold hsrc 0 {vdd/2}", f"rhold hsrc out {HOLD_OHMS}", "", ".control"]
    states = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, "dn": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}}
    for code in CODES:
        for name, state in states.items():
            for node, level in {**code_levels(code), **state}.items():
                lines.append(f"alter vs_{node} dc={0 if level else vdd}")
            lines += [f"dc vhold {0.2 * vdd:.5f} {0.8 * vdd:.5f} {0.02 * vdd:.5f}",
                      f"wrdata dc_{code}_{name}.dat v(out) i(vhold)"]
    lines += ["echo dc_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    lines += drivers(vdd, {"en": 1, "hold": 0, "hold_mid": 0, **code_levels(7)})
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
    lines += drivers(vdd, {"en": 0, "hold": 0, "hold_mid": 0, **code_levels(7)})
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
    lines += drivers(vdd, {"en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **code_levels(7)})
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
    lines += drivers(vdd, {"en": 1, "hold": 1, "hold_mid": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **code_levels(7)})
    lines += [BIAS, PUMP, FILTER, "", ".options method=trap",
              ".tran 1p 80n 0 20p",
              ".control", "run",
              "wrdata start.dat v(vbn)",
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
    found, mismatches = {}, []
    for code in CODES:

        # Take both currents at the same output voltages
        currents = {}
        for name, sign in (("up", 1), ("dn", -1)):
            _, (vout, current) = ngspice.read_wrdata(folder / f"dc_{code}_{name}.dat")
            currents[name] = sign * on_grid(vout, current, grid)
        spread = mismatch_pct(currents["up"], currents["dn"])
        mismatches.append(spread)
        mean = (currents["up"] + currents["dn"]) / 2
        found[f"icp{code}_ua"] = 1e6 * mean[middle]
        if code == 7:
            found["updn_mismatch_icp7_pct"] = worst(spread)
            found["icp7_spread_pct"] = 100 * (mean.max() - mean.min()) / mean[middle]
        log(f"icp {code}: UP {1e6 * currents['up'].min():.1f} to {1e6 * currents['up'].max():.1f} uA, "
            f"DN {1e6 * currents['dn'].min():.1f} to {1e6 * currents['dn'].max():.1f} uA, "
            f"mismatch {worst(spread):+.2f}%")
    found["updn_mismatch_max_pct"] = worst(mismatches)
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

    # Compare the held output with its targets 1 ns before each phase ends
    at_mid = np.interp(second - 1e-9, time, out - mid)
    at_low = np.interp(stop - 1e-9, time, out - low)
    span = np.interp(second - 1e-9, time, mid) - np.interp(stop - 1e-9, time, low)
    held_span = np.interp(second - 1e-9, time, out) - np.interp(stop - 1e-9, time, out)

    # Time each step into a 2 mV band
    window = time <= second
    rise = settle_time(time[window], (out - mid)[window], 0.0, SETTLE_BAND, first)
    fall = settle_time(time, out - low, 0.0, SETTLE_BAND, second)
    return {"hold_low_error_mv": 1e3 * at_low, "hold_mid_error_mv": 1e3 * at_mid,
            "hold_error_mv": 1e3 * max(abs(at_low), abs(at_mid)),
            "hold_span_error_pct": 100 * (held_span / span - 1), "hold_settle_ns": 1e9 * max(rise, fall)}


def start_figures(folder):
    time, (vbn,) = ngspice.read_wrdata(folder / "start.dat")
    final = vbn[-1]
    if not final > 0.1:
        raise ValueError(f"vbn ends at {final:.3f} V, the bias did not start")
    return {"bias_start_ns": 1e9 * settle_time(time, vbn, final, 0.02 * final, 0.0), "vbn_mv": 1e3 * final}


def main():
    header, netlist, folder = ngspice.corner()
    vdd = ngspice.corner_value("vdd")
    kit = folder / "kit_cells.spice"
    kit.write_text(kitcells.extract([DRIVER, SWITCH_DRIVER]))
    log(f"corner at {vdd} V in {folder}")

    # Sweep the output across the window with the switches held
    found = {}
    log(f"DC sweeps at icp {', '.join(str(code) for code in CODES)}")
    simulate(dc_deck(header, netlist, kit, vdd), folder, "dc")
    found.update(dc_figures(folder, vdd))

    # Run overlap pulses into a held mid-window output
    log(f"{CYCLES} reference cycles of {1e12 * OVERLAP:.0f} ps overlaps at icp 7")
    text = simulate(charge_deck(header, netlist, kit, vdd), folder, "charge")
    found.update(charge_figures(folder, vdd, text, found["icp7_ua"]))

    # Pulse the switches with the bias off
    log(f"{CYCLES} reference cycles of detector pulses with the bias off")
    simulate(off_deck(header, netlist, kit, vdd), folder, "off")
    found.update(off_figures(folder))

    # Step between the hold modes into the filter
    log("hold, hold_mid and hold again into the filter")
    deck, times = hold_deck(header, netlist, kit, vdd)
    simulate(deck, folder, "hold")
    found.update(hold_figures(folder, times))

    # Ramp the supply and watch vbn
    log("bias start-up from a 1 ns supply ramp")
    simulate(start_deck(header, netlist, kit, vdd), folder, "start")
    found.update(start_figures(folder))

    # Print every figure or fail
    missing = [name for name in FIGURES if name not in found or not np.isfinite(found[name])]
    if missing:
        raise ngspice.SimulationError(f"no value for {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
