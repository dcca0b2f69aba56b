#!/usr/bin/env python3
"""Settle run: lock and the 16-LSB move with the ring and divider in the phase domain"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun, phase, standin  # noqa: E402
from garvane.looprun import KIT, R0, RESIDUE, T_REF, figure  # noqa: E402

RATIO = 28
START_ERROR_LSB = 20.0
LOCK_CYCLES = 80
# Reference edges from move_go to the move's first fb edge, through the synchronizers
MOVE_LATENCY = 5
AFTER_CYCLES = 60
WORD = 8
CYCLES = 2
# At 20 ps the phase at fb edges stays within 0.07 LSB of a T_VCO/50 run at the same tolerances;
# 100 ps drifts 0.14 LSB. The charge tolerance keeps the step from collapsing on the latches.
MAX_STEP = 20e-12
OPTIONS = "chgtol=1e-16"
PRESET_HOLD_V = 4e-3
# The bias comes on a cycle before closure and takes about 40 ns to settle, so the DAC windows
# are checked from ten cycles after closure
BIAS_SETTLE_CYCLES = 10
RUN = "settle (transistor loop, ring and divider in the phase domain)"


def arguments():
    parser = argparse.ArgumentParser(description="Lock and 16-LSB move with the phase-domain ring and divider")
    parser.add_argument("--plot", help="write the lock-transient plot here as well as in the run folder")
    return parser.parse_args()


def plot(path, corner, record, closing, move_cycle, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t0 = record.time[0] - record.cycle[0] * T_REF
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((record.time - t0) * 1e9, record.phase, ".-", markersize=3)
    top.axvline(closing * T_REF * 1e9, color="grey", linestyle=":")
    top.axvline(move_cycle * T_REF * 1e9, color="grey", linestyle="--")
    top.set_ylabel("output phase (LSB)")
    top.set_title(f"Lock and 16-LSB move, settle run, schematic, {corner.name}")
    bottom.plot((run.time - t0) * 1e9, run.waves["v(xcore.vctrl)"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from the first reference edge (ns)")
    figure_.tight_layout()
    figure_.savefig(path, dpi=80)
    corner.say(f"wrote {path}")


def main():
    options = arguments()
    corner = looprun.Corner("loop", RATIO)
    point = corner.lock_point(delay=True)

    # Fit the ring's tuning curve in the searched band and preset vctrl on it
    fit = standin.tuning_fit(corner.header, corner.netlist, KIT, corner.folder / "tuning", corner.band, corner.vdd)
    corner.vctrl = standin.lock_voltage(fit, corner.target, corner.vdd)
    params = standin.params(fit, RATIO, point.divider_delay)
    corner.say(f"stand-in: tuning fitted in band {corner.band}, vctrl preset {corner.vctrl:.5f} V, "
               f"divider delay {point.divider_delay * 1e12:.2f} ps")

    # Align, then place the run's end from the alignment's closing edge and the move from the run's own
    lock_lead = RESIDUE + R0
    start_lead = lock_lead - START_ERROR_LSB
    delay = corner.align(start_lead, residue=RESIDUE, max_step=MAX_STEP, standin=params, options=OPTIONS,
                         frequency=False)
    cycles = corner.closing_index + LOCK_CYCLES + AFTER_CYCLES + 2
    dac_devices = looprun.dac_output_devices(corner.netlist)
    probes = looprun.move_probes(dac_devices) + ["v(xcore.ring)"]
    run = corner.simulate("settle", ref_delay=delay, cycles=cycles, probes=probes, residue=RESIDUE,
                          move_after=LOCK_CYCLES - MOVE_LATENCY, word=WORD, move_cycles=CYCLES, max_step=MAX_STEP, standin=params,
                          options=OPTIONS)

    # Pump and DAC stay off until the bias is on, so vctrl holds its preset up to the first pulse
    ref_edges, closing = corner.closure(run)
    held = corner.vctrl_before_closure(run, ref_edges, closing)
    corner.say(f"vctrl within {held * 1e3:.2f} mV of its preset before the loop's first pulse")
    if held > PRESET_HOLD_V:
        raise looprun.LoopError(f"vctrl moves {held * 1e3:.2f} mV before the loop's first pulse, "
                                f"beyond {PRESET_HOLD_V * 1e3:g} mV")
    corner.lead_at_closure(run, start_lead)

    # Check every DAC window once the bias has settled against the residue from p and W
    first_time = ref_edges[closing] + BIAS_SETTLE_CYCLES * T_REF
    expected, zero, per_lsb, residual = looprun.dac_windows(corner, run, dac_devices, first_time, RESIDUE, WORD,
                                                           CYCLES)
    fb_edges = corner.edges(run, "v(xcore.fb)")
    move_edge = fb_edges[fb_edges > first_time][int(np.flatnonzero(expected != RESIDUE)[0])]

    # Output phase: the stand-in's VCO edges against the N*FREF grid
    edges = standin.vco_edges(run.time, run.waves["v(xcore.ring)"], corner.target)
    record = phase.cycle_phase(edges, looprun.FREF, RATIO, ref_edges[0])
    keep = record.cycle >= closing
    phases, numbers = record.phase[keep], record.cycle[keep]
    if numbers[0] != closing or np.any(np.diff(numbers) != 1):
        raise looprun.LoopError("the phase record from closure has gaps")
    move_cycle = int(round((move_edge - ref_edges[0]) / T_REF))
    start = move_cycle - closing
    corner.say(f"closure at edge {closing}, first move edge in cycle {move_cycle}")

    for name, value in phase.loop_figures(phases, start, WORD, CYCLES).items():
        figure(name, value, RUN)
    figure("vctrl_preclose_mv", held * 1e3, RUN)
    figure("dac_q_lsb_ac", per_lsb * 1e18, RUN)
    figure("dac_zero_charge_ac", zero * 1e18, RUN)
    figure("dac_charge_residual_lsb", residual, RUN)
    figure("settle_cpu_s", run.cpu_s, RUN)
    figure("settle_minutes", run.cpu_s / 60, RUN)
    figure("settle_ms_per_step", 1e3 * run.cpu_s / run.points, RUN)
    figure("settle_steps_per_cycle", run.points / cycles, RUN)
    figure("settle_max_step_ps", MAX_STEP * 1e12, RUN)

    plot(corner.folder / "lock_transient.png", corner, record, closing, move_cycle, run)
    if options.plot:
        plot(options.plot, corner, record, closing, move_cycle, run)


if __name__ == "__main__":
    looprun.run_bench("loop", main)
