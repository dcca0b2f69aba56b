#!/usr/bin/env python3
"""Phase detector and bang-bang sampler bench"""
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import kitcells, ngspice  # noqa: E402
from garvane.blocks import PFD_STEPS_PS  # noqa: E402
from garvane.mismatch import mismatched  # noqa: E402

T_VCO = 1 / 7.0e9
T_REF = 4e-9
EDGE = 15e-12
INVERTER = "INVx1_ASAP7_75t_R"
WARMUP = 2
# The model's width table phases, after the warm-up cycles
ERRORS_PS = (0,) * WARMUP + tuple(sorted({sign * step for step in PFD_STEPS_PS for sign in (-1, 1)}))
# The detector deck steps at 1 ps at most, because crossings read between points T_VCO/50 apart scattered
# the net width by ±0.2 ps, about 0.015 of gain over ±10 ps
DETECTOR_STEP = 1e-12
PRIMERS = (-20, 20, -20)
COARSE_PS = PRIMERS + tuple(range(-8, 17))
SEARCH_ROUNDS = ((0.6, 7), (0.2, 9))
SEED_ROUNDS = ((0.6, 13),)
SEEDS = 4
FB_HIGH = 2.5e-9
META_POINTS = 9
META_ROUNDS = 4
META_SPAN = 0.4
META_STEP = 1e-12
STEP_OPTIONS = ".options method=trap reltol=1e-4 chgtol=1e-15"


def log(message):
    print(f"pfd: {message}", file=sys.stderr, flush=True)


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def first_after(times, start, stop):
    """The first time in [start, stop), or raise."""
    chosen = times[(times >= start) & (times < stop)]
    if chosen.size == 0:
        raise ValueError(f"no edge between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return float(chosen[0])


def linearity(errors, nets):
    """Slope, offset and worst residual of net pulse width against phase error (same units)."""
    errors = np.asarray(errors, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if errors.shape != nets.shape or errors.size < 3:
        raise ValueError("need at least three paired points")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(nets))):
        raise ValueError("a point is not finite")
    if np.ptp(errors) == 0:
        raise ValueError("phase errors do not vary")
    slope, offset = np.polyfit(errors, nets, 1)
    residual = nets - (slope * errors + offset)
    return {"slope": float(slope), "offset": float(offset), "nonlinearity": float(np.max(np.abs(residual)))}


def by_lead(leads, decisions):
    """Paired leads and 0 or 1 decisions, sorted by lead."""
    leads = np.asarray(leads, dtype=float)
    decisions = np.asarray(decisions)
    if leads.ndim != 1 or leads.shape != decisions.shape or leads.size < 2:
        raise ValueError("need paired leads and decisions")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(leads, kind="stable")
    return leads[order], decisions[order]


def flip_point(leads, decisions):
    """The lead at which the decision turns from 0 to 1, from a sweep over evenly spaced leads.

    Sorted by lead, the sweep must start at 0 and end at 1. The flip is placed a half step past the
    lowest lead plus one step for every further 0, which is the step's midpoint when the decisions
    are monotonic and stays fair when metastability scatters a few near it.
    """
    leads, decisions = by_lead(leads, decisions)
    steps = np.diff(leads)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise ValueError("leads are not evenly spaced")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError(f"the sweep does not bracket the flip: {decisions.tolist()}")
    return float(leads[0] + steps[0] * (np.count_nonzero(decisions == 0) - 0.5))


def clock_source(name, node, rises, high, stop):
    """Complement of a clock for a kit inverter: falls at each rise time, returns after high."""
    points = ["0 {vdd}"]
    for rise in rises:
        points += [f"{rise - EDGE / 2:.13e} {{vdd}}", f"{rise + EDGE / 2:.13e} 0",
                   f"{rise + high - EDGE / 2:.13e} 0", f"{rise + high + EDGE / 2:.13e} {{vdd}}"]
    points.append(f"{stop:.13e} {{vdd}}")
    return [f"v{name} {name}_src 0 PWL({' '.join(points)})", f"r{name} {name}_src {name}_in 100",
            f"x{name} 0 vdd {name}_in {node} {INVERTER}"]


