"""Control logic tests."""
import random
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from garvane import model
from garvane.rules import LOCK_WINDOW

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "benches" / "loop_ctrl.sv"
CASES = ROOT / "tests" / "cases"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)

# Nominal gain count in 1/64 of a count for the supplies of tt, ss and ff
NOMINAL_GAIN = {0.7: 11401, 0.665: 10831, 0.735: 11971}


def progress(text):
    print(f"test_ctrl: {text}", file=sys.stderr, flush=True)


def run(command, folder):
    progress(" ".join(str(part) for part in command))
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


def build(folder, top, *sources):
    result = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", f"{top}.vvp", *sources], folder)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    assert "sorry" not in result.stderr.lower(), result.stderr


def simulate(folder, top, *plusargs):
    result = run(["vvp", "-n", f"{top}.vvp", *plusargs], folder)
    assert result.returncode == 0, result.stderr
    return result.stdout


def check_summary(output, name, least):
    for line in output.splitlines():
        if line.startswith(f"{name}:") or SUMMARY.match(line):
            progress(line)
    counts = SUMMARY.findall(output)
    assert counts, "the testbench printed no summary"
    passed, failed = map(int, counts[-1])
    assert failed == 0, "\n".join(line for line in output.splitlines() if "FAIL" in line)
    assert passed >= least


def test_testbench(tmp_path):
    build(tmp_path, "ctrl_tb", CASES / "ctrl_tb.sv", WRAPPER, *RTL)
    check_summary(simulate(tmp_path, "ctrl_tb"), "ctrl_tb", 200)


def test_startup_sequence(tmp_path):
    build(tmp_path, "startup_tb", CASES / "startup_tb.sv", *RTL)
    check_summary(simulate(tmp_path, "startup_tb"), "startup_tb", 300)


class CountedLoop:
    """Stands in for the model's loop in count_gain and wait_for_lock: each run returns the next count."""

    def __init__(self, counts, ratio=28, vdd=0.7):
        self.counts = list(counts)
        self.setting = SimpleNamespace(ratio=ratio)
        self.blocks = SimpleNamespace(vdd=vdd)

    def change(self, **changes):
        pass

    def run(self, cycles):
        return SimpleNamespace(fb_count=np.array([self.counts.pop(0)]))


def rounded_code(nominal_code, nominal_gain, gain):
    if gain == 0:
        return 16
    units = int(Fraction((nominal_code + 1) * nominal_gain, 64 * gain) + Fraction(1, 2))
    return min(max(units, 17), 32) - 1


def test_pump_code_matches_model(tmp_path):
    build(tmp_path, "pump_code_tb", CASES / "pump_code_tb.sv", ROOT / "rtl" / "garvane_pump_code.sv")
    low = 2000
    for vdd, nominal in NOMINAL_GAIN.items():
        output = simulate(tmp_path, "pump_code_tb", f"+nominal_gain={nominal}")
        codes = {(int(a), int(b)): int(c) for a, b, c in re.findall(r"^code (\d+) (\d+) (\d+)$", output, re.MULTILINE)}
        assert len(codes) == 5 * 4096

        # The model's own gain count and pump rule at ICPn = 24, every ratio
        differing = []
        for gain in range(1, 4096):
            for ratio in range(20, 32):
                counted, expected = model.count_gain(CountedLoop([low, low + gain], ratio, vdd))
                assert counted == gain
                if codes[24, gain] != expected:
                    differing.append((gain, ratio, codes[24, gain], expected))
        assert not differing, f"at {vdd} V: {len(differing)} counts differ, first {differing[:5]}"

        # Other nominal codes against the exact rule
        wrong = [(code, gain) for (code, gain), found in codes.items() if found != rounded_code(code, nominal, gain)]
        assert not wrong, f"at {vdd} V: {len(wrong)} codes off the exact rule, first {wrong[:5]}"
        progress(f"pump code at {vdd} V (NOMINAL {nominal}): the model's code for every count 1 to 4095 at N = 20 to "
                 f"31, and the exact rule at codes 16, 20, 28 and 31")


def lock_windows(generator):
    """A lock attempt and a run in lock: its windows, the model's lock window and the model's loss window."""
    prefix = [int(generator.choice([254, 255, 256, 256, 256, 257, 300])) for _ in range(generator.randrange(0, 12))]
    tail = [int(generator.choices([253, 254, 255, 256, 257, 258, 259], [1, 3, 20, 50, 20, 3, 1])[0])
            for _ in range(generator.randrange(1, 16))]
    windows = prefix + [LOCK_WINDOW] * 4 + tail
    declared = model.wait_for_lock(CountedLoop(windows), most_windows=len(windows))
    lost = model.lock_lost(windows[declared:])
    return windows, declared, lost


