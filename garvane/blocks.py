"""Block parameters of the loop model"""
import importlib.util
import json
import os
import re
import resource
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

import numpy as np

from garvane import kitcells, loopdeck, mismatch, ngspice, rules

ROOT = Path(__file__).resolve().parent.parent
BANDS = 16
DAC_BITS = 7
CELLS = ("bias", "pfd", "pfd_replica", "charge_pump", "residue_dac", "loop_filter", "ring_vco", "clock_buffer",
         "divider", "bang_bang")
INVERTERS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

# Ring and pump grids, as shares of vdd, a little beyond the control window of 0.3 to 0.7
RING_LEVELS = np.linspace(0.25, 0.75, 11)
PUMP_LEVELS = np.linspace(0.25, 0.75, 11)
PUMP_CODES = (16, 20, 24, 28, 31)

# Reach the pump's held source 0.27 of vdd either side of mid-window, because out sits up to
# 10 mV beyond the source through its 100 ohm and must still cover 0.25 to 0.75 of vdd
PUMP_SPAN = 0.27

# Detector phases t_fb - t_ref, dense near zero
PFD_STEPS_PS = (0, 1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 80, 110, 150)

# The detector driving the pump: fb's lead on ref in seconds (DN pulses first, then UP), each for
# PULSE_REPEAT reference cycles of which the last is read; 20 and 140 ps span the 16 to 128 LSB of a move.
# The deck powers up from zero, and the bias and pump settle within six cycles of the first lead.
PULSE_LEADS_S = (140e-12, 20e-12, -20e-12, -140e-12)
PULSE_REPEAT = 3
PULSE_WARMUP = 6

# The ring, pump and DAC on vctrl besides the filter, read at a loop frequency with the ring held at its
# mid-rail operating point, the pump between pulses and the DAC's window closed
LOAD_FREQUENCY = 10e6
LOAD_BAND = 8
LOAD_PARTS = ("ring", "pump", "dac")

COLD, HOT = 0.0, 105.0
RATIO_CODE = 24
_BENCH_LOADING = threading.RLock()
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class Blocks(NamedTuple):
    """The loop's blocks at one corner as their benches measured them, in SI units.

    Phases and widths are in seconds, currents in amperes, frequencies in hertz.
    """
    corner: str
    vdd: float
    temperature: float
    rscale: float
    cscale: float

    # Loop filter: zero resistor, integrating and ripple capacitors, scaled
    filter_r: float
    filter_c1: float
    filter_c2: float

    # Ring with its buffer and divider loads: clk frequency of every band
    ring_vctrl: np.ndarray
    ring_hz: np.ndarray

    # Pump current into and out of the filter node, UP or DN alone, at each code
    pump_codes: np.ndarray
    pump_vctrl: np.ndarray
    pump_up_a: np.ndarray
    pump_dn_a: np.ndarray

    # Residue DAC at the pump codes it was measured at, nominal devices, trim 128
    dac_codes: np.ndarray
    dac_lsb_ratio: np.ndarray
    dac_zero_lsb: np.ndarray
    dac_r0_lsb: np.ndarray
    dac_offset_step_lsb: np.ndarray
    dac_trim_low_pct: np.ndarray
    dac_trim_high_pct: np.ndarray
    dac_gain_vlow_pct: float
    dac_gain_vhigh_pct: float

    # Static bit currents over the pump's LSB, nominal and per mismatch seed
    dac_bits_nominal: np.ndarray
    dac_bits_seeds: np.ndarray

    # DAC full scale over the pump at 0 C and 105 C, each over its value at the corner's temperature
    dac_ratio_cold: float
    dac_ratio_hot: float

    # Detector: UP and DN widths against fb's time after ref
    pfd_phase_s: np.ndarray
    pfd_up_s: np.ndarray
    pfd_dn_s: np.ndarray

    # Sampler: fb's lead on ref at which q flips, fb and fb1 selected
    bb_flip_s: np.ndarray

    # Divider: clk to fb delay, and skew of fb1 against fb plus one VCO period
    divider_delay_s: float
    delta_nominal_s: float
    delta_seeds_s: np.ndarray

    # The detector driving the pump: charge per second of phase, UP and DN, over what the DC currents and
    # the detector's widths give
    pump_pulse_up: float
    pump_pulse_dn: float

    # Capacitance of the ring, pump and DAC on vctrl, in parallel with the filter's ripple capacitor
    vctrl_load_f: float

    # Sampler at each mismatch seed, in the order of delta_seeds_s: flip point with fb, then with fb1. It comes
    # last with no value so that blocks built for one run at nominal devices can leave it out; check() and
    # load() refuse a record without it.
    bb_flip_seeds_s: np.ndarray = None


UNITS = {
    "vdd": "V", "temperature": "C", "rscale": "", "cscale": "", "filter_r": "Ohm", "filter_c1": "F",
    "filter_c2": "F", "ring_vctrl": "V", "ring_hz": "Hz", "pump_codes": "", "pump_vctrl": "V", "pump_up_a": "A",
    "pump_dn_a": "A", "dac_codes": "", "dac_lsb_ratio": "", "dac_zero_lsb": "LSB", "dac_r0_lsb": "LSB",
    "dac_offset_step_lsb": "LSB", "dac_trim_low_pct": "%", "dac_trim_high_pct": "%", "dac_gain_vlow_pct": "%",
    "dac_gain_vhigh_pct": "%", "dac_bits_nominal": "pump LSB", "dac_bits_seeds": "pump LSB", "dac_ratio_cold": "",
    "dac_ratio_hot": "", "pfd_phase_s": "s", "pfd_up_s": "s", "pfd_dn_s": "s", "bb_flip_s": "s",
    "divider_delay_s": "s", "delta_nominal_s": "s", "delta_seeds_s": "s", "pump_pulse_up": "",
    "pump_pulse_dn": "", "vctrl_load_f": "F", "bb_flip_seeds_s": "s",
}


