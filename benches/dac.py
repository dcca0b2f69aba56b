#!/usr/bin/env python3
"""Residue DAC charge bench"""
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import kitcells, looprun, ngspice, mismatch  # noqa: E402

T_VCO = 1 / 7.0e9
T_REF = 4e-9
WINDOW_AT = 2e-9
EDGE = 15e-12
WARMUP = 2
INVERTER = "INVx1_ASAP7_75t_R"
PUMP_CODES = (16, 24, 31)
# Pump codes in use, for the ratio over temperature
RATIO_CODES = (16, 20, 24, 28, 31)
COLD, HOT = 0.0, 105.0
CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 127)
CARRIES = (1, 2, 32, 64)
STEP_OPTIONS = ".options method=trap reltol=1e-4 chgtol=1e-15"
SEEDS = tuple(range(1, 9))
OFFSET_SPARE = 0.25
RATIO_SPREAD_LIMIT = 0.30
CELL_TAGS = ("0", "1", "2", "3", "4", "5", "6", "_r0")

# Periods at a new hold before its pair is read. After a step of 0.2 vdd at tt the zero-code charge is
# 1.4 LSB off in the next period and within 0.01 LSB three periods later; held at 0.3 vdd it still
# creeps by about 0.1 LSB a period.
HOLD_SETTLE = 4
NOMINAL = {"code": 0, "r0en": 0, "offset": 0, "trim": 128, "icp": 24, "hold": 0.5}
WORDS = (("icp", 5), ("trim", 8), ("code", 7), ("r0en", 1), ("offset", 8))
PUMP = "charge_pump"



