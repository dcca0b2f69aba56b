"""Whole-loop runs at one corner"""
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from garvane import blocks, kitcells, loopdeck, model, ngspice, phase, ring, standin
from garvane.blocks import header_temperature
from garvane.rules import FREF, LSB, R0, T_REF, TRIM_NOMINAL, VLOW, pump_code

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "rtl" / "loop_ctrl.vvp"
KIT = ROOT / "build" / "kit" / "asap7_cells.spice"
LOOP_BLOCKS = ("bias", "pfd", "charge_pump", "residue_dac", "loop_filter", "bang_bang")
LEAD_TOLERANCE_LSB = 2.0
PRESET_HOLD_V = 4e-3
BIAS_HOLD_V = 1e-3
BIAS_CHECK_S = 10e-9
DAC_CHARGE_TOLERANCE_LSB = 2.0
# The first two DAC windows of a run against its later ones, and each window's charge span in
# VCO cycles about its opening
START_WINDOWS = 2
START_WINDOW_LSB = 0.5
WINDOW_SPAN = (-0.2, 2.0)
RESIDUE = 120

# Operating point
# At tt and ff the operating point does not converge from the preset alone, because nodes
# that only leakage holds leave the matrix near singular. It is found at 105 C, where
# leakage is high, then at 50 and 25 C on the way to a colder corner, and last at the
# corner's own temperature, each step starting from the one before. A node whose devices
# carry under 100 nA is held, at a rail within 5 % of vdd of it or else at its own
# voltage, and every node that carries current is a nodeset. Held at a rail, the DAC's
# cell stacks set a wrong cell bias and the first DAC window gave 27 % less charge than
# the later ones. The run sets the DAC's leakage nodes between the rails as nodesets too,
# because held at a warmer step's voltage they kept the cell bias moving for 20 ns at tt.
# The other blocks' ones stay held, since without them the run does not converge at ff.
# The last step counts 10 nA as current, because the DAC's smallest trim legs and its sign
# cell carry 15 to 95 nA at tt, and held at vdd they set the trim node 1.6 mV off.
GUESS_TEMPERATURES = (105, 50, 25)
RAIL_SHARE = 0.05
LEAKAGE_A = 100e-9
LAST_LEAKAGE_A = 10e-9
FREE_BETWEEN = ("xcore.xdac.",)
GUESS_BLOCKS = (("bias", "xbias"), ("pfd", "xpfd"), ("pfd_replica", "xfb1_load"), ("charge_pump", "xpump"),
                ("residue_dac", "xdac"), ("bang_bang", "xsampler"))

# Whole transistor deck
WHOLE_DECK_STEPS_PER_CYCLE = 50
# From its operating point the whole deck runs at the default charge tolerance, with its
# short maximum step keeping each latch's regeneration on several points
WHOLE_DECK_OPTIONS = ""
# The warm-up's snapshot is taken a nanosecond before an fb edge that falls after the supply and
# the ring have settled, so the run that starts from it sees that edge first, well before its
# first reference edge
WARMUP_S = 7e-9
WARMUP_SETTLED_S = 1.5e-9
SNAPSHOT_LEAD_S = 1e-9
# The run that places the reference stops this long after the first reference edge
FIRST_EDGE_MARGIN_S = 0.1e-9
SNAPSHOT_BLOCKS = (("ring_vco", "xvco"), ("clock_buffer", "xbuffer"), ("divider", "xdivider"))
SNAPSHOT_NETS = ("xcore.ring", "clk", "xcore.fb", "xcore.fb1", "xcore.dwin")
# The logic wrapper reads the move's edge from this file
MOVE_FILE = "move_at"
# The preset in the closed loop
# The warm-up drives vctrl from an ideal source, so the pump's and DAC's edges never reach
# the ring's varactors there. In the closed loop the ring ran 1050 to 1110 ppm slower at ff,
# and 86 to 140 ppm at tt, than the warm-up's line through the preset at the same cycle-mean
# vctrl, so the preset sat 1.2 mV low at ff and the check run fell through lock. A short run
# in lock reads that offset over its reference cycles 1 to 3, and the preset moves by it.
PRESET_CYCLES = 4
PRESET_READ = (1, 4)


class LoopError(ngspice.SimulationError):
    pass


class Run(NamedTuple):
    values: dict
    time: np.ndarray
    waves: dict
    cpu_s: float
    points: int
    log: str


