"""Control logic tests."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "garvane_ctrl.sv"
WRAPPER = ROOT / "benches" / "loop_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_tb.sv"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def progress(text):
    print(f"test_ctrl: {text}", file=sys.stderr, flush=True)


def run(command, folder):
    progress(" ".join(str(part) for part in command))
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


def test_testbench(tmp_path):
    build = run(["iverilog", "-g2012", "-Wall", "-s", "ctrl_tb", "-o", "ctrl_tb.vvp", BENCH, WRAPPER, RTL], tmp_path)
    assert build.returncode == 0, build.stderr
    assert "warning" not in build.stderr.lower(), build.stderr

    result = run(["vvp", "-n", "ctrl_tb.vvp"], tmp_path)
    for line in result.stdout.splitlines():
        if line.startswith("ctrl_tb:") or SUMMARY.match(line):
            progress(line)
    counts = SUMMARY.findall(result.stdout)
    assert result.returncode == 0, result.stderr
    assert counts, "the testbench printed no summary"
    passed, failed = map(int, counts[-1])
    assert failed == 0, "\n".join(line for line in result.stdout.splitlines() if "FAIL" in line)
    assert passed >= 200


def test_wrapper_builds_for_cosim(tmp_path):
    result = run(["iverilog", "-g2012", "-Wall", "-s", "loop_ctrl", "-o", "loop_ctrl.vvp", WRAPPER, RTL], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    assert (tmp_path / "loop_ctrl.vvp").stat().st_size > 0


def test_synthesis_has_no_latches(tmp_path):
    script = (f"read_slang {RTL}; synth -top garvane_ctrl; "
              "select -assert-none t:*latch* t:*LATCH*; "
              "select -assert-min 200 t:*DFF*; stat")
    result = run(["yosys", "-p", script], tmp_path)
    (tmp_path / "yosys.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    cells = re.findall(r"^\s+(\d+)\s+\$_(DFF\w*)_$", result.stdout, re.MULTILINE)
    progress("flops " + ", ".join(f"{count} {name}" for count, name in cells[: len(cells) // 2 or None]))
