#!/usr/bin/env python3
"""Reset test of the logic on Icarus"""
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset" / "reset_tb.sv"
TOP = "reset_tb"

# Input state before reset, and the seed of its random draws
CASES = [("inputs_0", 1), ("inputs_1", 1), ("random", 1), ("random", 2), ("random", 3),
         ("mid_move", 1), ("mid_move", 2), ("mid_trim", 1), ("mid_trim", 2)]
UNKNOWN = re.compile(r"^reset_tb: case (\S+) unknown (\d+)$", re.MULTILINE)


class SimulationError(Exception):
    pass


def say(message):
    print(f"reset: {message}", file=sys.stderr, flush=True)


def sources(rtl):
    found = sorted(Path(rtl).glob("*.sv"))
    if not found:
        raise SimulationError(f"no SystemVerilog sources in {rtl}")
    return found


def build(folder, rtl):
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", "reset_tb.vvp", str(BENCH)]
    command += [str(path) for path in sources(rtl)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"iverilog exited {result.returncode}: {result.stderr.strip()[-500:]}")


def run_case(folder, name, seed):
    result = subprocess.run(["vvp", "-n", "reset_tb.vvp", f"+case={name}", f"+seed={seed}"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}_{seed}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited {result.returncode} in case {name} seed {seed}")
    if "FAIL" in result.stdout:
        line = next(line for line in result.stdout.splitlines() if "FAIL" in line)
        raise SimulationError(f"case {name} seed {seed} did not reach its state: {line}")
    found = UNKNOWN.findall(result.stdout)
    if len(found) != 1 or found[0][0] != name:
        raise SimulationError(f"case {name} seed {seed} printed no count of unknown outputs")
    return int(found[0][1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = ROOT / "rtl"
    say(f"building {TOP} with {', '.join(path.name for path in sources(rtl))} in {folder}")
    build(folder, rtl)

    # Count the output bits left unknown after reset in each case
    total = 0
    for name, seed in CASES:
        unknown = run_case(folder, name, seed)
        say(f"case {name} seed {seed}: {unknown} output bits unknown after reset")
        total += unknown

    cpu = clock.process_time() + sum(os.times()[2:4])
    print(f"reset_cases = {len(CASES)}")
    print(f"reset_cpu_s = {cpu:.1f}")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
