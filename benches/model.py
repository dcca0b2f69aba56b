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
from garvane.model import Record  # noqa: E402

RATIOS = range(20, 32)
CODE_RATIOS = (20, 28, 31)
NOMINAL_RATIO = 28
CLOSURE_RESIDUES = (0, 64)
SETTLE_WORDS = (1, 2, 4, 8, 16, 32, 64)
SETTLE_LSB = 128
SETTLE_BEFORE, SETTLE_AFTER = 300, 600
# Cycles after a move's last add that the lock windows of every alignment must cover
WINDOWED_AFTER = 200
TRIM_GAINS = (0.75, 0.8, 1.0, 1.2, 1.25, 1.45)
TRIM_STALE = (0, 255)
# The cal_fail cases are the design review's gains of 0.70 and 1.60, each moved further out where
# the trim's reach at this corner comes within 5 % of it: at ff the DAC's trim for a nominal gain
# is near 109, so a gain of 0.70 has its null inside the range and is rightly trimmed
TRIM_FAILS = (0.7, 1.6)
TRIM_FAIL_MARGIN = 0.05
# Every trim case ends within one code of its null (design review findings 12 and 44)
TRIM_MISS_MOST = 1.0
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


def sweep_ratios(parameters, folder, failures):
    """Start-up at every ratio: band, pump code, trim, closure, and every 128-LSB move with its lock windows."""
    rows, settling = [], {word: [] for word in SETTLE_WORDS}
    tried = lost = 0
    for ratio in RATIOS:
        calibration = model.calibrate(parameters, ratio)
        if not calibration.locked:
            raise ngspice.SimulationError(f"the model did not lock at N = {ratio}")
        for point in model.closure_points(parameters, calibration, CLOSURE_RESIDUES):
            rows.append(dict(ratio=ratio, residue=point["residue"], point=point["point"], band=calibration.band,
                             icp=calibration.icp, vctrl_v=point["vctrl"], kvco_ghz_v=point["kvco"] / 1e9,
                             icp_eff_ua=point["gain_a"] * 1e6, bandwidth_mhz=point["bandwidth"] / 1e6,
                             bandwidth_3db_mhz=point["bandwidth_3db"] / 1e6, margin_deg=point["margin"]))
        say(f"N = {ratio}: band {calibration.band}, gain count {calibration.gain_count}, icp {calibration.icp}, "
            f"trim {calibration.trim}, offset {calibration.offset}, cal_fail {int(calibration.cal_fail)}, "
            f"lock after {calibration.lock_windows} windows")
        if calibration.cal_fail:
            failures.append(f"the model's trim raised cal_fail at N = {ratio} with nominal blocks")

        # Every W K = 128, one after another from residue 0, each with every lock window alignment
        for word in SETTLE_WORDS:
            cycles = SETTLE_LSB // word
            record, start = model.move_record(calibration.loop, SETTLE_BEFORE, word, cycles, SETTLE_AFTER)
            target = phase.lock_phase(record.phase, start) + SETTLE_LSB
            settled = phase.settling_time(record.time, record.phase, start, final=target)
            settling[word].append(settled)
            missed = model.alignments_lost(model.falling_counts(record), start,
                                           start + cycles + WINDOWED_AFTER)
            tried += rules.LOCK_WINDOW
            lost += missed
            say(f"N = {ratio}, W = {word} for K = {cycles}: settled in {settled:.1f} ns, lock lost at {missed} of "
                f"{rules.LOCK_WINDOW} window alignments")

    with open(folder / "closure.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        say(f"closure N = {row['ratio']}, residue {row['residue']}, at {row['point']}: vctrl {row['vctrl_v']:.4f} V, "
            f"Kvco {row['kvco_ghz_v']:.3f} GHz/V, Icp {row['icp_eff_ua']:.2f} uA, unity gain "
            f"{row['bandwidth_mhz']:.3f} MHz, -3 dB {row['bandwidth_3db_mhz']:.3f} MHz, {row['margin_deg']:.2f} deg")
    for residue in CLOSURE_RESIDUES:
        chosen = [row for row in rows if row["residue"] == residue]
        say(f"closure at residue {residue}: unity gain {min(row['bandwidth_mhz'] for row in chosen):.3f} to "
            f"{max(row['bandwidth_mhz'] for row in chosen):.3f} MHz, -3 dB "
            f"{min(row['bandwidth_3db_mhz'] for row in chosen):.3f} to "
            f"{max(row['bandwidth_3db_mhz'] for row in chosen):.3f} MHz, margin at least "
            f"{min(row['margin_deg'] for row in chosen):.2f} deg")
    figure("bandwidth_min_mhz", min(row["bandwidth_mhz"] for row in rows), RUN)
    figure("bandwidth_max_mhz", max(row["bandwidth_mhz"] for row in rows), RUN)
    figure("bandwidth_3db_min_mhz", min(row["bandwidth_3db_mhz"] for row in rows), RUN)
    figure("bandwidth_3db_max_mhz", max(row["bandwidth_3db_mhz"] for row in rows), RUN)
    figure("phase_margin_min_deg", min(row["margin_deg"] for row in rows), RUN)
    for word in SETTLE_WORDS:
        worst = int(np.argmax(settling[word]))
        say(f"settle128 with W = {word}, K = {SETTLE_LSB // word}: worst {settling[word][worst]:.1f} ns at "
            f"N = {RATIOS[worst]}")
    figure("settle128_ns", max(max(values) for values in settling.values()), RUN)
    return tried, lost


