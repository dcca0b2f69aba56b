import csv
import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from garvane import model, phase, rules
from model_blocks import ideal

ROOT = Path(__file__).resolve().parent.parent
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
    assert advance == pytest.approx(solution.y[2, -1], abs=1e-7)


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


def test_trim_reaches_a_far_null():
    # A DAC 25 % weak needs trim near 246, 118 codes from the start
    calibration = model.calibrate(ideal(), RATIO, dac_gain=0.75)
    wanted, _ = model.trim_equilibrium(calibration.loop)
    print(f"trim {calibration.trim} against its null {wanted:.2f}")
    assert wanted > 240
    assert abs(calibration.trim - wanted) <= 1
    assert not calibration.cal_fail
    fine = [entry for entry in calibration.trim_log if entry[6] == model.FINE_STEP]
    assert len(fine) >= model.FINE_PAIRS_LEAST
    assert fine[0][0] < 40


def test_trim_flags_gains_beyond_its_reach():
    for gain, rail in ((0.7, rules.TRIM_CODES - 1), (1.6, 0)):
        calibration = model.calibrate(ideal(), RATIO, dac_gain=gain)
        assert calibration.cal_fail
        assert calibration.trim == rail


def test_trim_search_halves_at_reversals():
    search = model.Search(128, 0, 255)
    steps = []
    for sign in (-1, -1, 1, 1, -1, 1, -1, 1, -1):
        search.update(sign)
        steps.append(search.step)
    assert steps == [16, 16, 8, 8, 4, 2, 1, model.FINE_STEP, model.FINE_STEP]
    assert search.value == pytest.approx(128 + 16 + 16 - 8 - 8 + 4 - 2 + 1 - 1 / 16 + 1 / 16)
    assert len(search.fine) == 2
    assert not search.railed
    assert model.applied(2.5) == 3 and model.applied(-2.5) == -2 and model.applied(2.4375) == 2


def test_trim_search_goes_back_to_one_code_when_its_null_moves():
    search = model.Search(100, 0, 255)
    for sign in (-1, 1, -1, 1, -1, 1):
        search.update(sign)
    assert search.step == model.FINE_STEP and len(search.fine) == 1
    for _ in range(model.FINE_RUN - 1):
        search.update(1)
    assert search.step == model.FINE_STEP and len(search.fine) == model.FINE_RUN
    search.update(1)
    assert search.step == 1 and search.fine == []
    search.update(-1)
    assert search.step == model.FINE_STEP and len(search.fine) == 1


def test_dithered_leg_averages_its_fraction():
    for value, whole, ones in ((12.75, 12, 240), (-3.0625, -4, 300), (7.0, 7, 0), (0.5, 0, 160)):
        code, bits = model.dithered(value, 320)
        assert code == whole
        assert bits.sum() == ones
    # The carries are spread out, not bunched at the state's start
    _, bits = model.dithered(0.25, 16)
    assert list(np.flatnonzero(bits)) == [3, 7, 11, 15]


def test_trim_without_fine_pairs_fails():
    # Too few pairs to reach the fine step
    calibration = model.calibrate(ideal(), RATIO, dac_gain=0.75, pairs=12)
    assert calibration.cal_fail


def test_seeded_flip_points_move_the_trim():
    # fb1's flip point 0.76 ps late on one seed moves the null by about two codes
    blocks = ideal()._replace(bb_flip_seeds_s=np.array([[0.0, 0.0], [0.0, 0.76e-12]]))
    nulls = []
    for seed in (0, 1):
        calibration = model.calibrate(blocks, RATIO, seed=seed)
        assert calibration.loop.flips[1] == blocks.bb_flip_seeds_s[seed][1]
        wanted, _ = model.trim_equilibrium(calibration.loop)
        assert abs(calibration.trim - wanted) <= 1
        nulls.append(wanted)
    print(f"nulls {nulls[0]:.2f} and {nulls[1]:.2f}")
    assert 1 < abs(nulls[1] - nulls[0]) < 4
    with pytest.raises(ValueError):
        model.Loop(blocks._replace(bb_flip_seeds_s=None), model.Setting(ratio=RATIO, band=6, icp=24, seed=0))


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
    assert model.lock_lost([256, 256, 256]) is None
    assert model.lock_lost([256, 255, 257, 256]) == 1
    assert model.lock_lost([256, 257]) == 1
    assert model.lock_lost([256, 256, 254]) == 2


def test_alignments_lost():
    # A carry moves one fb edge a VCO period later and leaves every count between falling edges at 1
    counts = np.ones(1024, dtype=int)
    assert model.alignments_lost(counts, 300, 600) == 0
    counts[520] = 0
    assert model.alignments_lost(counts, 300, 600) == rules.LOCK_WINDOW
    with pytest.raises(ValueError):
        model.alignments_lost(counts, 200, 600)
    with pytest.raises(ValueError):
        model.alignments_lost(counts, 300, 900)


def test_falling_counts_follow_fb_across_the_falling_edge():
    # fb near ref's rising edge, then drifting late past the falling edge and on
    period = rules.T_REF
    lags = np.concatenate((np.full(5, 0.01), np.linspace(0.01, 1.6, 12)[1:])) * period
    fb = np.arange(lags.size) * period + lags
    ref = np.arange(lags.size + 3) * period
    edge = np.searchsorted(fb, ref, side="left") - 1
    last = np.where(edge >= 0, fb[np.clip(edge, 0, None)], np.nan)
    record = SimpleNamespace(edge=edge, lead=ref - last)
    counts = model.falling_counts(record)
    falls = ref - period / 2
    expected = np.diff(np.searchsorted(fb, falls, side="right"))
    assert np.array_equal(counts, expected)
    assert counts[:5].tolist() == [1] * 5 and 0 in counts


