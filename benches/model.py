#!/usr/bin/env python3
"""Loop model at one corner"""
import argparse
import csv
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import blocks, looprun, model, ngspice, phase, rules  # noqa: E402
from garvane.looprun import figure  # noqa: E402

RATIOS = range(20, 32)
CODE_RATIOS = (20, 28, 31)
NOMINAL_RATIO = 28
SETTLE_WORD, SETTLE_CYCLES = 64, 2
SETTLE_BEFORE, SETTLE_AFTER = 100, 300
TRIM_STARTS = (0.8, 1.0, 1.2)
TRIM_FAILS = (0.7, 1.3)
OFFSET_CASES = tuple((offset, jitter, gain) for offset in (-4e-12, 4e-12) for jitter in (0.0, 1e-12)
                     for gain in (0.85, 0.95, 1.05, 1.15))
WIDE_RATIO, WIDE_WORD, WIDE_CYCLES = 20, 127, 255
SLIP = 0.003
SLIP_WINDOWS = 4
SLIP_LOST_BY = 2
BENCHMARK_S = 1e-6
RUN = "model (edge-by-edge loop, block parameters from this bench)"


def arguments():
    parser = argparse.ArgumentParser(description="Loop model at one corner")
    parser.add_argument("--blocks", help="take the block parameters from this file instead of simulating them "
                                         "(for work outside signoff)")
    return parser.parse_args()


def say(text):
    looprun.progress("model", text)


def sweep_ratios(parameters, folder):
    """Start-up at every ratio: band, pump code, trim, closure at three points and the 128-LSB settling."""
    rows, settling = [], []
    for ratio in RATIOS:
        calibration = model.calibrate(parameters, ratio)
        if not calibration.locked:
            raise ngspice.SimulationError(f"the model did not lock at N = {ratio}")
        for name, vctrl, kvco, gain_a, bandwidth, margin in model.closure_points(parameters, calibration):
            rows.append(dict(ratio=ratio, point=name, band=calibration.band, icp=calibration.icp, vctrl_v=vctrl,
                             kvco_ghz_v=kvco / 1e9, icp_eff_ua=gain_a * 1e6, bandwidth_mhz=bandwidth / 1e6,
                             margin_deg=margin))
        record, start = model.move_record(calibration.loop, SETTLE_BEFORE, SETTLE_WORD, SETTLE_CYCLES, SETTLE_AFTER)
        target = phase.lock_phase(record.phase, start) + SETTLE_WORD * SETTLE_CYCLES
        settled = phase.settling_time(record.time, record.phase, start, final=target)
        settling.append(settled)
        say(f"N = {ratio}: band {calibration.band}, gain count {calibration.gain_count}, icp {calibration.icp}, "
            f"trim {calibration.trim}, offset {calibration.offset}, cal_fail {int(calibration.cal_fail)}, "
            f"lock after {calibration.lock_windows} windows, 128-LSB move settled in {settled:.1f} ns")
        if calibration.cal_fail:
            raise ngspice.SimulationError(f"the model's trim raised cal_fail at N = {ratio} with nominal blocks")

    with open(folder / "closure.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        say(f"closure N = {row['ratio']} at {row['point']}: vctrl {row['vctrl_v']:.4f} V, Kvco "
            f"{row['kvco_ghz_v']:.3f} GHz/V, Icp {row['icp_eff_ua']:.2f} uA, {row['bandwidth_mhz']:.3f} MHz, "
            f"{row['margin_deg']:.2f} deg")
    figure("bandwidth_min_mhz", min(row["bandwidth_mhz"] for row in rows), RUN)
    figure("bandwidth_max_mhz", max(row["bandwidth_mhz"] for row in rows), RUN)
    figure("phase_margin_min_deg", min(row["margin_deg"] for row in rows), RUN)
    figure("settle128_ns", max(settling), RUN)


