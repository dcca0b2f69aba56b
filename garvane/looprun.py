"""Whole-loop runs at one corner"""
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from garvane import loopdeck, ngspice, phase, ring

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "rtl" / "loop_ctrl.vvp"
KIT = ROOT / "build" / "kit" / "asap7_cells.spice"
FREF = loopdeck.FREF
T_REF = 1 / FREF
R0 = 8
LSB = phase.LSB_PER_CYCLE
# Pump code: Icp = 3.125 uA x (icp + 1), codes 16 to 31 in use, loop gain held at the filter's
# design point of code 24 (78.125 uA) against 4.349 GHz/V at N = 28
ICP_UNIT_UA = 3.125
ICP_NOMINAL_UA = 78.125
KVCO_NOMINAL = 4.349e9
ICP_CODES = (16, 31)
NOMINAL_RATIO = 28
LOOP_BLOCKS = ("bias", "pfd", "charge_pump", "residue_dac", "loop_filter", "bang_bang")
LEAD_TOLERANCE_LSB = 2.0
FREQUENCY_TOLERANCE_PPM = 20.0
ALIGN_ATTEMPTS = 4
ALIGN_LEAD_LSB = LEAD_TOLERANCE_LSB / 4
FREQUENCY_CYCLES = 3
DAC_CHARGE_TOLERANCE_LSB = 2.0
CLOSE_LIMIT_CYCLES = 12
RESIDUE = 120
# The whole transistor deck collapsed at 38 ns at the default charge tolerance and at 1.4 ns at
# 1e-15; at 1e-16 it takes 3.5 times the default's steps
WHOLE_DECK_OPTIONS = "chgtol=1e-16"
WHOLE_DECK_STEPS_PER_CYCLE = 50


def pump_code(kvco, ratio):
    """Pump code that holds Icp·Kvco/N at the filter's design point."""
    units = ICP_NOMINAL_UA * KVCO_NOMINAL / kvco * ratio / NOMINAL_RATIO / ICP_UNIT_UA
    return int(np.clip(round(units) - 1, *ICP_CODES))


class LoopError(ngspice.SimulationError):
    pass


class Run(NamedTuple):
    values: dict
    time: np.ndarray
    waves: dict
    cpu_s: float
    points: int