def progress(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def run_bench(bench, main):
    """Run a bench's main and exit 1 with its error on a failed simulation or measurement."""
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def children_cpu_minutes():
    """CPU minutes of every simulation this bench has run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def figure(name, value, run):
    """Print a figure as signoff reads it, and name its run on the progress stream."""
    print(f"{name} = {value:.6g}")
    print(f"  {name} from the {run} run", file=sys.stderr, flush=True)


# Edges and cycles of a run

def bias_on(time, wave, vdd):
    """Time at which the bias enable is first high, the run's start when it is high from there."""
    high = np.flatnonzero(np.asarray(wave) > vdd / 2)
    if high.size == 0:
        raise LoopError("the bias never comes on in this run")
    return float(np.asarray(time)[high[0]])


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


def cycle_average(time, wave, span):
    """Mean of wave over the span before each sample, or from the start where the run is shorter.

    The whole deck's vctrl carries the ring's ripple through its varactors,
    which is no move of the control voltage.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not span > 0:
        raise LoopError("a cycle average needs matching time and wave of two samples or more and a positive span")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))))
    start = np.maximum(time - span, time[0])
    before = np.interp(start, time, integral)
    width = time - start
    average = wave.copy()
    inside = width > 0
    average[inside] = (integral[inside] - before[inside]) / width[inside]
    return average


def mean_charge_instant(time, current, span, near):
    """The instant nearest near at which the charge a current has carried equals its mean over span about it.

    Fails when no such instant lies within span of near.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 3 or time.size != current.size or not span > 0:
        raise LoopError("a charge crossing needs matching time and current of three samples or more and a positive span")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    trailing = cycle_average(time, charge, span)
    centred = np.interp(time + span / 2, time, trailing)
    offset = charge - centred
    window = np.flatnonzero((time > near - span) & (time < near + span) & (time + span / 2 < time[-1]))
    crossings = [index for index in window[:-1] if np.sign(offset[index]) != np.sign(offset[index + 1])]
    if not crossings:
        raise LoopError(f"the charge never meets its cycle mean within {span * 1e12:.1f} ps of {near * 1e9:.4f} ns")
    instants = [time[index] + offset[index] / (offset[index] - offset[index + 1]) * (time[index + 1] - time[index])
                for index in crossings]
    return float(min(instants, key=lambda instant: abs(instant - near)))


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

    def __init__(self, bench, ratio, jobs=1):
        self.bench = bench
        self.jobs = jobs
        self.header, self.netlist, self.folder = ngspice.corner()
        self.vdd = ngspice.corner_value("vdd")
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        self.ratio = ratio
        self.trim = TRIM_NOMINAL
        self.target = ratio * FREF
        self.t_vco = 1 / self.target
        self.guesses = {}
        for path in (LOGIC, KIT):
            if not path.exists():
                raise LoopError(f"{path} is missing; run make first")

    def say(self, text):
        progress(self.bench, text)

    def tuning(self, delays=True):
        """Band by the counted search, then the tuning fit in it, which gives the lock voltage, gain and pump code.

        delays adds the phase-domain stand-in's edge delays to the fit.
        """
        self.say(f"corner {self.name}: band search and tuning fit for {self.target / 1e9:.3f} GHz")
        self.band, tried = ring.search_band(self.header, self.netlist, KIT, self.folder / "ring", self.target,
                                            self.vdd)
        known = {VLOW * self.vdd: tried[self.band]}
        fit = standin.tuning_fit(self.header, self.netlist, KIT, self.folder / "tuning", self.band, self.vdd,
                                 known=known, delays=delays, jobs=self.jobs)
        self.fit = fit
        self.vctrl = standin.lock_voltage(fit, self.target, self.vdd)
        self.kvco = standin.gain(fit, self.vctrl)
        self.icp = pump_code(self.kvco, self.ratio)
        self.say(f"band {self.band}, vctrl {self.vctrl:.5f} V, gain {self.kvco / 1e9:.3f} GHz/V from the fit, "
                 f"icp {self.icp}")
        return fit

    def divider_delay(self):
        """Delay from a ring edge to the fb edge it makes, at the lock voltage."""
        delay = ring.divider_delay(self.header, self.netlist, KIT, self.folder / "ring", band=self.band,
                                   vctrl=self.vctrl, vdd=self.vdd, ratio=self.ratio, step_s=self.t_vco / 50)
        self.say(f"divider delay {delay * 1e12:.2f} ps")
        return delay

    def reference_delay(self, fb_edge, lead_lsb):
        """Source delay that brings the first reference edge lead_lsb after the fb edge at fb_edge.

        The buffer's delay is the one measured into the loop by place_reference,
        or else into a light load.
        """
        buffer = getattr(self, "reference_buffer", None)
        if buffer is None:
            buffer = loopdeck.reference_delay(self.header, KIT, self.folder / "reference", self.vdd)
        return fb_edge + lead_lsb / LSB * self.t_vco - buffer - loopdeck.REFERENCE_HALF_EDGE

    def place_reference(self, first_fb, lead_lsb, **run):
        """Source delay for lead_lsb at the first fb edge, from a short run to just past the first reference edge.

        The run measures the first fb edge and the reference buffer's delay into
        the loop's own loads, which is about 1.5 ps longer than into a light
        load. run holds the arguments of simulate that the loop run will use.
        """
        guess = self.reference_delay(first_fb, lead_lsb)
        stop = guess + loopdeck.REFERENCE_HALF_EDGE + FIRST_EDGE_MARGIN_S
        probe = self.simulate("first_edges", ref_delay=guess, stop=stop, probes=["v(xcore.fb)", "v(ref)"], **run)
        fb_edges, ref_edges = self.edges(probe, "v(xcore.fb)"), self.edges(probe, "v(ref)")
        if fb_edges.size == 0 or ref_edges.size == 0:
            raise LoopError(f"the first {stop * 1e9:.2f} ns hold no fb edge and reference edge")
        self.first_fb = float(fb_edges[0])
        self.reference_buffer = float(ref_edges[0]) - guess - loopdeck.REFERENCE_HALF_EDGE
        self.probe_cpu_s = probe.cpu_s
        delay = self.reference_delay(self.first_fb, lead_lsb)
        self.say(f"first fb edge at {self.first_fb * 1e9:.4f} ns ({(self.first_fb - first_fb) * 1e12:+.2f} ps from the "
                 f"expected), reference buffer {self.reference_buffer * 1e12:.2f} ps, source delay "
                 f"{delay * 1e9:.4f} ns")
        return delay

    def preset_in_loop(self, lock_lead, **run):
        """Move vctrl's preset by the closed loop's ring offset against the warm-up's line.

        A run of PRESET_CYCLES reference cycles from the lock lead gives, in
        each of its cycles PRESET_READ, the ring's frequency over its whole VCO
        cycles against the warm-up's line, target plus gain times the cycle's
        mean vctrl less the preset. Their mean moves the preset. run holds the
        arguments of simulate that the loop run will use; the loop run places
        its reference again from the moved preset. Returns the offset.
        """
        ref_delay = self.place_reference(self.first_fb, lock_lead, **run)
        first_ref = self.first_fb + lock_lead / LSB * self.t_vco
        stop = first_ref + (PRESET_CYCLES + 0.5) * T_REF
        probe = self.simulate("preset", ref_delay=ref_delay, stop=stop,
                              probes=["v(clk)", "v(ref)", "v(xcore.vctrl)", "v(xcore.bias_en)"], **run)
        ref_edges, closing = self.closure(probe)
        offsets = ring_offsets(probe.time, probe.waves["v(xcore.vctrl)"], self.edges(probe, "v(clk)"),
                               ref_edges[closing + PRESET_READ[0]:closing + PRESET_READ[1] + 1], self.target,
                               self.kvco, self.vctrl)
        self.ring_offset = float(np.mean(offsets))
        self.preset_cpu_s = probe.cpu_s
        moved = -self.ring_offset * self.target / self.kvco
        self.say(f"preset in the loop: ring {', '.join(f'{offset * 1e6:+.0f}' for offset in offsets)} ppm from the "
                 f"warm-up's line in cycles {PRESET_READ[0]} to {PRESET_READ[1] - 1}, vctrl's preset moved "
                 f"{moved * 1e3:+.3f} mV to {self.vctrl + moved:.5f} V")
        self.vctrl += moved
        return self.ring_offset

    def settings(self, residue, open_loop=False):
        """The logic's outputs at the preset, in test mode or, for an open loop, with the bias off."""
        return dict(p=self.ratio, code=0 if open_loop else residue, r0en=1, offset=0, trim=self.trim, icp=self.icp,
                    band=self.band, hold=0, hold_mid=0, bb_sel=0, bias_en=0 if open_loop else 1)

    def logic_args(self, residue, move_after, word, cycles, move_file=False, open_loop=False):
        args = [f"+ratio={self.ratio}", f"+residue={residue}", f"+band={self.band}", f"+icp={self.icp}",
                f"+trim={self.trim}", f"+move_after={move_after}", f"+move_word={word}", f"+move_cycles={cycles}"]
        return args + (["+move_file"] if move_file else []) + (["+open_loop"] if open_loop else [])

    def simulate(self, name, *, ref_delay, stop, probes, residue, move_after=100000, word=0, move_cycles=0,
                 move_file=False, max_step, standin=None, options="", held=None, nodesets=None, warmup=False,
                 open_loop=False, commands="run", power_window=None, forced=None):
        """One transient of the loop deck from its operating point at the preset; returns its figures, waveforms
        and cost.

        held adds node voltages to the preset's, held only while the operating
        point is found. A warm-up starts from the initial conditions instead.
        """
        conditions = loopdeck.preset_conditions(self.netlist, self.vctrl, self.settings(residue, open_loop), self.vdd)
        conditions.update(held or {})
        nodesets = dict(nodesets or {})
        shared = dict(header=self.header, netlist=self.netlist, kit=KIT, logic_vvp=LOGIC,
                      logic_args=self.logic_args(residue, move_after, word, move_cycles, move_file, open_loop),
                      max_step_s=max_step, ref_delay_s=ref_delay, standin=standin, options=options)
        if not warmup:
            key = tuple(sorted(conditions.items()))
            if key not in self.guesses:
                self.guesses[key] = self.operating_guess(name, shared, conditions)
            rails, guesses = self.guesses[key]
            conditions.update(rails)
            nodesets.update(guesses)
            self.say(f"{name}: operating point with {hold_summary(rails, guesses, self.vdd)}")
        power_from, power_to = power_window or (0.5 * stop, stop)
        text = loopdeck.deck(title=f"Garvane loop, {name} run, N = {self.ratio}, corner {self.name}",
                             stop_s=stop, probes=probes, data_file=f"{name}.dat", conditions=conditions,
                             nodesets=nodesets, warmup=warmup, commands=commands, power_from_s=power_from,
                             power_to_s=power_to, forced=forced, **shared)
        self.say(f"{name}: up to {stop * 1e9:.1f} ns, maximum step {max_step * 1e12:.3g} ps")
        values, log = ngspice.run(text, self.folder / name, name, expect=("supply_ua",))
        cpu = float(re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log).group(1))
        points = int(re.search(r"Transient timepoints = (\d+)", log).group(1))
        time, columns = ngspice.read_wrdata(self.folder / name / f"{name}.dat")
        self.say(f"{name}: {points} steps in {cpu:.0f} s of CPU, {1e3 * cpu / points:.2f} ms a step")
        return Run(values, time, dict(zip(probes, columns)), cpu, points, log)

    def whole_deck(self):
        """Tuning, then a warm-up of the whole deck whose snapshot holds the ring, buffer and divider at the start.

        The warm-up ramps the supply from the initial conditions with the loop
        open and vctrl driven at its preset, because the nodes that start at
        0 V would otherwise pull it tens of millivolts. Its ring frequency
        moves the preset along the fitted gain. Returns the node voltages to
        hold. The first fb edge of a run that starts from them is expected at
        self.first_fb within a few picoseconds, because the restart and the
        preset's new vctrl move it from the warm-up's; place_reference finds it.
        """
        self.tuning(delays=False)
        self.max_step = self.t_vco / WHOLE_DECK_STEPS_PER_CYCLE
        nodes = [f"xcore.{instance}.{node}" for block, instance in SNAPSHOT_BLOCKS
                 for node in loopdeck.block_nodes(self.netlist, block)] + list(SNAPSHOT_NETS)
        probes = [f"v({node})" for node in nodes] + [loopdeck.forced_current(0)]
        # Start the ring's filtered footer gate at its operating point, which it would take microseconds to reach
        footer = ring.footer_gate(self.header, self.netlist, self.folder / "ring", self.vdd)
        run = self.simulate("warmup", ref_delay=2 * WARMUP_S, stop=WARMUP_S, probes=probes, residue=RESIDUE,
                            max_step=self.max_step, options=WHOLE_DECK_OPTIONS, warmup=True, open_loop=True,
                            forced={"xcore.vctrl": self.vctrl}, held={f"xcore.{ring.FOOTER_GATE}": footer})

        # Move the preset by the ring's frequency error
        clk = self.edges(run, "v(clk)")
        settled = clk[clk > WARMUP_SETTLED_S]
        if settled.size < 3:
            raise LoopError(f"the ring makes {settled.size} edges after {WARMUP_SETTLED_S * 1e9:g} ns of the warm-up")
        error = (settled.size - 1) / (settled[-1] - settled[0]) / self.target - 1
        self.vctrl -= error * self.target / self.kvco
        self.say(f"warm-up: ring {error * 1e6:+.0f} ppm from {self.target / 1e9:.3f} GHz, vctrl moved to "
                 f"{self.vctrl:.5f} V")

        # Hold the snapshot about a nanosecond before a settled fb edge
        # The ring's varactors draw their charge from vctrl, so the snapshot is taken where
        # that charge equals its mean over the cycle around it. A frozen ring elsewhere moved
        # vctrl's cycle mean by up to 5 mV once it ran again.
        fb_edges = self.edges(run, "v(xcore.fb)")
        later = fb_edges[fb_edges > WARMUP_SETTLED_S + SNAPSHOT_LEAD_S]
        if later.size == 0:
            raise LoopError(f"the warm-up has no fb edge after {(WARMUP_SETTLED_S + SNAPSHOT_LEAD_S) * 1e9:g} ns")
        instant = mean_charge_instant(run.time, run.waves[loopdeck.forced_current(0)], self.t_vco,
                                      later[0] - SNAPSHOT_LEAD_S)
        self.warmup_cpu_s = run.cpu_s
        self.first_fb = later[0] - instant
        self.say(f"warm-up: snapshot of {len(nodes)} nodes at {instant * 1e9:.4f} ns, where vctrl's charge is at its "
                 f"cycle mean, {self.first_fb * 1e9:.4f} ns before an fb edge")
        return {node: float(np.interp(instant, run.time, run.waves[f"v({node})"])) for node in nodes}

    def operating_guess(self, name, shared, conditions):
        """Holds and nodesets for the operating point, found from GUESS_TEMPERATURES down to the corner's.

        The deck's operating point at the first temperature needs the preset
        alone. Each later one takes the previous one's holds and nodesets, and
        the last is at the corner's temperature. Returns the nodes to hold and
        the nodesets, leaving out every node that conditions already holds.
        """
        devices, nodes = [], []
        for block, instance in GUESS_BLOCKS:
            path = f"xcore.{instance}"
            devices += [(loopdeck.device_current(path, device), f"{path}.{drain}", f"{path}.{source}")
                        for device, drain, source in loopdeck.block_devices(self.netlist, block)]
            nodes += [f"{path}.{node}" for node in loopdeck.block_nodes(self.netlist, block)]
        nodes = [node for node in nodes if node not in conditions]
        probes = [f"v({node})" for node in nodes] + [current for current, _, _ in devices]
        corner_temperature = header_temperature(self.header)
        steps = [GUESS_TEMPERATURES[0]] + [step for step in GUESS_TEMPERATURES[1:] if step > corner_temperature]
        steps.append(corner_temperature)
        held, guesses = {}, {}
        for index, temperature in enumerate(steps):
            guess = f"{name}_guess_{index}_{temperature:g}"
            text = loopdeck.deck(title=f"Garvane loop, {name} run's operating point at {temperature:g} C, "
                                       f"corner {self.name}",
                                 stop_s=shared["max_step_s"], probes=probes, data_file=f"{guess}.dat",
                                 conditions={**conditions, **held}, nodesets=guesses, temperature=temperature,
                                 **shared)
            ngspice.run(text, self.folder / name, guess, expect=("supply_ua",))
            _, columns = ngspice.read_wrdata(self.folder / name / f"{guess}.dat")
            voltages = {node: float(column[0]) for node, column in zip(nodes, columns)}
            currents = [float(column[0]) for column in columns[len(nodes):]]
            last = index == len(steps) - 1
            held, guesses = split_guess(voltages, node_currents(devices, currents), self.vdd,
                                        FREE_BETWEEN if last else (), LAST_LEAKAGE_A if last else LEAKAGE_A)
            self.say(f"{name}: operating point found at {temperature:g} C; for the next, "
                     f"{hold_summary(held, guesses, self.vdd)}")
        return held, guesses

    def edges(self, run, node):
        return phase.rising_edges(run.time, run.waves[node], self.vdd / 2)

    def closure(self, run):
        """Reference edges and the index of the one that closes the loop, which must be the first."""
        ref_edges = self.edges(run, "v(ref)")
        closing = closing_edge(ref_edges, bias_on(run.time, run.waves["v(xcore.bias_en)"], self.vdd))
        if closing != 0:
            raise LoopError(f"the loop closes at reference edge {closing}, not at the first")
        return ref_edges, closing

    def start(self, run, wanted_lsb):
        """Check and print the run's start: vctrl's hold, the closing edge, fb's lead there and the bias's move.

        Returns the reference edges, the closing edge and the lead in LSB.
        """
        ref_edges, closing = self.closure(run)
        lead = leads(ref_edges[closing:closing + 1], self.edges(run, "v(xcore.fb)"), self.t_vco)[0]
        on = bias_on(run.time, run.waves["v(xcore.bias_en)"], self.vdd)
        pulse = first_pulse(ref_edges, closing, self.edges(run, "v(xcore.fb)"), on)

        # Read vctrl's mean over whole VCO cycles only
        # A mean from the start over part of the first cycle reads the ring's ripple on vctrl.
        # 17 ps into the run it read 3.51 mV at tt and 5.04 mV at ff above the preset, where the
        # mean over each whole cycle stayed within 0.08 and 0.25 mV of it.
        vctrl = cycle_average(run.time, run.waves["v(xcore.vctrl)"], self.t_vco)
        whole = (run.time >= run.time[0] + self.t_vco) & (run.time < pulse)
        if not np.any(whole):
            raise LoopError(f"the first pulse at {pulse * 1e9:.3f} ns comes within the run's first VCO cycle")
        held = float(np.max(np.abs(vctrl[whole] - self.vctrl)))
        early = run.time < BIAS_CHECK_S
        if run.time[-1] < BIAS_CHECK_S:
            raise LoopError(f"the run ends before {BIAS_CHECK_S * 1e9:g} ns, so the bias cannot be checked")
        vbn = run.waves["v(xcore.vbn)"][early]
        bias_move = float(np.max(np.abs(vbn - vbn[0])))
        self.say(f"start: vctrl within {held * 1e3:.3f} mV of its preset, averaged over whole VCO cycles, up to the "
                 f"first pulse at {pulse * 1e9:.3f} ns, closing edge {closing}, fb leads by {lead:.2f} LSB there "
                 f"({wanted_lsb:.2f} wanted), vbn within {bias_move * 1e3:.3f} mV over the first "
                 f"{BIAS_CHECK_S * 1e9:g} ns")
        if held > PRESET_HOLD_V:
            raise LoopError(f"vctrl moves {held * 1e3:.2f} mV before the loop's first pulse, "
                            f"beyond {PRESET_HOLD_V * 1e3:g} mV")
        if abs(lead - wanted_lsb) > LEAD_TOLERANCE_LSB:
            raise LoopError(f"fb leads by {lead:.2f} LSB at closure, {abs(lead - wanted_lsb):.2f} LSB from the "
                            f"{wanted_lsb:.2f} LSB wanted, beyond {LEAD_TOLERANCE_LSB} LSB")
        if bias_move > BIAS_HOLD_V:
            raise LoopError(f"vbn moves {bias_move * 1e3:.2f} mV over the first {BIAS_CHECK_S * 1e9:g} ns, beyond "
                            f"{BIAS_HOLD_V * 1e3:g} mV, so the run did not start settled")
        return ref_edges, closing, lead

    def start_windows(self, run, dac_devices):
        """Check and print the run's first DAC windows against the later ones of the same code.

        Returns the first windows' differences in LSB.
        """
        openings, codes, charges = window_charges(self, run, dac_devices)
        differences, later = first_windows(codes, charges)
        self.say(f"start: first DAC windows at "
                 f"{' and '.join(f'{opening * 1e9:.3f}' for opening in openings[:START_WINDOWS])} ns give "
                 f"{' and '.join(f'{charge * 1e15:.4f}' for charge in charges[:START_WINDOWS])} fC against "
                 f"{' and '.join(f'{mean * 1e15:.4f}' for mean in later)} fC in the later windows of their code "
                 f"({' and '.join(f'{difference:+.2f}' for difference in differences)} LSB), "
                 f"{charges.size} windows in all")
        worst = float(np.max(np.abs(differences)))
        if worst > START_WINDOW_LSB:
            raise LoopError(f"a first DAC window is {worst:.2f} LSB from the later ones, beyond {START_WINDOW_LSB} LSB")
        return differences


