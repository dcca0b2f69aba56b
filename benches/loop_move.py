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
# Reference edges from move_go to the move's first fb edge, through the synchronizers
MOVE_LATENCY = 5
# The move waits until fb's lead over the last eight reference edges spans under 0.5 LSB,
# checked from edge 7 on. At edge 60 it moves anyway, and the bench then fails.
SETTLE_LEAST = 7
SETTLE_MOST = 60
SETTLE_EDGES = 8
SETTLE_SPREAD_LSB = 0.5
# The run ends two cycles past the 30th cycle after the move, where move16 is read, and the rms
# difference covers those 30 cycles, because each further cycle costs a minute of the longest run of CI
RMS_CYCLES = phase.MOVE_CHECK_CYCLES
AFTER_CYCLES = RMS_CYCLES + 2
MODEL_AFTER = 100
# The tuning and model decks before the move run side by side, because this bench is CI's longest
JOBS = 5
RUN = "loop_move (whole transistor deck, move less twin)"
MODEL_RUN = "model (edge-by-edge loop from this run's fit, pump, DAC windows and detector, move less twin)"


def settle_commands(first_ref, t_vco, vdd, end_after):
    """ngspice commands that wait until fb's lead over the last SETTLE_EDGES reference edges spans under
    SETTLE_SPREAD_LSB, checked from SETTLE_LEAST to SETTLE_MOST, name the move's edge and run end_after cycles
    past it. The twin runs the same commands, so both runs stop together."""
    sample = f"""    let from = at - 0.5*period
    meas tran fb_rise when v(xcore.fb)={vdd / 2:.6g} rise=1 td=$&from
    let value = (at - fb_rise)*{LSB / t_vco:.9e}"""
    return looprun.paced_commands(first_ref=first_ref, least=SETTLE_LEAST, most=SETTLE_MOST, count=SETTLE_EDGES,
                                  sample=sample, limit_lsb=SETTLE_SPREAD_LSB, end_after=end_after, what="fb's lead")


def settled_spread(leads, edge, count=SETTLE_EDGES):
    """Spread of the leads (LSB, one per reference edge from the first) over the count edges up to edge."""
    leads = np.asarray(leads, dtype=float)
    if edge + 1 > leads.size or edge + 1 < count:
        raise looprun.LoopError(f"{leads.size} leads, edge {edge} needs {count} up to it")
    return float(np.ptp(leads[edge + 1 - count:edge + 1]))


