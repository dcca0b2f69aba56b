"""Phase-domain stand-in of the ring and divider: tuning fit, deck parameters and VCO edges."""
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from garvane import loopdeck, ngspice, phase, ring
from garvane.rules import FREF, VHIGH, VLOW

FIT_POINTS = 7
FIT_ORDER = 3
OUTPUTS = ("fb", "fb1", "dwin")

# Output edges in VCO cycles from the period's start, as the transistor divider makes
# them: fb high for eight cycles, fb1 the same one cycle later, dwin for one cycle
EDGES = {"fb": (0, 8), "fb1": (1, 9), "dwin": (0, 1)}
LAST_EDGE = 9

# The logic holds p at 28 in reset, so the first periods of a run at another ratio
# step by 28 - N
RESET_RATIO = 28

# Count ramp and take: the VCO runs within 5 % of f0, u keeps a tenth of its rate
# while the count ramps, and the ramp keeps 0.02 of a period from every edge
SPAN = (0.95, 1.05)
RATE_KEPT = 0.1
GAP = 0.02
RAMP_LEAST = 50e-12

# Loads of the loop core on the outputs
LOADS = """* Loads of the loop core
xpfd vdd 0 0 fb up upb dn dnb pfd
xsampler vdd 0 0 fb fb1 0 bb bang_bang
xfb1_load vdd 0 fb1 pfd_replica
xdac vdd 0 dwin residue_dac_dwin_load
xifb 0 vdd fb fb_n INVx1_ASAP7_75t_R
xifb1 0 vdd fb1 fb1_n INVx1_ASAP7_75t_R
cwfb_n fb_n 0 {cwire*cscale}
cwfb1_n fb1_n 0 {cwire*cscale}
"""

# Edge-delay deck: a 1 GHz period puts the first edges at 1 ns, each delayed 1 ps
EDGE_FREF = 1e9
EDGE_BUFFER = 1e-12
EDGE_STEP = 0.25e-12


class TuningFit(NamedTuple):
    band: int
    low: float
    high: float
    middle: float
    coefficients: tuple
    error_hz: float
    edge_delays: dict


def progress(text):
    print(f"standin: {text}", file=sys.stderr, flush=True)


def tuning(fit, vctrl):
    """Frequency of the stand-in at vctrl, in Hz: the cubic inside the window, linear beyond it."""
    vctrl = np.asarray(vctrl, dtype=float)
    inside = np.clip(vctrl, fit.low, fit.high) - fit.middle
    c0, c1, c2, c3 = fit.coefficients
    cubic = c0 + inside * (c1 + inside * (c2 + inside * c3))
    slope = c1 + inside * (2 * c2 + 3 * inside * c3)
    return cubic + slope * (vctrl - fit.middle - inside)


def gain(fit, vctrl):
    """Slope of the stand-in's curve at vctrl, in Hz/V."""
    vctrl = float(np.clip(vctrl, fit.low, fit.high)) - fit.middle
    _, c1, c2, c3 = fit.coefficients
    return c1 + vctrl * (2 * c2 + 3 * vctrl * c3)


