"""Phase-domain stand-in tests."""
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from garvane import loopdeck, ngspice, phase, rules, standin

ROOT = Path(__file__).resolve().parent.parent
KIT = ROOT / "build" / "kit" / "asap7_cells.spice"
VDD = 0.7
RATIO = 28
LSB = rules.LSB
DIVIDER_DELAY = 35e-12
VCTRL_LOAD = 610e-15
FIT = standin.TuningFit(band=8, low=0.21, high=0.49, middle=0.35, coefficients=(7.0e9, 2.5e9, 1.0e8, -5.0e8),
                        error_hz=0.0, edge_delays={name: (18e-12, 15e-12) for name in standin.OUTPUTS})
VCTRL = 0.36
CARRY_PERIOD = 3
STOP = 26e-9
MAX_STEP = 20e-12


def progress(text):
    print(f"test_standin: {text}", file=sys.stderr, flush=True)


# VCO edges from the phase

def test_vco_edges_of_a_known_frequency_step():
    # psi holds until 1 ns, then gains 50 MHz, so the edges come faster by that much
    f0, step = 7.0e9, 50e6
    time = np.linspace(0.0, 3e-9, 301)
    psi = np.where(time < 1e-9, 0.0, step * (time - 1e-9))
    edges = standin.vco_edges(time, psi, f0)
    before = np.arange(0, 7) / f0
    after = (np.arange(7, 22) + step * 1e-9) / (f0 + step)
    expected = np.concatenate((before, after))
    progress(f"{edges.size} edges from a 50 MHz step at 1 ns")
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) < 1e-18


def test_vco_edges_count_from_the_first_sample():
    # A phase a quarter past a whole cycle at the first sample reaches the next one 0.75 ns on
    time = np.array([1e-9, 2e-9])
    edges = standin.vco_edges(time, np.array([0.25, 0.25]), 1e9)
    assert edges == pytest.approx([1.75e-9], abs=1e-21)


@pytest.mark.parametrize("time, psi, f0", [
    ([0.0, 1e-9, 1e-9], [0.0, 0.0, 0.0], 7e9),
    ([0.0, 2e-9, 1e-9], [0.0, 0.0, 0.0], 7e9),
    ([0.0, np.nan, 2e-9], [0.0, 0.0, 0.0], 7e9),
    ([0.0, 1e-9, 2e-9], [0.0, np.inf, 0.0], 7e9),
    ([0.0, 1e-9, 2e-9], [0.0, 0.0], 7e9),
    ([0.0, 1e-9], [0.0, -20.0], 7e9),
    ([0.0, 1e-9], [0.0, 0.0], 0.0),
    ([0.0, 1e-9], [0.0, 0.0], "7e9"),
    ([[0.0, 1e-9]], [[0.0, 0.0]], 7e9),
])
def test_vco_edges_refuse_garbled_input(time, psi, f0):
    with pytest.raises(ValueError):
        standin.vco_edges(time, psi, f0)


# Tuning curve and parameters

def test_tuning_is_the_cubic_inside_and_linear_beyond():
    inside = FIT.middle + np.array([-0.1, 0.0, 0.12])
    offset = inside - FIT.middle
    c0, c1, c2, c3 = FIT.coefficients
    assert standin.tuning(FIT, inside) == pytest.approx(c0 + c1 * offset + c2 * offset ** 2 + c3 * offset ** 3)
    edge = FIT.high - FIT.middle
    slope = c1 + 2 * c2 * edge + 3 * c3 * edge ** 2
    assert standin.tuning(FIT, FIT.high + 0.05) == pytest.approx(standin.tuning(FIT, FIT.high) + 0.05 * slope)


def test_lock_voltage_inverts_the_curve():
    vctrl = standin.lock_voltage(FIT, 7.02e9, VDD)
    assert standin.tuning(FIT, vctrl) == pytest.approx(7.02e9, rel=1e-6)


