#!/usr/bin/env python3
"""Whole-deck time-step cost"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from garvane import loopdeck, ngspice, ring  # noqa: E402

LOGIC = ROOT / "build" / "rtl" / "loop_ctrl.vvp"
KIT = ROOT / "build" / "kit" / "asap7_cells.spice"
STOP = 20e-9
REF_DELAY = 2e-9
T_VCO = 1 / 7.0e9
VCTRL = 0.35
LOGIC_ARGS = ["+ratio=28", "+residue=120", "+band=8", "+icp=3", "+move_after=100000", "+move_word=8", "+move_cycles=2"]
SETTINGS = dict(p=28, code=120, r0en=1, offset=0, trim=128, icp=3, band=8, hold=0, hold_mid=0, bb_sel=0, bias_en=1)


def progress(text):
    print(f"slice: {text}", file=sys.stderr, flush=True)


def main():
    for path in (LOGIC, KIT):
        if not path.is_file():
            raise ngspice.SimulationError(f"{path} is missing; run make first")
    if os.environ.get("SIGNOFF_DIR"):
        header, netlist, folder = ngspice.corner()
    else:
        folder = ROOT / "build" / "slice"
        header, netlist = loopdeck.typical_corner(folder)
    name = os.environ.get("SIGNOFF_CORNER", "tt")

    # Build the deck with every block on transistors
    step = T_VCO / 50
    # Power it up from the initial conditions, as every slice timed so far was run
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    conditions = loopdeck.preset_conditions(netlist, VCTRL, SETTINGS, vdd)
    # Start the ring's filtered footer gate at its operating point, which it takes microseconds to reach
    conditions[f"xcore.{ring.FOOTER_GATE}"] = ring.footer_gate(header, netlist, folder / "ring", vdd)
    text = loopdeck.deck(title=f"Garvane whole-deck slice, {STOP * 1e9:.0f} ns, corner {name}",
                         header=header, netlist=netlist, kit=KIT, logic_vvp=LOGIC, logic_args=LOGIC_ARGS,
                         stop_s=STOP, max_step_s=step, ref_delay_s=REF_DELAY, conditions=conditions, warmup=True,
                         probes=["v(clk)", "v(ref)", "v(xcore.vctrl)"], data_file="slice.dat")
    progress(f"{STOP * 1e9:.0f} ns of the whole deck at {name}, maximum step {step * 1e12:.3f} ps, in {folder}")

    # Run it and read the cost from ngspice's own counts
    _, log = ngspice.run(text, folder, "slice", expect=("supply_ua",))
    cpu = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    points = re.search(r"Transient timepoints = (\d+)", log)
    if not cpu or not points or int(points.group(1)) == 0:
        raise ngspice.SimulationError("no analysis time or step count in the slice log")
    cpu, points = float(cpu.group(1)), int(points.group(1))
    time, _ = ngspice.read_wrdata(folder / "slice.dat")
    if time[-1] < STOP * (1 - 1e-6):
        raise ngspice.SimulationError(f"the slice stopped at {time[-1] * 1e9:.3f} ns")
    print(f"slice_steps = {points}")
    print(f"slice_cpu_s = {cpu:.5g}")
    print(f"slice_ms_per_step = {1e3 * cpu / points:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError, OSError) as error:
        progress(f"failed: {error}")
        sys.exit(1)
