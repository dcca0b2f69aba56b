#!/usr/bin/env python3
"""16-LSB move on the whole transistor loop, against a twin run without it"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun, phase  # noqa: E402
from garvane.looprun import R0, figure  # noqa: E402

RATIO = 28
RESIDUE = 120
WORD = 8
CYCLES = 2
LOCK_CYCLES = 10
# Reference edges from move_go to the move's first fb edge, through the synchronizers
MOVE_LATENCY = 5
AFTER_CYCLES = 40
STEPS_PER_CYCLE = 50
# The ring and settle decks' charge tolerance: at the default this deck collapsed at 38 ns and at
# 1e-15 at 1.4 ns, and at 1e-16 it takes 3.5 times the default's steps
OPTIONS = "chgtol=1e-16"
RUN = "loop_move (whole transistor deck, move less twin)"


def main():
    corner = looprun.Corner("loop_move", RATIO)
    corner.lock_point()
    max_step = corner.t_vco / STEPS_PER_CYCLE
    lock_lead = RESIDUE + R0
    delay = corner.align(lock_lead, residue=RESIDUE, max_step=max_step, options=OPTIONS)

    # Read the closing edge from the aligned deck, then place the move and the run's end after it
    closing = corner.closing_index
    cycles = closing + LOCK_CYCLES + AFTER_CYCLES + 2
    dac_devices = looprun.dac_output_devices(corner.netlist)
    probes = ["v(clk)"] + looprun.move_probes(dac_devices)
    corner.say(f"closure at reference edge {closing}, move_go {LOCK_CYCLES - MOVE_LATENCY} edges later, "
               f"{cycles} cycles; the move and its twin run side by side")
    common = dict(ref_delay=delay, cycles=cycles, probes=probes, residue=RESIDUE, max_step=max_step, options=OPTIONS)
    with ThreadPoolExecutor(2) as pool:
        moving = pool.submit(corner.simulate, "move", move_after=LOCK_CYCLES - MOVE_LATENCY, word=WORD,
                             move_cycles=CYCLES, **common)
        resting = pool.submit(corner.simulate, "twin", **common)
        move, twin = moving.result(), resting.result()

    # Both runs close where the alignment said, at the lead it set
    records = []
    for run in (move, twin):
        ref_edges, closed, _ = corner.lead_at_closure(run, lock_lead)
        if closed != closing:
            raise looprun.LoopError(f"the run closes at reference edge {closed}, the alignment at {closing}")
        clk_edges = corner.edges(run, "v(clk)")
        settled = clk_edges[clk_edges > ref_edges[closing - 2]]
        records.append(phase.cycle_phase(settled, looprun.FREF, RATIO, ref_edges[0]))

    # Check every DAC window of the move against the residue from p and W
    first_time = ref_edges[closing] + 2 * looprun.T_REF
    expected, zero, per_lsb, residual = looprun.dac_windows(corner, move, dac_devices, first_time, RESIDUE, WORD,
                                                           CYCLES)
    fb_edges = corner.edges(move, "v(xcore.fb)")
    fb_edges = fb_edges[fb_edges > first_time]
    carried = int(np.flatnonzero(expected != RESIDUE)[0])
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
    figure("move_max_step_ps", max_step * 1e12, RUN)


if __name__ == "__main__":
    looprun.run_bench("loop_move", main)
