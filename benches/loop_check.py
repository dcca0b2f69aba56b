#!/usr/bin/env python3
"""Ten reference cycles on the whole transistor loop"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun, phase  # noqa: E402
from garvane.looprun import RESIDUE, figure  # noqa: E402
from garvane.rules import FREF, LSB, R0, T_REF  # noqa: E402

RATIO = 28
OFFSET_LSB = 40.0
LEAST_OFFSET_LSB = 32.0
CHECKED_CYCLES = 10
RUN = "loop_check (whole transistor deck)"


def main():
    corner = looprun.Corner("loop_check", RATIO)
    held = corner.whole_deck()

    # Start fb early by the offset against the lock lead
    lock_lead = RESIDUE + R0
    start_lead = lock_lead + OFFSET_LSB
    common = dict(residue=RESIDUE, max_step=corner.max_step, options=looprun.WHOLE_DECK_OPTIONS, held=held)
    corner.preset_in_loop(lock_lead, **common)
    ref_delay = corner.place_reference(corner.first_fb, start_lead, **common)
    first_ref = corner.first_fb + start_lead / LSB * corner.t_vco
    stop = first_ref + (CHECKED_CYCLES + 0.5) * T_REF
    dac_devices = looprun.dac_output_devices(corner.netlist)
    probes = ["v(clk)", "v(xcore.vbn)"] + looprun.move_probes(dac_devices)
    run = corner.simulate("check", ref_delay=ref_delay, stop=stop, probes=probes, **common)
    ref_edges, closing, lead = corner.start(run, start_lead)
    corner.start_windows(run, dac_devices)
    if ref_edges.size < closing + CHECKED_CYCLES + 1:
        raise looprun.LoopError(f"the run ends {ref_edges.size - closing - 1} cycles after closure, "
                                f"{CHECKED_CYCLES} needed")

    # Count output edges in each checked cycle
    clk_edges = corner.edges(run, "v(clk)")
    counts = looprun.cycle_counts(clk_edges, ref_edges[closing:closing + CHECKED_CYCLES + 1])
    corner.say(f"counts from closure: {counts.tolist()}")

    # Phase removed toward lock, from the output edges against the N*FREF grid
    record = phase.cycle_phase(clk_edges, FREF, RATIO, ref_edges[0])
    index = {int(cycle): position for position, cycle in enumerate(record.cycle)}
    for cycle in (closing, closing + CHECKED_CYCLES - 1):
        if cycle not in index:
            raise looprun.LoopError(f"reference cycle {cycle} is not whole in the output record")
    first, last = index[closing], index[closing + CHECKED_CYCLES - 1]
    moved = record.phase[first] - record.phase[last]
    correction = float(np.sign(lead - lock_lead) * moved)
    corner.say(f"phase from closure: {np.round(record.phase[first:last + 1], 2).tolist()}")

    figure("count_error", float(np.max(np.abs(counts - RATIO))), RUN)
    figure("correction_lsb", correction, RUN)
    figure("start_offset_lsb", lead - lock_lead, RUN)
    figure("warmup_cpu_s", corner.warmup_cpu_s, RUN)
    figure("ring_offset_ppm", corner.ring_offset * 1e6, RUN)
    figure("preset_cpu_s", corner.preset_cpu_s, RUN)
    figure("placing_cpu_s", corner.probe_cpu_s, RUN)
    figure("check_cpu_s", run.cpu_s, RUN)
    figure("check_ms_per_step", 1e3 * run.cpu_s / run.points, RUN)
    figure("check_max_step_ps", corner.max_step * 1e12, RUN)
    figure("bench_cpu_minutes", looprun.children_cpu_minutes(), RUN)
    if abs(lead - lock_lead) < LEAST_OFFSET_LSB:
        raise looprun.LoopError(f"the run starts {lead - lock_lead:.1f} LSB from the lock lead, "
                                f"less than {LEAST_OFFSET_LSB:g}")


if __name__ == "__main__":
    looprun.run_bench("loop_check", main)
