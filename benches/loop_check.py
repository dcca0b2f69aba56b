#!/usr/bin/env python3
"""Ten reference cycles on the whole transistor loop"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun, phase  # noqa: E402
from garvane.looprun import R0, figure  # noqa: E402

RATIO = 28
RESIDUE = 120
OFFSET_LSB = 40.0
CHECKED_CYCLES = 10
STEPS_PER_CYCLE = 50
# The ring and settle decks' charge tolerance: at the default this deck collapsed at 38 ns and at
# 1e-15 at 1.4 ns, and at 1e-16 it takes 3.5 times the default's steps
OPTIONS = "chgtol=1e-16"
RUN = "loop_check (whole transistor deck)"


def main():
    corner = looprun.Corner("loop_check", RATIO)
    corner.lock_point()
    max_step = corner.t_vco / STEPS_PER_CYCLE

    # Start fb early by the offset against the lock lead of r + r0
    lock_lead = RESIDUE + R0
    start_lead = lock_lead + OFFSET_LSB
    delay = corner.align(start_lead, residue=RESIDUE, max_step=max_step, options=OPTIONS)

    # Close the loop and run the checked cycles
    cycles = corner.closing_index + CHECKED_CYCLES + 2
    probes = ["v(clk)", "v(ref)", "v(xcore.vctrl)", "v(xcore.bias_en)", "v(xcore.fb)"]
    run = corner.simulate("check", ref_delay=delay, cycles=cycles, probes=probes, residue=RESIDUE,
                          max_step=max_step, options=OPTIONS)
    ref_edges, closing, lead = corner.lead_at_closure(run, start_lead)
    if closing != corner.closing_index:
        raise looprun.LoopError(f"the run closes at reference edge {closing}, the alignment at {corner.closing_index}")
    if ref_edges.size < closing + CHECKED_CYCLES + 1:
        raise looprun.LoopError(f"the run ends {ref_edges.size - closing - 1} cycles after closure, "
                                f"{CHECKED_CYCLES} needed")

    # Count output edges in each checked cycle
    clk_edges = corner.edges(run, "v(clk)")
    counts = looprun.cycle_counts(clk_edges, ref_edges[closing:closing + CHECKED_CYCLES + 1])
    corner.say(f"counts from closure: {counts.tolist()}")

    # Phase removed toward lock, from the output edges against the N*FREF grid
    t0 = ref_edges[0]
    settled = clk_edges[clk_edges > ref_edges[closing - 1]]
    record = phase.cycle_phase(settled, looprun.FREF, RATIO, t0)
    index = {int(cycle): position for position, cycle in enumerate(record.cycle)}
    for cycle in (closing, closing + CHECKED_CYCLES):
        if cycle not in index:
            raise looprun.LoopError(f"reference cycle {cycle} is not whole in the output record")
    moved = record.phase[index[closing]] - record.phase[index[closing + CHECKED_CYCLES]]
    correction = float(np.sign(lead - lock_lead) * moved)
    corner.say(f"phase from closure: {np.round(record.phase[index[closing]:index[closing + CHECKED_CYCLES] + 1], 2).tolist()}")

    figure("count_error", float(np.max(np.abs(counts - RATIO))), RUN)
    figure("correction_lsb", correction, RUN)
    figure("start_offset_lsb", lead - lock_lead, RUN)
    figure("check_cpu_s", run.cpu_s, RUN)
    figure("check_ms_per_step", 1e3 * run.cpu_s / run.points, RUN)
    figure("check_max_step_ps", max_step * 1e12, RUN)
    if abs(lead - lock_lead) < 32:
        raise looprun.LoopError(f"the run starts {lead - lock_lead:.1f} LSB from the lock lead, less than 32")


if __name__ == "__main__":
    looprun.run_bench("loop_check", main)
