"""Block parameter reading tests."""
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from garvane import blocks, mismatch, ngspice, rules

FILTER = """** sch_path: design/loop_filter.sch
.subckt loop_filter vctrl vss
*.PININFO vctrl:B vss:B
Rzero vctrl zero {3.66k*rscale}
Cint zero vss {21.7p*cscale}
Cripple vctrl vss {905f*cscale}
Cw1 vctrl vss {cwire*cscale}
Cw2 zero vss {cwire*cscale}
.ends
"""
PARAMS = {"rscale": 1.2, "cscale": 0.8, "cwire": 1.5e-16}


def synthetic(seeds=8):
    # Build a plausible set of blocks with every field of its shape
    vctrl = np.linspace(0.175, 0.525, 11)
    phases = 1e-12 * np.array([-10, -5, -2, 0, 2, 5, 10], dtype=float)
    up = 32e-12 + np.clip(phases, 0, None)
    dn = 38e-12 + np.clip(-phases, 0, None)
    bits = np.tile(2.0 ** np.arange(7), (3, 1))
    return blocks.Blocks(
        corner="tt", vdd=0.7, temperature=25.0, rscale=1.0, cscale=1.0,
        filter_r=3660.0, filter_c1=21.7e-12, filter_c2=905e-15,
        ring_vctrl=vctrl, ring_hz=np.outer(np.linspace(4e9, 10e9, 16), 1 + vctrl),
        pump_codes=np.array([16.0, 24.0, 31.0]), pump_vctrl=vctrl,
        pump_up_a=np.outer([53e-6, 79e-6, 101e-6], np.ones(11)), pump_dn_a=np.outer([53e-6, 79e-6, 101e-6],
                                                                                      np.ones(11)),
        dac_codes=np.array([16.0, 24.0, 31.0]), dac_lsb_ratio=np.array([1.0, 1.0, 1.01]),
        dac_zero_lsb=np.full(3, 2.0), dac_r0_lsb=np.full(3, 8.1), dac_offset_step_lsb=np.full(3, 0.5),
        dac_trim_low_pct=np.full(3, -34.0), dac_trim_high_pct=np.full(3, 35.0),
        dac_gain_vlow_pct=1.2, dac_gain_vhigh_pct=-4.0,
        dac_bits_nominal=bits, dac_bits_seeds=np.array([bits * (1 + 0.01 * seed) for seed in range(seeds)]),
        dac_ratio_cold=1.001, dac_ratio_hot=0.999,
        pfd_phase_s=phases, pfd_up_s=up, pfd_dn_s=dn, bb_flip_s=np.array([1.5e-12, 2.0e-12]),
        divider_delay_s=41e-12, delta_nominal_s=-0.06e-12, delta_seeds_s=1e-12 * np.linspace(-0.2, 0.2, seeds),
        pump_pulse_up=1.0, pump_pulse_dn=1.0, vctrl_load_f=0.6e-12,
        bb_flip_seeds_s=1e-12 * np.column_stack((np.linspace(1.2, 1.8, seeds), np.linspace(1.6, 2.4, seeds))),
    )


# Numbers and parameters

@pytest.mark.parametrize("text, value", [
    ("3.66k", 3660.0), ("21.7p", 21.7e-12), ("905f", 905e-15), ("1.5e-16", 1.5e-16), ("2meg", 2e6),
    ("1m", 1e-3), ("10", 10.0), ("-0.5u", -0.5e-6), (".3n", 0.3e-9), ("4.7kohm", 4700.0),
])
def test_spice_number_reads_suffixes(text, value):
    assert blocks.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "{cwire}", "", "1.2.3", "k5"])
def test_spice_number_refuses_other_text(text):
    with pytest.raises(ValueError):
        blocks.spice_number(text)


def test_header_params_read_both_header_styles():
    signoff = ".temp 105\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param cwire=1.5e-16\n"
    typical = ".temp 25\n.param vdd=0.7 cwire=0.15e-15 rscale=1 cscale=1\n"
    assert blocks.header_params(signoff) == pytest.approx({"vdd": 0.665, "rscale": 1.2, "cscale": 1.2,
                                                           "cwire": 1.5e-16})
    assert blocks.header_params(typical) == pytest.approx({"vdd": 0.7, "cwire": 0.15e-15, "rscale": 1.0,
                                                           "cscale": 1.0})


def test_header_params_skip_expressions():
    found = blocks.header_params(".PARAM Vdd=0.7 half={vdd/2}\n* .param ignored=1\n")
    assert found == {"vdd": 0.7}


