#!/usr/bin/env python3
"""Supply power of the whole transistor loop in lock"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import looprun  # noqa: E402
from garvane.looprun import T_REF, figure  # noqa: E402

RATIO = 31
SETTLE_CYCLES = 2
AVERAGED_CYCLES = 10
# A preset up to 200 ppm off stays far inside the 1000 ppm that the ten measured cycles may show
FREQUENCY_TOLERANCE_PPM = 200
RUN = "power (whole transistor deck, preset in lock)"


def main():
    corner = looprun.Corner("power", RATIO)
    delay = corner.whole_deck(tolerance_ppm=FREQUENCY_TOLERANCE_PPM)

    # Close in lock, let the bias settle, then average over whole reference cycles
    cycles = corner.closing_index + SETTLE_CYCLES + AVERAGED_CYCLES + 1
    run = corner.simulate("power", ref_delay=delay, cycles=cycles, residue=looprun.RESIDUE, max_step=corner.max_step,
                          options=looprun.WHOLE_DECK_OPTIONS,
                          probes=["v(clk)", "v(ref)", "v(xcore.bias_en)", "v(xcore.fb)"], power_cycles=AVERAGED_CYCLES)
    corner.lead_at_closure(run, corner.lock_lead)

    # Frequency over the same ten cycles as the supply current
    stop = run.time[-1]
    start = stop - AVERAGED_CYCLES * T_REF
    clk = corner.edges(run, "v(clk)")
    inside = clk[(clk >= start) & (clk < stop)]
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    corner.say(f"{inside.size} output edges in the last {AVERAGED_CYCLES} cycles, {frequency / 1e9:.5f} GHz")

    figure("total_mw", run.values["supply_ua"] * 1e-3 * corner.vdd, RUN)
    figure("frequency_error_ppm", abs(frequency / corner.target - 1) * 1e6, RUN)
    figure("power_cpu_s", run.cpu_s, RUN)
    figure("power_ms_per_step", 1e3 * run.cpu_s / run.points, RUN)


if __name__ == "__main__":
    looprun.run_bench("power", main)
