#!/usr/bin/env python3
"""Residue DAC charge bench"""
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import kitcells, ngspice  # noqa: E402

T_VCO = 1 / 7.0e9
T_REF = 4e-9
WINDOW_AT = 2e-9
EDGE = 15e-12
WARMUP = 2
ICP_UNIT = 12.5e-6
INVERTER = "INVx1_ASAP7_75t_R"
CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 127)
CARRIES = (1, 2, 32, 64)
STEP_OPTIONS = ".options method=trap reltol=1e-4 chgtol=1e-15"
SEEDS = 8
SIGMA_ONE_FIN = 0.010
CELL_TAGS = ("0", "1", "2", "3", "4", "5", "6", "_r0")
NOMINAL = {"code": 0, "r0en": 0, "offset": 0, "trim": 128, "icp": 7, "hold": 0.5}


def log(message):
    print(f"dac: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    """The bits of value, LSB first; negative values in two's complement."""
    if not -(1 << (width - 1)) <= value < (1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    value &= (1 << width) - 1
    return [(value >> index) & 1 for index in range(width)]


def ideal_lsb_charge(icp, vdd, rscale):
    """Q_LSB = Icp/128 * T_VCO, with Icp following vdd/R as the pump's reference does."""
    return ICP_UNIT * (icp + 1) * (vdd / 0.7) / rscale / 128 * T_VCO


def window_charges(time, current, starts, stop):
    """Charge in each interval from starts[i] to the next start (the last ends at stop)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    bounds = np.append(np.asarray(starts, dtype=float), stop)
    if np.any(np.diff(bounds) <= 0):
        raise ValueError("interval bounds are not increasing")
    # Forgive the last time point falling a rounding error short of the stop time
    slack = 1e-6 * np.min(np.diff(bounds))
    if bounds[0] < time[0] - slack or bounds[-1] > time[-1] + slack:
        raise ValueError("an interval lies outside the waveform")
    bounds = np.clip(bounds, time[0], time[-1])

    # Integrate, then read the running charge at each bound
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(bounds, time, running))


def linearity(charges, lsb_ideal):
    """Gain, DNL at the measured major carries and INL at every measured code, against the 0 to 127 end points.

    charges maps codes to charge per window and must hold 0, 127, each single bit and the code below each
    carry in CARRIES.
    """
    needed = sorted({0, 127} | {1 << bit for bit in range(7)} | {carry - 1 for carry in CARRIES})
    missing = [code for code in needed if code not in charges]
    if missing:
        raise ValueError(f"no charge for code {missing}")
    if not all(np.isfinite(value) for value in charges.values()):
        raise ValueError("a charge is not finite")
    if not lsb_ideal > 0:
        raise ValueError("ideal LSB charge must be positive")
    zero = charges[0]
    lsb = (charges[127] - zero) / 127
    if not lsb > 0:
        raise ValueError("the DAC puts out no charge")

    # Steps at the major carries and distance from the end-point line
    dnl = [(charges[carry] - charges[carry - 1]) / lsb - 1 for carry in CARRIES]
    inl = [(charge - zero) / lsb - code for code, charge in charges.items()]
    return {
        "lsb_charge": lsb,
        "gain_error_pct": 100 * (lsb / lsb_ideal - 1),
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "inl_max_lsb": float(np.max(np.abs(inl))),
    }


def source_lines(name, node, levels, times):
    """A PWL source stepping through levels at the given times with kit-like edges."""
    points = [f"0 {levels[0]}"]
    for at, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points.append(f"{at:.6e} {before}")
            points.append(f"{at + EDGE:.6e} {after}")
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def deck(header, netlist, kit, bias, periods, data):
    """One transient: each period sets its inputs at its start and opens one window 2 ns later.

    A period is a dict of code, r0en, offset, trim, icp and hold (the share of vdd that out is held at).
    """
    count = len(periods)
    starts = [index * T_REF for index in range(count)]
    setting = [{**NOMINAL, **period} for period in periods]
    holds = [f"{{{period['hold']}*vdd}}" for period in setting]
    lines = [
        "* residue DAC charge per window",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        "",
        "* Supplies: the DAC alone on vdac so that its power can be read",
        "vsupply vdd 0 {vdd}",
        "vdac vdac 0 {vdd}",
        source_lines("hold", "hold", holds, starts),
        "rhold hold out 10",
    ]

    # Bias from the bias block when the netlist has it, else a resistor into a diode
    if bias:
        lines += ["vbiasen bias_en_n 0 0", f"xbiasen 0 vdd bias_en_n bias_en {INVERTER}",
                  "xbias vdd 0 bias_en vbn vmid vlow bias"]
    else:
        lines += ["rbias vdd vbn {200k*rscale}", "nbias vbn vbn 0 0 nmos_lvt nfin=2 l=21n"]

    # Digital inputs through kit inverters, driven with their complements
    ports = {}
    for word, width in (("icp", 5), ("trim", 8), ("code", 7), ("r0en", 1), ("offset", 6)):
        columns = [bits(period[word], width) for period in setting]
        names = []
        for bit in range(width - 1, -1, -1):
            node = word if word == "r0en" else f"{word}{bit}"
            levels = ["{vdd}" if column[bit] == 0 else "0" for column in columns]
            lines.append(source_lines(node, f"{node}_n", levels, starts))
            lines.append(f"x{node} 0 vdd {node}_n {node} {INVERTER}")
            names.append(node)
        ports[word] = names

    # Window: a clean pulse through 100 ohm into two kit inverters
    width = T_VCO - EDGE
    lines += [
        f"vwindow window_src 0 PULSE(0 {{vdd}} {WINDOW_AT:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {T_REF:.6e})",
        "rwindow window_src window_in 100",
        f"xwindow1 0 vdd window_in window_n {INVERTER}",
        f"xwindow2 0 vdd window_n dwin {INVERTER}",
    ]
    order = " ".join(ports["icp"] + ports["trim"] + ports["code"] + ports["r0en"] + ports["offset"])
    lines += [
        f"xdac vdac 0 vbn {order} dwin out residue_dac",
        "",
        STEP_OPTIONS,
        f".tran 0.5p {count * T_REF:.6e} 0 {T_VCO / 50:.6e}",
        ".control",
        "run",
        "let iout = i(vhold)",
        "let idac = -i(vdac)",
        f"wrdata {data} iout idac v(dwin)",
        "rusage trantime tranpoints",
        "echo run_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts


def run_case(name, folder, header, netlist, kit, bias, periods):
    """Simulate one sequence and return per-period charge, DAC supply charge, window width and cost."""
    data = f"{name}.dat"
    text, starts = deck(header, netlist, kit, bias, periods, data)
    log(f"{name}: {len(periods)} periods")
    begun = clock.time()
    try:
        _, output = ngspice.run(text, folder, name, expect=("run_done",))
    except ngspice.SimulationError as error:
        # Run once more with a tighter charge tolerance when the kit cells' tiny RC networks stall the step
        if "Timestep too small" not in (Path(folder) / f"{name}.log").read_text(errors="replace"):
            raise
        log(f"{name}: timestep too small, running again with chgtol=1e-16")
        _, output = ngspice.run(text.replace("chgtol=1e-15", "chgtol=1e-16"), folder, name,
                                expect=("run_done",))
    log(f"{name}: done in {clock.time() - begun:.0f} s")
    time, (iout, idac, dwin) = ngspice.read_wrdata(Path(folder) / data)
    stop = len(periods) * T_REF
    charges = window_charges(time, iout, starts, stop)
    supply = window_charges(time, idac, starts, stop)
    return {"charges": charges, "supply": supply, "width": pulse_width(time, dwin, WINDOW_AT + WARMUP * T_REF),
            "cost": cost(output)}


def seeded_copy(cells, name, seed):
    """One subcircuit, renamed with the seed, with delvtrand on every FinFET.

    Each device's threshold offset is drawn with sigma 10 mV over the square root of its fin count.
    """
    generator = np.random.default_rng(seed)
    lines, inside = [], False
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == name
            if inside:
                line = line.replace(words[1], f"{name}_seed{seed}", 1)
        elif inside and words and words[0].lower().startswith(".ends"):
            inside = False
            lines.append(line)
            break
        elif inside and words and words[0][0] in "nN":
            fins = re.search(r"\bnfin=(\d+)", line, re.I)
            if not fins:
                raise ValueError(f"{words[0]} has no nfin")
            line += f" delvtrand={generator.normal(0, SIGMA_ONE_FIN / np.sqrt(int(fins.group(1)))):.6e}"
        if inside:
            lines.append(line)
    if not lines:
        raise ValueError(f"{name} is not in the netlist")
    return "\n".join(lines) + "\n"


def step_linearity(weights):
    """INL at each of the 128 codes and DNL at each step, from the seven bit weights, against the end-point line."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (7,) or not np.all(np.isfinite(weights)) or not weights.sum() > 0:
        raise ValueError("need seven finite bit weights with a positive sum")
    codes = np.arange(128)
    transfer = (codes[:, None] >> np.arange(7) & 1) @ weights
    lsb = transfer[-1] / 127
    inl = transfer / lsb - codes
    return inl, np.diff(transfer) / lsb - 1


def mismatch(folder, header, cells, kit, bias):
    """Spread of the bit weights over seeded copies, from their cell currents at one operating point.

    The copies share one bias and one set of kit inverters at code 127 with r0 on. The currents are static,
    so this shows the mismatch of the array and not its switching.
    """
    copies = "".join(seeded_copy(cells, "residue_dac", seed) for seed in range(1, SEEDS + 1))
    path = Path(folder) / "dac_seeds.spice"
    path.write_text(copies)
    levels = {"icp": bits(7, 5), "trim": bits(128, 8), "code": bits(127, 7), "r0en": [1], "offset": bits(0, 6)}
    lines = ["* residue DAC cell currents with seeded mismatch", f".include {header}", f".include {path}",
             f".include {kit}", "vsupply vdd 0 {vdd}", "vhold out 0 {vdd/2}", "vwindow dwin_n 0 {vdd}",
             f"xwindow 0 vdd dwin_n dwin {INVERTER}"]

    # Bias as in the transient runs
    if bias:
        single = Path(folder) / "bias_only.spice"
        single.write_text(re.search(r"^\.subckt\s+bias\s.*?^\.ends\b[^\n]*", cells, re.M | re.S | re.I).group(0) + "\n")
        lines += [f".include {single}", "vbiasen bias_en_n 0 0", f"xbiasen 0 vdd bias_en_n bias_en {INVERTER}",
                  "xbias vdd 0 bias_en vbn vmid vlow bias"]
    else:
        lines += ["rbias vdd vbn {200k*rscale}", "nbias vbn vbn 0 0 nmos_lvt nfin=2 l=21n"]

    # Static inputs through kit inverters, shared by every copy
    ports = []
    for word, values in levels.items():
        for bit in range(len(values) - 1, -1, -1):
            node = word if word == "r0en" else f"{word}{bit}"
            level = "0" if values[bit] else "{vdd}"
            lines += [f"v{node} {node}_n 0 {level}", f"x{node} 0 vdd {node}_n {node} {INVERTER}"]
            ports.append(node)
    for seed in range(1, SEEDS + 1):
        lines.append(f"xdac{seed} vdd 0 vbn {' '.join(ports)} dwin out residue_dac_seed{seed}")

    # Print the current of each cell's source device
    lines += [".control", "op"]
    for seed in range(1, SEEDS + 1):
        for tag in CELL_TAGS:
            lines += [f"let cell{seed}{tag.replace('_', 'x')} = -@n.xdac{seed}.ncell{tag}_a[ids]",
                      f"print cell{seed}{tag.replace('_', 'x')}"]
    lines += ["echo run_done = 1", ".endc", ".end"]
    log(f"mismatch: {SEEDS} seeded copies at one operating point")
    values, _ = ngspice.run("\n".join(lines) + "\n", folder, "mismatch", expect=("run_done",))
    currents = np.array([[values[f"cell{seed}{tag.replace('_', 'x')}"] for tag in CELL_TAGS]
                         for seed in range(1, SEEDS + 1)])

    # Spread of INL and DNL at each code over the seeds, and of the r0 leg
    inl, dnl, r0 = [], [], []
    for row in currents:
        code_inl, code_dnl = step_linearity(row[:7])
        inl.append(code_inl)
        dnl.append(code_dnl)
        r0.append(row[7] / (row[:7].sum() / 127) - 8)
    inl, dnl = np.array(inl), np.array(dnl)
    return {
        "mismatch_inl_3sigma_lsb": float(3 * np.max(np.std(inl, axis=0, ddof=1))),
        "mismatch_dnl_3sigma_lsb": float(3 * np.max(np.std(dnl, axis=0, ddof=1))),
        "mismatch_inl_worst_lsb": float(np.max(np.abs(inl))),
        "mismatch_r0_sigma_lsb": float(np.std(r0, ddof=1)),
    }


def pulse_width(time, wave, after):
    """Width at half swing of the first pulse that starts after the given time."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    half = (np.max(wave) + np.min(wave)) / 2
    above = wave > half
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    rising = rising[time[rising] >= after - T_VCO]
    if rising.size == 0:
        raise ValueError("no pulse after the given time")
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise ValueError("pulse does not end")

    def cross(index):
        return time[index] + (half - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    return cross(falling[0]) - cross(rising[0])


def cost(output):
    """Milliseconds per transient step from ngspice's rusage lines."""
    seconds = re.search(r"[Tt]ransient analysis time\s*=\s*([0-9.eE+-]+)", output)
    points = re.search(r"[Tt]ransient timepoints\s*=\s*([0-9]+)", output)
    if not seconds or not points:
        return float("nan")
    return 1e3 * float(seconds.group(1)) / int(points.group(1))


def main():
    header, netlist, folder = ngspice.corner()
    vdd = ngspice.corner_value("vdd")
    rscale = ngspice.corner_value("rscale")
    cells = netlist.read_text()
    if not re.search(r"^\.subckt\s+residue_dac\s", cells, re.M | re.I):
        raise ngspice.SimulationError("residue_dac is not in the cell netlist")
    bias = bool(re.search(r"^\.subckt\s+bias\s", cells, re.M | re.I))
    log("vbn from the bias block" if bias else "vbn from a resistor into a diode, no bias block in the netlist")
    kit = Path(folder) / "kit_cells.spice"
    kit.write_text(kitcells.extract([INVERTER]))

    # Sweep the codes, the r0 leg and the offset leg at nominal settings
    sweep = [{}] * WARMUP + [{"code": code} for code in CODES] + [
        {"r0en": 1}, {"offset": -16}, {"offset": 16}, {"code": 64, "r0en": 1}, {}]

    # Step through the other settings, each settling before codes 0 and 127
    # icp 0 goes first, from its own operating point, because its bias settles slowest. A change of
    # current gets two periods, because the dump loop's integrator needs about 8 ns to follow it.
    conditions = {"icp0": ({"icp": 0}, 1), "icp31": ({"icp": 31}, 2), "trim0": ({"trim": 0}, 2),
                  "trim255": ({"trim": 255}, 2), "vlow": ({"hold": 0.3}, 1), "vhigh": ({"hold": 0.7}, 1)}
    others, measured = [], {}
    for name, (setting, settle) in conditions.items():
        others += [dict(setting)] * settle
        measured[name] = len(others)
        others += [dict(setting), {**setting, "code": 127}]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_case, name, folder, header, netlist, kit, bias, periods)
                for name, periods in (("sweep", sweep), ("settings", others))}
        results = {name: job.result() for name, job in jobs.items()}
    spread = mismatch(folder, header, cells, kit, bias)

    # Read the sweep by period
    charges = results["sweep"]["charges"][WARMUP:]
    by_code = dict(zip(CODES, charges[:len(CODES)]))
    r0, negative, positive, _, zero_again = charges[len(CODES):]
    lsb_ideal = ideal_lsb_charge(NOMINAL["icp"], vdd, rscale)
    figures = linearity(by_code, lsb_ideal)
    lsb = figures["lsb_charge"]
    zero = by_code[0]

    def gain(name):
        first = measured[name]
        low, high = results["settings"]["charges"][first:first + 2]
        return (high - low) / 127

    out = {
        "lsb_charge_fc": lsb * 1e15,
        "lsb_charge_ideal_fc": lsb_ideal * 1e15,
        "gain_error_pct": figures["gain_error_pct"],
        "dnl_max_lsb": figures["dnl_max_lsb"],
        "inl_max_lsb": figures["inl_max_lsb"],
        "zero_code_charge_fc": zero * 1e15,
        "zero_code_drift_lsb": (zero_again - zero) / lsb,
        "r0_leg_lsb": (r0 - zero) / lsb,
        "offset_neg16_lsb": (negative - zero) / lsb,
        "offset_pos16_lsb": (positive - zero) / lsb,
        "trim_low_pct": 100 * (gain("trim0") / lsb - 1),
        "trim_high_pct": 100 * (gain("trim255") / lsb - 1),
        "icp0_ratio": gain("icp0") / lsb * 8,
        "icp31_ratio": gain("icp31") / lsb / 4,
        "gain_vlow_pct": 100 * (gain("vlow") / lsb - 1),
        "gain_vhigh_pct": 100 * (gain("vhigh") / lsb - 1),
        "dwin_width_ps": results["sweep"]["width"] * 1e12,
        "power_uw": results["sweep"]["supply"][WARMUP + len(CODES) + 3] / T_REF * vdd * 1e6,
        "ms_per_step": results["sweep"]["cost"],
    }
    out["trim_range_pct"] = out["trim_high_pct"] - out["trim_low_pct"]
    out.update(spread)
    for name, value in out.items():
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"dac: {error}", file=sys.stderr)
        sys.exit(1)
