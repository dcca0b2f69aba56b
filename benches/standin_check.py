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

from garvane import loopdeck, looprun, ngspice, phase, ring, standin  # noqa: E402

LOGIC = ROOT / "build" / "rtl" / "loop_ctrl.vvp"
KIT = ROOT / "build" / "kit" / "asap7_cells.spice"
FREF = loopdeck.FREF
T_REF = 1 / FREF
LSB = phase.LSB_PER_CYCLE
RATIO = 28
RESIDUE = 120
R0 = 8
START_ERROR_LSB = 20.0
MOVE_AFTER = 1
WORD = 8
MOVE_CYCLES = 2
CYCLES = 20
ALIGN_CYCLES = 18
ALIGN_STEP = 20e-12
# The settle run's tolerances
OPTIONS = "chgtol=1e-16"
PHASE_TOLERANCE_LSB = 0.1
DELAY_TOLERANCE = 1e-12
PROBES = ["v(ref)", "v(xcore.fb)", "v(xcore.fb1)", "v(xcore.dwin)", "v(xcore.ring)", "v(xcore.vctrl)",
          "v(xcore.bias_en)", "v(xcore.xdivider.count)"]


def progress(text):
    print(f"standin_check: {text}", file=sys.stderr, flush=True)


def arguments():
    parser = argparse.ArgumentParser(description="The settle deck with the phase-domain stand-in at two maximum steps")
    parser.add_argument("--steps", default="20e-12,50e-12,100e-12", help="long maximum steps to compare, seconds")
    parser.add_argument("--out", default=str(ROOT / "build" / "standin_check"), help="run folder outside signoff")
    parser.add_argument("--behavioural", default="", help="loop blocks to stand in from blocks.spice, comma separated")
    return parser.parse_args()