def main():
    corner = looprun.Corner("loop_move", RATIO, jobs=JOBS)
    held = corner.whole_deck()
    looprun.model_parts(corner)
    looprun.model_trim(corner)

    # Start both runs in lock from the same snapshot
    lock_lead = RESIDUE + R0
    common = dict(residue=RESIDUE, max_step=corner.max_step, options=looprun.WHOLE_DECK_OPTIONS, held=held)
    corner.preset_in_loop(lock_lead, **common)
    ref_delay = corner.place_reference(corner.first_fb, lock_lead, **common)
    first_ref = corner.first_fb + lock_lead / LSB * corner.t_vco
    end_after = MOVE_LATENCY + AFTER_CYCLES + 1
    stop = first_ref + (SETTLE_MOST + 1 + end_after + 0.5) * T_REF
    dac_devices = looprun.dac_output_devices(corner.netlist)
    probes = ["v(clk)", "v(xcore.vbn)"] + looprun.move_probes(dac_devices)
    corner.say(f"move once fb's lead spans under {SETTLE_SPREAD_LSB} LSB over {SETTLE_EDGES} reference edges "
               f"(checked from edge {SETTLE_LEAST} to {SETTLE_MOST}), {AFTER_CYCLES} cycles after the move; "
               f"the move and its twin run side by side")
    common.update(ref_delay=ref_delay, stop=stop, probes=probes,
                  commands=settle_commands(first_ref, corner.t_vco, corner.vdd, end_after))
    with ThreadPoolExecutor(2) as pool:
        moving = pool.submit(corner.simulate, "move", word=WORD, move_cycles=CYCLES, move_file=True, **common)
        resting = pool.submit(corner.simulate, "twin", **common)
        move, twin = moving.result(), resting.result()

    # Both runs start in lock, with their first DAC windows as the later ones
    records = []
    for run in (move, twin):
        ref_edges, closing, _ = corner.start(run, lock_lead)
        corner.start_windows(run, dac_devices)
        records.append(phase.cycle_phase(corner.edges(run, "v(clk)"), FREF, RATIO, ref_edges[0]))
    ref_edges, closing = corner.closure(move)

    # Both runs named the same edge once the twin's lead had settled
    edge, twin_edge = looprun.move_edge(move.log), looprun.move_edge(twin.log)
    if twin_edge != edge:
        raise looprun.LoopError(f"the move run named reference edge {edge} and its twin {twin_edge}")
    twin_leads = looprun.leads(corner.edges(twin, "v(ref)"), corner.edges(twin, "v(xcore.fb)"), corner.t_vco)
    spread = settled_spread(twin_leads, edge - 1)
    corner.say(f"twin's lead from closure: {np.round(twin_leads[:edge + MOVE_LATENCY + 2], 2).tolist()}; "
               f"spread {spread:.3f} LSB over the {SETTLE_EDGES} edges up to {edge - 1}, move_go after edge {edge}")
    if spread > SETTLE_SPREAD_LSB:
        raise looprun.LoopError(f"the twin's lead still spans {spread:.2f} LSB at edge {SETTLE_MOST}, "
                                f"beyond {SETTLE_SPREAD_LSB} LSB")

    # Check every DAC window of the move against the residue from p and W
    first_time = ref_edges[closing]
    expected, zero, per_lsb, residual = looprun.dac_windows(corner, move, dac_devices, first_time, RESIDUE, WORD,
                                                           CYCLES)
    fb_edges = corner.edges(move, "v(xcore.fb)")
    fb_edges = fb_edges[fb_edges > first_time]
    first_move = fb_edges[int(np.flatnonzero(expected != RESIDUE)[0])]
    corner.say(f"window codes from {first_time * 1e9:.2f} ns: {expected.tolist()}")

    # Difference of the two phase records, from the cycle of the first move edge
    shared = np.intersect1d(records[0].cycle, records[1].cycle)
    difference = np.array([records[0].phase[records[0].cycle == cycle][0] - records[1].phase[records[1].cycle == cycle][0]
                           for cycle in shared])
    times = records[0].time[np.isin(records[0].cycle, shared)]
    start_cycle = int(round((first_move - ref_edges[0]) / T_REF))
    start = int(np.flatnonzero(shared == start_cycle)[0])
    if shared.size < start + RMS_CYCLES + 1:
        raise looprun.LoopError(f"the phase records end before {RMS_CYCLES} cycles after the move "
                                f"(cycles {shared[0]} to {shared[-1]}, move at {start_cycle})")
    before = difference[:start]
    target = float(np.mean(before)) + WORD * CYCLES
    corner.say(f"move less twin from cycle {shared[0]}: {np.round(difference, 2).tolist()}")
    figure("move16_error_lsb", abs(float(difference[start + phase.MOVE_CHECK_CYCLES]) - target), RUN)
    figure("backward_step_lsb", max(0.0, float(np.max(-np.diff(difference[start - 1:])))), RUN)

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
    figure("model_move16_error_lsb",
           abs(float(model_difference[model_start + phase.MOVE_CHECK_CYCLES]) - model_target), MODEL_RUN)
    corner.say(f"model move less twin from cycle {model_start}: {np.round(model_difference, 2).tolist()}")

    # Excursion and rms difference, each from the law's target
    deck = (times, difference, start)
    model_record = (modelled.time[:length], model_difference, model_start)
    excursion = phase.excursion(difference, start, WORD, CYCLES, final=target)
    model_excursion = phase.excursion(model_difference, model_start, WORD, CYCLES, final=model_target)
    figure("excursion_lsb", excursion, RUN)
    figure("model_excursion_lsb", model_excursion, MODEL_RUN)
    figure("excursion_diff_pct", phase.percent_apart(model_excursion, excursion), RUN)
    figure("rms_diff_pct", phase.rms_difference_pct(difference, start, model_difference, model_start,
                                                    WORD * CYCLES, cycles=RMS_CYCLES), RUN)

    # Settling to 1 LSB of the law's target, printed only where both records reach it
    settled = {}
    for name, (time, values, first), final in (("deck", deck, target), ("model", model_record, model_target)):
        try:
            settled[name] = phase.settling_time(time, values, first, final=final, band=phase.AGREE_BAND_LSB)
        except ValueError:
            corner.say(f"{name}: the move less its twin ends {values[-1] - final:+.2f} LSB from the law's target, "
                       f"so it never settles to {phase.AGREE_BAND_LSB:g} LSB of it and no settling time is printed")
    if "deck" in settled:
        figure("settling_ns", settled["deck"], RUN)
    if "model" in settled:
        figure("model_settling_ns", settled["model"], MODEL_RUN)
    if len(settled) == 2:
        figure("settling_diff_pct", phase.percent_apart(settled["model"], settled["deck"]), RUN)
    figure("move_edge", edge, RUN)
    figure("dac_q_lsb_ac", per_lsb * 1e18, RUN)
    figure("dac_zero_charge_ac", zero * 1e18, RUN)
    figure("dac_charge_residual_lsb", residual, RUN)
    figure("warmup_cpu_s", corner.warmup_cpu_s, RUN)
    figure("ring_offset_ppm", corner.ring_offset * 1e6, RUN)
    figure("preset_cpu_s", corner.preset_cpu_s, RUN)
    figure("placing_cpu_s", corner.probe_cpu_s, RUN)
    figure("move_cpu_s", move.cpu_s, RUN)
    figure("twin_cpu_s", twin.cpu_s, RUN)
    figure("move_ms_per_step", 1e3 * move.cpu_s / move.points, RUN)
    figure("move_max_step_ps", corner.max_step * 1e12, RUN)
    figure("bench_cpu_minutes", looprun.children_cpu_minutes(), RUN)


if __name__ == "__main__":
    looprun.run_bench("loop_move", main)
