"""Logic bench harness tests"""
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from garvane import cosim, model, rules
from model_blocks import ideal

ROOT = Path(__file__).resolve().parent.parent
RATIO = 28
BAND = 6


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def runner():
    return load("logic_runner", ROOT / "benches" / "logic.py")


@pytest.fixture(scope="module")
def cases():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    return load("logic_cases", ROOT / "benches" / "logic" / "test_logic.py")


def outputs(**changes):
    values = dict(offset=0, trim=128, code=0, p=RATIO, icp=24, band=BAND, move_busy=0, lock=1, bias_en=1, bb_sel=0,
                  hold_mid=0, hold=0, r0en=1, register=0)
    values.update(changes)
    return cosim.Outputs(**values)


# Packed outputs

def test_unpack_reads_every_field_and_a_signed_offset():
    word = cosim.pack(outputs(offset=-3, trim=200, code=120, p=29, icp=19, band=9, hold=1, bb_sel=1, register=7))
    found = cosim.unpack(word)
    assert found == outputs(offset=-3, trim=200, code=120, p=29, icp=19, band=9, hold=1, bb_sel=1, register=7)
    assert word & 0xFF == 0xFD
    assert cosim.unpack(word | 0x80).offset == -3
    assert cosim.unpack(0x7F).offset == 127


def test_unpack_places_the_fields_from_the_bottom_up():
    assert cosim.unpack(1 << 8).trim == 1
    assert cosim.unpack(1 << 16).code == 1
    assert cosim.unpack(1 << 23).p == 1
    assert cosim.unpack(1 << (cosim.WIDTH - 9)).r0en == 1
    assert cosim.unpack(1 << (cosim.WIDTH - 8)).register == 1


def test_unpack_refuses_a_word_of_another_width():
    with pytest.raises(ValueError):
        cosim.unpack(1 << cosim.WIDTH)
    with pytest.raises(ValueError):
        cosim.unpack(-1)
    with pytest.raises(ValueError):
        cosim.pack(outputs(code=128))


def test_the_bench_top_packs_as_many_bits_as_the_reader():
    text = (ROOT / "benches" / "logic" / "garvane_bench.sv").read_text()
    assert f"output logic [{cosim.WIDTH - 1}:0] observed" in text
    packed = text.split("assign observed = {")[1].split("}")[0].replace(" ", "").split(",")
    assert packed == ["reg_rdata"] + [name for name, _ in reversed(cosim.FIELDS[:-1])]


def test_hold_wins_over_hold_mid():
    assert cosim.hold_level(outputs(hold=1, hold_mid=1)) == rules.VLOW
    assert cosim.hold_level(outputs(hold_mid=1)) == rules.VMID
    assert cosim.hold_level(outputs()) is None


# Event order

def test_drive_times_groups_in_order_and_moves_the_past():
    events = [cosim.Event(300, "fb_clk", 1, 4), cosim.Event(100, "bb", 1), cosim.Event(300, "ref_clk", 0),
              cosim.Event(50, "fb_clk", 0)]
    groups, moved = cosim.drive_times(events, 100)
    assert [time for time, _ in groups] == [100, 101, 300]
    assert groups[0][1] == [cosim.Event(100, "bb", 1)]
    assert groups[1][1] == [cosim.Event(50, "fb_clk", 0)]
    assert {event.signal for event in groups[2][1]} == {"fb_clk", "ref_clk"}
    assert moved == 1
    groups, moved = cosim.drive_times(events, 100, now_open=False)
    assert [time for time, _ in groups] == [101, 300]
    assert moved == 2


def test_check_driven_refuses_a_driven_event_that_moved():
    driven = [cosim.Event(10, "bb", 1), cosim.Event(20, "fb_clk", 1, 3), cosim.Event(90, "fb_clk", 1, 4)]
    cosim.check_driven(driven, driven[:2] + [cosim.Event(95, "fb_clk", 1, 4)], 50)
    with pytest.raises(cosim.CouplingError):
        cosim.check_driven(driven, [driven[0], cosim.Event(21, "fb_clk", 1, 3), driven[2]], 50)


# Coupling

def coupled(blocks=None, ratio=RATIO, **options):
    return cosim.Coupling(ideal() if blocks is None else blocks, ratio, **options)


def test_outputs_after_the_edge_set_the_loop_and_the_select_before_it():
    coupling = coupled()
    first = outputs(band=5, icp=20, hold=1)
    coupling.start(10, first, 0.3)
    coupling.begin(10, outputs(bb_sel=1), first)
    setting = coupling.loop.setting
    assert (setting.band, setting.icp, setting.hold, setting.sel) == (5, 20, rules.VLOW, 1)
    coupling.end()
    coupling.begin(11, outputs(bb_sel=0), outputs(band=7, icp=20, hold_mid=1, bb_sel=1))
    setting = coupling.loop.setting
    assert (setting.band, setting.hold, setting.sel) == (7, rules.VMID, 0)