def code_error_cases(parameters):
    """Code error after trim at one end of the temperature range and checked at the other, every seed."""
    seeds = [(-1, parameters.delta_nominal_s)] + list(enumerate(parameters.delta_seeds_s))
    seeds = [(seed, delta) for seed, delta in seeds if seed < len(parameters.dac_bits_seeds)]
    ends = {"cold": parameters.dac_ratio_cold, "hot": parameters.dac_ratio_hot}
    worst = 0.0
    for ratio in CODE_RATIOS:
        for seed, delta in seeds:
            for trimmed, checked in (("cold", "hot"), ("hot", "cold")):
                calibration = model.calibrate(parameters, ratio, seed=seed, dac_ratio=ends[trimmed], delta_s=delta)
                loop = calibration.loop
                loop.dac_ratio = ends[checked]
                loop.configure(loop.setting)
                errors = model.code_errors(loop)
                largest = float(np.max(np.abs(errors)))
                worst = max(worst, largest)
                say(f"code error N = {ratio}, seed {'nominal' if seed < 0 else seed}, delta {delta * 1e12:.3f} ps, "
                    f"trimmed {trimmed} and checked {checked}: trim {calibration.trim}, cal_fail "
                    f"{int(calibration.cal_fail)}, largest {largest:.3f} LSB at code {int(np.argmax(np.abs(errors)))}")
    figure("code_error_lsb", worst, RUN)

    # The same at one temperature, which leaves out the DAC-to-pump drift
    worst = 0.0
    for seed, delta in seeds:
        calibration = model.calibrate(parameters, NOMINAL_RATIO, seed=seed, delta_s=delta)
        worst = max(worst, float(np.max(np.abs(model.code_errors(calibration.loop)))))
    figure("code_error_one_temperature_lsb", worst, RUN)

    # Skew of fb1 at 3 sigma over the divider's seeds
    spread = np.asarray(parameters.delta_seeds_s)
    delta = abs(float(np.mean(spread))) + 3 * float(np.std(spread, ddof=1))
    calibration = model.calibrate(parameters, NOMINAL_RATIO, delta_s=delta)
    errors = model.code_errors(calibration.loop)
    figure("code_error_delta_3sigma_lsb", float(np.max(np.abs(errors))), RUN)
    say(f"code error with delta {delta * 1e12:.3f} ps (3 sigma): trim {calibration.trim}")


def null(wanted):
    return "no null inside the trim's range" if wanted is None else f"{wanted:.2f}"


def trim_runs(parameters):
    """Trim from DAC gain errors, with detector offsets and reference jitter, and the cases it must flag."""
    worst = 0.0
    for gain in TRIM_STARTS:
        calibration = model.calibrate(parameters, NOMINAL_RATIO, dac_gain=gain)
        wanted, _ = model.trim_equilibrium(calibration.loop)
        miss = abs(calibration.trim - wanted) if wanted is not None else float("inf")
        worst = max(worst, miss)
        say(f"trim from DAC gain {gain:.2f}: trim {calibration.trim} against {null(wanted)}, offset "
            f"{calibration.offset}, cal_fail {int(calibration.cal_fail)}")
        if calibration.cal_fail:
            worst = float("inf")
    figure("trim_miss_codes", worst, RUN)

    flagged = 0
    for gain in TRIM_FAILS:
        calibration = model.calibrate(parameters, NOMINAL_RATIO, dac_gain=gain)
        flagged += int(calibration.cal_fail)
        say(f"trim from DAC gain {gain:.2f}: trim {calibration.trim}, offset {calibration.offset}, cal_fail "
            f"{int(calibration.cal_fail)}")
    figure("trim_flagged_of_2", flagged, RUN)

    worst = 0.0
    for offset, jitter, gain in OFFSET_CASES:
        calibration = model.calibrate(parameters, NOMINAL_RATIO, dac_gain=gain, detector_offset_s=offset,
                                      jitter_s=jitter)
        wanted, _ = model.trim_equilibrium(calibration.loop)
        miss = abs(calibration.trim - wanted) if wanted is not None and not calibration.cal_fail else float("inf")
        worst = max(worst, miss)
        say(f"trim with detector offset {offset * 1e12:+.0f} ps, jitter {jitter * 1e12:.0f} ps, DAC gain {gain:.2f}: "
            f"trim {calibration.trim} against {null(wanted)}, cal_fail {int(calibration.cal_fail)}")
    figure("trim_offset_miss_codes", worst, RUN)