def code_error_cases(parameters):
    """Code error after trim at one end of the temperature range and checked at the other, every seed.

    A seed sets the DAC's bits, the divider's skew and the sampler's flip points for fb and fb1 together.
    """
    if getattr(parameters, "bb_flip_seeds_s", None) is None:
        raise ngspice.SimulationError("the block parameters hold no sampler flip points per mismatch seed "
                                      "(bb_flip_seeds_s), so the seeds cannot set them")
    sizes = {len(parameters.dac_bits_seeds), len(parameters.delta_seeds_s), len(parameters.bb_flip_seeds_s)}
    if len(sizes) != 1:
        raise ngspice.SimulationError(f"the DAC, divider and sampler hold {len(parameters.dac_bits_seeds)}, "
                                      f"{len(parameters.delta_seeds_s)} and {len(parameters.bb_flip_seeds_s)} seeds, "
                                      f"which cannot be paired")
    seeds = [-1] + list(range(sizes.pop()))
    ends = {"cold": parameters.dac_ratio_cold, "hot": parameters.dac_ratio_hot}

    def name(seed):
        if seed < 0:
            return (f"nominal, delta {parameters.delta_nominal_s * 1e12:+.3f} ps, flips "
                    f"{parameters.bb_flip_s[0] * 1e12:+.3f} and {parameters.bb_flip_s[1] * 1e12:+.3f} ps")
        flips = parameters.bb_flip_seeds_s[seed]
        return (f"seed {seed}, delta {parameters.delta_seeds_s[seed] * 1e12:+.3f} ps, flips {flips[0] * 1e12:+.3f} "
                f"and {flips[1] * 1e12:+.3f} ps")

    worst = 0.0
    for ratio in CODE_RATIOS:
        for seed in seeds:
            for trimmed, checked in (("cold", "hot"), ("hot", "cold")):
                calibration = model.calibrate(parameters, ratio, seed=seed, dac_ratio=ends[trimmed])
                loop = calibration.loop
                loop.dac_ratio = ends[checked]
                loop.configure(loop.setting)
                errors = model.code_errors(loop)
                largest = float(np.max(np.abs(errors)))
                worst = max(worst, largest)
                say(f"code error N = {ratio}, {name(seed)}, trimmed {trimmed} and checked {checked}: trim "
                    f"{calibration.trim}, cal_fail {int(calibration.cal_fail)}, largest {largest:.3f} LSB at code "
                    f"{int(np.argmax(np.abs(errors)))}")
    figure("code_error_lsb", worst, RUN)

    # The same at one temperature, which leaves out the DAC-to-pump drift
    worst = 0.0
    for seed in seeds:
        calibration = model.calibrate(parameters, NOMINAL_RATIO, seed=seed)
        largest = float(np.max(np.abs(model.code_errors(calibration.loop))))
        worst = max(worst, largest)
        say(f"code error N = {NOMINAL_RATIO} at one temperature, {name(seed)}: trim {calibration.trim}, largest "
            f"{largest:.3f} LSB")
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


def trim_case(parameters, text, **options):
    """Trim at the nominal ratio: its miss from its null in codes (inf when it raised cal_fail or has no null), the
    calibration and the null (None outside the trim's range)."""
    calibration = model.calibrate(parameters, NOMINAL_RATIO, **options)
    wanted, _ = model.trim_equilibrium(calibration.loop)
    miss = float("inf") if wanted is None or calibration.cal_fail else abs(calibration.trim - wanted)
    fine = sum(1 for entry in calibration.trim_log if entry[6] == model.FINE_STEP)
    say(f"trim {text}: trim {calibration.trim} against its null {null(wanted)}, miss {miss:.2f} codes, offset "
        f"{calibration.offset}, {fine} fine pairs, cal_fail {int(calibration.cal_fail)}")
    return miss, calibration, wanted