def lock_voltage(fit, target, vdd):
    """Control voltage at which the stand-in runs at target Hz, searched from 0 to vdd."""
    target = phase._number("target", target, positive=True)
    low, high = 0.0, phase._number("vdd", vdd, positive=True)
    if not tuning(fit, low) < target < tuning(fit, high):
        raise ValueError(f"{target / 1e9:.4f} GHz is outside the fitted curve from 0 to {high} V")

    # Bisect to a microvolt
    while high - low > 1e-6:
        middle = 0.5 * (low + high)
        if tuning(fit, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tuning_fit(header, netlist, kit, folder, band, vdd, *, behavioural=(), points=FIT_POINTS, known=None,
               delays=True, jobs=1):
    """Cubic fit of the ring's frequency over 0.3 to 0.7 of vdd at one band, with the stand-in's edge delays.

    The ring runs with its buffer and the transistor divider, as in
    garvane.ring.lock_point, unless behavioural names blocks to stand in.
    known maps control voltages already measured at this band, with the same
    step, to their frequencies, and those decks are not run again. Without
    delays the stand-in's edge delays are not measured. jobs ring decks run
    at once.
    """
    band = phase._whole("band", band, least=0)
    vdd = phase._number("vdd", vdd, positive=True)
    points = phase._whole("points", points, least=FIT_ORDER + 3)
    low, high = VLOW * vdd, VHIGH * vdd
    middle = 0.5 * (low + high)
    vctrl = np.linspace(low, high, points)

    # Measure the curve at the band
    def measure(value):
        reused = [frequency for voltage, frequency in (known or {}).items() if abs(voltage - value) < 1e-9]
        frequency = reused[0] if reused else ring.frequency(header, netlist, kit, folder, band=band,
                                                            vctrl=float(value), vdd=vdd, behavioural=behavioural)
        progress(f"band {band}, vctrl {value:.4f} V: {frequency / 1e9:.4f} GHz")
        return frequency

    # Find the footer's operating point once, before the decks that share it run side by side
    if "ring_vco" not in behavioural:
        ring.footer_gate(header, netlist, folder, vdd)
    with ThreadPoolExecutor(phase._whole("jobs", jobs, least=1)) as pool:
        measured = np.array(list(pool.map(measure, vctrl)))

    # Fit the cubic about the middle of the window
    coefficients = tuple(float(c) for c in np.polynomial.polynomial.polyfit(vctrl - middle, measured, FIT_ORDER))
    fit = TuningFit(band, low, high, middle, coefficients, 0.0, {})
    error = float(np.max(np.abs(tuning(fit, vctrl) - measured)))
    progress(f"cubic fit over {points} points: largest miss {error / 1e6:.3f} MHz")
    if not delays:
        return fit._replace(error_hz=error)
    return fit._replace(error_hz=error, edge_delays=edge_delays(header, netlist, kit, folder, vdd))


def params(fit, ratio, divider_delay, vctrl_load):
    """The .param values of the stand-in at one ratio, with the divider's clock-to-output delay in seconds.

    vctrl_load is the transistor ring's capacitance on vctrl in farads, which
    the stand-in puts on vctrl in its place.

    The step p - N is accepted from min(0, 28 - N) to max(1, 28 - N), which holds a
    single carry and the logic's reset ratio. The count takes it late in the period
    and ramps slowly enough that u keeps running forward, and settles before the
    next edge.
    """
    ratio = phase._whole("ratio", ratio, least=16)
    if ratio > 63:
        raise ValueError(f"ratio must be at most 63, not {ratio}")
    divider_delay = phase._number("divider_delay", divider_delay, positive=True)
    vctrl_load = phase._number("vctrl_load", vctrl_load, positive=True)
    missing = [name for name in OUTPUTS if name not in fit.edge_delays]
    if missing:
        raise ValueError(f"the fit has no edge delays of {', '.join(missing)}")
    values = {"standin_ratio": ratio, "standin_fref": FREF, "standin_f0": ratio * FREF,
              "standin_vlow": fit.low, "standin_vhigh": fit.high, "standin_vmid": fit.middle,
              "standin_vctrl_load": vctrl_load}
    values.update({f"standin_c{order}": value for order, value in enumerate(fit.coefficients)})

    # Delay each output edge to the divider's delay
    for name in OUTPUTS:
        for edge, measured in zip(("rise", "fall"), fit.edge_delays[name]):
            buffer = EDGE_BUFFER + divider_delay - measured
            if buffer < EDGE_BUFFER:
                raise ValueError(f"the stand-in's {name} {edge} takes {measured * 1e12:.2f} ps, "
                                 f"more than the divider's {divider_delay * 1e12:.2f} ps")
            values[f"standin_{name}_{edge}"] = buffer

    # Size the count ramp for the largest step, then place the take
    low, high = min(0, RESET_RATIO - ratio), max(1, RESET_RATIO - ratio)
    ramp = max(RAMP_LEAST, high / ratio / (FREF * (SPAN[0] - RATE_KEPT)))
    earliest = LAST_EDGE / ratio + GAP
    latest = 1 - GAP - SPAN[1] * FREF * ramp + low / ratio
    if earliest > latest:
        raise ValueError(f"steps of {low} to {high} do not fit between the edges at ratio {ratio}")
    values.update({"standin_take": earliest, "standin_count_ramp": ramp,
                   "standin_step_low": low, "standin_step_high": high})
    return values


def deck_params(values):
    """The .param lines of the stand-in, at full precision."""
    return "\n".join(f".param {name}={value!r}" for name, value in values.items())


def input_load(netlist_text, cell, port):
    """The devices of a cell gated by one port and the gates they drive, as subcircuit CELL_PORT_load vdd vss PORT.

    The next level keeps its gates only, with source and drain on its body.
    """
    text = loopdeck.split_subcircuits(netlist_text).get(cell)
    if text is None:
        raise ValueError(f"{cell} is missing from the cell netlist")
    lines = [line.split() for line in re.sub(r"\n\+", " ", text).splitlines()]
    supply, ground = lines[0][2:4]
    devices = [words for words in lines[1:] if words and words[0][0] in "Nn"]
    kept = [words for words in devices if words[2] == port]
    if not kept:
        raise ValueError(f"no device of {cell} has its gate on {port}")
    driven = {net for words in kept for net in (words[1], words[3])} - {supply, ground}
    loads = [[words[0], words[4], words[2], words[4]] + words[4:] for words in devices
             if words[2] in driven and words not in kept]
    wires = [words for words in lines[1:] if words and words[0][0] in "Cc" and {words[1], words[2]} & (driven | {port})]
    body = [" ".join(words) for words in kept + loads + wires]
    return "\n".join([f".subckt {cell}_{port}_load {supply} {ground} {port}"] + body + [f".ends {cell}_{port}_load"])


def edge_delays(header, netlist, kit, folder, vdd, ratio=RESET_RATIO):
    """Delay of each output edge of the stand-in from the edge of u that makes it, with 1 ps buffers.

    The outputs carry the loads of the loop core: the detector, the sampler and a
    kit inverter on fb, the detector's input replica, the sampler and a kit inverter
    on fb1, and the DAC's input stage on dwin. With no netlist they carry their wire
    loads only.
    The deck runs u at EDGE_FREF from 0, so the edges of its second period fall at
    known times. Returns {output: (rise, fall)} in seconds.
    """
    values = {"standin_ratio": ratio, "standin_fref": EDGE_FREF, "standin_take": 0.5, "standin_count_ramp": 50e-12,
              "standin_step_low": 0, "standin_step_high": 1}
    values.update({f"standin_{name}_{edge}": EDGE_BUFFER for name in OUTPUTS for edge in ("rise", "fall")})
    bits = "\n".join(f"vp{bit} p{bit} 0 {{vdd*{(ratio >> bit) & 1}}}" for bit in range(6))
    if netlist is None:
        cells = loopdeck.cells_text(None, only=("divider",), phase_domain=True)
        loads = ""
    else:
        cells = loopdeck.cells_text(netlist, only=("pfd", "pfd_replica", "bang_bang", "divider"), phase_domain=True)
        cells += "\n" + input_load(Path(netlist).read_text(), "residue_dac", "dwin")
        loads = LOADS
    measures = []
    for name, (start, stop) in EDGES.items():
        measures.append(f"meas tran {name}_rise when v({name})={vdd / 2:.4f} rise=1 td={0.5 / EDGE_FREF:.4e}")
        measures.append(f"meas tran {name}_fall when v({name})={vdd / 2:.4f} fall=1 td={0.5 / EDGE_FREF:.4e}")
        measures.append(f"let {name}_rise_ps = ({name}_rise - {(1 + start / ratio) / EDGE_FREF:.9e})*1e12")
        measures.append(f"let {name}_fall_ps = ({name}_fall - {(1 + stop / ratio) / EDGE_FREF:.9e})*1e12")
        measures.append(f"print {name}_rise_ps {name}_fall_ps")
    text = f"""Garvane phase-domain divider edges
.include {header}
.include {kit}
{cells}
{deck_params(values)}
vdd vdd 0 {{vdd}}
vpsi psi 0 0
{bits}
xdivider vdd 0 psi p5 p4 p3 p2 p1 p0 fb fb1 dwin divider

{loads}.options method=trap xmu=0.45 minbreak=1e-14 klu
.tran {EDGE_STEP:.4e} {(1 + (LAST_EDGE + 1) / ratio) / EDGE_FREF:.6e} 0 {EDGE_STEP:.4e} uic
.control
run
{chr(10).join(measures)}
.endc
.end
"""
    expect = [f"{name}_{edge}_ps" for name in OUTPUTS for edge in ("rise", "fall")]
    found, _ = ngspice.run(text, folder, "standin_edges", expect=expect)
    delays = {name: (found[f"{name}_rise_ps"] * 1e-12, found[f"{name}_fall_ps"] * 1e-12) for name in OUTPUTS}
    progress("edge delays " + ", ".join(f"{name} {rise * 1e12:.2f}/{fall * 1e12:.2f} ps"
                                        for name, (rise, fall) in delays.items()))
    return delays


def vco_edges(time, psi, f0):
    """Times at which f0*time + psi crosses each integer, with psi linear between samples.

    psi is the excess phase in cycles, so the result is the stand-in's VCO rising
    edges, to be read as garvane.phase reads clock edges.
    """
    time = phase._samples("time", time, least=2)
    psi = phase._samples("psi", psi, least=2)
    if time.size != psi.size:
        raise ValueError(f"time has {time.size} samples and psi {psi.size}")
    phase._increasing("time", time)
    f0 = phase._number("f0", f0, positive=True)

    # Count cycles from the first sample to keep the phase small
    start = math.floor(f0 * time[0] + psi[0])
    theta = f0 * (time - time[0]) + (psi - psi[0]) + (f0 * time[0] + psi[0] - start)
    if np.any(np.diff(theta) <= 0):
        raise ValueError("the VCO phase does not advance between every pair of samples")

    # Interpolate each integer crossing
    whole = np.arange(math.ceil(theta[0]), math.floor(theta[-1]) + 1, dtype=float)
    if whole.size == 0:
        raise ValueError("the VCO phase crosses no integer")
    after = np.searchsorted(theta, whole, side="left")
    before = np.maximum(after - 1, 0)
    span = theta[after] - theta[before]
    fraction = np.divide(whole - theta[before], span, out=np.zeros_like(whole), where=span > 0)
    return time[before] + fraction * (time[after] - time[before])