def test_params_meet_the_divider_delay():
    values = standin.params(FIT, RATIO, DIVIDER_DELAY, VCTRL_LOAD)
    assert values["standin_f0"] == RATIO * rules.FREF
    assert values["standin_fb_rise"] == pytest.approx(standin.EDGE_BUFFER + DIVIDER_DELAY - 18e-12)
    assert values["standin_fb_fall"] == pytest.approx(standin.EDGE_BUFFER + DIVIDER_DELAY - 15e-12)
    assert (values["standin_step_low"], values["standin_step_high"]) == (0, 1)
    assert values["standin_vctrl_load"] == VCTRL_LOAD


@pytest.mark.parametrize("ratio", range(20, 32))
def test_params_hold_the_reset_ratio_at_every_ratio(ratio):
    values = standin.params(FIT, ratio, DIVIDER_DELAY, VCTRL_LOAD)
    assert values["standin_step_low"] <= standin.RESET_RATIO - ratio <= values["standin_step_high"]
    assert 9 / ratio < values["standin_take"] < 1


@pytest.mark.parametrize("ratio, delay, load", [
    (15, DIVIDER_DELAY, VCTRL_LOAD), (64, DIVIDER_DELAY, VCTRL_LOAD), (28.5, DIVIDER_DELAY, VCTRL_LOAD),
    (RATIO, 10e-12, VCTRL_LOAD), (RATIO, -1e-12, VCTRL_LOAD), (RATIO, float("nan"), VCTRL_LOAD),
    (RATIO, DIVIDER_DELAY, 0.0), (RATIO, DIVIDER_DELAY, -1e-15), (RATIO, DIVIDER_DELAY, float("nan")),
    (RATIO, DIVIDER_DELAY, None),
])
def test_params_refuse_what_they_cannot_meet(ratio, delay, load):
    with pytest.raises(ValueError):
        standin.params(FIT, ratio, delay, load)


def test_the_loop_deck_takes_the_stand_in(tmp_path):
    netlist = tmp_path / "cells.spice"
    parts = [(ROOT / "build" / "xschem" / f"{block}.spice") for block in loopdeck.BLOCKS]
    missing = [str(path) for path in parts if not path.is_file()]
    assert not missing, f"{', '.join(missing)} missing; run make first"
    netlist.write_text("\n".join(path.read_text() for path in parts))
    text = loopdeck.deck(title="Garvane loop with the stand-in", header="header.spice", netlist=netlist, kit=KIT,
                         logic_vvp="logic.vvp", logic_args=["+ratio=28"], stop_s=10e-9, max_step_s=20e-12,
                         ref_delay_s=2e-9, probes=["v(ref)"], data_file="loop.dat",
                         conditions={"xcore.vctrl": 0.35, "xcore.ring": 0.0},
                         standin=standin.params(FIT, RATIO, DIVIDER_DELAY, VCTRL_LOAD), options="reltol=1e-4")
    assert "bslip vss out i =" in text and "aa rate edge_a standin_edges_a" in text
    assert "cload vctrl vss {standin_vctrl_load}" in text and f".param standin_vctrl_load={VCTRL_LOAD!r}" in text
    assert text.count(".subckt ring_vco") == text.count(".subckt divider") == text.count(".subckt clock_buffer") == 1
    assert f".param standin_ratio={RATIO}" in text
    assert "klu reltol=1e-4" in text
    assert "echo \"Error: the phase-domain divider refused a ratio\"" in text
    assert f"save v(ref) {loopdeck.REFUSAL}" in text
    assert ".ic v(xcore.vctrl)=0.35" in text and " uic" not in text


