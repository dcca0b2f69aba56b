"""Trim logic against the model's trim."""
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace
from typing import Callable, NamedTuple, Optional

import numpy as np
import pytest

from garvane import model
from garvane.rules import TRIM_STATE

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "garvane_trim.sv"
BENCH = ROOT / "tests" / "cases" / "trim_tb.sv"

# Offset steps of half an LSB and a gain trim of ±30% at every pump code
BLOCKS = SimpleNamespace(dac_codes=[16.0, 31.0], dac_offset_step_lsb=[0.5, 0.5],
                         dac_trim_low_pct=[-30.0, -30.0], dac_trim_high_pct=[30.0, 30.0])


def progress(text):
    print(f"test_trim: {text}", file=sys.stderr, flush=True)


def run(command, folder):
    progress(" ".join(str(part) for part in command))
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


class SyntheticLoop:
    """Stand-in loop for model.trim: the sampler reads the sign of a leaky sum of each cycle's code error.

    In state A the error is the applied offset code less the offset null. In state B it is that error plus
    trim_gain times the applied trim less the trim null. Either null can be a function of the pair. A noise
    above zero adds a seeded normal draw of that deviation, in codes, to every sample's comparison.
    """

    def __init__(self, trim_start, null_offset, null_trim, noise=0.0, seed=1, leak=1 / 16, trim_gain=0.5):
        self.blocks = BLOCKS
        self.setting = model.Setting(ratio=28, band=8, icp=24, trim=trim_start)
        self.null_offset, self.null_trim = null_offset, null_trim
        self.leak, self.trim_gain = leak, trim_gain
        self.noise, self.generator = noise, np.random.default_rng(seed)
        self.lead = 0.0
        self.residue = None
        self.states = []

    def change(self, **changes):
        self.setting = self.setting._replace(**changes)

    def preset_residue(self, residue):
        self.residue = residue

    def run(self, cycles, jitter=None, code_add=None, code_scale=None):
        assert cycles == TRIM_STATE and jitter is None
        setting, icp = self.setting, self.setting.icp

        # Applied codes, from the whole parts and the dither the model hands the loop
        step = model._by_code(BLOCKS.dac_codes, BLOCKS.dac_offset_step_lsb, icp)
        offset_bits = np.rint(np.asarray(code_add) / step).astype(int)
        ratio = model.trim_factor(BLOCKS, icp, setting.trim + 1) / model.trim_factor(BLOCKS, icp, setting.trim)
        trim_bits = np.rint((np.asarray(code_scale) - 1) / (ratio - 1)).astype(int)
        assert set(offset_bits) <= {0, 1} and set(trim_bits) <= {0, 1}
        offsets = setting.offset + offset_bits
        trims = int(setting.trim) + trim_bits

        # Sample, then take the code of the falling edge after the sample
        pair = len(self.states) // 2
        null_offset, null_trim = self.null_offset(pair), self.null_trim(pair)
        bb = np.zeros(cycles, dtype=int)
        draws = self.generator.normal(0.0, self.noise, cycles) if self.noise else np.zeros(cycles)
        for cycle in range(cycles):
            bb[cycle] = self.lead + draws[cycle] > 0
            error = offsets[cycle] - null_offset
            if setting.sel:
                error += self.trim_gain * (trims[cycle] - null_trim)
            self.lead = (1 - self.leak) * self.lead + error

        expected = (0, 0, 0) if len(self.states) % 2 == 0 else (model.TRIM_STATE_B_CODE, 1, 1)
        assert (self.residue, setting.r0en, setting.sel) == expected
        self.states.append(SimpleNamespace(sel=setting.sel, offsets=offsets, trims=trims, bb=bb))
        return SimpleNamespace(bb=bb)


def constant(value):
    return lambda pair: value


class Case(NamedTuple):
    name: str
    trim_start: int
    pairs: int
    null_offset: Callable
    null_trim: Callable
    fails: Optional[bool]
    noise: float = 0.0
    cut: Optional[int] = None