def test_lock_rule_matches_model(tmp_path):
    generator = random.Random(7)
    sequences = [lock_windows(generator) for _ in range(600)]
    for windows in ([256, 256, 256, 256, 255, 257, 255, 257], [256, 256, 256, 256, 257, 256, 255, 255]):
        declared = model.wait_for_lock(CountedLoop(windows), most_windows=len(windows))
        sequences.append((windows, declared, model.lock_lost(windows[declared:])))
    lines = []
    for windows, _, _ in sequences:
        lines += [f"{count:04x}" for count in windows] + ["3fff"]
    (tmp_path / "windows.hex").write_text("\n".join(["3fff"] + lines + ["3fff"]) + "\n")

    build(tmp_path, "lock_tb", CASES / "lock_tb.sv", ROOT / "rtl" / "garvane_lock.sv")
    output = simulate(tmp_path, "lock_tb", "+windows=windows.hex")
    locked = {}
    for sequence, window, value in re.findall(r"^window (\d+) (\d+) (\d+)$", output, re.MULTILINE):
        locked.setdefault(int(sequence), []).append(int(value))
    assert len(locked) == len(sequences)

    wrong = []
    for index, (windows, declared, lost) in enumerate(sequences, start=1):
        seen = locked[index]
        assert len(seen) == len(windows)
        first_lock = seen.index(1) + 1 if 1 in seen else None
        after = seen[declared:]
        first_loss = after.index(0) if 0 in after else None
        if first_lock != declared or first_loss != lost:
            wrong.append((windows, declared, lost, seen))
    assert not wrong, f"{len(wrong)} sequences differ from the model, first {wrong[0]}"
    progress(f"lock and loss of lock as the model's wait_for_lock and lock_lost in {len(sequences)} sequences of "
             f"{sum(len(windows) for windows, _, _ in sequences)} windows")


def test_lock_holds_at_every_residue(tmp_path):
    # fb leads ref by every residue plus r0 at N = 20, 28 and 31, and reaches the logic 100 ps late
    count_and_lock = [ROOT / "rtl" / "garvane_count.sv", ROOT / "rtl" / "garvane_lock.sv"]
    build(tmp_path, "lock_residue_tb", CASES / "lock_residue_tb.sv", *count_and_lock)
    output = simulate(tmp_path, "lock_residue_tb")
    check_summary(output, "lock_residue_tb", 3 * (128 * 8 + 1))
    assert len(re.findall(r"^lock_residue_tb: N = \d+, .* 0 off 256, lock lost 0 times$", output, re.MULTILINE)) == 3


RISING_CAPTURE = """// Deliberate test bug: the fb count is captured on the rising edge of ref, as in the design
// review's case R2, to show that tests/cases/lock_residue_tb.sv catches it.
"""


def test_lock_residue_catches_rising_capture(tmp_path):
    # Plant the rising-edge capture in a copy of the counter
    source = (ROOT / "rtl" / "garvane_count.sv").read_text()
    falling = "always_ff @(negedge ref_clk or negedge ref_rst_n)\n        if (!ref_rst_n) gray_fall <= '0;"
    assert source.count(falling) == 1, "the counter's falling-edge capture was not found"
    planted = tmp_path / "garvane_count.sv"
    planted.write_text(RISING_CAPTURE + source.replace(falling, falling.replace("negedge ref_clk", "posedge ref_clk")))

    # Run one ratio on the copy and expect miscounted windows and lost lock
    build(tmp_path, "lock_residue_tb", CASES / "lock_residue_tb.sv", planted, ROOT / "rtl" / "garvane_lock.sv")
    output = simulate(tmp_path, "lock_residue_tb", "+ratio=28")
    summary = re.search(r"^N = 28, .* (\d+) off 256, lock lost (\d+) times$",
                        output.replace("lock_residue_tb: ", ""), re.MULTILINE)
    assert summary, "the testbench printed no summary for N = 28"
    off, losses = map(int, summary.groups())
    counts = SUMMARY.findall(output)
    assert counts and int(counts[-1][1]) > 0, "the planted rising-edge capture passed"
    assert off > 0 and losses > 0, f"the planted capture gave {off} windows off 256 and {losses} losses of lock"
    progress(f"planted rising-edge capture at N = 28: {off} windows off 256, lock lost {losses} times")


def test_wrapper_builds_for_cosim(tmp_path):
    build(tmp_path, "loop_ctrl", WRAPPER, *RTL)
    assert (tmp_path / "loop_ctrl.vvp").stat().st_size > 0


def test_lint_is_clean(tmp_path):
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "garvane_ctrl", *RTL], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr, result.stderr


def test_synthesis_has_no_latches(tmp_path):
    sources = " ".join(str(path) for path in RTL)
    script = (f"read_slang {sources} --top garvane_ctrl; synth -top garvane_ctrl; check -assert; "
              "select -assert-none t:*latch* t:*LATCH*; "
              "select -assert-min 500 t:*DFF*; stat")
    result = run(["yosys", "-p", script], tmp_path)
    (tmp_path / "yosys.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert not re.search(r"^Warning", result.stdout, re.MULTILINE), result.stdout[-3000:]
    cells = re.findall(r"^\s+(\d+)\s+\$_(DFF\w*)_$", result.stdout, re.MULTILINE)
    progress("flops " + ", ".join(f"{count} {name}" for count, name in cells[: len(cells) // 2 or None]))


def test_loop_script_trace_unchanged(tmp_path):
    # Every output edge of the loop bench script, against the trace of the logic that the loop runs used
    build(tmp_path, "loop_trace_tb", CASES / "loop_trace_tb.sv", WRAPPER, *RTL)
    runs = {}
    for line in (CASES / "loop_trace.txt").read_text().splitlines():
        if line.startswith("run"):
            plusargs = tuple(line.split()[1:])
            runs[plusargs] = []
        else:
            runs[plusargs].append(line)
    assert len(runs) == 4
    for plusargs, expected in runs.items():
        found = [line for line in simulate(tmp_path, "loop_trace_tb", *plusargs).splitlines()
                 if "$finish" not in line]
        assert found == expected, f"the trace with {' '.join(plusargs) or 'no plusargs'} differs"
        progress(f"loop script with {' '.join(plusargs) or 'no plusargs'}: {len(found)} output changes as before")