def test_closed_loop_bandwidth_of_a_second_order_loop():
    # H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) falls to -3 dB at
    # wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
    natural = 2 * math.pi * 3e6
    for zeta in (0.5, 0.707, 1.0):
        def gain(frequency):
            s = 2j * np.pi * np.asarray(frequency, dtype=float)
            return (2 * zeta * natural * s + natural ** 2) / s ** 2
        a = 1 + 2 * zeta ** 2
        wanted = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
        assert model.closed_loop_bandwidth(gain) == pytest.approx(wanted, rel=1e-6)
    with pytest.raises(ValueError):
        model.closed_loop_bandwidth(lambda frequency: np.full(np.shape(frequency), 1e6 + 0j))


def test_closed_loop_bandwidth_beside_unity_gain():
    blocks = ideal()
    crossing, _ = model.closure(blocks, 78e-6, 4.3e9, RATIO)
    ratio = model.bandwidth_3db(blocks, 78e-6, 4.3e9, RATIO) / crossing
    assert 1.4 < ratio < 1.9


def test_vctrl_extremes_over_a_segment():
    blocks = ideal()
    c1, c2, r = blocks.filter_c1, blocks.filter_c2, blocks.filter_r
    tau = r * c1 * c2 / (c1 + c2)
    # A current against the charge that the zero resistor returns turns vctrl around inside the segment
    for current, u0 in ((60e-6, 0.25), (-60e-6, -0.25)):
        times = np.linspace(0, 8e-9, 20001)
        dense = [model._vctrl(0.35, u0, current, t, c1, c2, tau)[0] for t in times]
        low, high = model._extremes(0.35, u0, current, 8e-9, c1, c2, tau, np.inf, -np.inf)
        assert low == pytest.approx(min(dense), abs=1e-9)
        assert high == pytest.approx(max(dense), abs=1e-9)
        assert min(dense) < min(dense[0], dense[-1]) or max(dense) > max(dense[0], dense[-1])


def test_record_keeps_vctrl_between_reference_edges():
    # At residue 56 the DN pulse ends halfway through the DAC's window, so vctrl ripples between reference
    # edges by about Icp T_VCO / 4 over C2, some 4 mV
    record = locked_loop(ideal(), residue=56).run(5)
    assert np.all(record.vctrl_max >= record.vctrl)
    assert np.all(record.vctrl_min <= record.vctrl)
    print(f"ripple {1e3 * np.min(record.vctrl_max - record.vctrl_min):.2f} mV")
    assert np.all(record.vctrl_max - record.vctrl_min > 2e-3)
    assert np.all(record.vctrl_max - record.vctrl_min < 8e-3)


def test_split_segments_change_no_figure():
    # A ring with curvature, and pump currents that rise 10 % a volt as the pump bench measures them, so
    # that neither the phase integral nor the current is constant over a segment
    blocks = ideal()
    curved = blocks.ring_hz * (1 + 0.8 * (blocks.ring_vctrl - 0.35) ** 2)[None, :]
    slope = 1 + 0.1 * (blocks.pump_vctrl - 0.35)[None, :]
    blocks = blocks._replace(ring_hz=curved, pump_up_a=blocks.pump_up_a * slope, pump_dn_a=blocks.pump_dn_a * slope)
    figures = []
    for split in (False, True):
        calibration = model.calibrate(blocks, RATIO, dac_gain=0.9, split=split)
        record, start = model.move_record(calibration.loop, 300, 8, 16, 200)
        settled = phase.settling_time(record.time, record.phase, start,
                                      final=phase.lock_phase(record.phase, start) + 128)
        figures.append((calibration.trim, calibration.offset, record.phase, settled))
        print(f"split {split}: trim {calibration.trim}, offset {calibration.offset}, settled in {settled:.2f} ns")
    (trim, offset, whole, settled), (trim_split, offset_split, halves, settled_split) = figures
    assert (trim, offset) == (trim_split, offset_split)
    print(f"largest phase difference {np.max(np.abs(halves - whole)):.5f} LSB")
    assert np.max(np.abs(halves - whole)) < 0.01
    assert settled_split == pytest.approx(settled, abs=0.1)


def test_closure_table_keeps_residue_and_closed_loop_bandwidth(tmp_path):
    spec = importlib.util.spec_from_file_location("closure_table", ROOT / "benches" / "closure_table.py")
    closure_table = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(closure_table)
    fields = ["ratio", "residue", "point", "band", "icp", "vctrl_v", "kvco_ghz_v", "icp_eff_ua", "bandwidth_mhz",
              "bandwidth_3db_mhz", "margin_deg"]
    for number, corner in enumerate(closure_table.CORNERS):
        folder = tmp_path / corner
        folder.mkdir()
        with open(folder / "closure.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(fields)
            for residue in (0, 64):
                for point, scale in (("low", 0.9), ("lock", 1.0), ("high", 1.1)):
                    writer.writerow([28, residue, point, 9, 19, 0.35, 4.3, 78, 7 * scale + number + residue / 64,
                                     11 * scale, 60 - residue / 32 - scale])
    text = closure_table.table(closure_table.read(tmp_path), "a test run")
    assert "residue" in text and "-3 dB" in text
    # tt at residue 64: unity gain 7.30 to 8.70 MHz, -3 dB 9.90 to 12.10 MHz, margin 56.9 deg
    assert "     - 7.30 to 8.70\n     - 9.90 to 12.10\n     - 56.9" in text
    (tmp_path / "ss" / "closure.csv").unlink()
    with pytest.raises(FileNotFoundError):
        closure_table.read(tmp_path)
