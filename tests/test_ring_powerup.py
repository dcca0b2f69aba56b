"""Power-up bench measurement tests."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ring_powerup.py"
SPEC = importlib.util.spec_from_file_location("ring_powerup_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FINAL = 6e9
GAIN = 30e9
GATE = 0.37


def test_settle_time_of_an_exponential_approach():
    tau, step, start = 5e-6, 0.03, 10e-9
    time = np.linspace(0, 100e-6, 20001)
    gate = GATE - step * np.exp(-np.clip(time - start, 0, None) / tau)
    found = bench.settle_time(time, gate, GATE, GAIN, FINAL, start)
    expected = tau * np.log(step * GAIN / (bench.TOLERANCE * FINAL))
    assert found == pytest.approx(expected, rel=1e-3)


def test_settle_time_is_zero_when_already_settled():
    time = np.linspace(0, 1e-6, 11)
    assert bench.settle_time(time, np.full(11, GATE), GATE, GAIN, FINAL, 0.0) == 0.0


def test_settle_time_is_none_when_the_trace_ends_outside():
    time = np.linspace(0, 1e-6, 11)
    assert bench.settle_time(time, np.full(11, GATE - 0.01), GATE, GAIN, FINAL, 0.0) is None


@pytest.mark.parametrize("time, gate, gain", [(np.arange(5.0)[::-1], np.zeros(5), GAIN),
                                              (np.arange(5.0), np.zeros(4), GAIN),
                                              (np.arange(5.0), np.zeros(5), 0.0)])
def test_settle_time_refuses_garbled_input(time, gate, gain):
    with pytest.raises(ValueError):
        bench.settle_time(time, gate, GATE, gain, FINAL, 0.0)


def test_deck_holds_the_ring_while_the_bias_starts_and_runs_it_otherwise():
    rising = bench.deck("header.spice", "cells.spice", "kit.spice", 0.7, "", 100e-6, 10e-9, "run.dat",
                        enable_at=1e-9)
    running = bench.deck("header.spice", "cells.spice", "kit.spice", 0.7, "", 5e-9, 3e-12, "run.dat", footer=0.372)
    assert "Ven en 0 pwl(0 0 1.0000e-09 0 1.0200e-09 {vdd})" in rising
    assert bench.HOLD in rising and bench.KICK not in rising
    assert "Ven en 0 {vdd}" in running and bench.KICK in running and bench.HOLD not in running
    assert "Vfooter xvco.vb 0 0.372000" in running
    for text in (rising, running):
        assert "Xbias vdd 0 en vbn vmid vlow bias" in text
        assert "Xvco vdd 0 vbn vctrl band3 band2 band1 band0 ring ring_vco" in text
        assert " uic" not in text