def paced_commands(*, first_ref, least, most, count, sample, limit_lsb, end_after, what):
    """ngspice commands that wait for a measure to settle, name the move's edge and run end_after cycles past it.

    The run pauses half a cycle after each reference edge from least on.
    sample holds ngspice lines that set value, in LSB, at the reference edge
    at time at. Once the spread of value over the last count edges is under
    limit_lsb, or at edge most, the commands name the next edge in MOVE_FILE,
    which the logic wrapper reads at every edge, and echo it in the log.
    what names the measure in the log.
    """
    return f"""* Run until {what} has settled, one reference cycle at a time
let first_ref = {first_ref:.9e}
let period = {T_REF:.9e}
let edge = {least}
let settled = 0
let pause = first_ref + (edge + 0.5)*period
stop when time > $&pause
run
while settled = 0
  let high = -1e9
  let low = 1e9
  let back = 0
  while back < {count}
    let at = first_ref + (edge - back)*period
{sample}
    if value > high
      let high = value
    end
    if value < low
      let low = value
    end
    let back = back + 1
  end
  let spread = high - low
  echo "settle check at reference edge $&edge: {what} spread $&spread LSB over {count} edges"
  if spread < {limit_lsb} | edge >= {most}
    let settled = 1
    let move_edge = edge + 1
    echo $&move_edge > {MOVE_FILE}
    echo "move_go at reference edge $&move_edge"
  else
    let edge = edge + 1
    let pause = first_ref + (edge + 0.5)*period
    delete all
    stop when time > $&pause
    resume
  end
end
let finish = first_ref + (move_edge + {end_after} + 0.5)*period
delete all
stop when time > $&finish
resume"""