def save(blocks, path):
    data = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
            for name, value in blocks._asdict().items()}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    data = json.loads(Path(path).read_text())
    missing = [name for name in Blocks._fields if data.get(name) is None]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return Blocks(**{name: (np.array(value, dtype=float) if isinstance(value, list) else value)
                     for name, value in ((name, data[name]) for name in Blocks._fields)})


def progress(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Netlist and header reading

def spice_number(text):
    """A SPICE number such as 3.66k, 905f or 1.5e-16, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def header_params(text):
    """Parameters of a corner header's .param lines whose values are plain numbers, by lower-case name."""
    found = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if len(words) < 2 or words[0].lower() != ".param":
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", words[1]):
            try:
                found[name.lower()] = spice_number(value)
            except ValueError:
                continue
    return found


header_temperature = ngspice.header_temperature


def element_value(text, params):
    """An element's value: a number, or a product of numbers and parameters in braces such as {3.66k*rscale}."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    value = 1.0
    for factor in body.split("*"):
        factor = factor.strip()
        if re.fullmatch(r"[A-Za-z_]\w*", factor):
            if factor.lower() not in params:
                raise ValueError(f"'{factor}' in '{text}' is not a parameter of the header")
            value *= params[factor.lower()]
        else:
            value *= spice_number(factor)
    return value


def loop_filter(netlist_text, params):
    """Zero resistor, integrating and ripple capacitance of the loop_filter subcircuit, with the corner's scales.

    The zero resistor is the one resistor, from the filter's first port to an inner node. The integrating
    capacitance is every capacitor from that node to the second port, the ripple capacitance every capacitor
    from the first port to the second, wiring loads included.
    """
    lines, ports = [], None
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", "loop_filter"]:
            ports = words[2:]
        elif ports is not None and words and words[0].lower() == ".ends":
            break
        elif ports is not None and words and words[0][0] not in "*.":
            lines.append(words)
    if ports is None or len(ports) != 2:
        raise ValueError("the netlist has no loop_filter subcircuit with two ports")
    control, ground = ports
    resistors = [words for words in lines if words[0][0] in "rR"]
    capacitors = [words for words in lines if words[0][0] in "cC"]
    others = [words[0] for words in lines if words[0][0] not in "rRcC"]
    if others:
        raise ValueError(f"loop_filter holds {', '.join(others)}, neither a resistor nor a capacitor")
    if len(resistors) != 1:
        raise ValueError(f"loop_filter holds {len(resistors)} resistors, not one")
    ends = set(resistors[0][1:3])
    if control not in ends or ends & {ground} or len(ends) != 2:
        raise ValueError(f"{resistors[0][0]} does not run from {control} to an inner node")
    zero = (ends - {control}).pop()

    def capacitance(node):
        chosen = [words for words in capacitors if set(words[1:3]) == {node, ground}]
        if not chosen:
            raise ValueError(f"loop_filter has no capacitor from {node} to {ground}")
        return sum(element_value(words[3], params) for words in chosen)

    stray = [words[0] for words in capacitors if ground not in words[1:3]]
    if stray:
        raise ValueError(f"{', '.join(stray)} of loop_filter does not reach {ground}")
    return element_value(resistors[0][3], params), capacitance(zero), capacitance(control)


def corner_scale(params, name):
    """rscale or cscale from the header, or from signoff's environment when the header does not set it."""
    if name in params:
        return params[name]
    return ngspice.corner_value(name)


def bench(name):
    """A bench script of benches/ as a module, loaded once."""
    key = f"garvane_blocks_{name}"

    # Hold other threads off a module that is still loading
    with _BENCH_LOADING:
        if key not in sys.modules:
            spec = importlib.util.spec_from_file_location(key, ROOT / "benches" / f"{name}.py")
            module = importlib.util.module_from_spec(spec)
            sys.modules[key] = module
            spec.loader.exec_module(module)
    return sys.modules[key]


def pfd_errors():
    """Phase steps of the detector deck in ps, the warm-up cycles first, then ascending."""
    steps = sorted({sign * step for step in PFD_STEPS_PS for sign in (-1, 1)})
    return (0,) * bench("pfd").WARMUP + tuple(steps)


def sorted_widths(phases, up, dn):
    """Detector widths in order of phase; phases that repeat fail."""
    phases, up, dn = (np.asarray(values, dtype=float) for values in (phases, up, dn))
    if not (phases.shape == up.shape == dn.shape) or phases.ndim != 1 or phases.size < 3:
        raise ValueError("phases and widths must be equal one-dimensional arrays of three or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise ValueError("a phase or width is not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("a detector width is not positive")
    order = np.argsort(phases, kind="stable")
    if np.any(np.diff(phases[order]) <= 0):
        raise ValueError("two detector cycles have the same phase")
    return phases[order], up[order], dn[order]


def in_order(netlist_text, names):
    """The netlist's subcircuits with the named ones first, in the order given.

    garvane.mismatch draws its offsets device by device down the netlist, so a seed gives the divider bench's
    draws only with its cells in the order of its signoff netlist.
    """
    cells = loopdeck.split_subcircuits(netlist_text)
    missing = [name for name in names if name not in cells]
    if missing:
        raise ValueError(f"the netlist has no {', '.join(missing)}")
    rest = [text for name, text in cells.items() if name not in names]
    return "\n".join([cells[name] for name in names] + rest) + "\n"


def bits_in_lsb(cells, pump):
    """Cell currents over the pump's LSB, Icp/128."""
    cells = np.asarray(cells, dtype=float)
    if cells.shape != (DAC_BITS,) or not np.all(np.isfinite(cells)) or np.any(cells <= 0):
        raise ValueError(f"need {DAC_BITS} positive cell currents, not {cells.tolist()}")
    if not np.isfinite(pump) or not pump > 0:
        raise ValueError(f"the pump current {pump} is not positive")
    return cells / (pump / 128)


# Block runs, each in its own folder

def ring_curves(context, folder):
    header, netlist, kit, vdd = context
    vctrl, curves, _ = bench("ring").sweep(header, netlist, kit, folder, vdd, levels=RING_LEVELS * vdd)
    return np.asarray(vctrl, dtype=float), 1e9 * curves


def pump_currents(context, folder, code):
    """UP current sourced and DN current sunk at one pump code, on the pump grid, both positive."""
    header, netlist, kit, vdd = context
    pump = bench("pump")
    pump.run_sweeps(header, netlist, kit, vdd, folder, [(code, "up"), (code, "dn")], PUMP_SPAN)
    currents = {}

    # Read the held source's current, positive out of the pump
    for state, sign in (("up", 1), ("dn", -1)):
        sweep, (vout, current) = ngspice.read_wrdata(folder / f"dc_{code}_{state}.dat")
        vout, current = pump.rising_part(sweep, vout, current)
        currents[state] = sign * pump.on_grid(vout, current, PUMP_LEVELS * vdd)
        if np.any(currents[state] <= 0):
            raise ValueError(f"the pump's {state.upper()} current at code {code} is not positive over the grid")
    return currents["up"], currents["dn"]


def pulse_deck(header, netlist, kit, vdd, code, vheld):
    """The detector driving the pump at one code into a source held at vheld, fb leading ref by each of
    PULSE_LEADS_S in turn."""
    pump, pfd = bench("pump"), bench("pfd")
    errors = [-PULSE_LEADS_S[0]] * PULSE_WARMUP + [-lead for lead in PULSE_LEADS_S for _ in range(PULSE_REPEAT)]
    rises = [1e-9 + index * pfd.T_REF for index in range(len(errors))]
    stop = rises[-1] + pfd.T_REF
    lines = pump.opening(header, netlist, kit, "the detector driving the pump into a held node")

    # Ramp both supplies from zero: the operating point of detector and pump together is not always found
    lines = [line.replace(" {vdd}", " pwl(0 0 200p {vdd})") if line.startswith(("vdd ", "vdrv ")) else line
             for line in lines]
    lines += pump.drivers(vdd, {"en": 1, "hold": 0, "hold_mid": 0, **pump.code_levels(code)})
    lines += pfd.clock_source("ref", "ref", rises, pfd.T_REF / 2, stop)
    lines += pfd.clock_source("fb", "fb", [rise + error for rise, error in zip(rises, errors)], pfd.T_REF / 2, stop)
    lines += ["xpfd vdd 0 ref fb up upb dn dnb pfd", pump.PUMP, pump.BIAS, f"vheld out 0 {vheld:.6f}",
              pfd.STEP_OPTIONS,
              f".tran 0.2p {stop:.6e} 0 {pfd.T_VCO / 50:.6e} uic",
              ".control", "run", "wrdata pulses.dat i(vheld)", "rusage trantime tranpoints", "echo run_done = 1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", rises


def pump_pulses(context, folder, code, vheld=None):
    """Charge into the held node over the last reference cycle of each lead of PULSE_LEADS_S, in coulombs.

    vheld defaults to mid-window.
    """
    header, netlist, kit, vdd = context
    text, rises = pulse_deck(header, netlist, kit, vdd, code, 0.5 * vdd if vheld is None else vheld)
    bench("pfd").simulate("pulses", folder, text)
    time, (held,) = ngspice.read_wrdata(Path(folder) / "pulses.dat")
    charges = []
    for rise in rises[PULSE_WARMUP + PULSE_REPEAT - 1::PULSE_REPEAT]:
        # The source's current is positive where the pump drives charge into the node
        span = (time >= rise - 1e-9) & (time <= rise + 2e-9)
        charges.append(float(np.trapezoid(held[span], time[span])))
    return np.array(charges)


def pulse_gains(charges, vheld, pump_vctrl, up, dn, pfd_phase_s, pfd_up_s, pfd_dn_s):
    """UP and DN charge per second of phase from pump_pulses over the DC currents times the detector's widths.

    Each is the slope between the two leads of its sign, so the charge that does not move with phase
    (the overlap of both outputs, the switches' edges) drops out.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (len(PULSE_LEADS_S),) or not np.all(np.isfinite(charges)):
        raise ValueError(f"need {len(PULSE_LEADS_S)} finite charges, not {charges.tolist()}")
    current_up = float(np.interp(vheld, pump_vctrl, up))
    current_dn = float(np.interp(vheld, pump_vctrl, dn))
    tables = tuple(np.asarray(values, dtype=float) for values in (pfd_phase_s, pfd_up_s, pfd_dn_s))

    def expected(lead):
        width_up, width_dn = rules.widths(-lead, *tables)
        return current_up * width_up - current_dn * width_dn

    gains = []
    for first, second in ((2, 3), (0, 1)):
        lead_a, lead_b = PULSE_LEADS_S[first], PULSE_LEADS_S[second]
        wanted = expected(lead_a) - expected(lead_b)
        if wanted == 0:
            raise ValueError(f"the widths give no charge between leads {lead_a:.3g} and {lead_b:.3g} s")
        gains.append((charges[first] - charges[second]) / wanted)
    if not all(0.5 < gain < 1.5 for gain in gains):
        raise ValueError(f"the pulses' charge is {gains[0]:.3f} (UP) and {gains[1]:.3f} (DN) of what the DC "
                         f"currents and widths give, outside 0.5 to 1.5")
    return gains[0], gains[1]


def load_deck(header, netlist, vctrl, band, code, parts, nbias=None):
    """Each part of parts on its own copy of vctrl, driven by a source with an AC magnitude of one.

    A DAC read without the pump takes the pump's reference gate from nbias, in volts."""
    ring, pump, dac = (part in parts for part in LOAD_PARTS)
    lines = ["* capacitance on vctrl", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}"]
    levels = [(f"band{bit}", band >> bit & 1) for bit in range(4)]
    levels += [(f"icp{bit}", code >> bit & 1) for bit in range(5)]
    lines += [f"v{name} {name} 0 {{vdd*{level}}}" for name, level in levels]
    if ring:
        lines += [f"vring vring 0 dc {vctrl:.6f} ac 1", "xvco vdd 0 vbn vring band3 band2 band1 band0 out ring_vco"]
    if ring or pump or dac:
        lines += ["ven en 0 {vdd}", "xbias vdd 0 en vbn vmid vlow bias"]
    if pump:
        # Both steering pairs rest as between detector pulses
        lines += ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "vhold hold 0 0",
                  "vhold_mid hold_mid 0 0", f"vpump vpump 0 dc {vctrl:.6f} ac 1",
                  "xpump vdd 0 vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid vpump nbias "
                  "charge_pump"]
    elif dac:
        # The DAC takes its bias from the pump's reference gate, which is static here. With the pump beside
        # it the operating point was not found at ff and 0 C, so the gate comes from the pump's own deck.
        if nbias is None:
            raise ValueError("a DAC read without the pump needs the pump's nbias")
        lines += [f"vnbias nbias 0 {nbias:.6f}"]
    if dac:
        # Code 0, trim and offset at mid-scale, window closed
        bits = [f"trim{bit}" for bit in range(7, -1, -1)] + [f"code{bit}" for bit in range(6, -1, -1)]
        bits += ["r0en"] + [f"offset{bit}" for bit in range(7, -1, -1)]
        lines += [f"v{name} {name} 0 {{vdd*{1 if name in ('trim7', 'offset7') else 0}}}" for name in bits]
        lines += ["vdwin dwin 0 0", f"vdac vdac 0 dc {vctrl:.6f} ac 1",
                  f"xdac vdd 0 vbn nbias icp4 icp3 icp2 icp1 icp0 {' '.join(bits)} dwin vdac residue_dac"]
    lines += [".control", "op"]
    if pump:
        lines += ["let pump_nbias_v = v(nbias)", "print pump_nbias_v"]
    lines += [f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}"]
    for part in parts:
        lines += [f"let {part}_load_f = -imag(i(v{part}))/(2*pi*{LOAD_FREQUENCY:g})", f"print {part}_load_f"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vctrl_load(context, folder, band=LOAD_BAND, code=RATIO_CODE, vctrl=None, parts=LOAD_PARTS):
    """Capacitance of each part of parts on vctrl in farads, by part, at vctrl (mid-window by default)."""
    header, netlist, _, vdd = context
    unknown = set(parts) - set(LOAD_PARTS)
    if unknown or not parts:
        raise ValueError(f"parts must be some of {', '.join(LOAD_PARTS)}, not {parts}")

    # Read each part on its own: the operating point of pump and DAC together is not always found
    # The DAC's bias comes from the pump's run, so the pump is read first whenever the DAC is
    level = 0.5 * vdd if vctrl is None else vctrl
    runs = [part for part in LOAD_PARTS if part in parts or (part == "pump" and "dac" in parts)]
    loads, nbias = {}, None
    for part in runs:
        text = load_deck(header, netlist, level, band, code, (part,), nbias=nbias)
        expect = (f"{part}_load_f",) + (("pump_nbias_v",) if part == "pump" else ())
        values, _ = ngspice.run(text, folder, f"{part}_load", expect=expect)
        if part == "pump":
            nbias = values["pump_nbias_v"]
        if part in parts:
            loads[part] = values[f"{part}_load_f"]
    if not all(0 < value < 1e-11 for value in loads.values()):
        raise ValueError(f"a load on vctrl is outside 0 to 10 pF: {loads}")
    return loads


def dac_window(context, folder, icp, lock_hold=None):
    header, netlist, kit, _ = context
    dac = bench("dac")
    periods, marks = dac.sequence(icp, lock_hold)
    return dac.run_case(f"icp{icp}", folder, header, netlist, kit, periods), marks


def dac_pump(context, folder):
    header, netlist, kit, vdd = context
    return bench("dac").pump_currents(folder, header, netlist, kit, vdd)


def dac_static(context, folder, seed, temperature=None):
    """Seven cell currents and the pump's DN current at each DAC pump code; seed 0 is nominal."""
    header, netlist, kit, vdd = context
    return bench("dac").run_seed(folder, header, netlist.read_text(), kit, vdd, seed, drawn=seed > 0,
                                 temperature=temperature)


def detector(context, folder):
    header, netlist, kit, vdd = context
    pfd = bench("pfd")
    text, rises = pfd.pfd_deck(header, netlist, kit, "pfd.dat", pfd_errors())
    pfd.simulate("pfd", folder, text)
    time, waves = ngspice.read_wrdata(folder / "pfd.dat")
    phases, up, dn, _ = pfd.pulses(time, waves[:6], rises, vdd)
    return sorted_widths(phases, up, dn)


def coarse_flip(context, folder, select):
    """Flip point of one input from the bench's coarse sweep, in ps."""
    header, netlist, kit, vdd = context
    pfd = bench("pfd")
    name = f"sampler{select}_coarse"
    text, rises = pfd.sampler_deck(header, netlist, kit, pfd.COARSE_PS, pfd.T_REF, select, f"{name}.dat")
    pfd.simulate(name, folder, text)
    primed = len(pfd.PRIMERS)
    values, delays, _ = pfd.decisions(folder, name, vdd, rises, pfd.T_REF, primed)
    if len(delays) != primed - 1:
        raise ValueError(f"q did not follow the primers of {pfd.PRIMERS} ps with sel = {select}")
    return pfd.flip_point(pfd.COARSE_PS[primed:], values[primed:])


def sampler(context, folder, rounds=None, tag="nominal"):
    """Lead of fb and of fb1 on ref at which q flips, in seconds.

    The coarse sweep of fb also starts the search for fb1, whose select is matched to it; fb1 gets a coarse
    sweep of its own only when that search finds no flip. rounds defaults to the pfd bench's nominal search.
    """
    header, netlist, kit, vdd = context
    pfd = bench("pfd")
    rounds = pfd.SEARCH_ROUNDS if rounds is None else rounds
    centre = coarse_flip(context, folder, 0)
    flips = [pfd.find_flip(folder, header, netlist, kit, vdd, 0, centre, tag, rounds)]
    try:
        flips.append(pfd.find_flip(folder, header, netlist, kit, vdd, 1, centre, tag, rounds))
    except ngspice.SimulationError:
        progress(f"sampler {tag}: no flip of fb1 near {centre:.2f} ps, sweeping fb1 alone")
        flips.append(pfd.find_flip(folder, header, netlist, kit, vdd, 1, coarse_flip(context, folder, 1),
                                   f"{tag}_alone", rounds))
    return 1e-12 * np.array(flips)


def sampler_seed(context, folder, seed):
    """Flip points of fb and fb1 with the seed's threshold offsets in the sampler, in seconds.

    The offsets are drawn over the divider bench's cells in its order, so the sampler gets exactly the offsets
    that it had in that seed's delta. The pfd bench draws over the sampler alone, so its seeds differ.
    """
    header, netlist, kit, vdd = context
    loaded = bench("divider").LOADED
    path = Path(folder) / f"cells_seed{seed}.spice"
    path.write_text(mismatch.mismatched(in_order(netlist.read_text(), loaded), loaded, seed))
    return sampler((header, path, kit, vdd), folder, bench("pfd").SEED_ROUNDS, f"seed{seed}")


def divider_nominal(context, folder):
    """Delay from clk to fb, and fb1's skew against fb plus one period, with nominal devices."""
    header, netlist, kit, vdd = context
    divider = bench("divider")
    frequency = divider.SKEW[0]
    record, bounds, _ = divider.run_sequence((header, netlist, kit, folder), vdd, "nominal", (divider.SKEW,))
    steady = divider.steady_edges(record, bounds[1], 1 / frequency)
    return divider.clock_to_fb(record, steady), divider.skew(record, bounds[1], 1 / frequency)


def divider_seed(context, folder, seed):
    header, netlist, kit, vdd = context
    divider = bench("divider")
    cells = in_order(netlist.read_text(), divider.LOADED)
    return 1e-12 * divider.seeded_skew((header, netlist, kit, folder), vdd, cells, seed)


# Measurement

def plan(seeds, temperature):
    """Every run as (part, label, function, arguments), longest first."""
    dac = bench("dac")
    runs = [("ring", "ring", ring_curves, ())]
    runs += [("dac windows", f"dac_icp{icp}", dac_window, (icp,)) for icp in dac.PUMP_CODES]
    runs += [("divider", "divider_nominal", divider_nominal, ())]
    runs += [("divider", f"divider_seed{seed}", divider_seed, (seed,)) for seed in seeds]
    runs += [("sampler", "sampler", sampler, ())]
    runs += [("sampler", f"sampler_seed{seed}", sampler_seed, (seed,)) for seed in seeds]
    runs += [("detector", "pfd", detector, ())]
    runs += [("pump", f"pump_icp{code}", pump_currents, (code,)) for code in PUMP_CODES]
    runs += [("pump", "pump_pulses", pump_pulses, (RATIO_CODE,))]
    runs += [("vctrl load", "vctrl_load", vctrl_load, ())]
    runs += [("dac statics", "dac_nominal", dac_static, (0,))]
    runs += [("dac statics", f"dac_seed{seed}", dac_static, (seed,)) for seed in seeds]
    runs += [("dac statics", f"dac_nominal_t{end:g}", dac_static, (0, end)) for end in (COLD, HOT)
             if end != temperature]
    runs += [("dac windows", "dac_pump", dac_pump, ())]
    return runs


def assemble(results, corner, vdd, temperature, rscale, cscale, filter_values, seeds):
    """The blocks from every run's result, by run label."""
    # Ring and pump
    ring_vctrl, ring_hz = results["ring"]
    pump_up = np.array([results[f"pump_icp{code}"][0] for code in PUMP_CODES])
    pump_dn = np.array([results[f"pump_icp{code}"][1] for code in PUMP_CODES])

    # DAC windows, read as the DAC bench reads them
    dac = bench("dac")
    window = {}
    for icp in dac.PUMP_CODES:
        result, marks = results[f"dac_icp{icp}"]
        window.update(dac.figures_at(icp, result, marks, results["dac_pump"][icp], vdd))

    def per_code(name):
        return np.array([float(window[f"icp{icp}_{name}"]) for icp in dac.PUMP_CODES])

    # Static cells over the pump's LSB, and the full scale over the pump away from the corner's temperature
    def in_lsb(found):
        return np.array([bits_in_lsb(*found[icp]) for icp in dac.PUMP_CODES])

    def full_scale(found):
        cells, pump = found[RATIO_CODE]
        return sum(cells) / pump

    # The detector driving the pump at mid-window, at the code of the DAC's ratio
    pulse_up, pulse_dn = pulse_gains(results["pump_pulses"], 0.5 * vdd, PUMP_LEVELS * vdd,
                                     *results[f"pump_icp{RATIO_CODE}"], *results["pfd"])

    ratio_here = full_scale(results["dac_nominal"])
    ends = {end: (full_scale(results[f"dac_nominal_t{end:g}"]) / ratio_here if end != temperature else 1.0)
            for end in (COLD, HOT)}

    return Blocks(
        corner=corner, vdd=float(vdd), temperature=float(temperature), rscale=float(rscale), cscale=float(cscale),
        filter_r=filter_values[0], filter_c1=filter_values[1], filter_c2=filter_values[2],
        ring_vctrl=ring_vctrl, ring_hz=ring_hz,
        pump_codes=np.array(PUMP_CODES, dtype=float), pump_vctrl=PUMP_LEVELS * vdd, pump_up_a=pump_up,
        pump_dn_a=pump_dn,
        dac_codes=np.array(dac.PUMP_CODES, dtype=float), dac_lsb_ratio=per_code("lsb_to_pump_ratio"),
        dac_zero_lsb=per_code("zero_code_lsb"), dac_r0_lsb=per_code("r0_leg_lsb"),
        dac_offset_step_lsb=per_code("offset_step_lsb"), dac_trim_low_pct=per_code("trim_low_pct"),
        dac_trim_high_pct=per_code("trim_high_pct"),
        dac_gain_vlow_pct=float(window[f"icp{dac.NOMINAL['icp']}_gain_vlow_pct"]),
        dac_gain_vhigh_pct=float(window[f"icp{dac.NOMINAL['icp']}_gain_vhigh_pct"]),
        dac_bits_nominal=in_lsb(results["dac_nominal"]),
        dac_bits_seeds=np.array([in_lsb(results[f"dac_seed{seed}"]) for seed in seeds]),
        dac_ratio_cold=float(ends[COLD]), dac_ratio_hot=float(ends[HOT]),
        pfd_phase_s=results["pfd"][0], pfd_up_s=results["pfd"][1], pfd_dn_s=results["pfd"][2],
        bb_flip_s=results["sampler"],
        divider_delay_s=float(results["divider_nominal"][0]), delta_nominal_s=float(results["divider_nominal"][1]),
        delta_seeds_s=np.array([results[f"divider_seed{seed}"] for seed in seeds]),
        pump_pulse_up=float(pulse_up), pump_pulse_dn=float(pulse_dn),
        vctrl_load_f=float(sum(results["vctrl_load"].values())),
        bb_flip_seeds_s=np.array([results[f"sampler_seed{seed}"] for seed in seeds]),
    )


def measure(header, netlist, folder, vdd, temperature, workers=2):
    """Every block parameter of the loop model at one corner, simulated in subfolders of folder.

    header and netlist are the corner's header and cell netlist, vdd its supply and temperature the
    header's .temp. At most workers ngspice runs go at once.
    """
    began, began_cpu = clock.time(), children_cpu()
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ngspice.SimulationError(f"{path} is missing")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ngspice.SimulationError("SIGNOFF_CORNER unset, so the corner has no name")
    if workers < 1:
        raise ValueError(f"workers = {workers}: at least one is needed")

    # Check the corner's header and cells
    text = netlist.read_text()
    missing = [cell for cell in CELLS if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
    if missing:
        raise ngspice.SimulationError(f"the cell netlist has no {', '.join(missing)}")
    params = header_params(header.read_text())
    here = header_temperature(header)
    if here != temperature:
        raise ngspice.SimulationError(f"the header sets {here:g} C and the call {temperature:g} C")
    if "vdd" in params and abs(params["vdd"] - vdd) > 1e-6:
        raise ngspice.SimulationError(f"the header sets vdd = {params['vdd']:g} V and the call {vdd:g} V")
    rscale, cscale = corner_scale(params, "rscale"), corner_scale(params, "cscale")
    try:
        filter_r, filter_c1, filter_c2 = loop_filter(text, params)
    except ValueError as error:
        raise ngspice.SimulationError(f"loop filter: {error}") from None

    # Load every bench before the threads start
    for name in ("ring", "pump", "dac", "pfd", "divider"):
        bench(name)
    folder.mkdir(parents=True, exist_ok=True)
    kit = folder / "kit_cells.spice"
    kit.write_text(kitcells.extract(INVERTERS))
    context = (header, netlist, kit, vdd)
    seeds = tuple(range(1, bench("divider").SEEDS + 1))
    if seeds != tuple(bench("dac").SEEDS):
        raise ngspice.SimulationError("the divider and DAC benches draw different seeds")
    runs = plan(seeds, temperature)
    progress(f"corner {corner}, {vdd:g} V, {temperature:g} C: {len(runs)} runs on {workers} workers in {folder}")
    if temperature in (COLD, HOT):
        progress(f"the corner sits at {temperature:g} C, so the DAC ratio there is 1 by definition")

    # Run every block, each run in its own folder
    def timed(label, function, arguments):
        started = clock.time()
        (folder / label).mkdir(parents=True, exist_ok=True)
        result = function(context, folder / label, *arguments)
        return result, clock.time() - started

    results, seconds = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(timed, label, function, arguments): (part, label)
                for part, label, function, arguments in runs}
        for job in as_completed(jobs):
            part, label = jobs[job]
            failure = job.exception()
            if failure is not None:
                # Let the running decks end, start no others
                pool.shutdown(wait=True, cancel_futures=True)
                raise ngspice.SimulationError(f"{label}: {failure}") from failure
            results[label], spent = job.result()
            seconds[part] = seconds.get(part, 0.0) + spent
            progress(f"{label} done in {spent:.0f} s, {len(results)} of {len(runs)} runs")

    try:
        blocks = assemble(results, corner, vdd, temperature, rscale, cscale, (filter_r, filter_c1, filter_c2),
                          seeds)
    except (ValueError, KeyError) as error:
        raise ngspice.SimulationError(f"reading the runs: {error}") from error
    check(blocks)

    # Print the cost of each part
    for part, spent in seconds.items():
        progress(f"{part}: {spent:.0f} s of run time")
    progress(f"{clock.time() - began:.0f} s of wall time on {workers} workers")
    print(f"blocks_cpu_s = {children_cpu() - began_cpu:.1f}")
    return blocks


def check(blocks):
    """Fail on a field that is not finite or not of its shape."""
    seeds = blocks.dac_bits_seeds.shape[0] if np.ndim(blocks.dac_bits_seeds) == 3 else -1
    shapes = {"ring_hz": (BANDS, blocks.ring_vctrl.size),
              "pump_up_a": (blocks.pump_codes.size, blocks.pump_vctrl.size),
              "pump_dn_a": (blocks.pump_codes.size, blocks.pump_vctrl.size),
              "dac_bits_nominal": (blocks.dac_codes.size, DAC_BITS),
              "dac_bits_seeds": (seeds, blocks.dac_codes.size, DAC_BITS),
              "pfd_up_s": blocks.pfd_phase_s.shape, "pfd_dn_s": blocks.pfd_phase_s.shape, "bb_flip_s": (2,),
              "delta_seeds_s": (seeds,), "bb_flip_seeds_s": (seeds, 2)}
    for name in ("dac_lsb_ratio", "dac_zero_lsb", "dac_r0_lsb", "dac_offset_step_lsb", "dac_trim_low_pct",
                 "dac_trim_high_pct"):
        shapes[name] = blocks.dac_codes.shape
    for name, value in blocks._asdict().items():
        if name == "corner":
            continue
        if value is None:
            raise ngspice.SimulationError(f"{name} is missing")
        if not np.all(np.isfinite(value)):
            raise ngspice.SimulationError(f"{name} holds a value that is not finite")
        if name in shapes and np.shape(value) != shapes[name]:
            raise ngspice.SimulationError(f"{name} has shape {np.shape(value)}, not {shapes[name]}")


# Report

def listed(values, unit, places=4):
    return ", ".join(f"{value:.{places}g}" for value in np.ravel(values)) + (f" {unit}" if unit else "")


def report(blocks):
    """Print every parameter with its unit on the progress stream, then a few summaries as figures."""
    progress(f"corner {blocks.corner}, vdd {blocks.vdd:g} V, {blocks.temperature:g} C, rscale {blocks.rscale:g}, "
             f"cscale {blocks.cscale:g}")
    progress(f"filter_r {blocks.filter_r:.5g} Ohm, filter_c1 {blocks.filter_c1:.5g} F, "
             f"filter_c2 {blocks.filter_c2:.5g} F")

    # Ring
    progress(f"ring_vctrl: {listed(blocks.ring_vctrl, 'V')}")
    for band, curve in enumerate(blocks.ring_hz):
        progress(f"ring_hz band {band}: {listed(curve, 'Hz', 5)}")

    # Pump
    progress(f"pump_vctrl: {listed(blocks.pump_vctrl, 'V')}")
    for name in ("pump_up_a", "pump_dn_a"):
        for code, row in zip(blocks.pump_codes, getattr(blocks, name)):
            pairs = ", ".join(f"{current:.4g} {UNITS[name]} at {level:.4g} V"
                              for current, level in zip(row, blocks.pump_vctrl))
            progress(f"{name} code {code:.0f}: {pairs}")

    # DAC
    progress(f"dac_codes: {listed(blocks.dac_codes, '')}")
    for name in ("dac_lsb_ratio", "dac_zero_lsb", "dac_r0_lsb", "dac_offset_step_lsb", "dac_trim_low_pct",
                 "dac_trim_high_pct"):
        values = ", ".join(f"{value:.5g} {UNITS[name]} at code {code:.0f}".replace("  ", " ")
                           for value, code in zip(getattr(blocks, name), blocks.dac_codes))
        progress(f"{name}: {values}")
    progress(f"dac_gain_vlow_pct {blocks.dac_gain_vlow_pct:.4g} %, "
             f"dac_gain_vhigh_pct {blocks.dac_gain_vhigh_pct:.4g} %")
    for code, row in zip(blocks.dac_codes, blocks.dac_bits_nominal):
        progress(f"dac_bits_nominal code {code:.0f}: {listed(row, 'pump LSB')}")
    for seed, table in enumerate(blocks.dac_bits_seeds, 1):
        for code, row in zip(blocks.dac_codes, table):
            progress(f"dac_bits_seeds seed {seed} code {code:.0f}: {listed(row, 'pump LSB')}")
    progress(f"dac_ratio_cold {blocks.dac_ratio_cold:.6f}, dac_ratio_hot {blocks.dac_ratio_hot:.6f}")

    # Detector, sampler and divider
    for phase, up, dn in zip(blocks.pfd_phase_s, blocks.pfd_up_s, blocks.pfd_dn_s):
        progress(f"pfd at phase {phase:+.4e} s: up {up:.4e} s, dn {dn:.4e} s")
    progress(f"bb_flip_s: {blocks.bb_flip_s[0]:+.4e} s with fb, {blocks.bb_flip_s[1]:+.4e} s with fb1")
    progress(f"divider_delay_s {blocks.divider_delay_s:.4e} s, delta_nominal_s {blocks.delta_nominal_s:+.4e} s")
    progress(f"delta_seeds_s: {listed(blocks.delta_seeds_s, 's')}")
    for seed, (fb, fb1) in enumerate(blocks.bb_flip_seeds_s, 1):
        progress(f"bb_flip_seeds_s seed {seed}: {fb:+.4e} s with fb, {fb1:+.4e} s with fb1")
    progress(f"pump_pulse_up {blocks.pump_pulse_up:.5f}, pump_pulse_dn {blocks.pump_pulse_dn:.5f} of the DC "
             f"currents times the detector's widths")
    progress(f"vctrl_load_f {blocks.vctrl_load_f:.4e} F beside the filter's ripple capacitor")

    for name, value in summaries(blocks).items():
        print(f"{name} = {value:.6g}")


def summaries(blocks):
    """A few scalars of the blocks, by figure name with the unit in it."""
    vdd = blocks.vdd
    nearest = int(np.argmin(np.abs(blocks.pfd_phase_s)))
    near = np.abs(blocks.pfd_phase_s) <= 5.5e-12
    net = blocks.pfd_up_s - blocks.pfd_dn_s
    code = int(np.flatnonzero(blocks.dac_codes == RATIO_CODE)[0])
    pump = int(np.flatnonzero(blocks.pump_codes == RATIO_CODE)[0])
    full = blocks.dac_bits_seeds[:, code].sum(axis=1)
    deltas = blocks.delta_seeds_s
    flips = np.asarray(blocks.bb_flip_seeds_s)
    skews = flips[:, 1] - flips[:, 0]
    return {
        "filter_r_ohm": blocks.filter_r,
        "filter_c1_pf": 1e12 * blocks.filter_c1,
        "filter_c2_ff": 1e15 * blocks.filter_c2,
        "vctrl_load_ff": 1e15 * blocks.vctrl_load_f,
        "ring_band0_vlow_ghz": 1e-9 * np.interp(0.3 * vdd, blocks.ring_vctrl, blocks.ring_hz[0]),
        "ring_top_vhigh_ghz": 1e-9 * np.interp(0.7 * vdd, blocks.ring_vctrl, blocks.ring_hz[-1]),
        "pump_pulse_up_pct": 100 * (blocks.pump_pulse_up - 1),
        "pump_pulse_dn_pct": 100 * (blocks.pump_pulse_dn - 1),
        "pump_icp24_mid_ua": 1e6 * np.interp(0.5 * vdd, blocks.pump_vctrl,
                                             0.5 * (blocks.pump_up_a[pump] + blocks.pump_dn_a[pump])),
        "dac_lsb_ratio_icp24": blocks.dac_lsb_ratio[code],
        "dac_zero_icp24_lsb": blocks.dac_zero_lsb[code],
        "dac_full_scale_icp24_lsb": blocks.dac_bits_nominal[code].sum(),
        "dac_ratio_3sigma_icp24_pct": 100 * 3 * np.std(full, ddof=1) / np.mean(full),
        "dac_ratio_cold_pct": 100 * (blocks.dac_ratio_cold - 1),
        "dac_ratio_hot_pct": 100 * (blocks.dac_ratio_hot - 1),
        "pfd_reset_ps": 1e12 * 0.5 * (blocks.pfd_up_s[nearest] + blocks.pfd_dn_s[nearest]),
        "pfd_gain_5ps": np.polyfit(blocks.pfd_phase_s[near], net[near], 1)[0],
        "bb_flip_fb_ps": 1e12 * blocks.bb_flip_s[0],
        "bb_flip_fb1_ps": 1e12 * blocks.bb_flip_s[1],
        "bb_flip_fb_seeds_sigma_ps": 1e12 * np.std(flips[:, 0], ddof=1),
        "bb_skew_seeds_3sigma_ps": 1e12 * (abs(np.mean(skews)) + 3 * np.std(skews, ddof=1)),
        "divider_delay_ps": 1e12 * blocks.divider_delay_s,
        "delta_nominal_ps": 1e12 * blocks.delta_nominal_s,
        "delta_3sigma_ps": 1e12 * (abs(np.mean(deltas)) + 3 * np.std(deltas, ddof=1)),
    }
