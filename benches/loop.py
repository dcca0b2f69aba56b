# Whole-loop runs
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from garvane import loopdeck, ngspice, phase  # noqa: E402
from garvane.ring import NOMINAL_FIT, RESET_BAND, lock_point  # noqa: E402

FREF = loopdeck.FREF
T_REF = 1 / FREF
LOGIC = ROOT / "build" / "rtl" / "loop_ctrl.vvp"
KIT = ROOT / "build" / "kit" / "asap7_cells.spice"
R0 = 8
ICP_NOMINAL_UA = 100.0
KVCO_NOMINAL = 2.5e9
LOOP_BLOCKS = ("bias", "pfd", "charge_pump", "residue_dac", "loop_filter", "bang_bang")
SPLIT = ("ring_vco", "divider")


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def arguments():
    parser = argparse.ArgumentParser(description="Whole-loop lock and 16-LSB move")
    parser.add_argument("--runs", default="settle,check,move",
                        help="settle (behavioural ring and divider), check (ten cycles on transistors), "
                             "move (transistors, typical only), whole (every block on transistors), power")
    parser.add_argument("--behavioural", default="", help="more blocks to stand in behaviourally, comma separated")
    parser.add_argument("--ratio", type=int, default=28)
    parser.add_argument("--residue", type=int, default=120)
    parser.add_argument("--start-error", type=float, default=20.0, help="phase error at loop closure, LSB")
    parser.add_argument("--lock-cycles", type=int, default=50, help="cycles from loop closure to move_go")
    parser.add_argument("--word", type=int, default=8)
    parser.add_argument("--cycles", type=int, default=2)
    parser.add_argument("--after", type=int, default=40, help="reference cycles run after the move starts")
    parser.add_argument("--steps-per-cycle", type=int, default=50, help="time steps per VCO period")
    parser.add_argument("--corners", default="tt",
                        help="corners at which the runs go ahead; elsewhere the bench reports that it did not run and fails")
    parser.add_argument("--plot", help="write the lock transient plot of the first run with a move here")
    return parser.parse_args()