CASES = [
    Case("nominal", 128, 128, constant(3.3), constant(131.7), False),
    Case("trim null 100 codes above the start", 28, 128, constant(-20.6), constant(128.4), False),
    Case("trim null 100 codes below the start", 228, 128, constant(40.2), constant(128.6), False),
    Case("trim null near the low rail", 100, 128, constant(-5.1), constant(3.3), False),
    Case("trim null near the high rail", 160, 128, constant(7.4), constant(252.6), False),
    Case("offset null near its low end", 128, 128, constant(-120.4), constant(120.2), False),
    Case("offset null near its high end", 128, 128, constant(119.7), constant(140.1), False),
    Case("trim from code 0", 0, 128, constant(0.6), constant(60.9), False),
    Case("trim from code 255", 255, 128, constant(-0.6), constant(190.2), False),
    Case("trim null drifting", 128, 160, constant(4.2), lambda pair: 110.5 + 0.02 * pair, None),
    Case("trim null stepping", 128, 160, constant(-3.7), lambda pair: 120.3 if pair < 70 else 126.8, None),
    Case("offset null stepping after the trim starts", 128, 160,
         lambda pair: 10.4 if pair < 60 else 16.9, constant(130.3), None),
    Case("longest run", 77, 255, constant(-33.3), constant(99.9), False),
    Case("trim null beyond the high rail", 200, 128, constant(2.0), constant(270.0), True),
    Case("trim null beyond the low rail", 40, 128, constant(-2.0), constant(-12.0), True),
    Case("offset null beyond its low end", 128, 128, constant(-140.0), constant(128.0), True),
    Case("offset null beyond its high end", 128, 128, constant(150.0), constant(128.0), True),
    Case("too few pairs", 128, 24, constant(1.1), constant(127.2), True),
    Case("state A sign stalled on a moving offset null", 128, 128,
         lambda pair: 10.3 + max(pair - 80, 0) * 1.5, constant(128.0), True),
    Case("restarted after 11 pairs and 137 cycles", 60, 128, constant(-7.7), constant(90.1), None, cut=11),
    Case("nominal after a restart", 128, 128, constant(3.3), constant(131.7), False),
    Case("no pairs", 128, 0, constant(0.0), constant(128.0), True),
    Case("one pair", 128, 1, constant(0.0), constant(128.0), True),
]


def random_cases(count, seed=23):
    generator = np.random.default_rng(seed)
    cases = []
    for number in range(count):
        offset = round(float(generator.uniform(-110, 110)), 3)
        trim = round(float(generator.uniform(8, 247)), 3)
        start = int(generator.integers(0, 256))
        pairs = int(generator.integers(40, 200))
        cases.append(Case(f"random {number}", start, pairs, constant(offset), constant(trim), None))
    return cases


def noisy_cases(count, seed=31):
    generator = np.random.default_rng(seed)
    return [Case(f"noisy sampler {number}", int(generator.integers(20, 236)), 128,
                 constant(round(float(generator.uniform(-90, 90)), 3)),
                 constant(round(float(generator.uniform(30, 225)), 3)), None, noise=3.0)
            for number in range(count)]


def stall_edge_cases():
    """The stalled case cut so that state A's last sign against the run is the first of the last 32 pairs, and
    then the one before them."""
    ramp = next(case for case in CASES if case.name.startswith("state A sign stalled"))
    signs = [line[1] for line in reference(ramp).log]
    last = max(pair for pair, sign in enumerate(signs) if sign != signs[-1])
    return [ramp._replace(name=name, pairs=last + pairs, fails=fails) for name, pairs, fails in
            (("state A sign reversed within the last 32 pairs", model.REVERSAL_PAIRS, False),
             ("state A sign reversed just before the last 32 pairs", model.REVERSAL_PAIRS + 1, True))]


def reference(case):
    loop = SyntheticLoop(case.trim_start, case.null_offset, case.null_trim, noise=case.noise)
    trim_code, offset_code, failed, log = model.trim(loop, case.pairs)
    return SimpleNamespace(trim=trim_code, offset=offset_code, failed=failed, log=log, states=loop.states)


def bits(text, count, width=1):
    value = int(text, 16)
    mask = (1 << width) - 1
    return [(value >> (width * index)) & mask for index in range(count)]


def signed(code):
    return code - 256 if code >= 128 else code


def step_of(code):
    return model.FINE_STEP if code == 5 else model.COARSE_STEP / 2 ** code


def read_results(path):
    cases, current = [], None
    for line in path.read_text().splitlines():
        kind, *fields = line.split()
        if current is None:
            current = {"states": [], "pairs": []}
            cases.append(current)
        if kind == "state":
            current["states"].append(fields)
        elif kind == "pair":
            current["pairs"].append([int(field) for field in fields])
        elif kind in ("end", "cut"):
            current[kind] = [int(field) for field in fields]
            current = None
    return cases


