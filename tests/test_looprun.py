"""Loop-run measurement tests on synthetic waves"""
import numpy as np
import pytest

from garvane import looprun

VDD = 0.7
FREF = 250e6
T_REF = 1 / FREF
RATIO = 28
T_VCO = T_REF / RATIO
T0 = 2.0e-9
LEAD = 128 * T_VCO / 128
STEP = 1e-12
EDGE = 10e-12


def square(time, rises, width):
    # Trapezoid pulses of the given width from each rise
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, up - down)
    return VDD * wave


def levels(time, changes, value_at_start, width):
    # Bus bits from (time, value) changes, most significant first
    value = np.full(time.size, value_at_start)
    for when, new in changes:
        value[time >= when] = new
    return {f"b{bit}": VDD * ((value >> bit) & 1).astype(float) for bit in range(width - 1, -1, -1)}


def loop_waves(closing=11, cycles=40, move_edge=20, word=8, move_cycles=2, residue=120, early=False):
    """Waves of a locked loop that closes at reference edge closing and moves at fb edge move_edge."""
    time = np.arange(0, T0 + cycles * T_REF, STEP)
    ref_edges = T0 + np.arange(cycles) * T_REF
    fb_edges = ref_edges - LEAD

    # Residue after each fb edge and the ratio of the period that follows it
    values, carries, value = [], [], residue
    for edge in range(cycles):
        total = value + (word if move_edge <= edge < move_edge + move_cycles else 0)
        carries.append(total // 128)
        value = total % 128
        values.append(value)

    # The code register takes r[k] on the falling edge of ref after fb edge k
    shift = -1 if early else 0
    code_changes = [(ref_edges[edge + shift] + T_REF / 2, values[edge]) for edge in range(1, cycles - 1)]
    p_changes = [(fb_edges[edge] + 30e-12, RATIO + carries[edge]) for edge in range(cycles)]
    waves = {
        "v(ref)": square(time, ref_edges, T_REF / 2),
        "v(xcore.fb)": square(time, fb_edges, 2 * T_VCO),
        "v(xcore.dwin)": square(time, fb_edges + 5e-12, T_VCO),
        "v(xcore.bias_en)": square(time, [ref_edges[closing - 1] + 40e-12], 1.0),
    }
    code = levels(time, code_changes, residue, 7)
    p = levels(time, p_changes, RATIO, 6)
    for bit in range(7):
        waves[f"v(xcore.code{bit})"] = code[f"b{bit}"]
    for bit in range(6):
        waves[f"v(xcore.p{bit})"] = p[f"b{bit}"]
    return time, waves, ref_edges, fb_edges


class FakeCorner:
    vdd = VDD
    ratio = RATIO
    t_vco = T_VCO

    def edges(self, run, node):
        return looprun.phase.rising_edges(run.time, run.waves[node], VDD / 2)


def checked(waves, time, fb_edges, first_time):
    fb = fb_edges[fb_edges > first_time]
    middles = 0.5 * (fb[:-1] + fb[1:])
    carries = looprun.sample_bits(time, waves, looprun.P_BITS, middles, VDD) - RATIO
    openings, codes = looprun.window_codes(time, waves["v(xcore.dwin)"],
                                           {name: waves[name] for name in looprun.CODE_BITS}, VDD)
    return looprun.code_timing(fb, openings, codes, carries, 120, 8, 2, T_VCO)


@pytest.mark.parametrize("closing", [11, 13])
def test_closure_is_read_from_the_run(closing):
    print(f"closure at reference edge {closing}")
    time, waves, ref_edges, _ = loop_waves(closing=closing)
    run = looprun.Run({}, time, waves, 0.0, 1, "")
    corner = FakeCorner()
    bias_on = looprun.bias_on(time, waves["v(xcore.bias_en)"], VDD)
    assert bias_on == pytest.approx(corner.edges(run, "v(xcore.bias_en)")[0], abs=2 * STEP)
    found = looprun.closing_edge(corner.edges(run, "v(ref)"), bias_on)
    assert found == closing


def test_a_bias_on_from_the_start_closes_at_the_first_edge():
    print("bias enable high from the operating point")
    time, waves, ref_edges, _ = loop_waves()
    waves["v(xcore.bias_en)"] = np.full(time.size, VDD)
    bias_on = looprun.bias_on(time, waves["v(xcore.bias_en)"], VDD)
    assert bias_on == time[0]
    assert looprun.closing_edge(ref_edges, bias_on) == 0
    with pytest.raises(looprun.LoopError):
        looprun.bias_on(time, np.zeros(time.size), VDD)


def test_a_run_that_never_closes_fails():
    with pytest.raises(looprun.LoopError):
        looprun.closing_edge([1e-9, 5e-9, 9e-9], 9.5e-9)


def test_first_pulse_starts_at_a_leading_fb_edge():
    print("first detector pulse of the closed loop")
    ref = T0 + np.arange(14) * T_REF
    bias_on = ref[10] + 0.3e-9
    leading = ref - 100 * T_VCO / 128
    assert looprun.first_pulse(ref, 11, leading, bias_on) == pytest.approx(leading[11])
    assert looprun.first_pulse(ref, 11, ref + 30 * T_VCO / 128, bias_on) == pytest.approx(ref[11])
    # An fb edge before the bias comes on starts no pulse of the closed loop
    assert looprun.first_pulse(ref, 11, ref - T_REF + 0.1e-9, bias_on) == pytest.approx(ref[11])


def test_cycle_average_takes_out_the_ripple_and_follows_a_step():
    print("vctrl averaged over a VCO cycle")
    time = np.arange(0, 20 * T_VCO, T_VCO / 50)
    ripple = 0.35 + 0.003 * np.sin(2 * np.pi * time / T_VCO)
    average = looprun.cycle_average(time, ripple, T_VCO)
    assert np.max(np.abs(average[time >= T_VCO] - 0.35)) < 1e-5
    assert average[0] == ripple[0]
    step = np.where(time < 10 * T_VCO, 0.35, 0.36)
    average = looprun.cycle_average(time, step, T_VCO)
    assert average[np.searchsorted(time, 10.5 * T_VCO)] == pytest.approx(0.355, abs=2e-4)
    assert average[-1] == pytest.approx(0.36)
    with pytest.raises(looprun.LoopError):
        looprun.cycle_average(time, step[:-1], T_VCO)
    with pytest.raises(looprun.LoopError):
        looprun.cycle_average(time, step, 0.0)


def test_mean_charge_instant_finds_where_the_charge_is_at_its_cycle_mean():
    print("snapshot instant on a varactor's charge")
    time = np.arange(0, 30 * T_VCO, T_VCO / 100)
    phase_offset = 0.3
    current = 1e-4 * np.cos(2 * np.pi * time / T_VCO + phase_offset)
    near = 12.4 * T_VCO
    instant = looprun.mean_charge_instant(time, current, T_VCO, near)
    # The charge is a sine about its mean, at its mean where the phase crosses a multiple of pi
    crossing = (2 * np.pi * instant / T_VCO + phase_offset) / np.pi
    assert abs(crossing - round(crossing)) < 0.01
    assert abs(instant - near) <= T_VCO / 2 + T_VCO / 100
    # A current rising steadily keeps the charge below its centred mean everywhere
    with pytest.raises(looprun.LoopError):
        looprun.mean_charge_instant(time, 1e5 * time, T_VCO, near)
    with pytest.raises(looprun.LoopError):
        looprun.mean_charge_instant(time, current[:-1], T_VCO, near)


def test_leads_in_lsb_of_either_sign():
    ref = np.array([10e-9, 14e-9])
    fb = np.array([10e-9 - 20 * T_VCO / 128, 14e-9 + 5 * T_VCO / 128])
    assert looprun.leads(ref, fb, T_VCO) == pytest.approx([20.0, -5.0], abs=1e-6)


def test_counts_per_reference_cycle():
    ref = T0 + np.arange(4) * T_REF
    clk = np.sort(np.concatenate((ref[0] + 1e-12 + np.arange(28) * T_VCO, ref[1] + 1e-12 + np.arange(29) * T_VCO * 28 / 29,
                                  ref[2] + 1e-12 + np.arange(27) * T_VCO * 28 / 27)))
    assert looprun.cycle_counts(clk, ref).tolist() == [28, 29, 27]


def test_the_move_meets_the_code_rule():
    print("synthetic move: W = 8 for two edges from residue 120")
    time, waves, ref_edges, fb_edges = loop_waves()
    codes = checked(waves, time, fb_edges, ref_edges[13])
    assert 0 in codes.tolist() and codes.tolist()[-1] == 8
    first = int(np.flatnonzero(codes != 120)[0])
    assert codes.tolist()[first:first + 3] == [0, 8, 8]


def test_a_code_one_edge_early_fails():
    print("synthetic move with the code register loaded one edge early")
    time, waves, ref_edges, fb_edges = loop_waves(early=True)
    with pytest.raises(looprun.LoopError, match="holds code"):
        checked(waves, time, fb_edges, ref_edges[13])


def test_a_code_that_changes_inside_a_window_fails():
    time, waves, ref_edges, fb_edges = loop_waves()
    inside = (time > fb_edges[25] + 0.5 * T_VCO) & (time < fb_edges[25] + 3 * T_VCO)
    waves["v(xcore.code0)"] = np.where(inside, VDD - waves["v(xcore.code0)"], waves["v(xcore.code0)"])
    with pytest.raises(looprun.LoopError, match="changes inside"):
        checked(waves, time, fb_edges, ref_edges[13])


def test_carries_that_fit_no_move_fail():
    with pytest.raises(looprun.LoopError):
        looprun.expected_residues([0, 0, 1, 0, 1, 0], 120, 8, 2)
    with pytest.raises(looprun.LoopError):
        looprun.expected_residues([0, 2, 0], 120, 8, 2)


def test_residues_of_a_move_from_its_carries():
    assert looprun.expected_residues([0, 0, 1, 0, 0], 120, 8, 2).tolist() == [120, 120, 0, 8, 8]
    assert looprun.expected_residues([0, 0, 0], 120, 0, 0).tolist() == [120, 120, 120]


def test_charge_fit_recovers_the_line_and_finds_an_outlier():
    q, zero = 56e-18, 1.2e-15
    codes = np.array([120, 120, 0, 8, 8, 8])
    charges = zero + q * (codes + 8)
    fitted_zero, fitted_q, residual = looprun.charge_fit(charges, codes)
    assert fitted_q == pytest.approx(q, rel=1e-9)
    assert fitted_zero == pytest.approx(zero, rel=1e-9)
    assert residual < 1e-6
    charges[3] += 3 * q
    assert looprun.charge_fit(charges, codes)[2] > 1.5
    with pytest.raises(looprun.LoopError):
        looprun.charge_fit(charges[:2], codes[:2])


def test_only_near_rail_nodes_that_carry_leakage_are_held():
    print("rail holds and nodesets from an operating point")
    devices = [("n1", "stack", "vdd"), ("n2", "out", "stack"), ("n3", "gate", "vss"), ("n4", "low", "vss")]
    carried = looprun.node_currents(devices, [-2e-6, 2e-6, 1e-9, -5e-6])
    assert carried["stack"] == pytest.approx(2e-6)
    assert carried["gate"] == pytest.approx(1e-9)
    voltages = {"stack": 0.69, "out": 0.35, "gate": 0.01, "low": 0.005, "floating": 0.699, "middle": 0.4}
    held, guesses = looprun.split_guess(voltages, carried, VDD)
    assert held == {"gate": 0.0, "floating": VDD, "middle": 0.4}
    assert guesses == {"stack": 0.69, "out": 0.35, "low": 0.005}
    rails, hints = looprun.split_guess(voltages, carried, VDD, free=("mid",))
    assert rails == {"gate": 0.0, "floating": VDD}
    assert hints == {**guesses, "middle": 0.4}
    summary = looprun.hold_summary(held, guesses, VDD)
    assert summary.startswith("1 leakage nodes held at 0 V, 1 at vdd and 1 between")
    assert summary.endswith("3 nodesets")
    with pytest.raises(looprun.LoopError):
        looprun.node_currents(devices, [1e-6])


def test_first_windows_against_the_later_ones_of_their_code():
    print("first two DAC windows in LSB of the later mean")
    steady = 8.0e-15
    lsb = steady / (120 + looprun.R0)
    charges = [steady + 1.5 * lsb, steady - 0.25 * lsb, steady, steady, 3e-15, steady]
    codes = [120, 120, 120, 120, 8, 120]
    differences, means = looprun.first_windows(codes, charges)
    assert differences == pytest.approx([1.5, -0.25])
    assert means == pytest.approx([steady, steady])
    with pytest.raises(looprun.LoopError):
        looprun.first_windows([120, 8, 120], [steady, steady, steady])
    with pytest.raises(looprun.LoopError):
        looprun.first_windows([120], [steady])


def test_window_charges_integrate_the_output_current():
    print("charge of each DAC window from the output devices")
    time, waves, _, _ = loop_waves(closing=2, cycles=8, word=0, move_cycles=0)
    current = 1e-6 * (waves["v(xcore.dwin)"] > VDD / 2)
    waves["@n.xcore.xdac.nout[ids]"] = -current
    run = looprun.Run({}, time, waves, 0.0, 1, "")
    openings, codes, charges = looprun.window_charges(FakeCorner(), run, [("nout", -1.0)])
    assert openings.size == 8
    assert np.all(codes == 120)
    assert charges == pytest.approx(1e-6 * T_VCO, rel=0.02)


def test_start_windows_fail_beyond_half_an_lsb():
    print("first DAC windows checked on a run")
    time, waves, _, _ = loop_waves(closing=2, cycles=8, word=0, move_cycles=0)
    window = (waves["v(xcore.dwin)"] > VDD / 2).astype(float)
    current = 1e-6 * window
    waves["@n.xcore.xdac.nout[ids]"] = -current
    run = looprun.Run({}, time, waves, 0.0, 1, "")
    corner = FakeCorner()
    corner.say = print
    differences = looprun.Corner.start_windows(corner, run, [("nout", -1.0)])
    assert np.max(np.abs(differences)) < 0.3

    # A first window 2 % strong is 2.56 LSB off at code 120
    openings = looprun.phase.rising_edges(time, waves["v(xcore.dwin)"], VDD / 2)
    first = (time >= openings[0]) & (time < openings[0] + T_VCO)
    waves["@n.xcore.xdac.nout[ids]"] = -current * np.where(first, 1.02, 1.0)
    with pytest.raises(looprun.LoopError):
        looprun.Corner.start_windows(corner, run, [("nout", -1.0)])


def test_ring_offset_against_the_line_through_the_preset():
    target, kvco, preset, offset = 7e9, 5e9, 0.35, -1e-3
    time = np.linspace(0, 20e-9, 20001)
    vctrl = np.where(time < 8e-9, preset + 2e-3, preset - 1e-3) + 0.5e-3 * np.sin(2 * np.pi * target * time)
    ref_edges = np.array([0.0, 4e-9, 8e-9, 12e-9, 16e-9])
    edges = []
    for start, end, level in zip(ref_edges[:-1], ref_edges[1:], (2e-3, 2e-3, -1e-3, -1e-3)):
        frequency = (target + kvco * level) * (1 + offset)
        edges.append(np.arange(start + 1e-12, end, 1 / frequency))
    offsets = looprun.ring_offsets(time, vctrl, np.concatenate(edges), ref_edges, target, kvco, preset)
    assert offsets == pytest.approx(np.full(4, offset), abs=2e-5)


def test_ring_offset_needs_edges_in_every_cycle():
    time = np.linspace(0, 8e-9, 801)
    with pytest.raises(looprun.LoopError):
        looprun.ring_offsets(time, np.zeros_like(time), np.array([1e-9, 2e-9]), np.array([0.0, 4e-9, 8e-9]),
                             7e9, 5e9, 0.0)


def test_paced_commands_check_from_the_least_edge_and_name_the_move_once_settled():
    sample = "    meas tran psi_sample find v(x) at=$&at\n    let value = psi_sample*128"
    text = looprun.paced_commands(first_ref=1.2e-9, least=7, most=60, count=8, sample=sample, limit_lsb=0.5,
                                  end_after=48, what="the phase")
    assert "let edge = 7" in text
    assert "while back < 8" in text
    assert sample in text
    assert "if spread < 0.5 | edge >= 60" in text
    assert f"echo $&move_edge > {looprun.MOVE_FILE}" in text
    assert 'echo "move_go at reference edge $&move_edge"' in text
    assert "let finish = first_ref + (move_edge + 48 + 0.5)*period" in text
    assert text.count("resume") == 2
