"""Reset test bench tests."""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "reset.py"


def progress(text):
    print(f"test_reset: {text}", file=sys.stderr, flush=True)


def bench():
    spec = importlib.util.spec_from_file_location("reset_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_prints_no_unknown_outputs(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    progress(result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "no progress printed")
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert figures["reset_cases"] == "9"
    assert figures["unknown_outputs"] == "0"
    assert result.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"


def test_bench_finds_a_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "garvane_ctrl.sv"
    text = top.read_text()
    reset = "            code      <= 7'd0;\n"
    assert reset in text
    top.write_text(text.replace(reset, ""))

    module = bench()
    module.build(tmp_path, rtl)
    unknown = module.run_case(tmp_path, "inputs_0", 1)
    progress(f"code's reset removed: {unknown} output bits unknown after reset")
    assert unknown >= 7


def test_bench_fails_on_a_broken_build(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "garvane_ctrl.sv").write_text("module garvane_ctrl (input logic ref_clk);\nendmodule\n")
    module = bench()
    try:
        module.build(tmp_path, rtl)
    except module.SimulationError as error:
        progress(f"broken build: {error}"[:120])
        return
    raise AssertionError("a bench that does not build must fail")