def test_header_temperature_is_the_last_one_set(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.include models.pm\n.temp 105\n.TEMP 0\n.param vdd=0.735\n")
    assert blocks.header_temperature(header) == 0.0
    header.write_text("* no temperature\n.param vdd=0.7\n")
    with pytest.raises(ngspice.SimulationError):
        blocks.header_temperature(header)

def test_element_value_multiplies_parameters():
    assert blocks.element_value("{3.66k*rscale}", PARAMS) == pytest.approx(4392.0)
    assert blocks.element_value("{cwire*cscale}", PARAMS) == pytest.approx(1.2e-16)
    assert blocks.element_value("905f", PARAMS) == pytest.approx(905e-15)


def test_element_value_refuses_an_unknown_parameter():
    with pytest.raises(ValueError):
        blocks.element_value("{3.66k*tscale}", PARAMS)


# Loop filter

def test_loop_filter_reads_the_netlist_with_its_scales():
    resistance, integrating, ripple = blocks.loop_filter(FILTER, PARAMS)
    assert resistance == pytest.approx(3660 * 1.2)
    assert integrating == pytest.approx((21.7e-12 + 1.5e-16) * 0.8)
    assert ripple == pytest.approx((905e-15 + 1.5e-16) * 0.8)


def test_loop_filter_finds_the_zero_node_by_its_resistor():
    # Rename the inner node and swap the resistor's ends
    text = FILTER.replace("Rzero vctrl zero", "Rzero node7 vctrl").replace(" zero ", " node7 ")
    assert blocks.loop_filter(text, PARAMS)[1] == pytest.approx((21.7e-12 + 1.5e-16) * 0.8)


@pytest.mark.parametrize("old, new", [
    (".subckt loop_filter vctrl vss", ".subckt other_filter vctrl vss"),
    ("Cint zero vss {21.7p*cscale}", "Rextra zero vss 1k"),
    ("Rzero vctrl zero", "Rzero vss zero"),
    ("Cint zero vss {21.7p*cscale}\nCripple vctrl vss {905f*cscale}\nCw1 vctrl vss {cwire*cscale}\n"
     "Cw2 zero vss {cwire*cscale}\n", "Cripple vctrl vss {905f*cscale}\nCw1 vctrl vss {cwire*cscale}\n"),
    ("Cw2 zero vss", "Cw2 zero vctrl"),
    ("Cripple vctrl vss", "Lripple vctrl vss"),
    ("{905f*cscale}", "{905f*xscale}"),
])
def test_loop_filter_refuses_another_topology(old, new):
    text = FILTER.replace(old, new)
    assert text != FILTER
    with pytest.raises(ValueError):
        blocks.loop_filter(text, PARAMS)


# Detector and DAC readings

def test_pfd_errors_lead_with_the_warm_up_then_ascend():
    errors = blocks.pfd_errors()
    warmup = blocks.bench("pfd").WARMUP
    assert errors[:warmup] == (0,) * warmup
    steps = np.array(errors[warmup:])
    assert np.all(np.diff(steps) > 0)
    assert steps[0] == -150 and steps[-1] == 150
    assert np.array_equal(steps, -steps[::-1])
    assert steps.size == 2 * len(blocks.PFD_STEPS_PS) - 1


def test_sorted_widths_order_by_phase():
    phases, up, dn = blocks.sorted_widths([2e-12, -1e-12, 0.0], [34e-12, 32e-12, 33e-12], [36e-12, 39e-12, 38e-12])
    assert phases.tolist() == [-1e-12, 0.0, 2e-12]
    assert up.tolist() == [32e-12, 33e-12, 34e-12]
    assert dn.tolist() == [39e-12, 38e-12, 36e-12]


@pytest.mark.parametrize("phases, up, dn", [
    ([0.0, 1e-12, 1e-12], [3e-11] * 3, [3e-11] * 3),
    ([0.0, 1e-12, 2e-12], [3e-11, 0.0, 3e-11], [3e-11] * 3),
    ([0.0, np.nan, 2e-12], [3e-11] * 3, [3e-11] * 3),
    ([0.0, 1e-12], [3e-11] * 2, [3e-11] * 2),
    ([0.0, 1e-12, 2e-12], [3e-11] * 3, [3e-11] * 2),
])
def test_sorted_widths_refuse_bad_cycles(phases, up, dn):
    with pytest.raises(ValueError):
        blocks.sorted_widths(phases, up, dn)


def test_bits_in_lsb_of_an_ideal_array():
    pump = 79e-6
    cells = pump / 128 * 2.0 ** np.arange(7)
    assert blocks.bits_in_lsb(cells, pump) == pytest.approx(2.0 ** np.arange(7))


@pytest.mark.parametrize("cells, pump", [
    (np.ones(6) * 1e-6, 79e-6),
    (np.array([1, 2, 4, 8, 16, 32, -64]) * 1e-6, 79e-6),
    (np.ones(7) * 1e-6, 0.0),
    (np.ones(7) * 1e-6, np.nan),
])
def test_bits_in_lsb_refuse_bad_currents(cells, pump):
    with pytest.raises(ValueError):
        blocks.bits_in_lsb(cells, pump)


# The detector driving the pump

def _pulse_charges(gain_up, gain_dn, up, dn, phases, widths_up, widths_dn):
    charges = []
    for lead in blocks.PULSE_LEADS_S:
        width_up, width_dn = rules.widths(-lead, phases, widths_up, widths_dn)
        charges.append(gain_up * up * width_up - gain_dn * dn * width_dn + 0.2e-15)
    return np.array(charges)


def test_pulse_gains_recover_the_pulses_charge_over_the_widths():
    vctrl = np.linspace(0.175, 0.525, 11)
    up, dn = np.full(11, 61e-6), np.full(11, 60e-6)
    phases = 1e-12 * np.array([-150.0, -20.0, 0.0, 20.0, 150.0])
    widths_up = 35e-12 + np.maximum(phases, 0)
    widths_dn = 36e-12 + np.maximum(-phases, 0)
    charges = _pulse_charges(0.98, 0.99, 61e-6, 60e-6, phases, widths_up, widths_dn)
    gains = blocks.pulse_gains(charges, 0.35, vctrl, up, dn, phases, widths_up, widths_dn)
    assert gains == pytest.approx((0.98, 0.99), rel=1e-9)


@pytest.mark.parametrize("charges", [np.zeros(4), np.array([1e-15, np.nan, 0, 0]), np.zeros(3)])
def test_pulse_gains_refuse_charges_that_do_not_move_with_phase(charges):
    vctrl = np.linspace(0.175, 0.525, 11)
    phases = 1e-12 * np.array([-150.0, 0.0, 150.0])
    with pytest.raises(ValueError):
        blocks.pulse_gains(charges, 0.35, vctrl, np.full(11, 60e-6), np.full(11, 60e-6), phases,
                           35e-12 + np.maximum(phases, 0), 35e-12 + np.maximum(-phases, 0))


def test_load_deck_puts_each_part_on_its_own_source():
    text = blocks.load_deck("header.spice", "cells.spice", 0.35, 9, 18, ("ring", "dac"), nbias=0.328)
    assert "vring vring 0 dc 0.350000 ac 1" in text and "vdac vdac 0 dc 0.350000 ac 1" in text
    assert "print ring_load_f" in text and "print dac_load_f" in text and "print pump_load_f" not in text
    assert "vnbias nbias 0 0.328000" in text and "xpump" not in text and "vdd 0 vbn nbias icp4" in text
    assert "vband3 band3 0 {vdd*1}" in text and "vband1 band1 0 {vdd*0}" in text


def test_load_deck_prints_the_pump_gate_and_needs_it_for_the_dac_alone():
    text = blocks.load_deck("header.spice", "cells.spice", 0.35, 9, 18, ("pump",))
    assert "vpump vpump 0 dc 0.350000 ac 1" in text and "print pump_nbias_v" in text
    with pytest.raises(ValueError):
        blocks.load_deck("header.spice", "cells.spice", 0.35, 9, 18, ("dac",))


@pytest.mark.parametrize("parts", [(), ("ring", "filter")])
def test_vctrl_load_refuses_other_parts(tmp_path, parts):
    with pytest.raises(ValueError):
        blocks.vctrl_load(("header.spice", "cells.spice", None, 0.7), tmp_path, parts=parts)


# The record and its summaries

def test_save_and_load_keep_every_field(tmp_path):
    original = synthetic()
    blocks.save(original, tmp_path / "blocks.json")
    loaded = blocks.load(tmp_path / "blocks.json")
    for name in blocks.Blocks._fields:
        assert np.array_equal(np.asarray(getattr(loaded, name)), np.asarray(getattr(original, name))), name


def test_check_passes_a_whole_record():
    blocks.check(synthetic())


def test_check_refuses_a_value_that_is_not_finite():
    with pytest.raises(ngspice.SimulationError):
        blocks.check(synthetic()._replace(divider_delay_s=np.nan))


def test_check_refuses_a_wrong_shape():
    record = synthetic()
    with pytest.raises(ngspice.SimulationError):
        blocks.check(record._replace(ring_hz=record.ring_hz[:15]))
    with pytest.raises(ngspice.SimulationError):
        blocks.check(record._replace(delta_seeds_s=record.delta_seeds_s[:7]))


@pytest.mark.parametrize("flips", [np.zeros((7, 2)), np.zeros((8, 3)), np.zeros(16), np.zeros((2, 8))])
def test_check_refuses_sampler_seeds_of_another_shape(flips):
    with pytest.raises(ngspice.SimulationError):
        blocks.check(synthetic()._replace(bb_flip_seeds_s=flips))


def test_check_refuses_a_record_without_sampler_seeds():
    print("test_blocks: sampler seeds left out", file=sys.stderr)
    with pytest.raises(ngspice.SimulationError):
        blocks.check(synthetic()._replace(bb_flip_seeds_s=None))
    record = synthetic()._replace(bb_flip_seeds_s=np.array([[1e-12, np.nan]] * 8))
    with pytest.raises(ngspice.SimulationError):
        blocks.check(record)


def test_load_refuses_a_file_without_sampler_seeds(tmp_path):
    blocks.save(synthetic(), tmp_path / "blocks.json")
    data = json.loads((tmp_path / "blocks.json").read_text())
    del data["bb_flip_seeds_s"]
    (tmp_path / "lacking.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="bb_flip_seeds_s"):
        blocks.load(tmp_path / "lacking.json")
    data["bb_flip_seeds_s"] = None
    (tmp_path / "null.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="bb_flip_seeds_s"):
        blocks.load(tmp_path / "null.json")


def test_load_keeps_the_sampler_seeds_in_seconds_by_seed(tmp_path):
    original = synthetic()
    blocks.save(original, tmp_path / "blocks.json")
    loaded = blocks.load(tmp_path / "blocks.json").bb_flip_seeds_s
    assert loaded.shape == (8, 2)
    assert loaded[0] == pytest.approx([1.2e-12, 1.6e-12])
    assert loaded[-1] == pytest.approx([1.8e-12, 2.4e-12])


def test_summaries_of_a_synthetic_record():
    found = blocks.summaries(synthetic())
    assert found["filter_r_ohm"] == pytest.approx(3660)
    assert found["filter_c1_pf"] == pytest.approx(21.7)
    assert found["pfd_reset_ps"] == pytest.approx(35.0)
    assert found["pfd_gain_5ps"] == pytest.approx(1.0)
    assert found["dac_full_scale_icp24_lsb"] == pytest.approx(127)
    assert found["dac_ratio_cold_pct"] == pytest.approx(0.1)
    assert found["bb_flip_fb1_ps"] == pytest.approx(2.0)
    deltas = np.linspace(-0.2, 0.2, 8)
    assert found["delta_3sigma_ps"] == pytest.approx(3 * np.std(deltas, ddof=1))
    assert found["pump_icp24_mid_ua"] == pytest.approx(79)
    skews = np.linspace(0.4, 0.6, 8)
    assert found["bb_skew_seeds_3sigma_ps"] == pytest.approx(0.5 + 3 * np.std(skews, ddof=1))
    assert found["bb_flip_fb_seeds_sigma_ps"] == pytest.approx(np.std(np.linspace(1.2, 1.8, 8), ddof=1))


@pytest.mark.parametrize("order", [1, -1])
def test_sampler_skew_summary_keeps_its_sign_in_either_order(order):
    # fb1 before fb gives a negative skew, whose 3 sigma bound takes its size
    fb = np.full(8, 1.5e-12)
    fb1 = fb + order * 1e-12 * np.array([0.3, 0.5, 0.4, 0.6, 0.2, 0.5, 0.4, 0.3])
    found = blocks.summaries(synthetic()._replace(bb_flip_seeds_s=np.column_stack((fb, fb1))))
    skews = (fb1 - fb) * 1e12
    assert found["bb_skew_seeds_3sigma_ps"] == pytest.approx(abs(np.mean(skews)) + 3 * np.std(skews, ddof=1))
    assert found["bb_skew_seeds_3sigma_ps"] > 0.4


def test_report_prints_every_sampler_seed_with_its_unit(capsys):
    blocks.report(synthetic())
    lines = [line for line in capsys.readouterr().err.splitlines() if "bb_flip_seeds_s" in line]
    assert len(lines) == 8
    assert lines[0].endswith("seed 1: +1.2000e-12 s with fb, +1.6000e-12 s with fb1")


# Seeded cell order

def test_in_order_puts_the_named_cells_first():
    text = ".subckt a x\nNa x x x x n nfin=1\n.ends\n.subckt b y\nNb y y y y n nfin=1\n.ends\n" \
           ".subckt c z\nNc z z z z n nfin=1\n.ends\n"
    ordered = blocks.in_order(text, ("c", "a"))
    assert [line.split()[1] for line in ordered.splitlines() if line.startswith(".subckt")] == ["c", "a", "b"]
    assert sorted(ordered.splitlines()) == sorted(text.splitlines())


def test_in_order_refuses_a_missing_cell():
    with pytest.raises(ValueError):
        blocks.in_order(".subckt a x\n.ends\n", ("a", "divider"))


def test_plan_runs_the_sampler_at_every_seed_of_the_divider_and_dac():
    seeds = tuple(range(1, 9))
    labels = {label: arguments for _, label, _, arguments in blocks.plan(seeds, 25.0)}
    for seed in seeds:
        assert labels[f"sampler_seed{seed}"] == (seed,)
        assert labels[f"divider_seed{seed}"] == (seed,) and labels[f"dac_seed{seed}"] == (seed,)
    assert "sampler_seed0" not in labels and "sampler_seed9" not in labels


SAMPLER_CELLS = """.subckt bang_bang vdd vss ref fb fb1 sel q
Nin_a a fb vss vss nmos_lvt nfin=2 l=21n
Nin_b b fb1 vss vss nmos_lvt nfin=2 l=21n
.ends
.subckt pfd_replica vdd vss a
Nrep a a vss vss nmos_lvt nfin=4 l=21n
.ends
.subckt divider vdd vss clk fb fb1
Ndiv fb clk vss vss nmos_lvt nfin=1 l=21n
Ndiv2 fb1 clk vss vss nmos_lvt nfin=1 l=21n
.ends
.subckt pfd vdd vss ref fb up dn
Npfd up ref vss vss nmos_lvt nfin=3 l=21n
.ends
"""


def _offsets(text, cell):
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            inside = words[1] == cell
        elif inside and words and words[0].startswith("N"):
            found.append(float(re.search(r"delvtrand=(\S+)", line).group(1)))
    return found


def test_sampler_seed_draws_the_divider_bench_offsets(tmp_path, monkeypatch):
    # Catch the seeded netlist that the search would simulate
    handed = {}

    def search(context, folder, rounds=None, tag="nominal"):
        handed.update(netlist=Path(context[1]).read_text(), rounds=rounds, tag=tag)
        return np.array([1e-12, 2e-12])

    monkeypatch.setattr(blocks, "sampler", search)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SAMPLER_CELLS)
    flips = blocks.sampler_seed(("header.spice", netlist, "kit.spice", 0.7), tmp_path, 3)
    assert flips.tolist() == [1e-12, 2e-12]
    assert handed["tag"] == "seed3" and handed["rounds"] == blocks.bench("pfd").SEED_ROUNDS

    # The divider bench's seed 3 over its cells in its order, against the sampler drawn alone
    loaded = blocks.bench("divider").LOADED
    divider_draws = mismatch.mismatched(blocks.in_order(SAMPLER_CELLS, loaded), loaded, 3)
    alone = mismatch.mismatched(SAMPLER_CELLS, "bang_bang", 3)
    assert _offsets(handed["netlist"], "bang_bang") == _offsets(divider_draws, "bang_bang")
    assert _offsets(handed["netlist"], "bang_bang") != _offsets(alone, "bang_bang")
    assert len(_offsets(handed["netlist"], "bang_bang")) == 2


def test_sampler_seed_refuses_a_netlist_without_the_sampler(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SAMPLER_CELLS.split(".subckt pfd_replica")[0])
    with pytest.raises(ValueError):
        blocks.sampler_seed(("header.spice", netlist, "kit.spice", 0.7), tmp_path, 1)


def test_divider_seeds_follow_the_divider_bench_netlist():
    # The divider bench's signoff netlist holds its cells in the order of its cell list
    config = tomllib.loads((blocks.ROOT / "signoff" / "garvane.toml").read_text())
    cells = [entry["cell"] for entry in config["bench"] if entry["name"] == "divider"]
    assert cells and tuple(cells[0]) == tuple(blocks.bench("divider").LOADED)


def test_spiceinit_written_whole_by_parallel_runs(tmp_path):
    import threading
    from garvane import ngspice
    text = "osdi model.osdi\nset num_threads=1\n"
    seen = []

    def write_and_read():
        for _ in range(200):
            ngspice.write_init(tmp_path / ".spiceinit", text)
            seen.append((tmp_path / ".spiceinit").read_text())

    workers = [threading.Thread(target=write_and_read) for _ in range(4)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert set(seen) == {text}
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]