def wide_move(parameters):
    """W = 127 held for 255 cycles at N = 20: vctrl against the window."""
    calibration = model.calibrate(parameters, WIDE_RATIO)
    loop = calibration.loop
    loop.run(100)
    loop.move(WIDE_WORD, WIDE_CYCLES)
    record = loop.run(WIDE_CYCLES + 100)
    peak = float(np.max(record.vctrl)) / parameters.vdd
    figure("wide_move_vctrl_peak_vdd", peak, RUN)
    figure("wide_move_fb_count_max", int(np.max(record.fb_count)), RUN)
    say(f"W = {WIDE_WORD} for {WIDE_CYCLES} cycles at N = {WIDE_RATIO}: vctrl from {np.min(record.vctrl):.4f} to "
        f"{np.max(record.vctrl):.4f} V in a window of {rules.VLOW * parameters.vdd:.4f} to "
        f"{rules.VHIGH * parameters.vdd:.4f} V")
    if peak > rules.VHIGH:
        raise ngspice.SimulationError(f"the full-scale move at N = {WIDE_RATIO} takes vctrl to {peak:.3f} of vdd, "
                                      f"above the window's top at {rules.VHIGH}")


def slow_slip(parameters):
    """A loop held 0.3 % slow must lose lock within two windows."""
    calibration = model.calibrate(parameters, NOMINAL_RATIO)
    loop = calibration.loop
    ring = loop.fits[calibration.band]
    held = model.ring_voltage(ring, (1 - SLIP) * NOMINAL_RATIO * rules.FREF) / parameters.vdd
    loop.change(hold=held)
    counts = [model.count(loop, rules.LOCK_WINDOW) for _ in range(SLIP_WINDOWS)]
    lost = model.lock_lost(counts)
    figure("slip_lock_lost_window", SLIP_WINDOWS if lost is None else lost + 1, RUN)
    say(f"held {100 * SLIP:.1f} % slow: window counts {counts}")
    if lost is None or lost + 1 > SLIP_LOST_BY:
        raise ngspice.SimulationError(f"held {100 * SLIP:.1f} % slow, lock was not lost within {SLIP_LOST_BY} windows")


def benchmark(parameters):
    """Edges a second of the model on one core over a microsecond at rest, with the output phase on the grid."""
    calibration = model.calibrate(parameters, NOMINAL_RATIO)
    loop = calibration.loop
    cycles = int(round(BENCHMARK_S / rules.T_REF))
    begun = clock.process_time()
    record = loop.run(cycles, grid=True)
    spent = clock.process_time() - begun
    edges = int(record.fb_count.sum()) * (NOMINAL_RATIO + 1) + 2 * cycles
    figure("model_edges_per_s", edges / spent, RUN)
    figure("model_us_per_cycle", 1e6 * spent / cycles, RUN)


def main():
    options = arguments()
    begun = clock.process_time()
    if options.blocks:
        parameters = blocks.load(options.blocks)
        folder = Path(options.blocks).resolve().parent
        say(f"block parameters from {options.blocks}")
    else:
        header, netlist, folder = ngspice.corner()
        vdd = ngspice.corner_value("vdd")
        parameters = blocks.measure(header, netlist, folder / "blocks", vdd, blocks.header_temperature(header))
        blocks.save(parameters, folder / "blocks.json")
    blocks.report(parameters)

    sweep_ratios(parameters, Path(folder))
    code_error_cases(parameters)
    trim_runs(parameters)
    wide_move(parameters)
    slow_slip(parameters)
    benchmark(parameters)
    figure("model_cpu_s", clock.process_time() - begun, RUN)
    figure("bench_cpu_minutes", looprun.children_cpu_minutes() + (clock.process_time() - begun) / 60, RUN)


if __name__ == "__main__":
    looprun.run_bench("model", main)
