"""Loop rule tests"""
import numpy as np
import pytest

from garvane import rules


def test_pump_code_holds_the_loop_gain():
    assert rules.pump_code(4.349e9, 28) == 24
    assert rules.pump_code(5.83e9, 28) == 18
    assert rules.pump_code(4.349e9, 21) == 18
    assert rules.pump_code(2.0e9, 28) == 31
    assert rules.pump_code(9.0e9, 20) == 16


def test_pump_code_rule():
    assert rules.pump_code(rules.KVCO_NOMINAL, 28) == 24
    assert rules.pump_code(2 * rules.KVCO_NOMINAL, 28) == 16
    assert rules.pump_code(0.5 * rules.KVCO_NOMINAL, 31) == 31


def test_widths_follow_the_table_and_run_straight_beyond_it():
    phases = 1e-12 * np.array([-10.0, 0.0, 10.0])
    up = 1e-12 * np.array([30.0, 35.0, 40.0])
    dn = 1e-12 * np.array([40.0, 35.0, 30.0])
    assert np.array(rules.widths(5e-12, phases, up, dn)) == pytest.approx([37.5e-12, 32.5e-12], abs=1e-18)
    assert np.array(rules.widths(-20e-12, phases, up, dn)) == pytest.approx([30e-12, 50e-12], abs=1e-18)
    assert np.array(rules.widths(25e-12, phases, up, dn)) == pytest.approx([55e-12, 30e-12], abs=1e-18)