class Setup:
    """Lock point, fit and stand-in parameters at the corner."""

    def __init__(self, header, netlist, folder, vdd, behavioural=()):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        self.behavioural = tuple(behavioural)
        self.target = RATIO * FREF
        self.t_vco = 1 / self.target

        # Find the band and the divider's delay on transistors
        progress(f"lock point for {self.target / 1e9:.3f} GHz")
        point = ring.lock_point(header, netlist, KIT, folder / "ring", self.target, vdd, ratio=RATIO)
        self.band = point.band
        self.divider_delay = point.divider_delay
        self.icp = looprun.pump_code(point.kvco, RATIO)
        progress(f"band {point.band}, vctrl {point.vctrl:.4f} V, kvco {point.kvco / 1e9:.3f} GHz/V, "
                 f"icp {self.icp}, divider delay {point.divider_delay * 1e12:.2f} ps")

        # Fit the curve and preset vctrl on it
        self.fit = standin.tuning_fit(header, netlist, KIT, folder / "tuning", self.band, vdd)
        self.vctrl = standin.lock_voltage(self.fit, self.target, vdd)
        self.params = standin.params(self.fit, RATIO, self.divider_delay)
        progress(f"vctrl preset {self.vctrl:.5f} V on the fitted curve")

    def logic_args(self, move_after):
        return [f"+ratio={RATIO}", f"+residue={RESIDUE}", f"+band={self.band}", f"+icp={self.icp}",
                f"+move_after={move_after}", f"+move_word={WORD}", f"+move_cycles={MOVE_CYCLES}"]

    def simulate(self, name, *, ref_delay, cycles, max_step, move_after=100000, idle=(), behavioural=None):
        """One transient of the settle deck: time, waves, CPU seconds, time points and where it stopped early.

        A run that stops on a time-step collapse still writes its waves up to there,
        and the message is returned with them.
        """
        text = loopdeck.deck(title=f"Garvane settle deck with the phase-domain stand-in, {name}",
                             header=self.header, netlist=self.netlist, kit=KIT, logic_vvp=LOGIC,
                             logic_args=self.logic_args(move_after), stop_s=ref_delay + cycles * T_REF,
                             max_step_s=max_step, ref_delay_s=ref_delay, vctrl_ic=self.vctrl, probes=PROBES,
                             data_file=f"{name}.dat", idle=idle,
                             behavioural=self.behavioural if behavioural is None else behavioural,
                             standin=self.params, options=OPTIONS)
        progress(f"{name}: {cycles} reference cycles, maximum step {max_step * 1e12:.3g} ps")
        stopped = None
        try:
            _, log = ngspice.run(text, self.folder / name, name, expect=("supply_ua",))
        except ngspice.SimulationError:
            log = (self.folder / name / f"{name}.log").read_text(errors="replace")
            collapse = re.search(r"Timestep too small[^\n]*", log)
            if not collapse:
                raise
            stopped = collapse.group(0).strip()
        cpu = float(re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log).group(1))
        points = int(re.search(r"Transient timepoints = (\d+)", log).group(1))
        time, columns = ngspice.read_wrdata(self.folder / name / f"{name}.dat")
        progress(f"{name}: {points} steps in {cpu:.1f} s of CPU"
                 + (f", stopped at {time[-1] * 1e9:.3f} ns: {stopped}" if stopped else ""))
        return time, dict(zip(PROBES, columns)), cpu, points, stopped

    def align(self, lead_lsb):
        """Reference delay that puts fb lead_lsb ahead of ref at the edge that closes the loop.

        The filter holds vctrl on a large capacitor, so the loop stays open and the fb
        edges do not depend on the reference. The DAC stands in behaviourally here,
        because the transistor DAC stops the run as the bias comes on. A run that
        stops after the closing edge still serves.
        """
        delay = 2e-9
        time, waves, _, _, stopped = self.simulate("align", ref_delay=delay, cycles=ALIGN_CYCLES,
                                                   max_step=ALIGN_STEP, idle=("loop_filter",),
                                                   behavioural=tuple(set(self.behavioural) | {"residue_dac"}))
        ref_edges, closing = self.closure(time, waves)
        fb_edges = phase.rising_edges(time, waves["v(xcore.fb)"], self.vdd / 2)
        if stopped and time[-1] < ref_edges[closing] + 2 * self.t_vco:
            raise ngspice.SimulationError(f"alignment stopped before the loop closed: {stopped}")
        lead = self.lead(ref_edges[closing], fb_edges)
        shifted = (delay + (lead_lsb - lead) / LSB * self.t_vco - 0.5e-9) % T_REF + 0.5e-9
        progress(f"open loop: fb leads by {lead:.2f} LSB at reference edge {closing}; "
                 f"reference delay {shifted * 1e9:.4f} ns for {lead_lsb:.1f} LSB")
        return shifted

    def closure(self, time, waves):
        ref_edges = phase.rising_edges(time, waves["v(ref)"], self.vdd / 2)
        bias_on = phase.rising_edges(time, waves["v(xcore.bias_en)"], self.vdd / 2)[0]
        later = np.flatnonzero(ref_edges > bias_on)
        if later.size == 0:
            raise ngspice.SimulationError("no reference edge follows the bias coming on")
        return ref_edges, int(later[0])

    def lead(self, ref_edge, fb_edges):
        return (ref_edge - fb_edges[np.argmin(np.abs(fb_edges - ref_edge))]) / self.t_vco * LSB


def record(setup, time, waves):
    """Edges and phases of one run that the comparison reads."""
    vdd = setup.vdd
    psi = waves["v(xcore.ring)"]
    fb = phase.rising_edges(time, waves["v(xcore.fb)"], vdd / 2)
    ref_edges = phase.rising_edges(time, waves["v(ref)"], vdd / 2)
    vco = standin.vco_edges(time, psi, setup.target)
    return {"fb": fb, "psi_at_fb": np.interp(fb, time, psi),
            "dwin_open": phase.rising_edges(time, waves["v(xcore.dwin)"], vdd / 2),
            "dwin_shut": phase.rising_edges(time, -waves["v(xcore.dwin)"], -vdd / 2),
            "vco": vco, "cycles": phase.cycle_phase(vco, FREF, RATIO, ref_edges[0]),
            "count": waves["v(xcore.xdivider.count)"][-1], "end": time[-1]}


def divider_delays(setup, run):
    """Delay from the VCO edge that ends each divider period to its fb edge, in seconds."""
    vco, fb = run["vco"], run["fb"]
    delays = []
    for edge in fb:
        before = vco[vco < edge]
        if before.size:
            delays.append(edge - before[-1])
    return np.array(delays)