def trim_reach(parameters, calibration, wanted):
    """DAC gains whose null lies at trim 0 and at trim 255, from the nominal gain's calibration and null at the
    nominal ratio.

    At its null the DAC's gain times the trim's factor is the same for every
    gain, so the ends of the range bound the gains the trim can null.
    """
    if wanted is None:
        raise ngspice.SimulationError("the nominal DAC's trim has no null inside the trim's range")
    icp = calibration.loop.setting.icp
    at_null = model.trim_factor(parameters, icp, wanted)
    ends = sorted(at_null / model.trim_factor(parameters, icp, end) for end in (0, rules.TRIM_CODES - 1))
    say(f"trim reach: null {wanted:.2f} at the nominal gain, gains {ends[0]:.3f} to {ends[1]:.3f} reach the ends")
    return ends


def fail_gains(parameters, calibration, wanted):
    """The cal_fail cases: TRIM_FAILS, each moved out to TRIM_FAIL_MARGIN beyond the reach at this corner where
    the reach comes closer to it, from the nominal gain's calibration and null."""
    low, high = trim_reach(parameters, calibration, wanted)
    return (min(TRIM_FAILS[0], low * (1 - TRIM_FAIL_MARGIN)), max(TRIM_FAILS[1], high * (1 + TRIM_FAIL_MARGIN)))


def trim_runs(parameters, failures):
    """Trim from DAC gain errors and stale trims, with detector offsets and reference jitter, and the cases it
    must flag. A miss over TRIM_MISS_MOST or a case beyond the reach without cal_fail is a failure.

    A trim case whose null lies outside the trim's range at this corner is counted in trim_cases_out_of_reach and
    listed as a miss of the trim's reach; it must still raise cal_fail."""
    worst, nominal, unreached = 0.0, None, 0
    for gain in TRIM_GAINS:
        miss, calibration, wanted = trim_case(parameters, f"from DAC gain {gain:.2f}", dac_gain=gain)
        if wanted is None:
            unreached += 1
            say(f"trim from DAC gain {gain:.2f}: no null inside the trim's range at this corner, a miss of its reach")
            if not calibration.cal_fail:
                failures.append(f"a trim from DAC gain {gain:.2f}, whose null is outside the trim's range, did not "
                                f"raise cal_fail")
        else:
            worst = max(worst, miss)
        if gain == 1.0:
            nominal = calibration, wanted
    figure("trim_cases_out_of_reach", unreached, RUN)
    if nominal is None:
        raise ngspice.SimulationError("the trim cases hold no nominal DAC gain of 1.0, from which the reach is read")
    for start in TRIM_STALE:
        worst = max(worst, trim_case(parameters, f"from a stale trim of {start}", trim_start=start)[0])
    figure("trim_miss_codes", worst, RUN)
    if worst > TRIM_MISS_MOST:
        failures.append(f"a trim from a DAC gain error or a stale trim ends {worst:.2f} codes from its null, "
                        f"beyond {TRIM_MISS_MOST:g}")

    flagged = 0
    for gain in fail_gains(parameters, *nominal):
        flagged += int(trim_case(parameters, f"from DAC gain {gain:.3f}, beyond its reach", dac_gain=gain)[1].cal_fail)
    figure("trim_flagged_of_2", flagged, RUN)
    if flagged < len(TRIM_FAILS):
        failures.append(f"{flagged} of the {len(TRIM_FAILS)} DAC gains beyond the trim's reach raised cal_fail")

    worst = 0.0
    for offset, jitter, gain in OFFSET_CASES:
        text = f"with detector offset {offset * 1e12:+.0f} ps, jitter {jitter * 1e12:.0f} ps, DAC gain {gain:.2f}"
        miss = trim_case(parameters, text, dac_gain=gain, detector_offset_s=offset, jitter_s=jitter)[0]
        worst = max(worst, miss)
    figure("trim_offset_miss_codes", worst, RUN)
    if worst > TRIM_MISS_MOST:
        failures.append(f"a trim with a detector offset ends {worst:.2f} codes from its null, beyond {TRIM_MISS_MOST:g}")