def move_edge(log):
    """The reference edge after which a run's commands started the move, from its log."""
    found = re.findall(r"move_go at reference edge\s+([-+0-9.eE]+)", log)
    if len(found) != 1:
        raise LoopError(f"the run's log names {len(found)} move edges, not one")
    return int(round(float(found[0])))


def ring_offsets(time, vctrl, clk_edges, ref_edges, target, kvco, preset):
    """The ring's frequency against the line target + kvco (v - preset) in each reference cycle, as a fraction.

    Each cycle's frequency is taken over its whole VCO cycles, and v is
    vctrl's mean over the same span.
    """
    time, vctrl, clk_edges = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float), np.asarray(clk_edges)
    offsets = []
    for start, end in zip(ref_edges[:-1], ref_edges[1:]):
        inside = clk_edges[(clk_edges >= start) & (clk_edges < end)]
        if inside.size < 3:
            raise LoopError(f"the reference cycle from {start * 1e9:.3f} ns holds {inside.size} output edges")
        span = (time >= inside[0]) & (time <= inside[-1])
        mean = np.trapezoid(vctrl[span], time[span]) / (time[span][-1] - time[span][0])
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        offsets.append(frequency / (target + kvco * (mean - preset)) - 1)
    if not offsets:
        raise LoopError("the ring's offset needs two reference edges or more")
    return np.array(offsets)