def log(message):
    print(f"dac: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    """The bits of value, LSB first; negative values in two's complement."""
    if not -(1 << (width - 1)) <= value < (1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    value &= (1 << width) - 1
    return [(value >> index) & 1 for index in range(width)]


def pump_lsb_charge(pump_current):
    """Q_LSB = Icp/128 * T_VCO from the pump's DN current."""
    if not np.isfinite(pump_current) or not pump_current > 0:
        raise ValueError("pump current must be positive and finite")
    return pump_current / 128 * T_VCO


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


def offset_headroom(zero_lsb, pump_offset_lsb, low_lsb, high_lsb):
    """Share of the offset leg's reach, on the side that must null it, taken by the zero-code and pump charges.

    A positive charge to null needs the negative end of the leg. The share must stay at or under
    1 - OFFSET_SPARE.
    """
    values = (zero_lsb, pump_offset_lsb, low_lsb, high_lsb)
    if not all(np.isfinite(value) for value in values):
        raise ValueError("an offset figure is not finite")
    if not low_lsb < 0 < high_lsb:
        raise ValueError("the offset leg does not reach both signs")
    total = zero_lsb + pump_offset_lsb
    reach = -low_lsb if total > 0 else high_lsb
    return abs(total) / reach


def ratio_spread(dac_currents, pump_currents):
    """Mean and 3-sigma relative spread of the DAC full scale over the pump DN current across seeds."""
    dac_currents = np.asarray(dac_currents, dtype=float)
    pump_currents = np.asarray(pump_currents, dtype=float)
    if dac_currents.shape != pump_currents.shape or dac_currents.size < 2:
        raise ValueError("need equal sets of at least two seeds")
    if not (np.all(np.isfinite(dac_currents)) and np.all(np.isfinite(pump_currents))):
        raise ValueError("a seed's current is not finite")
    if np.any(pump_currents <= 0) or np.any(dac_currents <= 0):
        raise ValueError("a seed's current is not positive")
    ratio = dac_currents / pump_currents
    mean = float(np.mean(ratio))
    return mean, float(3 * np.std(ratio, ddof=1) / mean)


def source_lines(name, node, levels, times):
    """A PWL source stepping through levels at the given times with kit-like edges."""
    points = [f"0 {levels[0]}"]
    for at, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points.append(f"{at:.6e} {before}")
            points.append(f"{at + EDGE:.6e} {after}")
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def bias_lines():
    return ["vbiasen bias_en_n 0 0", f"xbiasen 0 vdd bias_en_n bias_en {INVERTER}",
            "xbias vdd 0 bias_en vbn vmid vlow bias"]


def port_names(word, width):
    return [word] if word == "r0en" else [f"{word}{bit}" for bit in range(width - 1, -1, -1)]


def deck(header, netlist, kit, periods, data, nbias=0.3):
    """One transient: each period sets its inputs at its start and opens one window 2 ns later.

    A period is a dict of code, r0en, offset, trim, icp and hold (the share of vdd that out is held at).
    The held source's current is the charge on the node, edges' feedthrough included, and the channel
    currents of the devices on out are written beside it. nbias is the pump's reference gate in volts.
    """
    devices = looprun.dac_output_devices(netlist)
    probes = [f"@n.xdac.{name}[ids]" for name, _ in devices]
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
    lines += bias_lines()

    # Digital inputs through kit inverters, driven with their complements
    for word, width in WORDS:
        columns = [bits(period[word], width) for period in setting]
        for bit, node in zip(range(width - 1, -1, -1), port_names(word, width)):
            levels = ["{vdd}" if column[bit] == 0 else "0" for column in columns]
            lines.append(source_lines(node, f"{node}_n", levels, starts))
            lines.append(f"x{node} 0 vdd {node}_n {node} {INVERTER}")

    # Window: a clean pulse through 100 ohm into two kit inverters
    width = T_VCO - EDGE
    lines += [
        f"vwindow window_src 0 PULSE(0 {{vdd}} {WINDOW_AT:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {T_REF:.6e})",
        "rwindow window_src window_in 100",
        f"xwindow1 0 vdd window_in window_n {INVERTER}",
        f"xwindow2 0 vdd window_n dwin {INVERTER}",
    ]
    order = " ".join(name for word, width in WORDS for name in port_names(word, width))
    lines += [
        f"vnbias nbias 0 {nbias:.6f}",
        f"xdac vdac 0 vbn nbias {order} dwin out residue_dac",
        "",
        STEP_OPTIONS,
        f".tran 0.5p {count * T_REF:.6e} 0 {T_VCO / 10:.6e}",
        ".control",
        f"save vhold#branch vdac#branch dwin {' '.join(probes)}",
        "run",
        "let iout = i(vhold)",
        "let idac = -i(vdac)",
        "let idevices = " + " + ".join(f"{'-' if sign < 0 else ''}{probe}" for probe, (_, sign) in zip(probes, devices)),
        f"wrdata {data} iout idac v(dwin) idevices",
        "rusage trantime tranpoints",
        "echo run_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts


def pump_nbias(folder, header, netlist, kit, name):
    """The pump's reference gate at its operating point, with the bias on."""
    lines = ["* pump reference gate", f".include {header}", f".include {netlist}", f".include {kit}",
             "vsupply vdd 0 {vdd}", "vpumpout pumpout 0 {vdd/2}"]
    lines += bias_lines()
    for node in ("up", "upb", "dn", "dnb", "hold", "hold_mid") + tuple(port_names("icp", 5)):
        lines.append(f"v{node} {node} 0 {'{vdd}' if node in ('upb', 'dnb') else 0}")
    lines += [f"xpump vdd 0 vbn {' '.join(port_names('icp', 5))} up upb dn dnb hold hold_mid vlow vmid pumpout nbias "
              f"{PUMP}", ".control", "op", "let nbias_v = v(nbias)", "print nbias_v", ".endc", ".end"]
    values, _ = ngspice.run("\n".join(lines) + "\n", folder, name, expect=("nbias_v",))
    return values["nbias_v"]


def warm_nodesets(text, folder, name, header, temperature=None):
    """Nodesets for a deck from its operating point found at 105 C, then at 50 and 25 C on the way down to the
    deck's temperature (the corner's unless given), each step taking the last as its guess."""
    here = ngspice.header_temperature(header) if temperature is None else temperature
    body = text[:text.index(".tran" if ".tran" in text else ".control")]
    guesses = ""
    for step, temperature in enumerate([end for end in (HOT, 50.0, 25.0) if end > here] + [here]):
        lines = [body, f".temp {temperature:g}", guesses, ".control", "op", "print all", "echo op_done = 1", ".endc", ".end"]
        _, output = ngspice.run("\n".join(lines) + "\n", folder, f"{name}_op{step}", expect=("op_done",))
        nodes = re.findall(r"^([a-z0-9_.\[\]]+) = ([-+0-9.eE]+)$", output, re.M | re.I)
        nodes = [(node, value) for node, value in nodes if node.lower() not in ("op_done",)]
        if not nodes:
            raise ngspice.SimulationError(f"{name}: the operating point at {temperature:g} C printed no nodes")
        guesses = "\n".join(f".nodeset v({node})={value}" for node, value in nodes)
    return guesses


def run_case(name, folder, header, netlist, kit, periods):
    """Simulate one sequence and return per-period charge, DAC supply charge, window width and cost.

    The pump's nbias is static in this bench, so the DAC takes it from the pump's operating point through a
    source: with the pump beside it the transient's operating point was not found at two of three pump codes.
    """
    data = f"{name}.dat"
    nbias = pump_nbias(folder, header, netlist, kit, f"{name}_nbias")
    log(f"{name}: pump nbias {nbias:.4f} V")
    text, starts = deck(header, netlist, kit, periods, data, nbias)
    log(f"{name}: {len(periods)} periods")
    begun = clock.time()
    try:
        _, output = ngspice.run(text, folder, name, expect=("run_done",))
    except ngspice.SimulationError:
        found = (Path(folder) / f"{name}.log").read_text(errors="replace")
        if "Timestep too small" not in found:
            raise
        if "Transient op failed" in found:
            # Find the operating point warm first and walk it down to the corner, as the loop runs do
            log(f"{name}: no operating point, walking it down from 105 C")
            text = text.replace(STEP_OPTIONS, STEP_OPTIONS + "\n" + warm_nodesets(text, folder, name, header))
        else:
            # Run once more with a tighter charge tolerance when the kit cells' tiny RC networks stall the step
            log(f"{name}: timestep too small, running again with chgtol=1e-16")
            text = text.replace("chgtol=1e-15", "chgtol=1e-16")
        _, output = ngspice.run(text, folder, name, expect=("run_done",))
    log(f"{name}: done in {clock.time() - begun:.0f} s")
    time, (iout, idac, dwin, idevices) = ngspice.read_wrdata(Path(folder) / data)
    stop = len(periods) * T_REF
    charges = window_charges(time, iout, starts, stop)
    supply = window_charges(time, idac, starts, stop)
    devices = window_charges(time, idevices, starts, stop)
    return {"charges": charges, "supply": supply, "devices": devices,
            "width": pulse_width(time, dwin, WINDOW_AT + WARMUP * T_REF), "cost": cost(output),
            "cpu": cpu_seconds(output)}


def seeded_copy(cells, name, seed, drawn=True):
    """One subcircuit, renamed with the seed, with delvtrand on every FinFET.

    Each device's threshold offset is drawn with sigma 10 mV over the square root of its fin count. With
    drawn false the devices keep their nominal thresholds.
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
        elif inside and drawn and words and words[0][0] in "nN":
            line = mismatch.offset_device(line, generator)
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


def subcircuit(cells, name):
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", cells, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"{name} is not in the netlist")
    return found.group(0) + "\n"


def seed_deck(folder, header, cells, kit, vdd, seed, drawn=True, temperature=None, codes=PUMP_CODES):
    """A seeded DAC and the seeded pump that biases it, at each pump code, at one operating point.

    The DAC is at code 127 with r0 off and the window shut, so every cell runs into the dump, and the pump
    steers DN into its own output. Both outputs are held at vdd/2. The currents are static, so this shows the
    mismatch of the array and of the mirrors and not their switching. With drawn false the copies are nominal;
    temperature replaces the corner's.
    """
    tag = run_tag(seed, temperature)
    copy = Path(folder) / f"{tag}_cells.spice"
    copy.write_text(seeded_copy(cells, "residue_dac", seed, drawn) + seeded_copy(cells, PUMP, seed, drawn))
    bias = Path(folder) / f"{tag}_bias.spice"
    bias.write_text(subcircuit(cells, "bias"))
    levels = {"icp": bits(codes[0], 5), "trim": bits(128, 8), "code": bits(127, 7), "r0en": [0], "offset": bits(0, 8),
              "up": [0], "upb": [1], "dn": [1], "dnb": [0], "hold": [0], "hold_mid": [0]}
    lines = [f"* residue_dac and {PUMP} currents with mismatch seed {seed}", f".include {header}", f".include {copy}",
             f".include {bias}", f".include {kit}", "vsupply vdd 0 {vdd}", "vwindow dwin_n 0 {vdd}",
             f"xwindow 0 vdd dwin_n dwin {INVERTER}"]
    if temperature is not None:
        # A .temp after the header's overrides it
        lines.insert(2, f".temp {temperature:g}")
    lines += bias_lines()

    # Static inputs through kit inverters
    ports = {}
    for word, values in levels.items():
        ports[word] = []
        for bit, node in zip(range(len(values) - 1, -1, -1), port_names(word, len(values))):
            level = "0" if values[bit] else "{vdd}"
            lines += [f"v{node} {node}_n 0 {level}", f"x{node} 0 vdd {node}_n {node} {INVERTER}"]
            ports[word].append(node)
    dac_ports = " ".join(node for word in ("icp", "trim", "code", "r0en", "offset") for node in ports[word])
    pump_ports = " ".join(node for word in ("icp", "up", "upb", "dn", "dnb", "hold", "hold_mid") for node in ports[word])
    lines += ["vout out 0 {vdd/2}", "vdacout dacout 0 {vdd/2}",
              f"xpumpcopy vdd 0 vbn {pump_ports} vlow vmid out nbias {PUMP}_seed{seed}",
              f"xcopy vdd 0 vbn nbias {dac_ports} dwin dacout residue_dac_seed{seed}"]

    # A 10 Gohm shunt at every node: without it the operating point was not found at one pump code of one seed
    # at tt and at 0 C at ss, even from nodesets walked down from 105 C (1e11 and 1e12 failed there too). It
    # adds 70 pA at most to a node, 0.12 % of the smallest cell and 0.01 % of the full scale and the pump.
    lines += [".options rshunt=1e10", ".control"]

    # Each cell's current and the pump's DN current at every pump code
    for code in codes:
        for bit, node in zip(range(4, -1, -1), port_names("icp", 5)):
            lines.append(f"alter v{node} dc={0 if code >> bit & 1 else vdd}")
        lines += ["op", f"let pump{code} = -i(vout)", f"print pump{code}"]
        for tag in CELL_TAGS[:7]:
            lines += [f"let cell{code}x{tag} = -@n.xcopy.ncell{tag}_1[ids]", f"print cell{code}x{tag}"]
    lines += ["echo run_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_tag(seed, temperature):
    return f"seed{seed}" + ("" if temperature is None else f"_t{temperature:g}")


def run_seed(folder, header, cells, kit, vdd, seed, drawn=True, temperature=None, codes=PUMP_CODES):
    log(f"seed {seed}: {'seeded' if drawn else 'nominal'} DAC and pump at pump codes "
        f"{', '.join(map(str, codes))}" + ("" if temperature is None else f", {temperature:g} C"))
    text = seed_deck(folder, header, cells, kit, vdd, seed, drawn, temperature, codes)
    try:
        values, _ = ngspice.run(text, folder, run_tag(seed, temperature), expect=("run_done",))
    except ngspice.SimulationError:
        if "Timestep too small" not in (Path(folder) / f"{run_tag(seed, temperature)}.log").read_text(errors="replace"):
            raise
        log(f"seed {seed}: no operating point, walking it down from 105 C")
        guesses = warm_nodesets(text, folder, run_tag(seed, temperature), header, temperature)
        text = text.replace(".control", guesses + "\n.control", 1)
        values, _ = ngspice.run(text, folder, run_tag(seed, temperature), expect=("run_done",))
    return {code: ([values[f"cell{code}x{tag}"] for tag in CELL_TAGS[:7]], values[f"pump{code}"]) for code in codes}


def ratio_drift(ends, here):
    """Full scale over the pump at each end of the temperature range, in percent from the ratio at here.

    ends maps each end's temperature to a map of pump code to (seven bit currents, pump DN current); here is
    that map at the corner's own temperature.
    """
    out = {}
    for end, found in ends.items():
        for code, (cells, pump) in found.items():
            ratio, reference = sum(cells) / pump, sum(here[code][0]) / here[code][1]
            if not (np.isfinite(ratio) and np.isfinite(reference) and reference > 0):
                raise ValueError(f"no DAC-to-pump ratio at code {code}")
            side = "cold" if end == COLD else "hot"
            out[f"icp{code}_ratio_{side}_pct"] = 100 * (ratio / reference - 1)
    return out


def spread(seeds):
    """INL and DNL at 3 sigma and the full scale against the pump over the seeds, at each pump code.

    seeds holds, for each seed, a map of pump code to (seven bit currents, pump DN current).
    """
    out = {}
    for code in PUMP_CODES:
        inl, dnl, full, pump = [], [], [], []
        for found in seeds:
            weights, dn = found[code]
            code_inl, code_dnl = step_linearity(weights)
            inl.append(code_inl)
            dnl.append(code_dnl)
            full.append(sum(weights))
            pump.append(dn)
        inl, dnl = np.array(inl), np.array(dnl)
        mean, relative = ratio_spread(full, pump)
        out.update({
            f"icp{code}_inl_3sigma_lsb": float(3 * np.max(np.std(inl, axis=0, ddof=1))),
            f"icp{code}_dnl_3sigma_lsb": float(3 * np.max(np.std(dnl, axis=0, ddof=1))),
            f"icp{code}_inl_worst_seed_lsb": float(np.max(np.abs(inl))),
            f"icp{code}_fullscale_to_pump_mean": mean,
            f"icp{code}_fullscale_to_pump_3sigma_pct": 100 * relative,
        })
    return out


def pump_currents(folder, header, netlist, kit, vdd):
    """DN current of the nominal pump into vdd/2 at each pump code."""
    lines = ["* pump DN current at each pump code", f".include {header}", f".include {netlist}", f".include {kit}",
             "vsupply vdd 0 {vdd}", "vpumpout pumpout 0 {vdd/2}"]
    lines += bias_lines()
    for node, level in (("up", 0), ("upb", 1), ("dn", 1), ("dnb", 0), ("hold", 0), ("hold_mid", 0)):
        lines += [f"v{node} {node}_n 0 {0 if level else '{vdd}'}", f"x{node} 0 vdd {node}_n {node} {INVERTER}"]
    for node in port_names("icp", 5):
        lines += [f"v{node} {node}_n 0 {{vdd}}", f"x{node} 0 vdd {node}_n {node} {INVERTER}"]
    icp = " ".join(port_names("icp", 5))
    lines += [f"xpump vdd 0 vbn {icp} up upb dn dnb hold hold_mid vlow vmid pumpout nbias {PUMP}", ".control"]
    for code in PUMP_CODES:
        for bit, node in zip(range(4, -1, -1), port_names("icp", 5)):
            lines.append(f"alter v{node} dc={0 if code >> bit & 1 else vdd}")
        lines += ["op", f"let pump{code} = -i(vpumpout)", f"print pump{code}"]
    lines += ["echo run_done = 1", ".endc", ".end"]
    values, _ = ngspice.run("\n".join(lines) + "\n", folder, "pump_dn", expect=("run_done",))
    return {code: values[f"pump{code}"] for code in PUMP_CODES}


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


def cpu_seconds(output):
    seconds = re.search(r"[Tt]ransient analysis time\s*=\s*([0-9.eE+-]+)", output)
    return float(seconds.group(1)) if seconds else float("nan")


def sequence(icp, lock_hold=None):
    """Periods at one pump code, and the index of each measured setting.

    A trim change gets one period to settle before it is read. A gain against the output's voltage is read as a
    pair, code 0 then code 127, after HOLD_SETTLE periods at the pair's hold, and set against a pair read the
    same way at vdd/2. With lock_hold, a share of vdd, the gain is also read with the output held there.
    """
    base = {"icp": icp}
    periods = [dict(base)] * WARMUP
    marks = {}

    def add(name, setting, settle=0):
        periods.extend([{**base, **setting}] * settle)
        marks[name] = len(periods)
        periods.append({**base, **setting})

    # Read the half-LSB offset step beside a settled zero, before the large offsets disturb the dump loop
    add("code0", {"code": 0})
    add("offset_step", {"offset": 1})
    for code in CODES[1:]:
        add(f"code{code}", {"code": code})
    add("r0", {"r0en": 1})
    add("offset_low", {"offset": -128})
    add("offset_high", {"offset": 127})
    add("zero_again", {}, settle=1)
    for name, setting in (("trim0", {"trim": 0}), ("trim255", {"trim": 255})):
        add(f"{name}_full", {**setting, "code": 127}, settle=1)
    # Pairs at vdd/2, the window's ends and the lock point, each after the same settling
    holds = []
    if icp == NOMINAL["icp"]:
        holds += [("vlow", 0.3), ("vhigh", 0.7)]
    if lock_hold is not None:
        holds.append(("lock", lock_hold))
    if holds:
        holds.insert(0, ("mid", NOMINAL["hold"]))
    for name, hold in holds:
        add(f"{name}_zero", {"hold": hold}, settle=HOLD_SETTLE)
        add(f"{name}_full", {"hold": hold, "code": 127})
    return periods, marks


def figures_at(icp, result, marks, pump_current, vdd):
    charges = result["charges"]

    def at(name):
        return charges[marks[name]]

    lsb_pump = pump_lsb_charge(pump_current)
    found = linearity({code: at(f"code{code}") for code in CODES}, lsb_pump)
    lsb = found["lsb_charge"]
    zero = at("code0")

    # Trim is read against the nominal zero-code charge, which moves under 0.5 % of full scale with trim
    def gain(name):
        zero_code = at(f"{name}_zero") if f"{name}_zero" in marks else zero
        return (at(f"{name}_full") - zero_code) / 127 / lsb

    out = {
        "pump_dn_ua": pump_current * 1e6,
        "lsb_charge_fc": lsb * 1e15,
        "lsb_to_pump_ratio": lsb / lsb_pump,
        "dnl_max_lsb": found["dnl_max_lsb"],
        "inl_max_lsb": found["inl_max_lsb"],
        "zero_code_charge_fc": zero * 1e15,
        "zero_code_lsb": zero / lsb,
        "zero_code_drift_lsb": (at("zero_again") - zero) / lsb,
        "r0_leg_lsb": (at("r0") - zero) / lsb,
        "offset_low_lsb": (at("offset_low") - zero) / lsb,
        "offset_high_lsb": (at("offset_high") - zero) / lsb,
        "offset_step_lsb": (at("offset_step") - zero) / lsb,
        "trim_low_pct": 100 * (gain("trim0") - 1),
        "trim_high_pct": 100 * (gain("trim255") - 1),
    }
    # Gains against the pair at vdd/2, which is read as they are; against the code sweep's LSB a pair reads
    # a few tenths of a percent apart from its history alone
    if "mid_zero" in marks:
        out["gain_mid_pct"] = 100 * (gain("mid") - 1)
    for name in ("vlow", "vhigh", "lock"):
        if f"{name}_zero" in marks:
            out[f"gain_{name}_pct"] = 100 * (gain(name) / gain("mid") - 1)
    # Feedthrough at the window's edges: charge on the held node less the output devices' channel charge
    if "devices" in result:
        for code in CODES:
            out[f"feedthrough_code{code}_fc"] = 1e15 * (at(f"code{code}") - result["devices"][marks[f"code{code}"]])
    if icp == PUMP_CODES[-1]:
        out["power_fullscale_uw"] = result["supply"][marks["code127"]] / T_REF * vdd * 1e6
    out["zero_code_share_of_offset_pct"] = 100 * offset_headroom(out["zero_code_lsb"], 0.0, out["offset_low_lsb"],
                                                                 out["offset_high_lsb"])
    return {f"icp{icp}_{name}": value for name, value in out.items()}


def main():
    header, netlist, folder = ngspice.corner()
    vdd = ngspice.corner_value("vdd")
    cells = netlist.read_text()
    for name in ("residue_dac", PUMP, "bias"):
        if not re.search(rf"^\.subckt\s+{name}\s", cells, re.M | re.I):
            raise ngspice.SimulationError(f"{name} is not in the cell netlist")
    kit = Path(folder) / "kit_cells.spice"
    kit.write_text(kitcells.extract([INVERTER]))
    begun = clock.time()

    # Pump DN current at each code, then one transient per pump code and the seeded operating points
    pump = pump_currents(folder, header, netlist, kit, vdd)
    # The lock pair read at vdd/2 too, where its gain must match the pair at vdd/2 before it
    plans = {icp: sequence(icp, NOMINAL["hold"]) for icp in PUMP_CODES}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {icp: pool.submit(run_case, f"icp{icp}", folder, header, netlist, kit, periods)
                for icp, (periods, _) in plans.items()}
        seed_jobs = [pool.submit(run_seed, folder, header, cells, kit, vdd, seed) for seed in SEEDS]
        here = ngspice.header_temperature(header)
        temperatures = sorted({COLD, HOT, here})
        ratio_jobs = {end: pool.submit(run_seed, folder, header, cells, kit, vdd, 0, False,
                                       None if end == here else end, RATIO_CODES) for end in temperatures}
        results = {icp: job.result() for icp, job in jobs.items()}
        seeds = [job.result() for job in seed_jobs]
        ratios = {end: job.result() for end, job in ratio_jobs.items()}

    out = {"mismatch_seeds": len(SEEDS), "mismatch_sigma_one_fin_mv": 1e3 * mismatch.SIGMA_ONE_FIN}
    for icp in PUMP_CODES:
        out.update(figures_at(icp, results[icp], plans[icp][1], pump[icp], vdd))
    out.update(spread(seeds))

    # Full scale over the pump at 0 and 105 C against the corner's own temperature
    out["ratio_temperature_c"] = here
    drift = ratio_drift({end: ratios[end] for end in (COLD, HOT)}, ratios[here])
    out.update(drift)
    out["dac_pump_ratio_drift_pct"] = max(drift.values(), key=abs)

    # Worst cases over the pump codes
    def worst(suffix, pick=max, key=abs):
        return pick((out[f"icp{icp}_{suffix}"] for icp in PUMP_CODES), key=key)

    out["zero_code_share_max_pct"] = worst("zero_code_share_of_offset_pct")
    out["lsb_to_pump_ratio_worst"] = worst("lsb_to_pump_ratio", key=lambda value: abs(value - 1))
    out["inl_3sigma_max_lsb"] = worst("inl_3sigma_lsb")
    out["dnl_3sigma_max_lsb"] = worst("dnl_3sigma_lsb")
    out["fullscale_to_pump_3sigma_max_pct"] = worst("fullscale_to_pump_3sigma_pct")
    out["trim_low_worst_pct"] = worst("trim_low_pct", pick=max, key=lambda value: value)
    out["trim_high_worst_pct"] = worst("trim_high_pct", pick=min, key=lambda value: value)
    feedthrough = [out[f"icp{icp}_feedthrough_code{code}_fc"] for icp in PUMP_CODES for code in CODES]
    out["feedthrough_min_fc"] = min(feedthrough)
    out["feedthrough_max_fc"] = max(feedthrough)
    out["dwin_width_ps"] = results[NOMINAL["icp"]]["width"] * 1e12
    out["ms_per_step"] = max(result["cost"] for result in results.values())
    out["transient_cpu_s"] = sum(result["cpu"] for result in results.values())
    out["wall_s"] = clock.time() - begun
    for name, value in out.items():
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    # Fail on a spread that the trim cannot cover or a zero-code charge that leaves the leg no spare reach
    if out["fullscale_to_pump_3sigma_max_pct"] > 100 * RATIO_SPREAD_LIMIT:
        raise ngspice.SimulationError("the DAC-to-pump spread at 3 sigma is beyond the trim's 30 %")
    if out["zero_code_share_max_pct"] > 100 * (1 - OFFSET_SPARE):
        raise ngspice.SimulationError("the zero-code charge takes more than three quarters of the offset leg")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"dac: {error}", file=sys.stderr)
        sys.exit(1)
