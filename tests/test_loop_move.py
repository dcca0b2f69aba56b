"""Move bench's settle decision"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "loop_move_bench", Path(__file__).resolve().parent.parent / "benches" / "loop_move.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_spread_is_taken_over_the_edges_up_to_the_decision():
    print("lead spread over the last edges")
    leads = np.array([128.0, 126.0, 127.6, 127.9, 128.1, 127.8, 128.0])
    assert bench.settled_spread(leads, 6, count=5) == pytest.approx(0.5)
    assert bench.settled_spread(leads, 6, count=4) == pytest.approx(0.3)
    with pytest.raises(bench.looprun.LoopError):
        bench.settled_spread(leads, 7, count=5)
    with pytest.raises(bench.looprun.LoopError):
        bench.settled_spread(leads, 2, count=5)


def test_move_edge_is_read_once_from_the_log():
    print("move edge from the run's echo")
    assert bench.looprun.move_edge("settle check\nmove_go at reference edge 6\n") == 6
    assert bench.looprun.move_edge("move_go at reference edge 1.000000e+01\n") == 10
    with pytest.raises(bench.looprun.LoopError):
        bench.looprun.move_edge("loop_ctrl: move_go after reference edge 6\n")
    with pytest.raises(bench.looprun.LoopError):
        bench.looprun.move_edge("move_go at reference edge 6\nmove_go at reference edge 7\n")


def test_settle_commands_check_from_the_least_edge_and_write_the_move_file():
    print("ngspice commands of the settle wait")
    text = bench.settle_commands(1.2e-9, 1 / 7e9, 0.7, 48)
    assert f"let edge = {bench.SETTLE_LEAST}" in text
    assert f"while back < {bench.SETTLE_EDGES}" in text
    assert f"echo $&move_edge > {bench.looprun.MOVE_FILE}" in text
    assert "when v(xcore.fb)=0.35 rise=1" in text
    assert "let finish = first_ref + (move_edge + 48 + 0.5)*period" in text
    assert text.count("resume") == 2
