#!/usr/bin/env python3
"""Ten reference cycles on the whole transistor loop"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun, phase  # noqa: E402
from garvane.looprun import figure  # noqa: E402

RATIO = 28
OFFSET_LSB = 40.0
CHECKED_CYCLES = 10
RUN = "loop_check (whole transistor deck)"


def main():
    # Start fb early by the offset against the lock lead
    corner = looprun.Corner("loop_check", RATIO)
    delay = corner.whole_deck(OFFSET_LSB)

    # Close the loop and run the checked cycles
    cycles = corner.closing_index + CHECKED_CYCLES + 2
    probes = ["v(clk)", "v(ref)", "v(xcore.vctrl)", "v(xcore.bias_en)", "v(xcore.fb)"]
    run = corner.simulate("check", ref_delay=delay, cycles=cycles, probes=probes, residue=looprun.RESIDUE,
                          max_step=corner.max_step, options=looprun.WHOLE_DECK_OPTIONS)
    ref_edges, closing, lead = corner.lead_at_closure(run, corner.start_lead)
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
    correction = float(np.sign(lead - corner.lock_lead) * moved)
    corner.say(f"phase from closure: {np.round(record.phase[index[closing]:index[closing + CHECKED_CYCLES] + 1], 2).tolist()}")

    figure("count_error", float(np.max(np.abs(counts - RATIO))), RUN)
    figure("correction_lsb", correction, RUN)
    figure("start_offset_lsb", lead - corner.lock_lead, RUN)
    figure("check_cpu_s", run.cpu_s, RUN)
    figure("check_ms_per_step", 1e3 * run.cpu_s / run.points, RUN)
    figure("check_max_step_ps", corner.max_step * 1e12, RUN)
    if abs(lead - corner.lock_lead) < 32:
        raise looprun.LoopError(f"the run starts {lead - corner.lock_lead:.1f} LSB from the lock lead, less than 32")


if __name__ == "__main__":
    looprun.run_bench("loop_check", main)
