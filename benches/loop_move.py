#!/usr/bin/env python3
"""16-LSB move on the whole transistor loop, against a twin run without it"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun, phase  # noqa: E402
from garvane.looprun import figure  # noqa: E402

RATIO = 28
WORD = 8
CYCLES = 2
LOCK_CYCLES = 10
# Reference edges from move_go to the move's first fb edge, through the synchronizers
MOVE_LATENCY = 5
AFTER_CYCLES = 40
RUN = "loop_move (whole transistor deck, move less twin)"


def main():
    corner = looprun.Corner("loop_move", RATIO)
    delay = corner.whole_deck()

    # Place the run's end from the alignment's closing edge; the logic places the move from the run's own
    cycles = corner.closing_index + LOCK_CYCLES + AFTER_CYCLES + 2
    dac_devices = looprun.dac_output_devices(corner.netlist)
    probes = ["v(clk)"] + looprun.move_probes(dac_devices)
    corner.say(f"closure at reference edge {corner.closing_index}, move_go {LOCK_CYCLES - MOVE_LATENCY} edges later, "
               f"{cycles} cycles; the move and its twin run side by side")
    common = dict(ref_delay=delay, cycles=cycles, probes=probes, residue=looprun.RESIDUE, max_step=corner.max_step,
                  options=looprun.WHOLE_DECK_OPTIONS)
    with ThreadPoolExecutor(2) as pool:
        moving = pool.submit(corner.simulate, "move", move_after=LOCK_CYCLES - MOVE_LATENCY, word=WORD,
                             move_cycles=CYCLES, **common)
        resting = pool.submit(corner.simulate, "twin", **common)
        move, twin = moving.result(), resting.result()

    # Both runs close at the lead the alignment set, and at the same edge
    records, closings = [], []
    for run in (move, twin):
        ref_edges, closing, _ = corner.lead_at_closure(run, corner.lock_lead)
        clk_edges = corner.edges(run, "v(clk)")
        settled = clk_edges[clk_edges > ref_edges[closing - 2]]
        records.append(phase.cycle_phase(settled, looprun.FREF, RATIO, ref_edges[0]))
        closings.append((ref_edges, closing))
    if closings[0][1] != closings[1][1]:
        raise looprun.LoopError(f"the move closes at reference edge {closings[0][1]} and its twin at {closings[1][1]}")
    ref_edges, closing = closings[0]

    # Check every DAC window of the move against the residue from p and W
    # The move starts ten cycles after closure, before the bias has wholly settled, so the check
    # starts two cycles after closure to see the residue before the move.
    first_time = ref_edges[closing] + 2 * looprun.T_REF
    expected, zero, per_lsb, residual = looprun.dac_windows(corner, move, dac_devices, first_time, looprun.RESIDUE, WORD,
                                                           CYCLES)
    fb_edges = corner.edges(move, "v(xcore.fb)")
    fb_edges = fb_edges[fb_edges > first_time]
    carried = int(np.flatnonzero(expected != looprun.RESIDUE)[0])
    move_edge = fb_edges[carried]
    corner.say(f"window codes from {first_time * 1e9:.2f} ns: {expected.tolist()}")

    # Difference of the two phase records, from the cycle of the first move edge
    shared = np.intersect1d(records[0].cycle, records[1].cycle)
    difference = np.array([records[0].phase[records[0].cycle == cycle][0] - records[1].phase[records[1].cycle == cycle][0]
                           for cycle in shared])
    times = records[0].time[np.isin(records[0].cycle, shared)]
    start_cycle = int(round((move_edge - ref_edges[0]) / looprun.T_REF))
    start = int(np.flatnonzero(shared == start_cycle)[0])
    if start < phase.AVERAGE_CYCLES or shared.size < start + phase.MOVE_CHECK_CYCLES + 1:
        raise looprun.LoopError(f"the phase records do not cover ten cycles before and thirty after the move "
                                f"(cycles {shared[0]} to {shared[-1]}, move at {start_cycle})")
    target = phase.lock_phase(difference, start) + WORD * CYCLES
    corner.say(f"move less twin from cycle {shared[start] - 2}: {np.round(difference[start - 2:], 2).tolist()}")

    figure("move16_error_lsb", phase.move_error(difference, start, WORD, CYCLES), RUN)
    figure("backward_step_lsb", phase.backward_step_max(difference, start, WORD, CYCLES), RUN)
    figure("excursion_lsb", phase.excursion(difference, start, WORD, CYCLES, final=target), RUN)
    figure("settling_ns", phase.settling_time(times, difference, start, final=target), RUN)
    figure("dac_q_lsb_ac", per_lsb * 1e18, RUN)
    figure("dac_zero_charge_ac", zero * 1e18, RUN)
    figure("dac_charge_residual_lsb", residual, RUN)
    figure("move_cpu_s", move.cpu_s, RUN)
    figure("twin_cpu_s", twin.cpu_s, RUN)
    figure("move_ms_per_step", 1e3 * move.cpu_s / move.points, RUN)
    figure("move_max_step_ps", corner.max_step * 1e12, RUN)


if __name__ == "__main__":
    looprun.run_bench("loop_move", main)