class Corner:
    """What every run at this corner shares."""

    def __init__(self, options):
        self.options = options
        self.header, self.netlist, self.folder = ngspice.corner()
        self.vdd = ngspice.corner_value("vdd")
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        self.target = options.ratio * FREF
        self.t_vco = 1 / self.target
        self.extra = [name for name in options.behavioural.split(",") if name]
        for name in self.extra:
            if name not in loopdeck.BLOCKS:
                raise SystemExit(f"loop: unknown block {name}")
        for path in (LOGIC, KIT):
            if not path.exists():
                raise SystemExit(f"loop: {path} is missing; run make first")

    def measure_ring(self):
        """Band, lock voltage and the fits of ring and divider at this corner."""
        progress(f"corner {self.name}: ring band and lock point for {self.target / 1e9:.3f} GHz")
        # The divider stands in behaviourally here: the transistor divider with the
        # transistor ring collapses the time step, so its input load is left out (about 0.4 %).
        point = lock_point(self.header, self.netlist, KIT, self.folder / "ring", self.target, self.vdd,
                           ratio=self.options.ratio, behavioural=sorted(set(self.extra) | {"divider"}))
        self.icp = int(np.clip(round(ICP_NOMINAL_UA * KVCO_NOMINAL / point.kvco / 12.5) - 1, 0, 31))
        progress(f"band {point.band}, vctrl {point.vctrl:.4f} V, kvco {point.kvco / 1e9:.3f} GHz/V, icp {self.icp}")
        self.point = point
        steps = point.band - RESET_BAND
        band_step = (1 - point.reset_band_frequency / point.frequency) / steps if steps else NOMINAL_FIT["ring_band_step"]
        self.fitted = {"ring_band": point.band, "ring_f_lock": point.frequency, "ring_v_lock": point.vctrl,
                       "ring_kvco": point.kvco, "ring_band_step": band_step,
                       "div_delay": NOMINAL_FIT["div_delay"]}
        self.buffer = loopdeck.reference_delay(self.header, KIT, self.folder / "ring", self.vdd)

    def logic_args(self, move_at, residue=None, ratio=None):
        return [f"+ratio={ratio or self.options.ratio}", f"+residue={self.options.residue if residue is None else residue}",
                f"+band={self.point.band}", f"+icp={self.icp}", f"+move_at={move_at}", f"+move_word={self.options.word}",
                f"+move_cycles={self.options.cycles}"]

    def simulate(self, name, *, behavioural, idle=(), ref_delay, cycles, move_at, probes, residue=None,
                 power_cycles=None):
        """One run of the loop deck; returns values, waveforms and cost."""
        folder = self.folder / name
        stop = ref_delay + cycles * T_REF
        step = self.t_vco / self.options.steps_per_cycle
        text = loopdeck.deck(title=f"Garvane loop, {name} run, N = {self.options.ratio}, corner {self.name}",
                             header=self.header, netlist=self.netlist, kit=KIT, logic_vvp=LOGIC,
                             logic_args=self.logic_args(move_at, residue), stop_s=stop, max_step_s=step,
                             ref_delay_s=ref_delay, vctrl_ic=self.point.vctrl, probes=probes,
                             data_file="loop.dat", behavioural=behavioural, idle=idle, fitted=self.fitted,
                             power_from_s=stop - (power_cycles or 10) * T_REF)
        values, log = ngspice.run(text, folder, "loop", expect=("supply_ua",))
        cpu = float(re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log).group(1))
        points = int(re.search(r"Transient timepoints = (\d+)", log).group(1))
        time, columns = ngspice.read_wrdata(folder / "loop.dat")
        return values, time, dict(zip(probes, columns)), cpu, points

    def align(self, behavioural, lead_lsb, label):
        """Reference delay that puts fb lead_lsb ahead of ref when the loop closes.

        The alignment runs hold the loop open (idle stand-ins, the filter on a large
        capacitor) and time the divider's edges against the reference's.
        """
        idle = [name for name in LOOP_BLOCKS]
        delay = 2e-9
        probes = ["v(ref)", "v(xcore.fb)", "v(xcore.bias_en)"]
        for attempt in range(3):
            _, time, waves, _, _ = self.simulate(f"{label}_align{attempt}", behavioural=behavioural, idle=idle,
                                                 ref_delay=delay, cycles=17, move_at=100000, probes=probes)
            ref_edges = phase.rising_edges(time, waves["v(ref)"], self.vdd / 2)
            fb_edges = phase.rising_edges(time, waves["v(xcore.fb)"], self.vdd / 2)
            closing = phase.rising_edges(time, waves["v(xcore.bias_en)"], self.vdd / 2)[0]
            if not np.any(ref_edges > closing):
                raise ngspice.SimulationError(f"{label} alignment: no reference edge after the loop closes")
            ref_next = ref_edges[ref_edges > closing][0]
            fb_near = fb_edges[np.argmin(np.abs(fb_edges - ref_next))]
            error = (ref_next - fb_near) - lead_lsb / 128 * self.t_vco
            progress(f"{label} alignment {attempt}: reference at {delay * 1e9:.4f} ns, "
                     f"fb leads by {(ref_next - fb_near) * 1e12:.2f} ps, off by {error * 1e12:.2f} ps")
            if abs(error) < 3e-12:
                break
            delay -= error
            while delay > 4e-9:
                delay -= T_REF
            while delay < 0.5e-9:
                delay += T_REF
        return delay


def loop_probes(dac_devices):
    probes = ["v(clk)", "v(ref)", "v(xcore.vctrl)", "v(xcore.dwin)", "v(xcore.bias_en)", "v(xcore.fb)"]
    probes += [f"v(xcore.code{bit})" for bit in range(6, -1, -1)]
    probes += [f"@n.xcore.xdac.{name}[ids]" for name, _ in dac_devices]
    return probes


def dac_output_devices(netlist):
    """Devices of the residue DAC whose drain or source is its output, with the sign of current into it."""
    cells = loopdeck.split_subcircuits(Path(netlist).read_text())
    text = cells.get("residue_dac")
    if text is None:
        raise ngspice.SimulationError("residue_dac is missing from the cell netlist")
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
        raise ngspice.SimulationError("no device of residue_dac reaches its output")
    return devices


def codes_by_cycle(time, waves, t0, vdd):
    """The DAC code at the middle of each reference cycle."""
    middle = t0 + (np.arange(int((time[-1] - t0) / T_REF)) + 0.5) * T_REF
    return sum((np.interp(middle, time, waves[f"v(xcore.code{bit})"]) > vdd / 2).astype(int) << bit
               for bit in range(7))


def phase_run(corner, time, waves):
    """Per-cycle phase of clk and the cycle at which the loop closed."""
    ref_edges = phase.rising_edges(time, waves["v(ref)"], corner.vdd / 2)
    t0 = ref_edges[0]
    edges = phase.rising_edges(time, waves["v(clk)"], corner.vdd / 2)
    cycles = phase.cycle_phase(edges, FREF, corner.options.ratio, t0)
    closing = phase.rising_edges(time, waves["v(xcore.bias_en)"], corner.vdd / 2)[0]
    close_cycle = int(np.ceil((closing - t0) / T_REF))
    return t0, cycles, close_cycle