def progress(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def run_bench(bench, main):
    """Run a bench's main and exit 1 with its error on a failed simulation or measurement."""
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def figure(name, value, run):
    """Print a figure as signoff reads it, and name its run on the progress stream."""
    print(f"{name} = {value:.6g}")
    print(f"  {name} from the {run} run", file=sys.stderr, flush=True)


# Edges and cycles of a run

def closing_edge(ref_edges, bias_on):
    """Index of the reference edge that closes the loop: the first one after the bias comes on."""
    later = np.flatnonzero(np.asarray(ref_edges) > bias_on)
    if later.size == 0:
        raise LoopError("no reference edge follows the bias coming on, so the loop never closes in this run")
    return int(later[0])


def first_pulse(ref_edges, closing, fb_edges, bias_on):
    """Time of the closed loop's first detector pulse.

    With fb leading, the pulse at the closing reference edge starts at the fb
    edge before it, provided the bias was already on there.
    """
    closing_time = ref_edges[closing]
    fb_edges = np.asarray(fb_edges)
    early = fb_edges[(fb_edges > bias_on) & (fb_edges < closing_time)]
    return float(early[-1]) if early.size else float(closing_time)


def leads(ref_edges, fb_edges, t_vco):
    """Lead of fb over each reference edge at the detector, in LSB, from the nearest fb edge."""
    ref_edges, fb_edges = np.asarray(ref_edges), np.asarray(fb_edges)
    if fb_edges.size == 0:
        raise LoopError("fb has no edge")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return (ref_edges - fb_edges[nearest]) / t_vco * LSB


def cycle_counts(clk_edges, ref_edges):
    """Number of output edges in each reference cycle [ref_edges[k], ref_edges[k + 1])."""
    clk_edges, ref_edges = np.asarray(clk_edges), np.asarray(ref_edges)
    return np.diff(np.searchsorted(clk_edges, ref_edges))


def sample_bits(time, waves, names, at, vdd):
    """Bus value at the given times, most significant name first."""
    value = np.zeros(np.size(at), dtype=int)
    for name in names:
        value = 2 * value + (np.interp(at, time, waves[name]) > vdd / 2)
    return value


def window_codes(time, dwin, bits, vdd):
    """Opening time of every DAC window and the code it held, read at a fifth, half and four fifths of it.

    bits is the code bus, most significant first. A code that changes inside
    a window fails.
    """
    openings = phase.rising_edges(time, dwin, vdd / 2)
    closings = phase.rising_edges(time, -np.asarray(dwin), -vdd / 2)
    windows = []
    for opening in openings:
        after = closings[closings > opening]
        if after.size:
            windows.append((opening, after[0]))
    if not windows:
        raise LoopError("no whole DAC window in the run")
    codes = []
    for opening, closing in windows:
        width = closing - opening
        read = [int(sample_bits(time, bits, list(bits), [opening + share * width], vdd)[0]) for share in (0.2, 0.5, 0.8)]
        if len(set(read)) > 1:
            raise LoopError(f"the DAC code changes inside the window at {opening * 1e9:.3f} ns: {read}")
        codes.append(read[0])
    return np.array([opening for opening, _ in windows]), np.array(codes)


def expected_residues(carries, residue, word, cycles):
    """Residue after each fb edge for a move of word held cycles fb edges, placed where it gives these carries.

    carries holds p - N for each divider period in turn, starting from a
    residue of residue. The move's first edge is the one whose carries, from
    there on, are exactly those of the move; with no fitting edge, or two,
    the run is wrong.
    """
    carries = np.asarray(carries, dtype=int)
    if np.any((carries < 0) | (carries > 1)):
        raise LoopError(f"a divider period of ratio outside N to N + 1: carries {sorted(set(carries.tolist()))}")

    def replay(start):
        value, sums, carried = residue, [], []
        for edge in range(carries.size):
            total = value + (word if start <= edge < start + cycles else 0)
            carried.append(total // LSB)
            value = total % LSB
            sums.append(value)
        return np.array(sums), np.array(carried)

    fitting = [start for start in range(carries.size) if np.array_equal(replay(start)[1], carries)]
    if word and cycles and len(fitting) != 1:
        raise LoopError(f"the divider's carries {carries.tolist()} fit {len(fitting)} move starts, not one")
    return replay(fitting[0] if word and cycles else carries.size)[0]


def code_timing(fb_edges, window_openings, codes, carries, residue, word, cycles, t_vco):
    """Check every window against the plan's rule: the window at fb edge k + 1 carries r[k].

    fb_edges are the edges that open the divider periods whose carries are
    given, one more edge than periods. Returns the expected codes of the
    windows that the periods cover; a window holding another code fails.
    """
    fb_edges = np.asarray(fb_edges)
    expected = expected_residues(carries, residue, word, cycles)
    checked = []
    for edge, value in zip(fb_edges[1:], expected):
        near = np.flatnonzero(np.abs(window_openings - edge) < 2 * t_vco)
        if near.size != 1:
            raise LoopError(f"no single DAC window opens at the fb edge at {edge * 1e9:.3f} ns")
        held = int(codes[near[0]])
        if held != value:
            raise LoopError(f"the window at {edge * 1e9:.3f} ns holds code {held}, and the residue there is {value}")
        checked.append(value)
    return np.array(checked)


def charge_fit(charges, codes):
    """Zero-code charge, charge per LSB, and the largest residual in LSB of a line through (code + r0, charge)."""
    charges = np.asarray(charges, dtype=float)
    levels = np.asarray(codes, dtype=float) + R0
    if np.unique(levels).size < 2:
        raise LoopError("the DAC windows hold one code only, so no charge per LSB can be fitted")
    slope, zero = np.polyfit(levels, charges, 1)
    if slope <= 0:
        raise LoopError(f"the DAC charge falls as the code rises ({slope:.3g} C a code)")
    residual = np.abs(charges - (zero + slope * levels)) / slope
    return float(zero), float(slope), float(residual.max())


# The corner and its runs

class Corner:
    """What every run of one bench at this corner shares."""

    def __init__(self, bench, ratio):
        self.bench = bench
        self.header, self.netlist, self.folder = ngspice.corner()
        self.vdd = ngspice.corner_value("vdd")
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        self.ratio = ratio
        self.target = ratio * FREF
        self.t_vco = 1 / self.target
        for path in (LOGIC, KIT):
            if not path.exists():
                raise LoopError(f"{path} is missing; run make first")

    def say(self, text):
        progress(self.bench, text)

    def lock_point(self, delay=False):
        """Band, lock voltage and gain of the transistor ring with its buffer and divider, and the pump code."""
        self.say(f"corner {self.name}: band and lock point for {self.target / 1e9:.3f} GHz")
        point = ring.lock_point(self.header, self.netlist, KIT, self.folder / "ring", self.target, self.vdd,
                                ratio=self.ratio, delay=delay)
        self.point = point
        self.band = point.band
        self.vctrl = point.vctrl
        self.kvco = point.kvco
        self.icp = pump_code(point.kvco, self.ratio)
        self.say(f"band {point.band}, vctrl {point.vctrl:.4f} V, kvco {point.kvco / 1e9:.3f} GHz/V, icp {self.icp}")
        return point

    def whole_deck(self, offset_lsb=0.0, tolerance_ppm=FREQUENCY_TOLERANCE_PPM):
        """Lock point, maximum step and alignment of a run on the whole transistor deck.

        fb is aligned offset_lsb ahead of the lock lead r + r0 at closure.
        Returns the reference delay.
        """
        self.lock_point()
        self.max_step = self.t_vco / WHOLE_DECK_STEPS_PER_CYCLE
        self.lock_lead = RESIDUE + R0
        self.start_lead = self.lock_lead + offset_lsb
        return self.align(self.start_lead, residue=RESIDUE, max_step=self.max_step, options=WHOLE_DECK_OPTIONS,
                          tolerance_ppm=tolerance_ppm)

    def logic_args(self, residue, move_after, word, cycles):
        return [f"+ratio={self.ratio}", f"+residue={residue}", f"+band={self.band}", f"+icp={self.icp}",
                f"+move_after={move_after}", f"+move_word={word}", f"+move_cycles={cycles}"]

    def simulate(self, name, *, ref_delay, cycles, probes, residue, move_after=100000, word=0, move_cycles=0,
                 max_step, behavioural=(), idle=(), standin=None, options="", power_cycles=10):
        """One transient of the loop deck; returns its figures, waveforms and cost."""
        stop = ref_delay + cycles * T_REF
        text = loopdeck.deck(title=f"Garvane loop, {name} run, N = {self.ratio}, corner {self.name}",
                             header=self.header, netlist=self.netlist, kit=KIT, logic_vvp=LOGIC,
                             logic_args=self.logic_args(residue, move_after, word, move_cycles), stop_s=stop,
                             max_step_s=max_step, ref_delay_s=ref_delay, vctrl_ic=self.vctrl, probes=probes,
                             data_file=f"{name}.dat", behavioural=behavioural, idle=idle, standin=standin,
                             options=options, power_from_s=stop - power_cycles * T_REF)
        self.say(f"{name}: {cycles} reference cycles, maximum step {max_step * 1e12:.3g} ps")
        values, log = ngspice.run(text, self.folder / name, name, expect=("supply_ua",))
        cpu = float(re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log).group(1))
        points = int(re.search(r"Transient timepoints = (\d+)", log).group(1))
        time, columns = ngspice.read_wrdata(self.folder / name / f"{name}.dat")
        self.say(f"{name}: {points} steps in {cpu:.0f} s of CPU, {1e3 * cpu / points:.2f} ms a step")
        return Run(values, time, dict(zip(probes, columns)), cpu, points)

    def edges(self, run, node):
        return phase.rising_edges(run.time, run.waves[node], self.vdd / 2)

    def closure(self, run):
        """Reference edges, the closing edge's index and the first reference edge's time."""
        ref_edges = self.edges(run, "v(ref)")
        bias_on = self.edges(run, "v(xcore.bias_en)")[0]
        closing = closing_edge(ref_edges, bias_on)
        if closing > CLOSE_LIMIT_CYCLES:
            raise LoopError(f"the loop closes at reference edge {closing}, later than edge {CLOSE_LIMIT_CYCLES}")
        return ref_edges, closing

    def align(self, lead_lsb, *, residue, max_step, behavioural=(), standin=None, options="", frequency=True,
              tolerance_ppm=FREQUENCY_TOLERANCE_PPM):
        """Reference delay and preset vctrl that put fb lead_lsb ahead of ref at the closing edge, at F0.

        Each attempt runs the first cycles of the deck that will be simulated,
        up to just past the closing edge. Pump and DAC stay off until the bias
        comes on, so before closure the loop is open and vctrl holds its
        preset. On the whole deck the ring's frequency there is read from the
        output edges, and vctrl is moved along the measured gain until it is
        within tolerance_ppm. The reference is then moved to give the wanted
        lead, and a further run confirms it within a quarter of the lead
        tolerance, because the edge that closes the loop can move by one when
        the reference moves.
        """
        delay = 2e-9
        probes = ["v(ref)", "v(xcore.fb)", "v(xcore.bias_en)", "v(clk)"] if standin is None else \
            ["v(ref)", "v(xcore.fb)", "v(xcore.bias_en)"]
        for attempt in range(ALIGN_ATTEMPTS):
            run = self.simulate(f"align{attempt}", ref_delay=delay, cycles=CLOSE_LIMIT_CYCLES + 1, probes=probes,
                                residue=residue, max_step=max_step, behavioural=behavioural, standin=standin,
                                options=options)
            ref_edges, closing = self.closure(run)
            fb_edges = self.edges(run, "v(xcore.fb)")
            error_ppm = 0.0
            if frequency:
                # Read only the last cycles: the band is written a few cycles after reset
                clk = self.edges(run, "v(clk)")
                last = clk[clk > ref_edges[closing] - FREQUENCY_CYCLES * T_REF]
                measured = (last.size - 1) / (last[-1] - last[0])
                error_ppm = (measured / self.target - 1) * 1e6
            lead = leads(ref_edges[closing:closing + 1], fb_edges, self.t_vco)[0]
            self.say(f"alignment {attempt}: vctrl {self.vctrl:.5f} V, frequency error {error_ppm:+.1f} ppm, "
                     f"fb leads by {lead:.2f} LSB at closing edge {closing}, {lead_lsb:.2f} wanted")
            if abs(error_ppm) > tolerance_ppm:
                self.vctrl -= error_ppm * 1e-6 * self.target / self.kvco
                continue
            if abs(lead - lead_lsb) <= ALIGN_LEAD_LSB:
                self.closing_index = closing
                return delay
            shift = (lead_lsb - lead) / LSB * self.t_vco
            delay = (delay + shift - 0.5e-9) % T_REF + 0.5e-9
        raise LoopError(f"the alignment did not bring the frequency within {tolerance_ppm:g} ppm and the lead "
                        f"within {ALIGN_LEAD_LSB:g} LSB in {ALIGN_ATTEMPTS} runs (last {error_ppm:+.1f} ppm, "
                        f"{lead:.2f} LSB)")

    def lead_at_closure(self, run, wanted):
        """Lead of fb at the closing edge; fails when it is off by more than LEAD_TOLERANCE_LSB."""
        ref_edges, closing = self.closure(run)
        lead = leads(ref_edges[closing:closing + 1], self.edges(run, "v(xcore.fb)"), self.t_vco)[0]
        self.say(f"fb leads by {lead:.2f} LSB at the closing edge {closing}, {wanted:.2f} wanted")
        if abs(lead - wanted) > LEAD_TOLERANCE_LSB:
            raise LoopError(f"fb leads by {lead:.2f} LSB at closure, {abs(lead - wanted):.2f} LSB from the "
                            f"{wanted:.2f} LSB aligned, beyond {LEAD_TOLERANCE_LSB} LSB")
        return ref_edges, closing, lead

    def vctrl_before_closure(self, run, ref_edges, closing):
        """Largest move of vctrl from its preset before the closed loop's first detector pulse, in volts."""
        bias_on = self.edges(run, "v(xcore.bias_en)")[0]
        start = first_pulse(ref_edges, closing, self.edges(run, "v(xcore.fb)"), bias_on)
        early = run.time < start
        return float(np.max(np.abs(run.waves["v(xcore.vctrl)"][early] - self.vctrl)))


def dac_output_devices(netlist):
    """Devices of the residue DAC whose drain or source is its output, with the sign of current into it."""
    text = loopdeck.split_subcircuits(Path(netlist).read_text()).get("residue_dac")
    if text is None:
        raise LoopError("residue_dac is missing from the cell netlist")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out = lines[0].split()[-1]
    devices = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] not in "nN":
            continue
        if words[1] == out:
            devices.append((words[0].lower(), -1.0))
        elif words[3] == out:
            devices.append((words[0].lower(), 1.0))
    if not devices:
        raise LoopError("no device of residue_dac reaches its output")
    return devices


