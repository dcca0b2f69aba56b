#!/usr/bin/env python3
"""16-LSB move on the whole transistor loop, against a twin run without it"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun, phase, standin  # noqa: E402
from garvane.looprun import RESIDUE, figure  # noqa: E402
from garvane.rules import FREF, LSB, R0, T_REF  # noqa: E402

RATIO = 28
WORD = 8
CYCLES = 2
# move_go follows the first reference edge, and the move's first fb edge comes five edges later
MOVE_AFTER = 0
MOVE_LATENCY = 5
AFTER_CYCLES = 32
MODEL_AFTER = 100
RUN = "loop_move (whole transistor deck, move less twin)"
MODEL_RUN = "model (edge-by-edge loop from this run's fit, pump, DAC windows and detector, move less twin)"


def main():
    corner = looprun.Corner("loop_move", RATIO)
    held = corner.whole_deck()
    looprun.model_parts(corner)
    looprun.model_trim(corner)

    # Start both runs in lock from the same snapshot
    lock_lead = RESIDUE + R0
    common = dict(residue=RESIDUE, max_step=corner.max_step, options=looprun.WHOLE_DECK_OPTIONS, held=held)
    ref_delay = corner.place_reference(corner.first_fb, lock_lead, **common)
    first_ref = corner.first_fb + lock_lead / LSB * corner.t_vco
    stop = first_ref + (MOVE_AFTER + MOVE_LATENCY + AFTER_CYCLES + 1.5) * T_REF
    dac_devices = looprun.dac_output_devices(corner.netlist)
    probes = ["v(clk)", "v(xcore.vbn)"] + looprun.move_probes(dac_devices)
    corner.say(f"move_go after reference edge {MOVE_AFTER}, {AFTER_CYCLES} cycles after the move; "
               f"the move and its twin run side by side")
    common.update(ref_delay=ref_delay, stop=stop, probes=probes)
    with ThreadPoolExecutor(2) as pool:
        moving = pool.submit(corner.simulate, "move", move_after=MOVE_AFTER, word=WORD, move_cycles=CYCLES,
                             **common)
        resting = pool.submit(corner.simulate, "twin", **common)
        move, twin = moving.result(), resting.result()

    # Both runs close at the lock lead
    records = []
    for run in (move, twin):
        ref_edges, closing, _ = corner.start(run, lock_lead)
        records.append(phase.cycle_phase(corner.edges(run, "v(clk)"), FREF, RATIO, ref_edges[0]))
    ref_edges, closing = corner.closure(move)

    # Check every DAC window of the move against the residue from p and W
    first_time = ref_edges[closing]
    expected, zero, per_lsb, residual = looprun.dac_windows(corner, move, dac_devices, first_time, RESIDUE, WORD,
                                                           CYCLES)
    fb_edges = corner.edges(move, "v(xcore.fb)")
    fb_edges = fb_edges[fb_edges > first_time]
    move_edge = fb_edges[int(np.flatnonzero(expected != RESIDUE)[0])]
    corner.say(f"window codes from {first_time * 1e9:.2f} ns: {expected.tolist()}")

    # Difference of the two phase records, from the cycle of the first move edge
    shared = np.intersect1d(records[0].cycle, records[1].cycle)
    difference = np.array([records[0].phase[records[0].cycle == cycle][0] - records[1].phase[records[1].cycle == cycle][0]
                           for cycle in shared])
    times = records[0].time[np.isin(records[0].cycle, shared)]
    start_cycle = int(round((move_edge - ref_edges[0]) / T_REF))
    start = int(np.flatnonzero(shared == start_cycle)[0])
    if shared.size < start + phase.MOVE_CHECK_CYCLES + 1:
        raise looprun.LoopError(f"the phase records end before thirty cycles after the move "
                                f"(cycles {shared[0]} to {shared[-1]}, move at {start_cycle})")
    before = difference[:start]
    target = float(np.mean(before)) + WORD * CYCLES
    corner.say(f"move less twin from cycle {shared[0]}: {np.round(difference, 2).tolist()}")

    excursion = float(np.max(difference[start:] - target))
    settling = phase.settling_time(times, difference, start, final=target)
    figure("move16_error_lsb", abs(float(difference[start + phase.MOVE_CHECK_CYCLES]) - target), RUN)
    figure("backward_step_lsb", max(0.0, float(np.max(-np.diff(difference[start - 1:])))), RUN)
    figure("excursion_lsb", excursion, RUN)
    figure("settling_ns", settling, RUN)

    # The model's move less its twin, from the fit's lock point and the same lead; the model runs
    # MODEL_AFTER cycles past the transistor runs, so that its settling time is defined even when it
    # settles later than they do
    parameters = looprun.comparison_blocks(corner, per_lsb, zero)
    figure("trim", corner.trim, MODEL_RUN)
    vctrl = standin.lock_voltage(corner.fit, corner.target, corner.vdd)
    after = difference.size - start + MODEL_AFTER
    modelled, model_start = looprun.model_move(parameters, corner, lock_lead, start - 1, WORD, CYCLES, after,
                                               vctrl=vctrl)
    resting, _ = looprun.model_move(parameters, corner, lock_lead, start - 1, 0, 0, after, vctrl=vctrl)
    length = min(modelled.phase.size, resting.phase.size)
    model_difference = modelled.phase[:length] - resting.phase[:length]
    model_target = float(np.mean(model_difference[:model_start])) + WORD * CYCLES
    model_excursion = float(np.max(model_difference[model_start:] - model_target))
    model_settling = phase.settling_time(modelled.time[:length], model_difference, model_start,
                                         final=model_target)
    figure("model_move16_error_lsb",
           abs(float(model_difference[model_start + phase.MOVE_CHECK_CYCLES]) - model_target), MODEL_RUN)
    corner.say(f"model move less twin from cycle {model_start}: {np.round(model_difference, 2).tolist()}")
    figure("model_excursion_lsb", model_excursion, MODEL_RUN)
    figure("model_settling_ns", model_settling, MODEL_RUN)
    figure("excursion_diff_pct", looprun.difference_pct(model_excursion, excursion), RUN)
    figure("settling_diff_pct", looprun.difference_pct(model_settling, settling), RUN)
    figure("dac_q_lsb_ac", per_lsb * 1e18, RUN)
    figure("dac_zero_charge_ac", zero * 1e18, RUN)
    figure("dac_charge_residual_lsb", residual, RUN)
    figure("warmup_cpu_s", corner.warmup_cpu_s, RUN)
    figure("placing_cpu_s", corner.probe_cpu_s, RUN)
    figure("move_cpu_s", move.cpu_s, RUN)
    figure("twin_cpu_s", twin.cpu_s, RUN)
    figure("move_ms_per_step", 1e3 * move.cpu_s / move.points, RUN)
    figure("move_max_step_ps", corner.max_step * 1e12, RUN)
    figure("bench_cpu_minutes", looprun.children_cpu_minutes(), RUN)


if __name__ == "__main__":
    looprun.run_bench("loop_move", main)