def test_presets_hold_every_logic_output_and_the_latches(tmp_path):
    print("operating-point holds of the preset")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "build" / "xschem" / "loop_filter.spice").read_text())
    settings = dict(p=28, code=120, r0en=1, offset=0, trim=128, icp=18, band=9, hold=0, hold_mid=0, bb_sel=0,
                    bias_en=1)
    held = loopdeck.preset_conditions(netlist, 0.35, settings, VDD)
    assert held["xcore.vctrl"] == 0.35
    assert [held[f"xcore.p{bit}"] for bit in range(5, -1, -1)] == [0, VDD, VDD, VDD, 0, 0]
    assert [held[f"xcore.code{bit}"] for bit in range(6, -1, -1)] == [VDD, VDD, VDD, VDD, 0, 0, 0]
    assert [held[f"xcore.code{bit}_n"] for bit in range(6, -1, -1)] == [0, 0, 0, 0, VDD, VDD, VDD]
    assert held["xcore.bias_en"] == VDD and held["xcore.hold"] == 0
    assert held["xcore.xpfd.up_state"] == VDD and held["xcore.bb"] == 0
    with pytest.raises(KeyError):
        loopdeck.preset_conditions(netlist, 0.35, {"p": 28}, VDD)
    with pytest.raises(ValueError):
        loopdeck.preset_conditions(netlist, 0.35, dict(settings, code=128), VDD)


# The stand-in in ngspice

def header(folder):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is unset, so the FinFET model cannot be loaded"
    model = Path(pdk) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    assert model.is_file(), f"{model} is missing"
    assert KIT.is_file(), f"{KIT} is missing; run make first"
    path = folder / "header.spice"
    path.write_text(f".include {model}\n.param vdd={VDD} cwire=0.15e-15 rscale=1 cscale=1\n.temp 25\n")
    return path


def ratio_sources(edge_times, steps):
    """p from kit inverters: N, then N + step for each period, each set 0.3 ns after the edge that opens it."""
    sources = []
    for bit in range(6):
        points = [(0.0, (RATIO >> bit) & 1)]
        for edge, step in zip(edge_times, steps):
            points.append((edge + 0.3e-9, ((RATIO + step) >> bit) & 1))
        pwl = [f"0 {{vdd*{1 - points[0][1]}}}"]
        for (when, level), (_, before) in zip(points[1:], points[:-1]):
            pwl.append(f"{when:.6e} {{vdd*{1 - before}}} {when + 10e-12:.6e} {{vdd*{1 - level}}}")
        sources.append(f"vp{bit}_n p{bit}_n 0 pwl({' '.join(pwl)})")
        sources.append(f"xip{bit} 0 vdd p{bit}_n p{bit} INVx1_ASAP7_75t_R")
    return "\n".join(sources)


def run_standin(folder, steps, name, fit, stop=STOP):
    """The stand-in alone at a fixed vctrl with p from a sequence; returns time and waves."""
    frequency = float(standin.tuning(fit, VCTRL))
    edge_times = [k * RATIO / frequency for k in range(len(steps))]
    probes = ["v(psi)", "v(fb)", "v(fb1)", "v(dwin)", "v(xdivider.count)", "v(xdivider.refused)"]
    text = f"""Garvane phase-domain stand-in, {name}
.include {header(folder)}
.include {KIT}
{loopdeck.cells_text(None, only=("ring_vco", "divider"), phase_domain=True)}
{standin.deck_params(standin.params(fit, RATIO, DIVIDER_DELAY, VCTRL_LOAD))}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {VCTRL}
{ratio_sources(edge_times, steps)}
xvco vdd 0 0 vctrl 0 0 0 0 psi ring_vco
xdivider vdd 0 psi p5 p4 p3 p2 p1 p0 fb fb1 dwin divider
.options method=trap xmu=0.45 minbreak=1e-14 klu reltol=1e-4
.tran {MAX_STEP:.4e} {stop:.4e} 0 {MAX_STEP:.4e} uic
.control
run
wrdata {name}.dat {' '.join(probes)}
rusage time tranpoints
let done = 1
print done
.endc
.end
"""
    progress(f"{name}: stand-in at {frequency / 1e9:.4f} GHz, p - N = {list(steps)}")
    _, log = ngspice.run(text, folder, name, expect=("done",))
    time, columns = ngspice.read_wrdata(folder / f"{name}.dat")
    progress(f"{name}: {time.size} time points")
    return time, dict(zip(probes, columns)), frequency


@pytest.fixture(scope="module")
def unloaded_fit(tmp_path_factory):
    """The fit with the edge delays of the stand-in's outputs on their wire loads alone."""
    folder = tmp_path_factory.mktemp("edges")
    delays = standin.edge_delays(header(folder), None, KIT, folder, VDD)
    return FIT._replace(edge_delays=delays)


