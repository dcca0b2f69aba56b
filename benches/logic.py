#!/usr/bin/env python3
"""Logic bench on Icarus around the loop model"""
import argparse
import importlib.util
import json
import math
import os
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from garvane import blocks as block_file, model  # noqa: E402
from garvane.looprun import figure  # noqa: E402

HERE = ROOT / "benches" / "logic"
TOP = "garvane_bench"
BLOCKS = ROOT / "tests" / "cases" / "logic_blocks_tt.json"
BLOCKS_RUN = "model bench at tt, signoff sim run of 83e67c8 on 23 December 2026, schematic"

# Figures of the coupling's own work, kept out of the printed figures
QUIET = ("reruns", "stops", "moved_events")

# Cases, each with a rough cost in reference cycles for spreading them over simulations
START = 105_000
CASES = [
    dict(name="start_28", kind="start_up", ratio=28, moves=True, cost=START + 50_000,
         then=["move_16", "move_128", "carry_alignments", "slow_slip"]),
    dict(name="start_20", kind="start_up", ratio=20, cost=START),
    dict(name="start_31", kind="start_up", ratio=31, cost=START),
    dict(name="gain_0.75", kind="start_up", ratio=28, dac_gain=0.75, cost=START),
    dict(name="gain_1.45", kind="start_up", ratio=28, dac_gain=1.45, cost=START),
    dict(name="stale_0", kind="start_up", ratio=28, trim_start=0, cost=START),
    dict(name="stale_255", kind="start_up", ratio=28, trim_start=255, cost=START),
    dict(name="skew_30ps", kind="start_up", ratio=28, fb_delay_ps=30.0, cost=START),
    dict(name="skew_50ps", kind="start_up", ratio=28, fb_delay_ps=50.0, cost=START),
    dict(name="fail_gain_0.70", kind="cal_fail", ratio=28, dac_gain=0.70, cost=START),
    dict(name="fail_gain_1.60", kind="cal_fail", ratio=28, dac_gain=1.60, cost=START),
    dict(name="fail_zero_code", kind="cal_fail", ratio=28, beyond=True, cost=START),
]
SKEWED = {"start_28": 0.0, "skew_30ps": 30.0, "skew_50ps": 50.0}

# The zero-code charge is raised until the offset leg's null sits a quarter of its range beyond its end
OFFSET_END = model.OFFSET_RANGE[0]
OFFSET_SPAN = model.OFFSET_RANGE[1] - model.OFFSET_RANGE[0] + 1


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def arguments():
    parser = argparse.ArgumentParser(description="Logic bench on Icarus around the loop model")
    parser.add_argument("--blocks", default=str(BLOCKS), help="block parameters of the loop model (blocks.json)")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once")
    parser.add_argument("--cases", nargs="*", help="run only these cases")
    parser.add_argument("--simulate", help=argparse.SUPPRESS)
    return parser.parse_args()


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "garvane_ctrl.sv" for path in found):
        raise RuntimeError("rtl/garvane_ctrl.sv is missing")
    return [HERE / "garvane_bench.sv"] + found


def build(folder):
    """Compile the logic and the bench's top for cocotb."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in sources()], hdl_toplevel=TOP, build_dir=str(folder / "sim_build"),
                 build_args=["-g2012"], always=True, log_file=str(folder / "build.log"))


def simulate(group_file):
    """One simulation: the cases in group_file, run by cocotb (child process). Exits non-zero when it fails."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner
    group = json.loads(Path(group_file).read_text())
    folder = Path(group["folder"])
    sys.path[:0] = [str(HERE), str(ROOT)]
    runner = get_runner("icarus")
    results = runner.test(hdl_toplevel=TOP, hdl_toplevel_lang="verilog", test_module="test_logic",
                          build_dir=str(folder.parent / "sim_build"), test_dir=str(folder),
                          log_file=str(folder / "sim.log"),
                          extra_env={"GARVANE_BLOCKS": group["blocks"], "GARVANE_RESULTS": group["results"],
                                     "GARVANE_CASES": json.dumps(group["cases"])})
    tests, failed = get_results(Path(results))
    if tests != 1 or failed:
        raise SystemExit(f"the simulation ran {tests} tests and {failed} failed; see {folder / 'sim.log'}")


def beyond_reach(parameters):
    """Rise of the DAC's zero-code charge in LSB that puts the offset leg's null a quarter of its range below its
    end, from the model's own calibration and null at N = 28, which also give the DAC gains that the trim can
    reach."""
    specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(bench)
    calibration = model.calibrate(parameters, 28)
    wanted, offset = model.trim_equilibrium(calibration.loop)
    if wanted is None or offset is None:
        raise RuntimeError("the nominal DAC has no null inside the trim's or the offset leg's range")
    low, high = bench.trim_reach(parameters, calibration, wanted)
    step = model._by_code(parameters.dac_codes, parameters.dac_offset_step_lsb, calibration.icp)
    beyond = OFFSET_END - OFFSET_SPAN / 4
    say(f"the trim reaches DAC gains {low:.3f} to {high:.3f} at N = 28; the offset leg's null is {offset:.2f} there, "
        f"so {(offset - beyond) * step:.2f} LSB more zero-code charge puts it at {beyond:g}, a quarter of the leg's "
        f"range below its end")
    return (offset - beyond) * step


def spread(cases, jobs):
    """Cases over at most jobs simulations, the costliest first onto the lightest."""
    groups = [[] for _ in range(max(1, min(jobs, len(cases))))]
    loads = [0] * len(groups)
    for case in sorted(cases, key=lambda case: -case["cost"]):
        lightest = loads.index(min(loads))
        groups[lightest].append(case)
        loads[lightest] += case["cost"]
    return groups