def node_currents(devices, currents):
    """Largest current magnitude among the devices whose drain or source, or a resistor's end, is each node.

    devices holds (name, drain, source) in the order of currents.
    """
    if len(devices) != len(currents):
        raise LoopError(f"{len(devices)} devices and {len(currents)} currents")
    carried = {}
    for (_, drain, source), current in zip(devices, currents):
        for node in (drain, source):
            carried[node] = max(carried.get(node, 0.0), abs(float(current)))
    return carried


def split_guess(voltages, carried, vdd, free=(), leakage=LEAKAGE_A):
    """Holds and nodesets from an operating point's node voltages and the current each node carries.

    A node whose devices carry under leakage is held at a rail when it lies
    within RAIL_SHARE of vdd of it, and otherwise at its own voltage unless its
    name starts with one of free, which makes it a nodeset. Every other node
    is a nodeset at its voltage. A node that no device reaches carries no
    current.
    """
    held, guesses = {}, {}
    for node, value in voltages.items():
        if carried.get(node, 0.0) >= leakage:
            guesses[node] = value
        elif value < RAIL_SHARE * vdd:
            held[node] = 0.0
        elif value > (1 - RAIL_SHARE) * vdd:
            held[node] = vdd
        elif node.startswith(tuple(free)):
            guesses[node] = value
        else:
            held[node] = value
    return held, guesses


