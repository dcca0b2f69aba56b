#!/usr/bin/env python3
"""Phase-domain stand-in against its own run at T_VCO/50"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from garvane import loopdeck, looprun, ngspice, phase, standin  # noqa: E402
from garvane.looprun import RESIDUE  # noqa: E402
from garvane.rules import FREF, LSB, R0, T_REF  # noqa: E402

BENCH = "standin_check"
RATIO = 28
START_ERROR_LSB = 20.0
# The loop closes at the first reference edge and the move starts at the next
MOVE_AFTER = 1
WORD = 8
MOVE_CYCLES = 2
CYCLES = 20
# The settle run's tolerances
OPTIONS = "chgtol=1e-15"
PHASE_TOLERANCE_LSB = 0.1
DELAY_TOLERANCE = 1e-12
PHASE_NODE = "v(xcore.ring)"
PROBES = ["v(ref)", "v(xcore.fb)", "v(xcore.fb1)", "v(xcore.dwin)", PHASE_NODE, "v(xcore.vctrl)",
          "v(xcore.bias_en)", "v(xcore.vbn)", "v(xcore.xdivider.count)"]


def arguments():
    parser = argparse.ArgumentParser(description="The settle deck with the phase-domain stand-in at two maximum steps")
    parser.add_argument("--steps", default="20e-12,50e-12,100e-12", help="long maximum steps to compare, seconds")
    parser.add_argument("--out", default=str(ROOT / "build" / "standin_check"), help="run folder outside signoff")
    return parser.parse_args()


def simulate(corner, name, *, ref_delay, stop, max_step, params):
    """One run of the settle deck from the preset's operating point, and where it stopped early.

    A run that stops on a time-step collapse still writes its waves up to
    there, and the message is returned with them.
    """
    try:
        run = corner.simulate(name, ref_delay=ref_delay, stop=stop, probes=PROBES, residue=RESIDUE,
                              move_after=MOVE_AFTER, word=WORD, move_cycles=MOVE_CYCLES, max_step=max_step,
                              standin=params, options=OPTIONS, held={"xcore.ring": 0.0})
        return run, None
    except ngspice.SimulationError as error:
        # Pass on every error but a collapse of the run itself
        # Its operating-point run reports under its own name, so it never passes as a collapse.
        if not str(error).startswith(f"{name}: "):
            raise
        folder = corner.folder / name
        log = (folder / f"{name}.log").read_text(errors="replace")
        collapse = re.search(r"Timestep too small[^\n]*", log)
        if not collapse:
            raise
    stopped = collapse.group(0).strip()
    cpu = float(re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log).group(1))
    points = int(re.search(r"Transient timepoints = (\d+)", log).group(1))
    time, columns = ngspice.read_wrdata(folder / f"{name}.dat")
    corner.say(f"{name}: {points} steps in {cpu:.0f} s of CPU, stopped at {time[-1] * 1e9:.3f} ns: {stopped}")
    return looprun.Run({}, time, dict(zip(PROBES, columns)), cpu, points, log), stopped


def record(corner, run):
    """Edges and phases of one run that the comparison reads."""
    time, waves, vdd = run.time, run.waves, corner.vdd
    psi = waves[PHASE_NODE]
    fb = corner.edges(run, "v(xcore.fb)")
    ref_edges = corner.edges(run, "v(ref)")
    vco = standin.vco_edges(time, psi, corner.target)
    return {"fb": fb, "psi_at_fb": np.interp(fb, time, psi),
            "dwin_open": phase.rising_edges(time, waves["v(xcore.dwin)"], vdd / 2),
            "dwin_shut": phase.rising_edges(time, -waves["v(xcore.dwin)"], -vdd / 2),
            "vco": vco, "cycles": phase.cycle_phase(vco, FREF, RATIO, ref_edges[0]),
            "count": waves["v(xcore.xdivider.count)"][-1], "end": time[-1]}


def divider_delays(run):
    """Delay from the VCO edge that ends each divider period to its fb edge, in seconds."""
    vco, fb = run["vco"], run["fb"]
    delays = []
    for edge in fb:
        before = vco[vco < edge]
        if before.size:
            delays.append(edge - before[-1])
    return np.array(delays)


def compare(corner, reference, other):
    """Largest differences of the long-step run from the T_VCO/50 run, in LSB."""
    count = min(reference["fb"].size, other["fb"].size)
    fb = np.max(np.abs(other["fb"][:count] - reference["fb"][:count])) / corner.t_vco * LSB
    psi = np.max(np.abs(other["psi_at_fb"][:count] - reference["psi_at_fb"][:count])) * LSB
    ours, theirs = reference["cycles"], other["cycles"]
    common, mine, yours = np.intersect1d(ours.cycle, theirs.cycle, return_indices=True)
    if common.size == 0:
        raise ngspice.SimulationError("the two runs share no whole reference cycle")
    cycle = np.max(np.abs(ours.phase[mine] - theirs.phase[yours]))
    widths = [run["dwin_shut"][:run["dwin_open"].size] - run["dwin_open"][:run["dwin_shut"].size]
              for run in (reference, other)]
    count = min(widths[0].size, widths[1].size)
    window = np.max(np.abs(widths[1][:count] - widths[0][:count])) / corner.t_vco * LSB
    return {"fb_edge_lsb": fb, "psi_at_fb_lsb": psi, "cycle_phase_lsb": cycle, "dwin_width_lsb": window}


def main():
    options = arguments()
    steps = [float(value) for value in options.steps.split(",") if value]

    # Take signoff's corner, or the typical one outside signoff
    if not os.environ.get("SIGNOFF_DIR"):
        loopdeck.typical_environment(options.out)
        looprun.progress(BENCH, f"typical corner written to {options.out}")
    corner = looprun.Corner(BENCH, RATIO)

    # Fit the ring's tuning curve in the searched band and preset vctrl on it
    fit = corner.tuning()
    delay = corner.divider_delay()
    params = standin.params(fit, RATIO, delay, looprun.ring_load(corner))

    # Place the first reference edge after the stand-in's first fb edge, one period in
    start_lead = RESIDUE + R0 - START_ERROR_LSB
    first_fb = T_REF + delay
    ref_delay = corner.reference_delay(first_fb, start_lead)
    first_ref = first_fb + start_lead / LSB * corner.t_vco
    stop = first_ref + (CYCLES + 0.5) * T_REF
    corner.say(f"first fb edge at {first_fb * 1e9:.4f} ns, reference source delay {ref_delay * 1e9:.4f} ns, "
               f"{CYCLES} reference cycles from {first_ref * 1e9:.4f} ns")

    # Run the same cycles at T_VCO/50 and at each long step, two at a time
    fine = corner.t_vco / 50
    runs = [("fine", fine)] + [(f"step{round(step * 1e12)}", step) for step in steps]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, corner, name, ref_delay=ref_delay, stop=stop, max_step=step,
                                     params=params) for name, step in runs}
        results = {name: future.result() for name, future in futures.items()}

    # Check each run's start from the preset
    failed = []
    for name, _ in runs:
        corner.say(f"{name}: start from the preset")
        try:
            corner.start(results[name][0], start_lead)
        except looprun.LoopError as error:
            corner.say(f"{name}: {error}")
            failed.append(f"{name} start")

    # Read every run and hold each long step against T_VCO/50 over the span they share
    records = {name: record(corner, results[name][0]) for name, _ in runs}
    reference = records["fine"]
    delays = divider_delays(reference)
    corner.say(f"fine run: {reference['fb'].size} fb edges to {reference['end'] * 1e9:.3f} ns, "
               f"count {reference['count']:.3f} at the end")
    print(f"divider_delay_set_ps = {delay * 1e12:.4g}")
    print(f"divider_delay_in_loop_ps = {np.median(delays) * 1e12:.4g}")
    print(f"divider_delay_error_ps = {np.max(np.abs(delays - delay)) * 1e12:.4g}")
    for name, step in runs:
        run, stopped = results[name]
        print(f"{name}_max_step_ps = {step * 1e12:.4g}")
        print(f"{name}_end_ns = {records[name]['end'] * 1e9:.4g}")
        print(f"{name}_carries_counted = {records[name]['count']:.4g}")
        print(f"{name}_cpu_s = {run.cpu_s:.4g}")
        print(f"{name}_steps = {run.points}")
        if stopped:
            failed.append(f"{name} stopped at {records[name]['end'] * 1e9:.3f} ns")
        if name == "fine":
            continue
        figures = compare(corner, reference, records[name])
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.4g}")
        if max(figures["fb_edge_lsb"], figures["psi_at_fb_lsb"]) > PHASE_TOLERANCE_LSB:
            failed.append(f"{name} phase")
    if np.max(np.abs(delays - delay)) > DELAY_TOLERANCE:
        failed.append("divider delay")
    if failed:
        raise ngspice.SimulationError(f"failed: {', '.join(failed)}")


if __name__ == "__main__":
    looprun.run_bench(BENCH, main)