def run_groups(folder, groups, blocks_path):
    """Run every simulation, jobs at a time; the CPU seconds and exit status of each."""
    running, done = {}, {}
    queue = list(enumerate(groups))
    while queue or running:
        while queue and len(running) < run_groups.jobs:
            index, cases = queue.pop(0)
            sub = folder / f"sim{index}"
            sub.mkdir(parents=True, exist_ok=True)
            results = sub / "results.jsonl"
            results.unlink(missing_ok=True)
            group_file = sub / "cases.json"
            group_file.write_text(json.dumps(dict(folder=str(sub), blocks=str(blocks_path), results=str(results),
                                                  cases=cases), indent=1))
            log = open(sub / "runner.log", "w")
            process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--simulate", str(group_file)],
                                       stdout=log, stderr=subprocess.STDOUT, cwd=str(sub))
            running[process.pid] = (index, cases, process, log, clock.time())
            say(f"simulation {index} started: {', '.join(case['name'] for case in cases)}")
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        index, cases, process, log, began = running.pop(pid)
        log.close()
        cpu = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        done[index] = (cpu, code)
        say(f"simulation {index} ended with exit status {code} after {clock.time() - began:.0f} s, {cpu:.1f} s of CPU")
    return done


def read_results(folder, groups):
    found = {}
    for index in range(len(groups)):
        path = folder / f"sim{index}" / "results.jsonl"
        if path.exists():
            for line in path.read_text().splitlines():
                if line.strip():
                    result = json.loads(line)
                    found.setdefault(result["name"], []).append(result)
    return found


def tally(named, results):
    """Failures, flagged cal_fail cases, cases that did not run to their end, and the records to show, from the
    cases named and each case's records. A case with a failed check, or one that did not run to its end, is one
    failure."""
    failures, flagged, broken, shown = 0, 0, [], []
    for name in list(results) + [name for name in named if name not in results]:
        records = results.get(name, [])
        stops = [result["error"] for result in records if "error" in result]
        if not records or stops:
            broken.append(name)
            failures += 1
            say(f"{name}: the case did not run to its end" + "".join(f"; {text}" for text in stops))
        for result in records:
            if "error" in result:
                continue
            for text in result["text"]:
                say(f"{name}: {text}")
            for text in result["failed"]:
                say(f"{name}: check failed: {text}")
            if not stops:
                failures += bool(result["failed"])
            if result.get("flagged") is not None:
                flagged += int(result["flagged"])
            shown.append((name, result))
    return failures, flagged, broken, shown


def main():
    options = arguments()
    if options.simulate:
        simulate(options.simulate)
        return 0
    began = clock.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_path = Path(options.blocks).resolve()
    parameters = block_file.load(blocks_path)
    run = f"logic bench (garvane_ctrl on Icarus against the loop model, block parameters from the {BLOCKS_RUN})" \
        if blocks_path == BLOCKS.resolve() else f"logic bench (garvane_ctrl on Icarus against the loop model, " \
                                                f"block parameters from {blocks_path})"
    say(f"block parameters from {blocks_path} ({parameters.corner}, {parameters.vdd:g} V, "
        f"{parameters.temperature:g} C)")

    # Cases to run
    cases = [dict(case) for case in CASES if not options.cases or case["name"] in options.cases]
    unknown = set(options.cases or ()) - {case["name"] for case in CASES}
    if unknown:
        raise SystemExit(f"logic: no case named {', '.join(sorted(unknown))}")
    if any("beyond" in case for case in cases):
        raised = beyond_reach(parameters)
        for case in cases:
            if case.pop("beyond", False):
                case["zero_lsb"] = raised

    # Build, then run the simulations
    say(f"building {TOP} with {', '.join(path.name for path in sources())}")
    build(folder)
    groups = spread(cases, options.jobs)
    run_groups.jobs = max(1, options.jobs)
    done = run_groups(folder, groups, blocks_path)
    results = read_results(folder, groups)

    # Each case's lines and figures
    failures, flagged, broken, shown = tally([name for case in cases for name in [case["name"]] + case.get("then", [])],
                                             results)
    timing = {}
    for name, result in shown:
        if "total_us" in result["figures"]:
            timing[name] = result["figures"]
        for key, value in result["figures"].items():
            if isinstance(value, (int, float)) and math.isfinite(value) and key not in QUIET:
                figure(f"{name.replace('.', 'p')}_{key}", float(value), run)

    # Start-up timing
    for name, figures in timing.items():
        say(f"{name} start-up: " + ", ".join(f"{key[:-3].replace('_', ' ')} {figures[key]:.1f} us" for key in
                                             ("bias_wait_us", "search_us", "gain_count_us", "lock_us", "trim_us",
                                              "total_us")))

    # The trim with fb late at the logic
    late = [(delay, timing[name]) for name, delay in SKEWED.items() if name in timing]
    if late:
        say("trim with fb reaching the logic late: " + ", ".join(
            f"{figures['trim']:g} at {delay:g} ps (null {figures.get('trim_null') or math.nan:.2f})"
            for delay, figures in late))

    # CPU of every simulation and of the bench
    total = clock.process_time() - began
    for index, (cpu, code) in sorted(done.items()):
        say(f"simulation {index} ({', '.join(case['name'] for case in groups[index])}): {cpu:.1f} s of CPU, "
            f"exit status {code}")
        figure(f"simulation{index}_cpu_s", cpu, run)
        total += cpu
    figure("bench_cpu_s", total, run)
    figure("failures", failures, run)
    figure("cal_fail_flagged", flagged, run)
    bad = [index for index, (_, code) in done.items() if code != 0]
    if broken or bad:
        say(f"simulation failed: cases that could not run: {', '.join(sorted(set(broken))) or 'none'}; "
            f"simulations that exited non-zero: {', '.join(str(index) for index in bad) or 'none'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