def hold_summary(held, nodesets, vdd):
    """How many nodes a run holds at each rail and between, and how many are nodesets."""
    low = sum(1 for value in held.values() if value == 0)
    high = sum(1 for value in held.values() if value == vdd)
    return (f"{low} leakage nodes held at 0 V, {high} at vdd and {len(held) - low - high} between at their own "
            f"voltages, {len(nodesets)} nodesets")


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
    charges = window_charge(run, dac_devices, fb_edges[1:expected.size + 1], corner.t_vco)
    zero, per_lsb, residual = charge_fit(charges, expected)
    if residual > DAC_CHARGE_TOLERANCE_LSB:
        raise LoopError(f"a DAC window's charge is {residual:.2f} LSB off the line through its code, "
                        f"beyond {DAC_CHARGE_TOLERANCE_LSB} LSB")
    return expected, zero, per_lsb, residual


def window_charges(corner, run, dac_devices):
    """Opening, code and charge of every whole DAC window of a run, the charge from its output devices."""
    time, waves = run.time, run.waves
    openings, codes = window_codes(time, waves["v(xcore.dwin)"], {name: waves[name] for name in CODE_BITS},
                                   corner.vdd)
    whole = openings + WINDOW_SPAN[1] * corner.t_vco < time[-1]
    return openings[whole], codes[whole], window_charge(run, dac_devices, openings[whole], corner.t_vco)


