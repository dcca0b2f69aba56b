"""Charge pump bench measurement tests."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


pump = load("pump_bench", BENCHES / "pump.py")
post = load("pump_post", BENCHES / "pump_post.py")


def report(name):
    print(f"test_pump_measure: {name}", file=sys.stderr)


# Steps between pump codes

def test_steps_of_the_unit_mapping():
    report("steps of (1 + icp) units")
    codes = np.arange(16, 32)
    steps = pump.steps_pct(3.125e-6 * (codes + 1))
    assert steps == pytest.approx(100 / (codes[:-1] + 1), rel=1e-9)
    assert steps.max() == pytest.approx(100 / 17, rel=1e-9)


def test_steps_show_a_missing_unit():
    report("step across a short leg")
    currents = 3.125e-6 * (np.arange(22, 27) + 1)
    currents[2:] -= 1e-6
    steps = pump.steps_pct(currents)
    assert steps[1] == pytest.approx(100 * (currents[2] / currents[1] - 1))
    assert steps[1] < steps[0] < steps[2] + 1


def test_steps_refuse_nothing_to_compare():
    report("steps of garbled currents")
    with pytest.raises(ValueError):
        pump.steps_pct([50e-6])
    with pytest.raises(ValueError):
        pump.steps_pct([50e-6, np.nan])
    with pytest.raises(ValueError):
        pump.steps_pct([50e-6, -53e-6])


# Steps over seeds

def seeded_currents(unit_sigma, seeds=400, seed=7):
    # Binary legs of 1 to 16 units beside a base unit, each leg's relative spread the unit's over root units
    generator = np.random.default_rng(seed)
    weights = np.array([1, 1, 2, 4, 8, 16])
    legs = weights * (1 + unit_sigma / np.sqrt(weights) * generator.standard_normal((seeds, 6)))
    codes = np.arange(16, 32)
    bits = (codes[:, None] >> np.arange(5)) & 1
    return 3.125e-6 * (legs[:, :1] + legs[:, 1:] @ bits.T)


def test_seeded_steps_of_matched_legs_are_nominal():
    report("seeded steps without spread")
    currents = np.tile(3.125e-6 * (np.arange(16, 32) + 1), (8, 1))
    steps, mean, upper = pump.seeded_steps(currents)
    assert steps.shape == (8, 15)
    assert mean == pytest.approx(100 / np.arange(17, 32), rel=1e-9)
    assert upper == pytest.approx(mean, rel=1e-9)


def test_seeded_steps_grow_with_the_unit_spread():
    report("3-sigma step of a 4.5 % unit")
    _, mean, upper = pump.seeded_steps(seeded_currents(0.045))

    # The step to icp 17 adds one unit to 17, so its sigma is the unit's over 17
    assert mean[0] == pytest.approx(100 / 17, rel=0.02)
    assert upper[0] - mean[0] == pytest.approx(3 * 4.5 / 17, rel=0.15)
    assert np.max(upper) > pump.STEP_LIMIT_PCT


def test_unit_sigma_from_the_first_step():
    report("unit spread from icp 16 to 17")
    assert pump.unit_sigma_pct(seeded_currents(0.03), range(16, 32)) == pytest.approx(3.0, rel=0.15)


def test_seeded_readers_refuse_too_few_seeds():
    report("seeded readers need two seeds")
    with pytest.raises(ValueError):
        pump.seeded_steps(np.ones((1, 16)))
    with pytest.raises(ValueError):
        pump.unit_sigma_pct(np.ones((1, 16)), range(16, 32))
    with pytest.raises(ValueError):
        pump.unit_sigma_pct(np.ones((4, 15)), range(17, 32))


def test_seeded_step_bound():
    report("3-sigma step bound")
    pump.check_seeded_steps(6.49)
    with pytest.raises(pump.LimitError, match="pump_step_max_3sigma_pct"):
        pump.check_seeded_steps(6.5)
    with pytest.raises(ValueError):
        pump.check_seeded_steps(np.nan)


# Seeded decks

def test_seed_deck_reads_both_sides_at_every_code():
    report("seed deck")
    deck = pump.seed_deck("header.spice", "cells_seed3.spice", "kit.spice", 0.7, 3)
    assert "charge_pump_seed3" in deck and "vout out 0 {vdd/2}" in deck
    assert deck.count("\nop\n") == 32
    assert "print up16" in deck and "print dn31" in deck and "seed3_done" in deck


def test_seeded_netlist_offsets_the_pump_alone(tmp_path):
    report("seeded netlist")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias vdd vss\nNa a b vss vss nmos_lvt nfin=2 l=21n\n.ends\n"
                     ".subckt charge_pump vdd vss\nNb a b vss vss nmos_lvt nfin=4 l=21n\n.ends\n")
    text = pump.seeded_netlist(cells, tmp_path, 5).read_text()
    assert ".subckt charge_pump_seed5 vdd vss" in text
    assert "Na a b vss vss nmos_lvt nfin=2 l=21n\n" in text
    assert "Nb a b vss vss nmos_lvt nfin=4 l=21n delvtrand=" in text


# Figures of the plain deck

def deck_log(**changes):
    values = {name: 1.0 for name in post.FIGURES}
    values.update({f"step{code}_pct": 100 / code for code in post.CODES[1:]})
    values.update({"off_charge_fc": -0.04, "off_vbn_mv": 0.06, "vbn_mv": 310.0})
    values.update(changes)
    lines = ["Transient analysis time = 12.5", "Transient timepoints = 2500",
             "charge_probe        =  -1.16449e-16 from=  1.60000e-08 to=  4.00000e-08"]
    return "\n".join(lines + [f"{name} = {value:g}" for name, value in values.items()]) + "\n"


def test_post_reads_every_figure():
    report("figures of the deck's log")
    found = post.figures(deck_log())
    assert not post.missing(found)
    assert "charge_probe" not in found
    assert post.check(found) == []


def test_post_finds_a_missing_figure():
    report("figure missing from the log")
    found = post.figures(deck_log())
    del found["hold_settle_ns"]
    assert post.missing(found) == ["hold_settle_ns"]


def test_cost_reads_rusage_lines():
    report("cost from the log")
    assert post.cost_ms(deck_log()) == pytest.approx(5.0)


def test_cost_refuses_a_log_without_figures():
    report("cost from an empty log")
    with pytest.raises(ValueError):
        post.cost_ms("run simulation(s) aborted\n")


@pytest.mark.parametrize("name, value, figure", [
    ("step17_pct", 6.5, "step_max_pct"),
    ("off_charge_fc", -1.01, "off_charge_fc"),
    ("off_charge_fc", 1.5, "off_charge_fc"),
    ("off_vbn_mv", 60.0, "off_vbn_mv"),
    ("vbn_mv", 50.0, "vbn_mv"),
])
def test_post_names_each_missed_bound(name, value, figure):
    report(f"{name} of {value:g} fails")
    problems = post.check(post.figures(deck_log(**{name: value})))
    assert len(problems) == 1 and problems[0].startswith(figure)


@pytest.mark.parametrize("charge", [0.0, -0.99, 0.99])
def test_off_charge_within_the_bound_passes(charge):
    report(f"bias-off charge of {charge:+.2f} fC")
    assert post.check(post.figures(deck_log(off_charge_fc=charge))) == []


def test_post_fails_without_its_log(tmp_path, monkeypatch):
    report("post without the deck's log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.main()
    (tmp_path / "run.log").write_text(deck_log(step20_pct=7.0))
    with pytest.raises(post.LimitError, match="step_max_pct"):
        post.main()
