#!/usr/bin/env python3
"""Settle run: lock and the 16-LSB move with the ring and divider in the phase domain"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import loopdeck, looprun, phase, standin  # noqa: E402
from garvane.looprun import RESIDUE, figure  # noqa: E402
from garvane.rules import FREF, LSB, R0, T_REF  # noqa: E402

RATIO = 28
START_ERROR_LSB = 20.0
LOCK_LEAST = 40
LOCK_MOST = 100
LOCK_SPREAD_LSB = 0.5
LOCK_CYCLES_CHECKED = 10
AFTER_CYCLES = 100
WORD = 8
CYCLES = 2
# Reference edges from move_go to the move's first fb edge, through the synchronizers
MOVE_LATENCY = 5
# At 20 ps the phase at fb edges stays within 0.07 LSB of a T_VCO/50 run at the same tolerances;
# 100 ps drifts 0.14 LSB. The charge tolerance keeps the step from collapsing on the latches.
MAX_STEP = 20e-12
OPTIONS = "chgtol=1e-15"
PHASE_NODE = "v(xcore.ring)"
RUN = "settle (transistor loop, ring and divider in the phase domain)"
MODEL_RUN = "model (edge-by-edge loop from this run's fit, pump, DAC windows and detector)"


def arguments():
    parser = argparse.ArgumentParser(description="Lock and 16-LSB move with the phase-domain ring and divider")
    parser.add_argument("--plot", help="write the lock-transient plot here as well as in the run folder")
    parser.add_argument("--typical", help="run at the typical corner outside signoff, in this folder")
    return parser.parse_args()


def lock_commands(first_ref, end_after):
    """ngspice commands that wait until the stand-in's phase at the last LOCK_CYCLES_CHECKED reference edges
    spans under LOCK_SPREAD_LSB, checked from LOCK_LEAST to LOCK_MOST, start the move and run end_after cycles
    past it."""
    sample = f"""    meas tran psi_sample find {PHASE_NODE} at=$&at
    let value = psi_sample*{LSB}"""
    return looprun.paced_commands(first_ref=first_ref, least=LOCK_LEAST, most=LOCK_MOST, count=LOCK_CYCLES_CHECKED,
                                  sample=sample, limit_lsb=LOCK_SPREAD_LSB, end_after=end_after,
                                  what="the phase")


def plot(path, corner, record, closing, move_cycle, run, modelled=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t0 = record.time[0] - record.cycle[0] * T_REF
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((record.time - t0) * 1e9, record.phase, ".-", markersize=3, label="schematic")
    if modelled is not None:
        top.plot((modelled[0] - modelled[0][0] + closing * T_REF) * 1e9, modelled[1], "-", linewidth=1,
                 label="model")
        top.legend(loc="lower right")
    top.axvline(closing * T_REF * 1e9, color="grey", linestyle=":")
    top.axvline(move_cycle * T_REF * 1e9, color="grey", linestyle="--")
    top.set_ylabel("output phase (LSB)")
    top.set_title(f"Lock and 16-LSB move, settle run (schematic) and model, {corner.name}")
    bottom.plot((run.time - t0) * 1e9, run.waves["v(xcore.vctrl)"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from the first reference edge (ns)")
    figure_.tight_layout()
    figure_.savefig(path, dpi=80)
    corner.say(f"wrote {path}")


def main():
    options = arguments()
    if options.typical:
        looprun.progress("loop", f"typical corner in {loopdeck.typical_environment(options.typical)}")
    corner = looprun.Corner("loop", RATIO)

    # Fit the ring's tuning curve in the searched band and preset vctrl on it
    fit = corner.tuning()
    delay = corner.divider_delay()

    # Load the stand-in's vctrl with the ring's capacitance at the band and lock point
    ring_load = looprun.ring_load(corner)
    params = standin.params(fit, RATIO, delay, ring_load)
    figure("standin_vctrl_load_ff", ring_load * 1e15, RUN)

    # Trim as the model's two-state trim finds it at the lock point
    looprun.model_parts(corner, ring_on_vctrl=True)
    figure("model_vctrl_load_ff", corner.parts["load"] * 1e15, MODEL_RUN)
    looprun.model_trim(corner)

    # Place the first reference edge after the stand-in's first fb edge, one period in
    lock_lead = RESIDUE + R0
    start_lead = lock_lead - START_ERROR_LSB
    common = dict(residue=RESIDUE, max_step=MAX_STEP, standin=params, options=OPTIONS, held={"xcore.ring": 0.0})
    ref_delay = corner.place_reference(T_REF + delay, start_lead, **common)
    first_ref = corner.first_fb + start_lead / LSB * corner.t_vco
    end_after = MOVE_LATENCY + AFTER_CYCLES + 1
    stop = first_ref + (LOCK_MOST + 1 + end_after + 0.5) * T_REF
    corner.say(f"lock from {LOCK_LEAST} to {LOCK_MOST} cycles, {AFTER_CYCLES} after the move")

    # Run from the preset's operating point to lock, the move and its settling
    dac_devices = looprun.dac_output_devices(corner.netlist)
    probes = looprun.move_probes(dac_devices) + ["v(xcore.vbn)", PHASE_NODE]
    run = corner.simulate("settle", ref_delay=ref_delay, stop=stop, probes=probes, word=WORD, move_cycles=CYCLES,
                          move_file=True, commands=lock_commands(first_ref, end_after),
                          power_window=(first_ref, first_ref + LOCK_LEAST * T_REF), **common)
    ref_edges, closing, _ = corner.start(run, start_lead)

    # Check every DAC window after closure against the residue from p and W
    first_time = ref_edges[closing]
    expected, zero, per_lsb, residual = looprun.dac_windows(corner, run, dac_devices, first_time, RESIDUE, WORD,
                                                           CYCLES)
    fb_edges = corner.edges(run, "v(xcore.fb)")
    move_edge = fb_edges[fb_edges > first_time][int(np.flatnonzero(expected != RESIDUE)[0])]

    # Output phase: the stand-in's VCO edges against the N*FREF grid
    edges = standin.vco_edges(run.time, run.waves[PHASE_NODE], corner.target)
    record = phase.cycle_phase(edges, FREF, RATIO, ref_edges[0])
    keep = record.cycle >= closing
    phases, numbers = record.phase[keep], record.cycle[keep]
    if numbers[0] != closing or np.any(np.diff(numbers) != 1):
        raise looprun.LoopError("the phase record from closure has gaps")
    move_cycle = int(round((move_edge - ref_edges[0]) / T_REF))
    start = move_cycle - closing
    if phases.size < start + AFTER_CYCLES:
        raise looprun.LoopError(f"the record holds {phases.size - start} cycles after the move, "
                                f"{AFTER_CYCLES} needed")
    lock_cycles = start
    corner.say(f"closure at edge {closing}, first move edge in cycle {move_cycle} after {lock_cycles} cycles of lock, "
               f"{phases.size - start} cycles after it")

    for name, value in phase.loop_figures(phases, start, WORD, CYCLES).items():
        figure(name, value, RUN)

    # The model on the same move, from the same preset and start
    times = record.time[keep]
    parameters = looprun.comparison_blocks(corner, per_lsb, zero, delay)
    figure("trim", corner.trim, MODEL_RUN)
    modelled, model_start = looprun.model_move(parameters, corner, start_lead, start - 2, WORD, CYCLES,
                                               phases.size - start)

    # Compare the two moves, each settling to its own final phase
    agreed = phase.agreement((times, phases, start), (modelled.time, modelled.phase, model_start), WORD, CYCLES)
    corner.say(f"model move from cycle {model_start}: excursion {agreed.model_excursion_lsb:.3f} LSB, settling "
               f"{agreed.model_settling_ns:.1f} ns to {phase.AGREE_BAND_LSB:g} LSB")
    figure("excursion_lsb", agreed.excursion_lsb, RUN)
    figure("settling_ns", agreed.settling_ns, RUN)
    figure("model_excursion_lsb", agreed.model_excursion_lsb, MODEL_RUN)
    figure("model_settling_ns", agreed.model_settling_ns, MODEL_RUN)
    figure("excursion_diff_pct", agreed.excursion_diff_pct, RUN)
    figure("settling_diff_pct", agreed.settling_diff_pct, RUN)
    figure("rms_diff_pct", agreed.rms_diff_pct, RUN)
    shift = phase.lock_phase(phases, start) - phase.lock_phase(modelled.phase, model_start)
    overlay = (modelled.time, modelled.phase + shift)
    figure("lock_cycles", lock_cycles, RUN)
    figure("final_phase_lsb", phase.final_phase(phases, start) - phase.lock_phase(phases, start), RUN)
    figure("dac_q_lsb_ac", per_lsb * 1e18, RUN)
    figure("dac_zero_charge_ac", zero * 1e18, RUN)
    figure("dac_charge_residual_lsb", residual, RUN)
    figure("placing_cpu_s", corner.probe_cpu_s, RUN)
    figure("settle_cpu_s", run.cpu_s, RUN)
    figure("settle_minutes", run.cpu_s / 60, RUN)
    figure("settle_ms_per_step", 1e3 * run.cpu_s / run.points, RUN)
    figure("settle_steps_per_cycle", run.points / (run.time[-1] / T_REF), RUN)
    figure("settle_max_step_ps", MAX_STEP * 1e12, RUN)

    figure("bench_cpu_minutes", looprun.children_cpu_minutes(), RUN)
    plot(corner.folder / "lock_transient.png", corner, record, closing, move_cycle, run, overlay)
    if options.plot:
        plot(options.plot, corner, record, closing, move_cycle, run, overlay)


if __name__ == "__main__":
    looprun.run_bench("loop", main)