def move_figures(corner, time, waves, run):
    """Lock and move figures of a run that closes the loop, then moves."""
    options = corner.options
    t0, cycles, close_cycle = phase_run(corner, time, waves)
    codes = codes_by_cycle(time, waves, t0, corner.vdd)
    moved = np.flatnonzero((codes[close_cycle:] != options.residue))
    if moved.size == 0:
        raise ngspice.SimulationError(f"{run}: the move never changed the DAC code")
    move_cycle = close_cycle + int(moved[0])
    index = {int(cycle): n for n, cycle in enumerate(cycles.cycle)}
    if close_cycle not in index or move_cycle + phase.MOVE_CHECK_CYCLES + 1 not in index:
        raise ngspice.SimulationError(f"{run}: the run does not cover the lock and the move")
    first = index[close_cycle]
    figures = phase.loop_figures(cycles.time[first:], cycles.phase[first:], index[move_cycle] - first,
                                 options.word, options.cycles)
    progress(f"{run}: loop closed at cycle {close_cycle}, move from cycle {move_cycle}")
    return figures, (t0, cycles, close_cycle, move_cycle, codes)


def dac_charges(corner, time, waves, dac_devices, codes, t0, start_cycle):
    """Charge of every DAC window against (r + r0) times the fitted LSB charge."""
    current = sum(sign * waves[f"@n.xcore.xdac.{name}[ids]"] for name, sign in dac_devices)
    windows = phase.rising_edges(time, waves["v(xcore.dwin)"], corner.vdd / 2)
    charges, expected = [], []
    for opening in windows:
        cycle = int(np.floor((opening - t0) / T_REF + 0.5)) - 1
        if cycle < start_cycle + 2 or cycle >= len(codes):
            continue
        span = (time >= opening - 0.2 * corner.t_vco) & (time <= opening + 2.0 * corner.t_vco)
        charges.append(np.trapezoid(current[span], time[span]))
        expected.append(codes[cycle] + R0)
    charges, expected = np.array(charges), np.array(expected, dtype=float)
    if charges.size < 4:
        raise ngspice.SimulationError("fewer than four DAC windows to check")
    q_lsb = float(np.dot(charges, expected) / np.dot(expected, expected))
    return phase.dac_charge_error(charges, expected, q_lsb), q_lsb


def static_lead(corner, time, waves, t0, first, last):
    """Mean lead of fb over ref at the detector, in LSB, over reference cycles first to last."""
    ref_edges = phase.rising_edges(time, waves["v(ref)"], corner.vdd / 2)
    fb_edges = phase.rising_edges(time, waves["v(xcore.fb)"], corner.vdd / 2)
    leads = []
    for edge in ref_edges[(ref_edges >= t0 + first * T_REF - 1e-10) & (ref_edges < t0 + last * T_REF - 1e-10)]:
        leads.append(edge - fb_edges[np.argmin(np.abs(fb_edges - edge))])
    if not leads:
        raise ngspice.SimulationError("no reference edge in the lock window")
    return float(np.mean(leads)) / corner.t_vco * 128


def print_figure(name, value, run):
    print(f"{name} = {value:.5g}")
    progress(f"{name} from the {run} run")


def settle_run(corner):
    """Lock and move with behavioural ring and divider fitted at this corner, every other block transistors."""
    options = corner.options
    behavioural = sorted(set(SPLIT) | set(corner.extra))
    lead = options.residue + R0 - options.start_error
    delay = corner.align(behavioural, lead, "settle")
    move_at = 11 + options.lock_cycles
    cycles = move_at + 4 + options.after + 2
    dac_devices = [] if "residue_dac" in behavioural else dac_output_devices(corner.netlist)
    probes = loop_probes(dac_devices)
    progress(f"settle run: {cycles} reference cycles, ring and divider behavioural")
    values, time, waves, cpu, points = corner.simulate("settle", behavioural=behavioural, ref_delay=delay,
                                                       cycles=cycles, move_at=move_at, probes=probes)
    figures, trace = move_figures(corner, time, waves, "settle")
    for name, value in figures.items():
        print_figure(name, value, "settle (behavioural ring and divider)")
    if dac_devices:
        error, q_lsb = dac_charges(corner, time, waves, dac_devices, trace[4], trace[0], trace[2])
        print_figure("dac_charge_error_max_lsb", error, "settle")
        print_figure("dac_q_lsb_fc", q_lsb * 1e15, "settle")
    corner.lead = static_lead(corner, time, waves, trace[0], trace[3] - 10, trace[3])
    print_figure("lock_lead_lsb", corner.lead, "settle")
    print_figure("settle_cpu_s", cpu, "settle")
    print_figure("settle_ms_per_step", 1e3 * cpu / points, "settle")
    return time, waves, trace