def wide_move(parameters, failures):
    """W = 127 held for 255 cycles at N = 20: vctrl against the window at every event, and the lock windows."""
    calibration = model.calibrate(parameters, WIDE_RATIO)
    loop = calibration.loop
    before = rules.LOCK_WINDOW + 44
    loop.run(before)
    loop.move(WIDE_WORD, WIDE_CYCLES)
    loop.run(WIDE_CYCLES + SETTLE_AFTER)
    record = Record(*(np.concatenate(values) for values in zip(*loop.records[-2:])))
    peak = float(np.max(record.vctrl_max)) / parameters.vdd
    figure("wide_move_vctrl_peak_vdd", peak, RUN)
    figure("wide_move_fb_count_max", int(np.max(record.fb_count)), RUN)
    say(f"W = {WIDE_WORD} for {WIDE_CYCLES} cycles at N = {WIDE_RATIO}: vctrl from {np.min(record.vctrl_min):.4f} to "
        f"{np.max(record.vctrl_max):.4f} V at its events ({np.min(record.vctrl):.4f} to {np.max(record.vctrl):.4f} V "
        f"at reference edges) in a window of {rules.VLOW * parameters.vdd:.4f} to "
        f"{rules.VHIGH * parameters.vdd:.4f} V")
    if peak > rules.VHIGH:
        failures.append(f"the full-scale move at N = {WIDE_RATIO} takes vctrl to {peak:.3f} of vdd, above the "
                        f"window's top at {rules.VHIGH}")
    missed = model.alignments_lost(model.falling_counts(record), before, before + WIDE_CYCLES + WINDOWED_AFTER)
    say(f"W = {WIDE_WORD} for {WIDE_CYCLES} cycles at N = {WIDE_RATIO}: lock lost at {missed} of "
        f"{rules.LOCK_WINDOW} window alignments")
    return rules.LOCK_WINDOW, missed


def slow_slip(parameters, failures):
    """A loop held 0.3 % slow must lose lock within two windows, when a window starts with the slip and at
    every other alignment of the windows on the slip's start."""
    calibration = model.calibrate(parameters, NOMINAL_RATIO)
    loop = calibration.loop
    first_record = len(loop.records)
    loop.run(rules.LOCK_WINDOW)
    ring = loop.fits[calibration.band]
    held = model.ring_voltage(ring, (1 - SLIP) * NOMINAL_RATIO * rules.FREF) / parameters.vdd
    loop.change(hold=held)
    loop.run((SLIP_WINDOWS + 2) * rules.LOCK_WINDOW)
    record = Record(*(np.concatenate(values) for values in zip(*loop.records[first_record:])))
    counts = model.falling_counts(record)
    slow = counts[rules.LOCK_WINDOW:]

    # Window in which lock is lost, counted from the window that holds the slip's start
    lost = {}
    for offset in range(rules.LOCK_WINDOW):
        first = rules.LOCK_WINDOW - offset
        windows = (counts.size - first) // rules.LOCK_WINDOW
        sums = counts[first:first + windows * rules.LOCK_WINDOW].reshape(windows, rules.LOCK_WINDOW).sum(axis=1)
        window = model.lock_lost(sums)
        lost[offset] = windows + 1 if window is None else window + 1
    aligned = slow[:SLIP_WINDOWS * rules.LOCK_WINDOW].reshape(SLIP_WINDOWS, rules.LOCK_WINDOW).sum(axis=1)
    say(f"held {100 * SLIP:.1f} % slow from a window's start: window counts {[int(value) for value in aligned]}")
    spread = {window: sum(1 for value in lost.values() if value == window) for window in sorted(set(lost.values()))}
    say(f"held {100 * SLIP:.1f} % slow, over the {rules.LOCK_WINDOW} alignments of the windows on the slip's start: "
        + ", ".join(f"lock lost in window {window} at {number}" for window, number in spread.items()))
    figure("slip_lock_lost_window", lost[0], RUN)
    figure("slip_lock_lost_window_worst", max(lost.values()), RUN)
    if max(lost.values()) > SLIP_LOST_BY:
        failures.append(f"held {100 * SLIP:.1f} % slow, lock was not lost within {SLIP_LOST_BY} windows at every "
                        f"alignment")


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

    # Checks that fail the bench are collected, so that every figure is printed first
    failures = []
    tried, lost = sweep_ratios(parameters, Path(folder), failures)
    wide_tried, wide_lost = wide_move(parameters, failures)
    tried, lost = tried + wide_tried, lost + wide_lost
    say(f"moves with a carry at every window alignment: lock lost at {lost} of {tried} alignments")
    figure("carry_alignments_lost", lost, RUN)
    if lost:
        failures.append(f"lock was lost at {lost} of {tried} window alignments of the 128-LSB and full-scale moves")
    slow_slip(parameters, failures)
    trim_runs(parameters, failures)
    code_error_cases(parameters)
    benchmark(parameters)
    figure("model_cpu_s", clock.process_time() - begun, RUN)
    figure("bench_cpu_minutes", looprun.children_cpu_minutes() + (clock.process_time() - begun) / 60, RUN)
    if failures:
        raise ngspice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    looprun.run_bench("model", main)