def window_charge(run, dac_devices, openings, t_vco):
    """Charge through the DAC's output devices over WINDOW_SPAN about each window's opening, in coulombs."""
    current = sum(sign * run.waves[f"@n.xcore.xdac.{name}[ids]"] for name, sign in dac_devices)
    charges = []
    for opening in openings:
        span = (run.time >= opening + WINDOW_SPAN[0] * t_vco) & (run.time <= opening + WINDOW_SPAN[1] * t_vco)
        charges.append(np.trapezoid(current[span], run.time[span]))
    return np.array(charges)


def first_windows(codes, charges, count=START_WINDOWS):
    """Each of the first count windows' charge less the mean of the later windows of its code, in LSB, and
    those means in coulombs.

    The LSB is that mean over the code plus r0. Fails when a first window's
    code has no later window.
    """
    codes, charges = np.asarray(codes), np.asarray(charges, dtype=float)
    if codes.size != charges.size or codes.size < count:
        raise LoopError(f"{charges.size} DAC windows with {codes.size} codes, at least {count} needed")
    differences, means = [], []
    for index in range(count):
        later = charges[count:][codes[count:] == codes[index]]
        if later.size == 0:
            raise LoopError(f"no later DAC window holds code {codes[index]} of window {index}")
        mean = float(np.mean(later))
        means.append(mean)
        differences.append((charges[index] - mean) / (mean / (codes[index] + R0)))
    return np.array(differences), np.array(means)


# The model at the run's lock point