def pump_load():
    """A copy of the pump's steering switch gates: 128 fins of slvt on each output, at pump-like bias."""
    lines = ["* Load: copies of the pump's steering switches",
             "vloadsource_p loadsource_p 0 {vdd-0.15}", "vloadsource_n loadsource_n 0 0.15",
             "vloaddrain loaddrain 0 {vdd/2}"]
    for node, kind in (("up", "p"), ("upb", "p"), ("dn", "n"), ("dnb", "n")):
        model, bulk = ("pmos_slvt", "vdd") if kind == "p" else ("nmos_slvt", "0")
        lines.append(f"nload{node} loaddrain {node} loadsource_{kind} {bulk} {model} nfin=128 l=21n"
                     + kitcells.junction_geometry(128))
    return lines


def pfd_deck(header, netlist, kit, data, errors_ps=ERRORS_PS):
    """The detector over one cycle per phase error, with fb delayed by the error."""
    count = len(errors_ps)
    rises = [1e-9 + index * T_REF for index in range(count)]
    stop = count * T_REF
    lines = ["* phase detector pulse widths", f".include {header}", f".include {netlist}", f".include {kit}",
             "vsupply vdd 0 {vdd}", "vpfd vpfd 0 {vdd}"]
    lines += clock_source("ref", "ref", rises, T_REF / 2, stop)
    lines += clock_source("fb", "fb", [rise + error * 1e-12 for rise, error in zip(rises, errors_ps)], T_REF / 2, stop)
    lines += ["xpfd vpfd 0 ref fb up upb dn dnb pfd"] + pump_load()

    # Hold both flops at rest for the operating point, or it may start with one output open
    lines += [".ic v(xpfd.up_state)={vdd} v(xpfd.dn_state)={vdd} v(xpfd.up_true)=0 v(xpfd.dn_true)=0"]
    lines += [
        STEP_OPTIONS,
        f".tran 0.2p {stop:.6e} 0 {DETECTOR_STEP:.6e}",
        ".control",
        "run",
        "let ipfd = -i(vpfd)",
        f"wrdata {data} v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) ipfd",
        "rusage trantime tranpoints",
        "echo run_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", rises


def sampler_deck(header, netlist, kit, leads_ps, period, select, data, probes=False):
    """The sampler over one cycle per lead; the selected input leads ref by the lead, fb1 trails fb by T_VCO.

    With probes the deck also writes both decision nodes, at a maximum step of META_STEP.
    """
    count = len(leads_ps)
    rises = [period / 4 + index * period for index in range(count)]
    stop = count * period
    chosen = [rise - lead * 1e-12 for rise, lead in zip(rises, leads_ps)]
    fb = [edge - (T_VCO if select else 0) for edge in chosen]
    lines = ["* bang-bang sampler decisions", f".include {header}", f".include {netlist}", f".include {kit}",
             "vsupply vdd 0 {vdd}", "vbb vbb 0 {vdd}"]
    lines += clock_source("ref", "ref", rises, period / 2, stop)
    lines += clock_source("fb", "fb", fb, FB_HIGH, stop)
    lines += clock_source("fb1", "fb1", [edge + T_VCO for edge in fb], FB_HIGH, stop)
    lines += [f"vsel sel_n 0 {'0' if select else '{vdd}'}", f"xsel 0 vdd sel_n sel {INVERTER}",
              "xbb vbb 0 ref fb fb1 sel q bang_bang", f"xq 0 vdd q q_n {INVERTER}",
              STEP_OPTIONS,
              f".tran 0.2p {stop:.6e} 0 {META_STEP if probes else T_VCO / 50:.6e}",
              ".control", "run", "let ibb = -i(vbb)",
              f"wrdata {data} v(ref) v(q) ibb" + (" v(xbb.decide_p) v(xbb.decide_n)" if probes else ""),
              "rusage trantime tranpoints", "echo run_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", rises


def cost(output):
    """Milliseconds per transient step from ngspice's rusage lines."""
    seconds = re.search(r"[Tt]ransient analysis time\s*=\s*([0-9.eE+-]+)", output)
    points = re.search(r"[Tt]ransient timepoints\s*=\s*([0-9]+)", output)
    if not seconds or not points:
        return float("nan")
    return 1e3 * float(seconds.group(1)) / int(points.group(1))


def simulate(name, folder, text):
    """Run one deck, once more with a tighter charge tolerance if the kit cells' tiny RC networks stall its step."""
    log(f"{name}: running")
    begun = clock.time()
    try:
        _, output = ngspice.run(text, folder, name, expect=("run_done",))
    except ngspice.SimulationError as error:
        if "Timestep too small" not in (Path(folder) / f"{name}.log").read_text(errors="replace"):
            raise
        log(f"{name}: timestep too small, running again with chgtol=1e-16")
        _, output = ngspice.run(text.replace("chgtol=1e-15", "chgtol=1e-16"), folder, name,
                                expect=("run_done",))
    log(f"{name}: done in {clock.time() - begun:.0f} s")
    return output


def pulses(time, waves, rises, vdd):
    """Phase t_fb - t_ref, UP width and DN width of each cycle after the warm-up, and the complements' skews.

    waves holds ref, fb, up, upb, dn and dnb; widths are read at half swing, all in seconds.
    """
    half = vdd / 2
    edges = {name: (crossings(time, wave, half, True), crossings(time, wave, half, False))
             for name, wave in zip(("ref", "fb", "up", "upb", "dn", "dnb"), waves)}
    phases, up_widths, dn_widths, skews = [], [], [], []
    for index, rise in enumerate(rises):
        start, stop = rise - T_REF / 4, rise + T_REF / 2
        t_ref = first_after(edges["ref"][0], start, stop)
        t_fb = first_after(edges["fb"][0], start, stop)
        up_on, up_off = first_after(edges["up"][0], start, stop), first_after(edges["up"][1], start, stop)
        dn_on, dn_off = first_after(edges["dn"][0], start, stop), first_after(edges["dn"][1], start, stop)
        upb_on, upb_off = first_after(edges["upb"][1], start, stop), first_after(edges["upb"][0], start, stop)
        dnb_on, dnb_off = first_after(edges["dnb"][1], start, stop), first_after(edges["dnb"][0], start, stop)
        if index < WARMUP:
            continue
        phases.append(t_fb - t_ref)
        up_widths.append(up_off - up_on)
        dn_widths.append(dn_off - dn_on)
        skews += [upb_on - up_on, upb_off - up_off, dnb_on - dn_on, dnb_off - dn_off]
    return np.array(phases), np.array(up_widths), np.array(dn_widths), np.array(skews)


def measure_pfd(folder, header, netlist, kit, vdd):
    text, rises = pfd_deck(header, netlist, kit, "pfd.dat")
    output = simulate("pfd", folder, text)
    time, (ref, fb, up, upb, dn, dnb, supply) = ngspice.read_wrdata(Path(folder) / "pfd.dat")

    # Pulse widths and the complements' skew in each cycle
    phases, up_widths, dn_widths, skews = pulses(time, (ref, fb, up, upb, dn, dnb), rises, vdd)
    errors = phases * 1e12
    nets = (up_widths - dn_widths) * 1e12
    steps = np.array(ERRORS_PS[WARMUP:])
    near = np.abs(steps) <= 5
    span = np.abs(steps) <= 10
    fit = linearity(errors[span], nets[span])
    locked = steps == 0
    plus = np.flatnonzero(steps == 1)[0]
    minus = np.flatnonzero(steps == -1)[0]
    large = np.abs(steps) == 50
    leading = steps <= -10
    resting = linearity(errors[leading], nets[leading])

    # Supply over the locked cycle after warm-up
    energy = []
    for index in np.flatnonzero(locked):
        start = rises[index + WARMUP] - T_REF / 4
        mask = (time >= start) & (time <= start + T_REF)
        energy.append(np.trapezoid(supply[mask], time[mask]) * vdd)
    figures = {
        "reset_width_ps": float(np.mean([up_widths[locked], dn_widths[locked]]) * 1e12),
        "reset_width_min_ps": float(min(np.min(up_widths[near]), np.min(dn_widths[near])) * 1e12),
        "pfd_gain_10ps": fit["slope"],
        "pfd_gain_5ps": linearity(errors[near], nets[near])["slope"],
        "pfd_offset_ps": fit["offset"],
        "pfd_nonlinearity_ps": fit["nonlinearity"],
        "pfd_gain_1ps": float((nets[plus] - nets[minus]) / (errors[plus] - errors[minus])),
        "pfd_gain_50ps": float(np.polyfit(errors[large], nets[large], 1)[0]),
        "pfd_gain_rest": resting["slope"],
        "pfd_nonlinearity_rest_ps": resting["nonlinearity"],
        "complement_skew_ps": float(np.max(np.abs(skews)) * 1e12),
        "pfd_power_uw": float(np.mean(energy) / T_REF * 1e6),
        "pfd_ms_per_step": cost(output),
    }

    # Width table as the model reads it, by nominal phase
    for step, phase, width_up, width_dn in zip(steps, errors, up_widths, dn_widths):
        tag = f"{'m' if step < 0 else 'p'}{abs(step):03d}"
        figures[f"pfd_phase_{tag}_ps"] = float(np.round(phase, 3))
        figures[f"pfd_up_{tag}_ps"] = float(width_up * 1e12)
        figures[f"pfd_dn_{tag}_ps"] = float(width_dn * 1e12)
    return figures


def decisions(folder, name, vdd, rises, period, timed=0):
    """q of each cycle, read just before the next ref edge, with the clock-to-q delay of the first cycles."""
    time, (ref, q, supply) = ngspice.read_wrdata(Path(folder) / f"{name}.dat")
    values = np.interp(np.array(rises) + 0.7 * period, time, q)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise ngspice.SimulationError(f"{name}: q is not at a logic level")
    delays = []
    for index in range(1, timed):
        if (values[index] > vdd / 2) != (values[index - 1] > vdd / 2):
            window = (rises[index] - period / 4, rises[index] + period / 2)
            t_ref = first_after(crossings(time, ref, vdd / 2, True), *window)
            t_q = first_after(crossings(time, q, vdd / 2, values[index] > vdd / 2), t_ref, rises[index] + period / 2)
            delays.append(t_q - t_ref)
    mask = (time >= rises[0] - period / 4) & (time <= rises[-1] - period / 4)
    power = np.trapezoid(supply[mask], time[mask]) * vdd / (time[mask][-1] - time[mask][0])
    return (values > vdd / 2).astype(int), delays, power


def decision_times(time, ref, decide_p, decide_n, vdd, rises, period):
    """Delay from each ref rise to the moment the two decision nodes stand vdd/2 apart.

    A cycle whose nodes are not that far apart when ref falls again has made no decision and raises.
    """
    apart = np.abs(np.asarray(decide_p, dtype=float) - np.asarray(decide_n, dtype=float))
    ref_rises = crossings(time, ref, vdd / 2, True)
    ref_falls = crossings(time, ref, vdd / 2, False)
    parted = crossings(time, apart, vdd / 2, True)
    delays = []
    for rise in rises:
        t_ref = first_after(ref_rises, rise - period / 4, rise + period / 2)
        t_fall = first_after(ref_falls, t_ref, t_ref + period)
        chosen = parted[(parted > t_ref) & (parted < t_fall)]
        if chosen.size == 0:
            raise ValueError(f"no decision in the evaluation after {t_ref * 1e9:.3f} ns")
        delays.append(chosen[0] - t_ref)
    return np.array(delays)


def bracket(leads, decisions):
    """The two neighbouring leads around the first turn from 0 to 1, in order of lead."""
    leads, decisions = by_lead(leads, decisions)
    if np.any(np.diff(leads) <= 0):
        raise ValueError("leads repeat")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError(f"the leads do not bracket the flip: {decisions.tolist()}")
    first = int(np.argmax(decisions == 1))
    return float(leads[first - 1]), float(leads[first])


def metastable(folder, header, netlist, kit, vdd, select, centre, tag="meta"):
    """Close in on the metastable lead and time every decision on the way.

    The first round spreads META_POINTS leads over META_SPAN either side of the flip point, moving
    by its own width while it does not bracket the flip. Each later round spreads them inside the
    bracket left by the one before, so the last rounds put fb within a few femtoseconds of the point
    where it is still crossing at the ref edge. Returns the bracket and the decision times in ps.
    """
    low, high = centre - META_SPAN, centre + META_SPAN
    times = []
    round_index, shifts = 0, 0
    while round_index < META_ROUNDS:
        if round_index == 0:
            leads = np.linspace(low, high, META_POINTS)
        else:
            leads = np.linspace(low, high, META_POINTS + 2)[1:-1]
        name = f"{tag}_sel{select}_round{round_index}_{shifts}"
        text, rises = sampler_deck(header, netlist, kit, (PRIMERS[0],) + tuple(leads), T_REF, select,
                                   f"{name}.dat", probes=True)
        simulate(name, folder, text)
        time, (ref, q, _, decide_p, decide_n) = ngspice.read_wrdata(Path(folder) / f"{name}.dat")
        values = np.interp(np.array(rises[1:]) + 0.7 * T_REF, time, q)
        if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
            raise ngspice.SimulationError(f"{name}: q is not at a logic level")
        delays = decision_times(time, ref, decide_p, decide_n, vdd, rises[1:], T_REF)
        times += list(delays * 1e12)
        found = (values > vdd / 2).astype(int)
        if round_index == 0 and (np.all(found == found[0])):
            if shifts == 3:
                raise ValueError(f"{tag}: no flip within {8 * META_SPAN:.1f} ps of {centre:.3f} ps")
            step = 2 * META_SPAN if found[0] == 0 else -2 * META_SPAN
            low, high, shifts = low + step, high + step, shifts + 1
            continue
        if round_index == 0:
            low, high = bracket(leads, found)
        else:
            low, high = bracket(np.concatenate(([low], leads, [high])), np.concatenate(([0], found, [1])))
        log(f"{name}: flip between {low:.6f} and {high:.6f} ps, slowest decision {max(delays) * 1e12:.1f} ps")
        round_index += 1
    return low, high, np.array(times)


def find_flip(folder, header, netlist, kit, vdd, select, centre, tag, rounds=SEARCH_ROUNDS):
    """Narrow the flip point of one input in rounds of leads spread over a shrinking bracket.

    A round whose leads all give the same decision moves its bracket by its own width and runs again.
    """
    for round_index, (half, points) in enumerate(rounds):
        for attempt in range(4):
            leads = tuple(np.round(np.linspace(centre - half, centre + half, points), 5))
            name = f"{tag}_sel{select}_round{round_index}_{attempt}"
            text, rises = sampler_deck(header, netlist, kit, PRIMERS + leads, T_REF, select, f"{name}.dat")
            simulate(name, folder, text)
            values, _, _ = decisions(folder, name, vdd, rises, T_REF)
            values = values[len(PRIMERS):]
            if values[np.argmin(leads)] == 1 or values[np.argmax(leads)] == 0:
                centre += 2 * half if values[np.argmax(leads)] == 0 else -2 * half
                continue
            centre = flip_point(leads, values)
            break
        else:
            raise ngspice.SimulationError(f"{tag}: no flip within {8 * half:.1f} ps of the start")
    return centre


def main():
    header, netlist, folder = ngspice.corner()
    vdd = ngspice.corner_value("vdd")
    cells = netlist.read_text()
    for name in ("pfd", "bang_bang"):
        if not re.search(rf"^\.subckt\s+{name}\s", cells, re.M | re.I):
            raise ngspice.SimulationError(f"{name} is not in the cell netlist")
    kit = Path(folder) / "kit_cells.spice"
    kit.write_text(kitcells.extract([INVERTER]))

    with ThreadPoolExecutor(max_workers=2) as pool:
        # Detector and the coarse sampler sweeps at the reference rate
        detector = pool.submit(measure_pfd, folder, header, netlist, kit, vdd)
        coarse = {}
        for select in (0, 1):
            name = f"sampler{select}_coarse"
            text, rises = sampler_deck(header, netlist, kit, COARSE_PS, T_REF, select, f"{name}.dat")
            coarse[select] = (pool.submit(simulate, name, folder, text), rises)
        figures, flips = {}, {}
        for select, (job, rises) in coarse.items():
            output = job.result()
            values, delays, power = decisions(folder, f"sampler{select}_coarse", vdd, rises, T_REF, len(PRIMERS))
            if len(delays) != len(PRIMERS) - 1:
                raise ngspice.SimulationError("q did not follow the leads of 20 ps")
            flips[select] = flip_point(COARSE_PS[len(PRIMERS):], values[len(PRIMERS):])
            figures[f"bb_clock_to_q_ps_sel{select}"] = max(delays) * 1e12
            figures[f"bb_power_uw_sel{select}"] = power * 1e6
            figures["bb_ms_per_step"] = cost(output)

        # Nominal flip points, then the same search with seeded mismatch in the sampler
        nominal = {select: pool.submit(find_flip, folder, header, netlist, kit, vdd, select, flips[select], "nominal")
                   for select in (0, 1)}
        offsets = {select: job.result() for select, job in nominal.items()}

        # Decision times at the metastable point, fb still crossing as ref rises
        settling = {select: pool.submit(metastable, folder, header, netlist, kit, vdd, select, offsets[select])
                    for select in (0, 1)}
        undecided = []
        for select, job in settling.items():
            try:
                low, high, times = job.result()
            except ValueError as error:
                undecided.append(f"sel {select}: {error}")
                continue
            suffix = "" if select == 0 else "_fb1"
            figures[f"bb_metastable{suffix}_ps"] = 0.5 * (low + high)
            figures[f"decision_max{suffix}_ps"] = float(np.max(times))
            figures["bb_metastable_resolution_ps"] = high - low
        seeded = []
        for seed in range(1, SEEDS + 1):
            path = Path(folder) / f"cells_seed{seed}.spice"
            path.write_text(mismatched(cells, "bang_bang", seed))
            seeded.append([pool.submit(find_flip, folder, header, path, kit, vdd, select, offsets[select],
                                       f"seed{seed}", SEED_ROUNDS) for select in (0, 1)])
        skews = np.array([jobs[1].result() - jobs[0].result() for jobs in seeded])
        shifts = np.array([jobs[0].result() for jobs in seeded]) - offsets[0]
        figures.update(detector.result())

    figures["bb_offset_ps"] = offsets[0]
    figures["bb_offset_fb1_ps"] = offsets[1]
    figures["bb_select_skew_ps"] = offsets[1] - offsets[0]
    figures["bb_skew_mean_ps"] = float(np.mean(skews))
    figures["bb_skew_sigma_ps"] = float(np.std(skews, ddof=1))
    figures["bb_skew_3sigma_ps"] = float(abs(np.mean(skews)) + 3 * np.std(skews, ddof=1))
    figures["bb_offset_sigma_ps"] = float(np.std(shifts, ddof=1))
    figures["bb_skew_resolution_ps"] = 2 * SEED_ROUNDS[-1][0] / (SEED_ROUNDS[-1][1] - 1)
    figures["bb_power_uw"] = max(figures.pop("bb_power_uw_sel0"), figures.pop("bb_power_uw_sel1"))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    if undecided:
        raise ngspice.SimulationError("sampler left undecided near its metastable point: " + "; ".join(undecided))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