def compare(case, expected, seen):
    """Differences between the logic and the model's trim for one case, as text lines."""
    differences = []
    fed = case.pairs if case.cut is None else case.cut
    if len(seen["states"]) != 2 * fed or len(seen["pairs"]) != fed:
        return [f"{len(seen['states'])} states and {len(seen['pairs'])} pairs recorded"]

    # Codes of every cycle
    for index, (state, fields) in enumerate(zip(expected.states, seen["states"])):
        pair, which = divmod(index, 2)
        trims = bits(fields[2], TRIM_STATE, 8)
        offsets = [signed(code) for code in bits(fields[3], TRIM_STATE, 8)]
        state_b = bits(fields[4], TRIM_STATE)
        active = bits(fields[5], TRIM_STATE)
        for name, logic, model_values in (("trim", trims, state.trims), ("offset", offsets, state.offsets),
                                          ("state_b", state_b, [state.sel] * TRIM_STATE),
                                          ("active", active, [1] * TRIM_STATE)):
            wrong = [cycle for cycle in range(TRIM_STATE) if logic[cycle] != model_values[cycle]]
            if wrong:
                cycle = wrong[0]
                differences.append(f"pair {pair} state {'AB'[which]}: {name} differs on {len(wrong)} cycles, "
                                   f"first cycle {cycle}: {logic[cycle]} against {model_values[cycle]}")
        if fields[6] != "0":
            differences.append(f"pair {pair} state {'AB'[which]}: done high during the pairs")

    # Signs and accumulators after every pair
    for line, fields in zip(expected.log, seen["pairs"]):
        pair, sign_a, sign_b, offset_value, trim_value, offset_step, trim_step = line
        logic = (fields[1] * 2 - 1, fields[2] * 2 - 1, fields[3] / 16, step_of(fields[4]), fields[5] / 16,
                 step_of(fields[6]))
        names = ("state A sign", "state B sign", "offset accumulator", "offset step", "trim accumulator",
                 "trim step")
        for name, value, model_value in zip(names, logic, (sign_a, sign_b, offset_value, offset_step, trim_value,
                                                          trim_step)):
            if value != model_value:
                differences.append(f"pair {pair}: {name} {value} against {model_value}")

    # Cut, or the end
    if case.cut is not None:
        if seen.get("cut") != [case.cut, 1, 0]:
            differences.append(f"cut after {case.cut} pairs recorded as {seen.get('cut')}")
        return differences
    done, cal_fail, trim_result, offset_result, active, trim, offset, waited = seen["end"]
    if not done:
        differences.append(f"done not raised {waited} cycles after the last pair")
    if active:
        differences.append("active still high after the last pair")
    for name, value, model_value in (("cal_fail", bool(cal_fail), expected.failed),
                                     ("trim_result", trim_result, expected.trim),
                                     ("offset_result", offset_result, expected.offset),
                                     ("trim after the end", trim, expected.trim), ("offset after the end", offset, 0)):
        if value != model_value:
            differences.append(f"{name} {value} against {model_value}")
    return differences


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim")
    build = run(["iverilog", "-g2012", "-Wall", "-s", "trim_tb", "-o", "trim_tb.vvp", BENCH, RTL], folder)
    assert build.returncode == 0, build.stderr
    assert "warning" not in build.stderr.lower(), build.stderr
    return folder


def test_trim_matches_the_model(compiled):
    cases = CASES + stall_edge_cases() + random_cases(24) + noisy_cases(8)

    # Model runs and the stimulus they make
    references = []
    lines = [str(len(cases))]
    for case in cases:
        expected = reference(case)
        references.append(expected)
        progress(f"model {case.name}: trim {expected.trim}, offset {expected.offset}, "
                 f"cal_fail {int(expected.failed)}")
        fed = case.pairs if case.cut is None else case.cut
        lines.append(f"{case.trim_start} {case.pairs} {fed}")
        states = expected.states if case.cut is None else expected.states[:2 * case.cut + 1]
        lines.extend("".join(str(int(sample)) for sample in state.bb[::-1]) for state in states)
    stimulus = compiled / "stimulus.txt"
    results = compiled / "results.txt"
    stimulus.write_text("\n".join(lines) + "\n")

    # Logic runs
    simulation = run(["vvp", "-n", "trim_tb.vvp", f"+stimulus={stimulus}", f"+result={results}"], compiled)
    assert simulation.returncode == 0, simulation.stdout[-2000:] + simulation.stderr
    assert re.search(rf"^trim_tb: {len(cases)} cases run$", simulation.stdout, re.MULTILINE), simulation.stdout[-2000:]
    seen = read_results(results)
    assert len(seen) == len(cases), f"{len(seen)} cases recorded of {len(cases)}"

    # Compare pair by pair
    failures, pairs, count = [], 0, 0
    for case, expected, logic in zip(cases, references, seen):
        differences = compare(case, expected, logic)
        if case.fails is not None and expected.failed != case.fails:
            differences.append(f"the model's cal_fail is {int(expected.failed)}, the case is meant to give "
                               f"{int(case.fails)}")
        pairs += case.pairs if case.cut is None else case.cut
        count += len(differences)
        verdict = "differs" if differences else "matches"
        if case.cut is None:
            progress(f"{case.name}: logic {verdict}, trim {logic['end'][2]}, "
                     f"offset {signed(logic['end'][3] & 255)}, cal_fail {logic['end'][1]}")
        else:
            progress(f"{case.name}: logic {verdict} up to the restart")
        failures.extend(f"{case.name}: {line}" for line in differences[:6])
    progress(f"compared {len(cases)} cases, {pairs} pairs, {2 * pairs * TRIM_STATE} cycles, "
             f"{count} differences")
    assert not failures, "\n".join(failures)


def test_trim_synthesizes_without_latches(tmp_path):
    script = (f"read_slang {RTL}; synth -top garvane_trim; "
              "select -assert-none t:*latch* t:*LATCH*; "
              "select -assert-min 100 t:*DFF*; stat")
    result = run(["yosys", "-p", script], tmp_path)
    (tmp_path / "yosys.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    statistics = result.stdout.rsplit("=== garvane_trim ===", 1)[-1]
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_\w*DFF\w*_$", statistics, re.MULTILINE))
    progress(f"garvane_trim synthesized with {flops} flops and no latches")