CODE_BITS = [f"v(xcore.code{bit})" for bit in range(6, -1, -1)]
P_BITS = [f"v(xcore.p{bit})" for bit in range(5, -1, -1)]


def move_probes(dac_devices):
    """Probes of a run whose DAC windows are checked."""
    probes = ["v(ref)", "v(xcore.vctrl)", "v(xcore.dwin)", "v(xcore.bias_en)", "v(xcore.fb)"]
    probes += CODE_BITS + P_BITS
    probes += [f"@n.xcore.xdac.{name}[ids]" for name, _ in dac_devices]
    return probes


def dac_windows(corner, run, dac_devices, first_time, residue, word, cycles):
    """Check every DAC window after first_time against the rule, and fit its charge.

    Returns the expected codes, the zero-code charge and charge per LSB (C),
    and the largest residual (LSB); a residual over DAC_CHARGE_TOLERANCE_LSB fails.
    """
    time, waves, vdd = run.time, run.waves, corner.vdd
    fb_edges = corner.edges(run, "v(xcore.fb)")
    openings, codes = window_codes(time, waves["v(xcore.dwin)"], {name: waves[name] for name in CODE_BITS}, vdd)

    # Check the fb edges whose windows close inside the run
    fb_edges = fb_edges[(fb_edges > first_time) & (fb_edges < openings[-1] + 2 * corner.t_vco)]
    middles = 0.5 * (fb_edges[:-1] + fb_edges[1:])
    carries = sample_bits(time, waves, P_BITS, middles, vdd) - corner.ratio
    expected = code_timing(fb_edges, openings, codes, carries, residue, word, cycles, corner.t_vco)

    # Charge of each checked window
    current = sum(sign * waves[f"@n.xcore.xdac.{name}[ids]"] for name, sign in dac_devices)
    charges = []
    for edge in fb_edges[1:expected.size + 1]:
        span = (time >= edge - 0.2 * corner.t_vco) & (time <= edge + 2.0 * corner.t_vco)
        charges.append(np.trapezoid(current[span], time[span]))
    zero, per_lsb, residual = charge_fit(charges, expected)
    if residual > DAC_CHARGE_TOLERANCE_LSB:
        raise LoopError(f"a DAC window's charge is {residual:.2f} LSB off the line through its code, "
                        f"beyond {DAC_CHARGE_TOLERANCE_LSB} LSB")
    return expected, zero, per_lsb, residual