def check_run(corner):
    """Ten reference cycles on transistors from lock: the count and the sign of a correction."""
    options = corner.options
    behavioural = sorted(corner.extra)
    offset = 40.0
    lead = getattr(corner, "lead", options.residue + R0) + offset
    delay = corner.align(sorted(set(SPLIT) | set(behavioural)), lead, "check")
    cycles = 11 + 10 + 1
    probes = ["v(clk)", "v(ref)", "v(xcore.vctrl)", "v(xcore.bias_en)", "v(xcore.fb)"]
    progress(f"check run: {cycles} reference cycles on transistors, fb {offset:.0f} LSB early at closure")
    values, time, waves, cpu, points = corner.simulate("check", behavioural=behavioural, ref_delay=delay,
                                                       cycles=cycles, move_at=100000, probes=probes)
    t0, cycles_read, close_cycle = phase_run(corner, time, waves)
    clk_edges = phase.rising_edges(time, waves["v(clk)"], corner.vdd / 2)
    counts = [np.count_nonzero((clk_edges >= t0 + k * T_REF) & (clk_edges < t0 + (k + 1) * T_REF))
              for k in range(close_cycle, close_cycle + 10)]
    count_error = max(abs(count - options.ratio) for count in counts)

    # An early fb must draw vctrl down and retard the output phase
    closing = t0 + close_cycle * T_REF
    vctrl = waves["v(xcore.vctrl)"]
    v_start = np.interp(closing - 0.5 * T_REF, time, vctrl)
    v_end = np.interp(closing + 9.5 * T_REF, time, vctrl)
    index = {int(cycle): n for n, cycle in enumerate(cycles_read.cycle)}
    shift = cycles_read.phase[index[close_cycle + 9]] - cycles_read.phase[index[close_cycle]]
    print_figure("check_count_error", count_error, "check (transistors)")
    print_figure("check_vctrl_change_mv", 1e3 * (v_end - v_start), "check (transistors)")
    print_figure("check_phase_change_lsb", shift, "check (transistors)")
    print_figure("check_correction_sign_ok", float(v_end < v_start and shift < 0), "check (transistors)")
    print_figure("check_cpu_s", cpu, "check")
    print_figure("check_ms_per_step", 1e3 * cpu / points, "check")


def move_run(corner):
    """The 16-LSB move on transistors from the preset lock."""
    options = corner.options
    behavioural = sorted(corner.extra)
    delay = corner.align(sorted(set(SPLIT) | set(behavioural)), getattr(corner, "lead", options.residue + R0), "move")
    move_at = 11 + 12
    cycles = move_at + 4 + 31 + 1
    dac_devices = [] if "residue_dac" in behavioural else dac_output_devices(corner.netlist)
    probes = loop_probes(dac_devices)
    progress(f"move run: {cycles} reference cycles on transistors from the preset lock")
    values, time, waves, cpu, points = corner.simulate("move", behavioural=behavioural, ref_delay=delay,
                                                       cycles=cycles, move_at=move_at, probes=probes)
    t0, cycles_read, close_cycle = phase_run(corner, time, waves)
    codes = codes_by_cycle(time, waves, t0, corner.vdd)
    moved = np.flatnonzero(codes[close_cycle:] != options.residue)
    if moved.size == 0:
        raise ngspice.SimulationError("move: the move never changed the DAC code")
    move_cycle = close_cycle + int(moved[0])
    index = {int(cycle): n for n, cycle in enumerate(cycles_read.cycle)}
    before = cycles_read.phase[index[move_cycle - 10]:index[move_cycle]]
    after = cycles_read.phase[index[move_cycle + phase.MOVE_CHECK_CYCLES]]
    law = before.mean() + options.word * options.cycles
    moving = cycles_read.phase[index[move_cycle - 1]:index[move_cycle + phase.MOVE_CHECK_CYCLES] + 1]
    backward = max(0.0, float(-np.min(np.diff(moving)))) if options.word > 0 else 0.0
    print_figure("move16_error_lsb", abs(after - law), "move (transistors, from the preset lock)")
    print_figure("move_wander_lsb", float(np.ptp(before)), "move (transistors)")
    print_figure("move_backward_step_max_lsb", backward, "move (transistors)")
    if dac_devices:
        error, q_lsb = dac_charges(corner, time, waves, dac_devices, codes, t0, close_cycle)
        print_figure("move_dac_charge_error_max_lsb", error, "move (transistors)")
    print_figure("move_cpu_s", cpu, "move")
    print_figure("move_ms_per_step", 1e3 * cpu / points, "move")
    return time, waves, (t0, cycles_read, close_cycle, move_cycle, codes)


