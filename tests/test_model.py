import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from garvane import model, phase, rules
from model_blocks import ideal

RATIO = 28
T_VCO = 1 / (RATIO * rules.FREF)


def locked_loop(blocks, residue=120, start_error=20.0, cycles=150):
    loop = model.Loop(blocks, model.Setting(ratio=RATIO, band=6, icp=24))
    vctrl = model.ring_voltage(loop.ring, RATIO * rules.FREF)
    loop.preset_residue(residue)
    loop.start(vctrl, (residue + rules.R0 - start_error) / rules.LSB * T_VCO)
    loop.run(cycles, grid=True)
    return loop


def test_segment_matches_integration():
    blocks = ideal()
    ring = model.ring_fit(blocks.ring_vctrl, blocks.ring_hz[6] * (1 + 0.8 * (blocks.ring_vctrl - 0.35) ** 2),
                          (0.21, 0.49))
    c1, c2, r = blocks.filter_c1, blocks.filter_c2, blocks.filter_r
    tau = r * c1 * c2 / (c1 + c2)
    v0, u0, current, span = 0.33, 4e-3, 60e-6, 300e-12

    # Integrate the filter and the ring's phase numerically
    def slope(t, y):
        v, vc1, _ = y
        i_r = (v - vc1) / r
        return [(current - i_r) / c2, i_r / c1, model.ring_frequency(ring, v)]
    solution = solve_ivp(slope, (0, span), [v0, v0 - u0, 0.0], rtol=1e-11, atol=1e-15)
    v, u = model._segment(v0, u0, current, span, c1, c2, tau)
    advance, _ = model._phase_gain(v0, u0, current, span, c1, c2, tau, ring)
    assert v == pytest.approx(solution.y[0, -1], abs=1e-9)
    assert v - u == pytest.approx(solution.y[1, -1], abs=1e-9)
    assert advance == pytest.approx(solution.y[2, -1], abs=1e-5)


def test_crossing_lands_on_its_target():
    blocks = ideal()
    ring = model.ring_fit(blocks.ring_vctrl, blocks.ring_hz[6], (0.21, 0.49))
    c1, c2, r = blocks.filter_c1, blocks.filter_c2, blocks.filter_r
    tau = r * c1 * c2 / (c1 + c2)
    hit = model._crossing(0.33, 1e-3, -50e-6, 1e-9, 3.3, c1, c2, tau, ring)
    assert model._phase_gain(0.33, 1e-3, -50e-6, hit, c1, c2, tau, ring)[0] == pytest.approx(3.3, abs=1e-9)
    assert model._crossing(0.33, 1e-3, -50e-6, 1e-10, 3.3, c1, c2, tau, ring) < 0


def test_lock_holds_the_residue_as_a_lead():
    loop = locked_loop(ideal())
    record = loop.run(20)
    assert np.ptp(record.phase) < 0.05
    assert np.all(record.fb_count == 1)
    assert np.mean(record.lead) == pytest.approx(128 / 128 * T_VCO, abs=0.02e-12)


def test_pulse_gain_scales_the_pump_and_not_the_dac():
    # A pump that delivers 5 % less charge per second of phase than its DC current needs 5 % more lead
    blocks = ideal()
    weak = blocks._replace(pump_pulse_up=0.95, pump_pulse_dn=0.95)
    for record, scale in ((locked_loop(blocks).run(20), 1.0), (locked_loop(weak, cycles=300).run(20), 1 / 0.95)):
        assert np.mean(record.lead) == pytest.approx(scale * T_VCO, abs=0.05e-12)


def test_load_on_vctrl_lowers_the_phase_margin():
    blocks = ideal()
    bare = model.closure(blocks, 60e-6, 5e9, RATIO)
    loaded = model.closure(blocks._replace(vctrl_load_f=0.6e-12), 60e-6, 5e9, RATIO)
    assert loaded[1] < bare[1] - 2


def test_move_follows_the_law():
    loop = locked_loop(ideal())
    record, start = model.move_record(loop, 20, 8, 2, 120)
    final = phase.lock_phase(record.phase, start) + 16
    assert record.phase[start + phase.MOVE_CHECK_CYCLES] == pytest.approx(final, abs=4)
    assert np.mean(record.phase[-10:]) == pytest.approx(final, abs=0.05)
    assert phase.backward_step_max(record.phase, start, 8, 2) < 1


def test_code_one_edge_early_steps_backward():
    # Deliberate fault: the window at edge k + 1 carries r[k + 1] instead of r[k]
    class EarlyCode(model.Loop):
        def _accumulate(self, first, last):
            super()._accumulate(first, last + 1)
            self.residues = np.concatenate((self.residues[1:], self.residues[-1:]))
            self.carries = self.carries[:-1]

    blocks = ideal()
    good = locked_loop(blocks)
    record, start = model.move_record(good, 20, 8, 2, 60)
    assert phase.backward_step_max(record.phase, start, 8, 2) < 1

    early = EarlyCode(blocks, model.Setting(ratio=RATIO, band=6, icp=24))
    vctrl = model.ring_voltage(early.ring, RATIO * rules.FREF)
    early.preset_residue(120)
    early.start(vctrl, 100 / 128 * T_VCO)
    early.run(150, grid=True)
    record, start = model.move_record(early, 20, 8, 2, 60)
    assert phase.backward_step_max(record.phase, start, 8, 2) > 1


def test_half_pump_current_fails_the_agreement():
    def figures(blocks):
        record, start = model.move_record(locked_loop(blocks), 20, 8, 2, 100)
        return (phase.excursion(record.phase, start, 8, 2),
                phase.settling_time(record.time, record.phase, start))

    nominal, half = figures(ideal()), figures(ideal(pump_scale=0.5))
    differences = [100 * abs(b - a) / abs(a) for a, b in zip(nominal, half)]
    assert max(differences) > 20


def test_trim_nulls_both_states():
    blocks = ideal()
    for gain in (0.8, 1.2):
        calibration = model.calibrate(blocks, RATIO, dac_gain=gain, detector_offset_s=1.3e-12)
        wanted, _ = model.trim_equilibrium(calibration.loop)
        assert not calibration.cal_fail
        assert abs(calibration.trim - wanted) <= 1.5


def test_trim_flags_a_rail():
    calibration = model.calibrate(ideal(), RATIO, dac_gain=0.7)
    assert calibration.cal_fail
    assert calibration.trim == rules.TRIM_CODES - 1


def test_code_errors_of_an_ideal_dac_are_small():
    calibration = model.calibrate(ideal(), RATIO)
    errors = model.code_errors(calibration.loop)
    assert errors.size == 129
    assert np.max(np.abs(errors)) < 0.5


def test_closure_crosses_unity():
    blocks = ideal()
    gain_a, kvco = 78e-6, 4.3e9
    crossing, margin = model.closure(blocks, gain_a, kvco, RATIO)
    assert abs(model.open_loop(blocks, gain_a, kvco, RATIO, crossing)) == pytest.approx(1, rel=1e-6)
    assert 4e6 < crossing < 12e6
    assert 45 < margin < 70


def test_lock_is_lost_by_the_rule():
    assert model.lock_lost([256, 255, 256, 255]) is None
    assert model.lock_lost([256, 254]) == 1
    assert model.lock_lost([256, 255, 255]) == 2