def test_window_terms_carry_r0_the_offset_leg_and_the_trim():
    blocks = ideal()
    coupling = coupled(blocks)
    coupling.start(0, outputs(icp=24), 0.3)
    assert coupling.window_terms(outputs(r0en=1, offset=-4, trim=128)) == pytest.approx((8.0 - 2.0, 1.0))
    add, scale = coupling.window_terms(outputs(r0en=0, offset=6, trim=0))
    assert add == pytest.approx(3.0)
    assert scale == pytest.approx(model.trim_factor(blocks, 24, 0))
    assert scale == pytest.approx(0.67)


def test_events_sit_at_the_model_times():
    coupling = coupled(fb_delay_s=30e-12)
    held = outputs(hold=1)
    coupling.start(100, held, 0.3)
    events = coupling.begin(100, held, held)
    coupling.end()
    assert events[0] == cosim.Event(100 * cosim.T_REF_FS + cosim.T_REF_FS // 2, "ref_clk", 0)
    for ref in range(101, 106):
        events = coupling.begin(ref, held, held)
        start = ref * cosim.T_REF_FS
        assert cosim.Event(start + cosim.T_REF_FS // 2, "ref_clk", 0) in events
        assert cosim.Event(start + 61_000, "bb", int(coupling.outputs[3][0])) in events
        rises = [event for event in events if event.signal == "fb_clk" and event.value]
        falls = [event for event in events if event.signal == "fb_clk" and not event.value]
        assert len(rises) == len(coupling.fb_times) == coupling.outputs[4][0]
        for rise, fall, time in zip(rises, falls, coupling.fb_times):
            assert rise.time_fs == 100 * cosim.T_REF_FS + round(time * 1e15) + 30_000
            assert fall.time_fs - rise.time_fs == pytest.approx(2_000_000, abs=1)
        assert events == sorted(events)
        coupling.end()


def test_every_fb_edge_of_a_held_ring_is_one_divider_period_apart():
    # Band 15 at vlow runs fb near 450 MHz at N = 20, so most cycles hold two fb edges
    blocks = ideal()
    coupling = coupled(blocks, 20)
    held = outputs(band=15, p=20, hold=1)
    coupling.start(0, held, rules.VLOW * blocks.vdd)
    times = []
    for ref in range(0, 40):
        coupling.begin(ref, held, held)
        times += coupling.fb_times
        coupling.end()
    frequency = model.ring_frequency(coupling.loop.ring, rules.VLOW * blocks.vdd)
    spacing = np.diff(times)
    assert coupling.stops > 10
    assert len(times) == pytest.approx(40 * 4e-9 * frequency / 20, abs=1.5)
    assert np.max(np.abs(spacing - 20 / frequency)) < 1e-15


class Logic:
    """A residue register and p on fb, and the code register on ref's falling edge."""

    def __init__(self, ratio, residue, adds):
        self.ratio, self.residue, self.code, self.p = ratio, residue, residue, ratio
        self.adds = adds

    def fb(self, edge):
        total = self.residue + self.adds.get(edge, 0)
        self.p = self.ratio + total // rules.LSB
        self.residue = total % rules.LSB

    def fall(self):
        self.code = self.residue

    def outputs(self):
        return outputs(code=self.code, p=self.p)


def drive(coupling, logic, first, cycles):
    # Each event is applied, then its outputs are observed, as the bench does at its next time
    for ref in range(first, first + cycles):
        coupling.end()
        events = list(coupling.begin(ref, logic.outputs(), logic.outputs()))
        while events:
            event = events.pop(0)
            again = False
            if event.signal == "fb_clk" and event.value:
                logic.fb(event.edge)
                again = coupling.observe_fb(event.edge, logic.outputs())
            elif event.signal == "ref_clk":
                logic.fall()
                again = coupling.observe_fall(logic.outputs())
            if again:
                cosim.check_driven(coupling.previous_events, coupling.events, event.time_fs + 1)
                events = [later for later in coupling.events if later.time_fs > event.time_fs]
    coupling.end()


@pytest.mark.parametrize("residue, word, cycles", [(0, 64, 2), (100, 8, 5), (120, 127, 3)])
def test_the_coupled_loop_runs_exactly_as_the_model_on_its_own(residue, word, cycles):
    blocks = ideal()
    frequency = RATIO * rules.FREF
    ring = model.ring_fit(blocks.ring_vctrl, blocks.ring_hz[BAND], (rules.VLOW * blocks.vdd, rules.VHIGH * blocks.vdd))
    vctrl = model.ring_voltage(ring, frequency)
    lead = (residue + rules.R0 - 12) / rules.LSB / frequency

    # The model with its own accumulator
    own = model.Loop(blocks, model.Setting(ratio=RATIO, band=BAND, icp=24))
    own.preset_residue(residue)
    own.start(vctrl, lead)
    own.run(40)
    first = own.move(word, cycles)
    own.run(160)
    wanted = own.history().phase

    # The same loop with the accumulator outside it
    coupling = coupled(blocks)
    logic = Logic(RATIO, residue, {edge: word for edge in range(first, first + cycles)})
    coupling.start(0, logic.outputs(), vctrl, lead)
    drive(coupling, logic, 0, 201)
    found = np.array([cycle.phase for cycle in coupling.cycles])
    assert coupling.reruns >= 1
    assert found.size == wanted.size
    assert np.max(np.abs(found - wanted)) < 1e-6
    assert found[-1] - found[35] == pytest.approx(word * cycles, abs=3.0)


def test_a_carry_that_the_logic_gives_late_is_refused_once_its_count_has_passed():
    blocks = ideal()
    coupling = coupled(blocks)
    coupling.start(0, outputs(), 0.4)
    drive(coupling, Logic(RATIO, 0, {}), 0, 6)
    with pytest.raises(cosim.CouplingError):
        coupling.observe_fb(coupling.first_edge - 3, outputs(p=RATIO + 1))


# Cases and runner

def test_start_up_phases_add_up_from_the_state_record(cases):
    states = [(ref, state) for ref, state in zip(range(11, 11 + 20),
                                                 [1] * 5 + [2] * 3 + [3, 3, 4, 5] + [6] * 2 + [7] * 4 + [8, 8])]
    spent = cases.durations(10, states)
    cycle = rules.T_REF * 1e6
    assert spent["bias wait"] == pytest.approx(5 * cycle)
    assert spent["search"] == pytest.approx(3 * cycle)
    assert spent["gain count"] == pytest.approx(4 * cycle)
    assert spent["lock"] == pytest.approx(2 * cycle)
    assert spent["trim"] == pytest.approx(4 * cycle)
    assert spent["total"] == pytest.approx(19 * cycle)


def test_pump_code_follows_the_model_rule(cases):
    blocks = ideal()
    for gain in (150, 229, 300):
        kvco = gain * RATIO * rules.FREF / rules.GAIN_WINDOW / (0.2 * blocks.vdd)
        assert cases.pump_code_for(blocks, gain, RATIO) == rules.pump_code(kvco, RATIO)
    assert cases.pump_code_for(blocks, 150, RATIO) > cases.pump_code_for(blocks, 300, RATIO)


def test_spread_puts_the_costliest_case_alone(runner):
    cases = [dict(name="a", cost=1), dict(name="b", cost=5), dict(name="c", cost=2), dict(name="d", cost=2)]
    groups = runner.spread(cases, 2)
    assert [case["name"] for case in groups[0]] == ["b"]
    assert sorted(case["name"] for case in groups[1]) == ["a", "c", "d"]
    assert runner.spread(list(reversed(cases)), 2)[0][0]["name"] == "b"
    assert len(runner.spread(cases, 9)) == 4


def record(name, failed=(), flagged=None):
    return dict(name=name, figures={}, failed=list(failed), text=[], flagged=flagged)


def test_tally_counts_failed_and_missing_cases_and_flags(runner):
    results = {"a": [record("a")], "b": [record("b", ["trim off"])], "c": [record("c", flagged=True)],
               "d": [record("d", ["cal_fail was not raised"], flagged=False)],
               "e": [record("e"), dict(name="e", error="CouplingError: moved")]}
    failures, flagged, broken, shown = runner.tally(["a", "b", "c", "d", "e", "f"], results)
    assert failures == 4
    assert flagged == 1
    assert broken == ["e", "f"]
    assert [name for name, _ in shown] == ["a", "b", "c", "d", "e"]


def test_read_results_refuses_a_garbled_file(runner, tmp_path):
    (tmp_path / "sim0").mkdir()
    (tmp_path / "sim0" / "results.jsonl").write_text(json.dumps(record("a")) + "\n{\"name\": \n")
    with pytest.raises(json.JSONDecodeError):
        runner.read_results(tmp_path, [[dict(name="a")]])


def test_uneven_alignments_finds_a_carried_edge_at_every_window_start(cases):
    counts = np.ones(4 * rules.LOCK_WINDOW, dtype=int)
    assert cases.uneven_alignments(counts) == 0
    counts[300], counts[301] = 0, 2
    assert cases.uneven_alignments(counts) == 1
    counts[600], counts[610] = 0, 2
    assert cases.uneven_alignments(counts) == 11


def test_the_bench_moves_the_logic_in_test_mode(runner, tmp_path):
    # A short simulation through the whole harness: register writes, the ring's start, reruns and a move
    runner.build(tmp_path)
    group = tmp_path / "sim0"
    group.mkdir()
    results = group / "results.jsonl"
    case = dict(name="test_mode", kind="test_mode", ratio=28, band=9, trim=112, icp=19)
    (group / "cases.json").write_text(json.dumps(dict(folder=str(group), blocks=str(runner.BLOCKS),
                                                      results=str(results), cases=[case])))
    runner.simulate(group / "cases.json")
    found = [json.loads(line) for line in results.read_text().splitlines()]
    assert [result["name"] for result in found] == ["test_mode"]
    assert found[0]["failed"] == []
    assert abs(found[0]["figures"]["law_miss_30_lsb"]) < 4
    assert found[0]["figures"]["reruns"] >= 1