def compare(setup, reference, other):
    """Largest differences of the long-step run from the T_VCO/50 run, in LSB."""
    count = min(reference["fb"].size, other["fb"].size)
    fb = np.max(np.abs(other["fb"][:count] - reference["fb"][:count])) / setup.t_vco * LSB
    psi = np.max(np.abs(other["psi_at_fb"][:count] - reference["psi_at_fb"][:count])) * LSB
    ours, theirs = reference["cycles"], other["cycles"]
    common, mine, yours = np.intersect1d(ours.cycle, theirs.cycle, return_indices=True)
    if common.size == 0:
        raise ngspice.SimulationError("the two runs share no whole reference cycle")
    cycle = np.max(np.abs(ours.phase[mine] - theirs.phase[yours]))
    widths = [run["dwin_shut"][:run["dwin_open"].size] - run["dwin_open"][:run["dwin_shut"].size]
              for run in (reference, other)]
    count = min(widths[0].size, widths[1].size)
    window = np.max(np.abs(widths[1][:count] - widths[0][:count])) / setup.t_vco * LSB
    return {"fb_edge_lsb": fb, "psi_at_fb_lsb": psi, "cycle_phase_lsb": cycle, "dwin_width_lsb": window}


def main():
    options = arguments()
    steps = [float(value) for value in options.steps.split(",") if value]
    for path in (LOGIC, KIT):
        if not path.is_file():
            raise ngspice.SimulationError(f"{path} is missing; run make first")
    if os.environ.get("SIGNOFF_DIR"):
        header, netlist, folder = ngspice.corner()
        vdd = ngspice.corner_value("vdd")
    else:
        folder = Path(options.out)
        header, netlist = loopdeck.typical_corner(folder)
        vdd = 0.7
    setup = Setup(header, netlist, folder, vdd, [name for name in options.behavioural.split(",") if name])

    # Align, then run the same 20 cycles at T_VCO/50 and at each long step, two at a time
    delay = setup.align(RESIDUE + R0 - START_ERROR_LSB)
    fine = setup.t_vco / 50
    runs = [("fine", fine)] + [(f"step{round(step * 1e12)}", step) for step in steps]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(setup.simulate, name, ref_delay=delay, cycles=CYCLES, max_step=step,
                                     move_after=MOVE_AFTER) for name, step in runs}
        results = {name: future.result() for name, future in futures.items()}

    # Read every run and hold each long step against T_VCO/50 over the span they share
    records = {name: record(setup, *results[name][:2]) for name, _ in runs}
    reference = records["fine"]
    delays = divider_delays(setup, reference)
    progress(f"fine run: {reference['fb'].size} fb edges to {reference['end'] * 1e9:.3f} ns, "
             f"count {reference['count']:.3f} at the end")
    print(f"divider_delay_set_ps = {setup.divider_delay * 1e12:.4g}")
    print(f"divider_delay_in_loop_ps = {np.median(delays) * 1e12:.4g}")
    print(f"divider_delay_error_ps = {np.max(np.abs(delays - setup.divider_delay)) * 1e12:.4g}")
    failed = []
    for name, step in runs:
        stopped = results[name][4]
        print(f"{name}_max_step_ps = {step * 1e12:.4g}")
        print(f"{name}_end_ns = {records[name]['end'] * 1e9:.4g}")
        print(f"{name}_carries_counted = {records[name]['count']:.4g}")
        print(f"{name}_cpu_s = {results[name][2]:.4g}")
        print(f"{name}_steps = {results[name][3]}")
        if stopped:
            failed.append(f"{name} stopped at {records[name]['end'] * 1e9:.3f} ns")
        if name == "fine":
            continue
        figures = compare(setup, reference, records[name])
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.4g}")
        if max(figures["fb_edge_lsb"], figures["psi_at_fb_lsb"]) > PHASE_TOLERANCE_LSB:
            failed.append(f"{name} phase")
    if np.max(np.abs(delays - setup.divider_delay)) > DELAY_TOLERANCE:
        failed.append("divider delay")
    if failed:
        raise ngspice.SimulationError(f"failed: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"standin_check: {error}", file=sys.stderr)
        sys.exit(1)