def whole_run(corner):
    """Lock and move with every block on transistors but those named behavioural."""
    options = corner.options
    lead = options.residue + R0 - options.start_error
    delay = corner.align(sorted(set(SPLIT) | set(corner.extra)), lead, "whole")
    move_at = 11 + options.lock_cycles
    cycles = move_at + 4 + options.after + 2
    dac_devices = [] if "residue_dac" in corner.extra else dac_output_devices(corner.netlist)
    probes = loop_probes(dac_devices)
    values, time, waves, cpu, points = corner.simulate("whole", behavioural=sorted(corner.extra), ref_delay=delay,
                                                       cycles=cycles, move_at=move_at, probes=probes)
    figures, trace = move_figures(corner, time, waves, "whole")
    for name, value in figures.items():
        print_figure(name, value, "whole")
    print_figure("whole_cpu_s", cpu, "whole")
    print_figure("whole_ms_per_step", 1e3 * cpu / points, "whole")
    return time, waves, trace


def power_run(corner):
    """Supply power in lock at the preset ratio, every block on transistors, over the last ten cycles."""
    options = corner.options
    delay = corner.align(sorted(set(SPLIT) | set(corner.extra)), options.residue + R0, "power")
    cycles = 11 + 14
    values, time, waves, cpu, points = corner.simulate("power", behavioural=sorted(corner.extra), ref_delay=delay,
                                                       cycles=cycles, move_at=100000,
                                                       probes=["v(clk)", "v(ref)", "v(xcore.bias_en)"])
    edges = phase.rising_edges(time, waves["v(clk)"], corner.vdd / 2)
    last = edges[edges >= time[-1] - 10 * T_REF]
    print_figure("power_frequency_ghz", (last.size - 1) / (last[-1] - last[0]) / 1e9, "power")
    print_figure("total_mw", values["supply_ua"] * 1e-3 * corner.vdd, "power (transistors, in lock)")
    print_figure("power_cpu_s", cpu, "power")
    print_figure("power_ms_per_step", 1e3 * cpu / points, "power")


def plot(path, corner, trace, time, waves, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t0, cycles, close_cycle, move_cycle, _ = trace
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((cycles.time - t0) * 1e9, cycles.phase, ".-", markersize=3)
    top.axvline(close_cycle * T_REF * 1e9, color="grey", linestyle=":")
    top.axvline(move_cycle * T_REF * 1e9, color="grey", linestyle="--")
    top.set_ylabel("output phase (LSB)")
    top.set_title(f"Lock and 16-LSB move, {run} run, schematic, {corner.name}")
    bottom.plot((time - t0) * 1e9, waves["v(xcore.vctrl)"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from the first reference edge (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    progress(f"wrote {path}")


def main():
    options = arguments()
    corner = Corner(options)
    if corner.name != "?" and corner.name not in options.corners.split(","):
        raise SystemExit(f"loop: not run at corner {corner.name}: the settle run takes about an hour a corner, "
                         f"and this configuration runs it at {options.corners} only")
    runs = [run for run in options.runs.split(",") if run]
    unknown = set(runs) - {"settle", "check", "move", "whole", "power"}
    if unknown:
        raise SystemExit(f"loop: unknown runs {', '.join(sorted(unknown))}")
    corner.measure_ring()
    print(f"band = {corner.point.band}")
    print(f"vctrl_lock_v = {corner.point.vctrl:.5g}")
    print(f"kvco_ghz_per_v = {corner.point.kvco / 1e9:.5g}")
    print(f"icp_code = {corner.icp}")
    traced = None
    if "whole" in runs:
        traced = whole_run(corner) + ("whole",)
    if "settle" in runs:
        result = settle_run(corner)
        traced = traced or result + ("settle",)
    if "check" in runs:
        check_run(corner)
    if "move" in runs and corner.name in ("tt", "?"):
        result = move_run(corner)
        traced = traced or result + ("move",)
    if "power" in runs:
        power_run(corner)
    progress("trim is the nominal code 128 until the model's trim exists")
    if traced:
        time, waves, trace, run = traced
        plot(options.plot or corner.folder / "lock_transient.png", corner, trace, time, waves, run)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
