#!/usr/bin/env python3
"""Supply power of the whole transistor loop in lock"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun  # noqa: E402
from garvane.looprun import RESIDUE, figure  # noqa: E402
from garvane.rules import LSB, R0, T_REF  # noqa: E402

RATIO = 31
SETTLE_CYCLES = 1
AVERAGED_CYCLES = 10
RUN = "power (whole transistor deck, preset in lock)"


def main():
    corner = looprun.Corner("power", RATIO)
    held = corner.whole_deck()

    # Close in lock, then average over whole reference cycles
    lock_lead = RESIDUE + R0
    common = dict(residue=RESIDUE, max_step=corner.max_step, options=looprun.WHOLE_DECK_OPTIONS, held=held)
    corner.preset_in_loop(lock_lead, **common)
    ref_delay = corner.place_reference(corner.first_fb, lock_lead, **common)
    first_ref = corner.first_fb + lock_lead / LSB * corner.t_vco
    start = first_ref + SETTLE_CYCLES * T_REF
    stop = start + AVERAGED_CYCLES * T_REF
    dac_devices = looprun.dac_output_devices(corner.netlist)
    run = corner.simulate("power", ref_delay=ref_delay, stop=stop, power_window=(start, stop),
                          probes=["v(clk)", "v(xcore.vbn)"] + looprun.move_probes(dac_devices), **common)
    corner.start(run, lock_lead)
    corner.start_windows(run, dac_devices)

    # Frequency over the same ten cycles as the supply current
    clk = corner.edges(run, "v(clk)")
    inside = clk[(clk >= start) & (clk < stop)]
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    corner.say(f"{inside.size} output edges in the last {AVERAGED_CYCLES} cycles, {frequency / 1e9:.5f} GHz")

    figure("total_mw", run.values["supply_ua"] * 1e-3 * corner.vdd, RUN)
    figure("frequency_error_ppm", abs(frequency / corner.target - 1) * 1e6, RUN)
    figure("warmup_cpu_s", corner.warmup_cpu_s, RUN)
    figure("ring_offset_ppm", corner.ring_offset * 1e6, RUN)
    figure("preset_cpu_s", corner.preset_cpu_s, RUN)
    figure("placing_cpu_s", corner.probe_cpu_s, RUN)
    figure("power_cpu_s", run.cpu_s, RUN)
    figure("power_ms_per_step", 1e3 * run.cpu_s / run.points, RUN)
    figure("bench_cpu_minutes", looprun.children_cpu_minutes(), RUN)


if __name__ == "__main__":
    looprun.run_bench("power", main)