def model_context(corner):
    """Folder of the model's block runs at the corner and the context that garvane.blocks takes."""
    folder = corner.folder / "model"
    for part in ("pump", "pfd", "dac", "pulses", "load"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    kit = folder / "kit_cells.spice"
    kit.write_text(kitcells.extract(blocks.INVERTERS))
    return folder, (corner.header, corner.netlist, kit, corner.vdd)


def ring_load(corner):
    """The transistor ring's capacitance on vctrl at the run's band, code and lock point, in farads."""
    folder, context = model_context(corner)
    load = blocks.vctrl_load(context, folder / "load", corner.band, corner.icp, corner.vctrl, ("ring",))["ring"]
    corner.say(f"ring on vctrl at band {corner.band} and {corner.vctrl:.5f} V: {load * 1e15:.1f} fF")
    return load


def model_parts(corner, ring_on_vctrl=True):
    """Pump currents at the run's code, the detector's widths, the charge of the detector driving the pump at the
    lock point, the DAC's window figures at the run's code and the capacitance on vctrl beside the filter, each
    simulated at the corner for the model of the run.

    ring_on_vctrl is false for a run whose ring stands in without the transistor ring's load on vctrl.
    """
    folder, context = model_context(corner)
    on_vctrl = blocks.LOAD_PARTS if ring_on_vctrl else tuple(part for part in blocks.LOAD_PARTS if part != "ring")

    # Run the five block decks, corner.jobs at once
    with ThreadPoolExecutor(corner.jobs) as pool:
        currents = pool.submit(blocks.pump_currents, context, folder / "pump", corner.icp)
        widths = pool.submit(blocks.detector, context, folder / "pfd")
        windows = pool.submit(blocks.dac_window, context, folder / "dac", corner.icp, corner.vctrl / corner.vdd)
        driven = pool.submit(blocks.pump_pulses, context, folder / "pulses", corner.icp, corner.vctrl)
        loading = pool.submit(blocks.vctrl_load, context, folder / "load", corner.band, corner.icp, corner.vctrl,
                              on_vctrl)
        up, dn = currents.result()
        detector = widths.result()
        result, marks = windows.result()
        charges = driven.result()
        loads = loading.result()
    pump_vctrl = blocks.PUMP_LEVELS * corner.vdd
    pulses = blocks.pulse_gains(charges, corner.vctrl, pump_vctrl, up, dn, *detector)
    icp_half = float(np.interp(0.5 * corner.vdd, pump_vctrl, dn))
    window = blocks.bench("dac").figures_at(corner.icp, result, marks, icp_half, corner.vdd)
    corner.say(f"model parts at icp {corner.icp}: pump DN {icp_half * 1e6:.2f} uA at vdd/2, DAC charge per LSB "
               f"{window[f'icp{corner.icp}_lsb_to_pump_ratio']:.4f} of Icp T_VCO / 128 at vdd/2 and "
               f"{window[f'icp{corner.icp}_gain_lock_pct']:+.2f} % at the lock point, detector reset "
               f"{1e12 * detector[1][np.argmin(np.abs(detector[0]))]:.1f} ps, the detector driving the pump "
               f"{pulses[0]:.4f} (UP) and {pulses[1]:.4f} (DN) of the DC currents times its widths, on vctrl "
               + ", ".join(f"{part} {value * 1e15:.1f} fF" for part, value in loads.items()))
    corner.parts = dict(pump_vctrl=pump_vctrl, up=up, dn=dn, detector=detector, window=window, pulses=pulses,
                        loads=loads, load=sum(loads.values()))
    return corner.parts


def comparison_blocks(corner, charge_lsb=None, zero_charge=None, divider_delay=0.0):
    """Model blocks of the run from its tuning fit and model_parts.

    With charge_lsb and zero_charge (C) from the run's own DAC windows the DAC
    takes those; without them it takes the DAC bench's window figures at the
    run's code and trim range, with its gain at the lock point. The other bands, the DAC's mismatch and the
    sampler take nominal values, because the move runs at one band.
    """
    parts = corner.parts
    params = blocks.header_params(Path(corner.header).read_text())
    filter_r, filter_c1, filter_c2 = blocks.loop_filter(Path(corner.netlist).read_text(), params)
    ring_vctrl = np.linspace(corner.fit.low, corner.fit.high, 9)
    ring_hz = np.tile(standin.tuning(corner.fit, ring_vctrl), (blocks.BANDS, 1))
    phases, up_widths, dn_widths = parts["detector"]

    # DAC charge per LSB over Icp(vmid) T_VCO / 128, as the model scales it
    window = {name.split("_", 1)[1]: value for name, value in parts["window"].items()}
    icp_mid = float(np.interp(0.5 * corner.vdd, parts["pump_vctrl"], parts["dn"]))
    icp_half = window["pump_dn_ua"] * 1e-6
    if charge_lsb is None:
        # The window's charge at the lock point, where the DAC's gain has moved from its value at vdd/2
        ratio = window["lsb_to_pump_ratio"] * (1 + window["gain_lock_pct"] / 100) * icp_half / icp_mid
        zero, trim_low, trim_high = window["zero_code_lsb"], window["trim_low_pct"], window["trim_high_pct"]
    else:
        ratio = charge_lsb * 128 / (icp_mid * corner.t_vco)
        zero, trim_low, trim_high = zero_charge / charge_lsb, -30.0, 30.0
    weights = 2.0 ** np.arange(blocks.DAC_BITS)
    one = np.array([corner.icp])
    return blocks.Blocks(
        corner=corner.name, vdd=corner.vdd, temperature=header_temperature(corner.header),
        rscale=blocks.corner_scale(params, "rscale"), cscale=blocks.corner_scale(params, "cscale"),
        filter_r=filter_r, filter_c1=filter_c1, filter_c2=filter_c2, ring_vctrl=ring_vctrl, ring_hz=ring_hz,
        pump_codes=one, pump_vctrl=parts["pump_vctrl"], pump_up_a=parts["up"][None, :],
        pump_dn_a=parts["dn"][None, :], dac_codes=one, dac_lsb_ratio=np.array([ratio]),
        dac_zero_lsb=np.array([zero]), dac_r0_lsb=np.array([float(R0)]), dac_offset_step_lsb=np.array([0.5]),
        dac_trim_low_pct=np.array([trim_low]), dac_trim_high_pct=np.array([trim_high]), dac_gain_vlow_pct=0.0,
        dac_gain_vhigh_pct=0.0, dac_bits_nominal=weights[None, :], dac_bits_seeds=weights[None, None, :],
        dac_ratio_cold=1.0, dac_ratio_hot=1.0, pfd_phase_s=phases, pfd_up_s=up_widths, pfd_dn_s=dn_widths,
        bb_flip_s=np.zeros(2), divider_delay_s=divider_delay, delta_nominal_s=0.0, delta_seeds_s=np.zeros(1),
        pump_pulse_up=parts["pulses"][0], pump_pulse_dn=parts["pulses"][1], vctrl_load_f=parts["load"])


def model_trim(corner, settle_cycles=200):
    """The trim that the model's two-state trim finds at the run's band, code and lock point."""
    parameters = comparison_blocks(corner)
    loop = model.Loop(parameters, model.Setting(ratio=corner.ratio, band=corner.band, icp=corner.icp))
    loop.preset_residue(RESIDUE)
    loop.start(corner.vctrl, (RESIDUE + R0) / LSB * corner.t_vco)
    loop.run(settle_cycles)
    trim, offset, failed, _ = model.trim(loop)
    if failed:
        raise LoopError(f"the model's trim raised cal_fail at the run's lock point (trim {trim}, offset {offset})")
    corner.trim = trim
    corner.say(f"model trim at the lock point: trim {trim}, offset leg {offset}")
    return trim


def model_move(parameters, corner, start_lead_lsb, before, word, cycles, after, residue=RESIDUE, vctrl=None):
    """The model's phase record of a move from the run's preset, and the index of the move's first cycle.

    With word 0 it is the twin, at rest for as many cycles.
    """
    loop = model.Loop(parameters, model.Setting(ratio=corner.ratio, band=corner.band, icp=corner.icp))
    loop.preset_residue(residue)
    loop.start(corner.vctrl if vctrl is None else vctrl, start_lead_lsb / LSB * corner.t_vco)
    if word == 0:
        loop.run(before + after + 3, grid=True)
        return loop.history(), before
    return model.move_record(loop, before, word, cycles, after)


def difference_pct(model_value, transistor_value):
    """Model against transistors, in percent of the transistor figure."""
    if transistor_value == 0:
        raise LoopError("the transistor figure is zero, so no difference in percent can be taken")
    return 100 * abs(model_value - transistor_value) / abs(transistor_value)