@pytest.fixture(scope="module")
def carry_run(tmp_path_factory, unloaded_fit):
    steps = [0] * CARRY_PERIOD + [1] + [0] * 3
    return run_standin(tmp_path_factory.mktemp("standin"), steps, "carry", unloaded_fit)


def falling(time, wave):
    return phase.rising_edges(time, -wave, -VDD / 2)


def test_fb_periods_are_the_ratios(carry_run):
    time, waves, frequency = carry_run
    t_vco = 1 / frequency
    edges = phase.rising_edges(time, waves["v(fb)"], VDD / 2)
    periods = np.diff(edges) / t_vco
    progress("fb periods in VCO cycles: " + ", ".join(f"{value:.6f}" for value in periods))
    expected = np.full(periods.size, RATIO, dtype=float)
    expected[CARRY_PERIOD - 1] += 1
    assert periods.size >= 5
    assert np.max(np.abs(periods - expected)) * LSB < 0.01


def test_fb_meets_the_divider_delay(carry_run):
    time, waves, frequency = carry_run
    edges = phase.rising_edges(time, waves["v(fb)"], VDD / 2)
    ideal = np.arange(1, edges.size + 1) * RATIO / frequency
    ideal[CARRY_PERIOD:] += 1 / frequency
    delays = edges - ideal
    progress(f"fb edges {np.mean(delays) * 1e12:.3f} ps after theta, spread {np.ptp(delays) * 1e15:.3f} fs")
    assert np.max(np.abs(delays - DIVIDER_DELAY)) < 1e-12


def test_fb1_trails_fb_by_one_vco_period(carry_run):
    time, waves, frequency = carry_run
    fb = phase.rising_edges(time, waves["v(fb)"], VDD / 2)
    fb1 = phase.rising_edges(time, waves["v(fb1)"], VDD / 2)
    fb1 = fb1[fb1 > fb[0]]
    lag = (fb1[:fb.size] - fb[:fb1.size]) * frequency
    progress(f"fb1 lags fb by {np.min(lag):.5f} to {np.max(lag):.5f} VCO cycles")
    assert np.max(np.abs(lag - 1)) * LSB < 0.05


def test_fb_is_high_for_eight_vco_cycles(carry_run):
    time, waves, frequency = carry_run
    rises = phase.rising_edges(time, waves["v(fb)"], VDD / 2)
    falls = falling(time, waves["v(fb)"])
    widths = np.array([falls[falls > rise][0] - rise for rise in rises[:-1]]) * frequency
    progress(f"fb high for {np.min(widths):.4f} to {np.max(widths):.4f} VCO cycles")
    assert np.max(np.abs(widths - 8)) * LSB < 0.05


def test_dwin_lasts_one_vco_period(carry_run):
    time, waves, frequency = carry_run
    fb = phase.rising_edges(time, waves["v(fb)"], VDD / 2)
    opens = phase.rising_edges(time, waves["v(dwin)"], VDD / 2)
    closes = falling(time, waves["v(dwin)"])
    opens = opens[opens > fb[0] - 10e-12]
    widths = np.array([closes[closes > opening][0] - opening for opening in opens]) * frequency
    progress(f"dwin open for {np.min(widths):.5f} to {np.max(widths):.5f} VCO cycles, {opens.size} windows")
    assert opens.size == fb.size
    assert np.max(np.abs(widths - 1)) * LSB < 0.05


def test_the_count_holds_the_carry(carry_run):
    time, waves, _ = carry_run
    assert waves["v(xdivider.count)"][-1] == pytest.approx(1.0, abs=1e-9)
    assert np.max(waves["v(xdivider.refused)"]) < 0.01


def test_a_step_out_of_range_is_refused(tmp_path):
    time, waves, _ = run_standin(tmp_path, [0, 0, 3], "refused", FIT, stop=14e-9)
    progress(f"refusal flag {np.max(waves['v(xdivider.refused)']):.2f} after p = N + 3")
    assert np.max(waves["v(xdivider.refused)"]) > 0.99
