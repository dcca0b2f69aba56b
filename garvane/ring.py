"""Ring oscillator with its loads: frequency, band choice and lock point at one corner."""
from typing import NamedTuple

import numpy as np

from garvane import loopdeck, ngspice, phase
from garvane.rules import SEARCH_THRESHOLD, SEARCH_WINDOW, VHIGH, VLOW

SECANT_STEPS = 5
FIRST_RISE = 6
PERIODS = 12
RUN_S = 6e-9
STEP_S = 1 / 9.5e9 / 50
# Nodes of a few femtofarads need a charge tolerance far below ngspice's default of 10 fC
OPTIONS = "chgtol=1e-16"
SECANT_TOLERANCE_HZ = 0.1e6


# The footer gate sits behind a 6 us filter, so a deck from the initial conditions starts it at its
# operating point, which a short deck of the bias and the ring finds
FOOTER_GATE = "xvco.vb"
_footer_gates = {}

RESET_BAND = 8
NOMINAL_FIT = {"ring_band": 8, "ring_f_lock": 7.0e9, "ring_v_lock": 0.35, "ring_kvco": 2.5e9,
               "ring_band_step": 0.05, "div_delay": 5e-12}


class LockPoint(NamedTuple):
    band: int
    vctrl: float
    frequency: float
    kvco: float
    divider_delay: float


def _bits(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in range(width - 1, -1, -1)]


def bias_lines(transistors, enable="vdd"):
    """The bias block that feeds the ring's vbn, or a grounded vbn for the behavioural ring."""
    return f"xbias vdd 0 {enable} vbn vmid vlow bias" if transistors else "vvbn vbn 0 0"


def footer_gate(header, netlist, folder, vdd, temperature=None, supply=None):
    """Operating point of the ring's footer gate with the bias block enabled, in volts.

    supply replaces the corner's vdd on the supply node."""
    key = (str(header), str(netlist), float(vdd), temperature, supply)
    if key not in _footer_gates:
        text = f"""Garvane ring footer gate
.include {header}
{'' if temperature is None else f'.temp {temperature:g}'}
{loopdeck.cells_text(netlist, only=("bias", "ring_vco"))}
vdd vdd 0 {'{vdd}' if supply is None else f'{supply:.6f}'}
vctrl vctrl 0 {0.5 * vdd:.5f}
{bias_lines(True)}
xvco vdd 0 vbn vctrl 0 0 0 0 ring ring_vco
* Start the beta multiplier away from its off state
.nodeset v(vbn)=0.3 v(xbias.pgate)={{vdd-0.3}}
.control
op
let footer_gate = v({FOOTER_GATE})
let bias_vbn = v(vbn)
print footer_gate bias_vbn
.endc
.end
"""
        name = "footer_gate" + ("" if temperature is None else f"_t{temperature:g}") + \
            ("" if supply is None else f"_v{round(supply * 1e4)}")
        values, _ = ngspice.run(text, folder, name, expect=("footer_gate", "bias_vbn"))
        if not 0.15 < values["bias_vbn"] < 0.6 * vdd:
            raise ngspice.SimulationError(f"the bias block's operating point has vbn at {values['bias_vbn']:.4f} V")
        _footer_gates[key] = values["footer_gate"]
    return _footer_gates[key]


def ring_deck(header, netlist, kit, *, band, vctrl, vdd, ratio, stop_s, step_s, data_file=None, behavioural=(),
              footer=None):
    """Ring, output buffer and divider, with band and ratio set through kit inverters and vctrl from a source.

    footer is the footer gate's starting voltage, needed unless the ring is behavioural."""
    fitted = "\n".join(f".param {name}={value:.6g}" for name, value in NOMINAL_FIT.items()) if behavioural else ""
    transistors = "ring_vco" not in behavioural
    if transistors and footer is None:
        raise ValueError("the transistor ring needs its footer gate's starting voltage")
    cells = ("bias", "ring_vco", "clock_buffer", "divider") if transistors else ("ring_vco", "clock_buffer", "divider")
    drives = []
    for node, level in _bits("band", band, 4) + _bits("p", ratio, 6):
        # A kit inverter drives each bit, from its complement
        drives.append(f"v{node}_n {node}_n 0 {{vdd*{1 - level}}}")
        drives.append(f"xi{node} 0 vdd {node}_n {node} INVx1_ASAP7_75t_R")
    save = f"wrdata {data_file} v(ring) v(fb)" if data_file else ""
    return f"""Garvane ring at band {band}, vctrl {vctrl:.4f} V
.include {header}
.include {kit}
{loopdeck.cells_text(netlist, behavioural, only=cells)}
{fitted}
vdd vdd 0 pwl(0 0 200p {{vdd}})
vctrl vctrl 0 {vctrl:.5f}
{chr(10).join(drives)}
{bias_lines(transistors)}
{f".ic v({FOOTER_GATE})={footer:.6f}" if transistors else ""}
xvco vdd 0 vbn vctrl band3 band2 band1 band0 ring ring_vco
xbuffer vdd 0 ring clk clock_buffer
xdivider vdd 0 ring p5 p4 p3 p2 p1 p0 fb fb1 dwin divider
cload clk 0 20f
* Start from the initial conditions with the supply ramped, so the ring and the divider's
* dynamic nodes need no operating point
.options method=trap xmu=0.45 minbreak=1e-14 klu {OPTIONS}
.tran {step_s:.4e} {stop_s:.4e} 0 {step_s:.4e} uic
.control
run
meas tran first when v(clk)={vdd / 2:.4f} rise={FIRST_RISE}
meas tran last when v(clk)={vdd / 2:.4f} rise={FIRST_RISE + PERIODS}
let frequency_ghz = {PERIODS}/(last-first)/1e9
print frequency_ghz
{save}
.endc
.end
"""


def _footer(header, netlist, folder, vdd, behavioural):
    return None if "ring_vco" in behavioural else footer_gate(header, netlist, folder, vdd)


def frequency(header, netlist, kit, folder, *, band, vctrl, vdd, ratio=28, behavioural=(), name=None, step_s=STEP_S):
    """Oscillation frequency in Hz at one band and control voltage."""
    text = ring_deck(header, netlist, kit, band=band, vctrl=vctrl, vdd=vdd, ratio=ratio, stop_s=RUN_S, step_s=step_s,
                     behavioural=behavioural, footer=_footer(header, netlist, folder, vdd, behavioural))
    values, _ = ngspice.run(text, folder, name or f"ring_b{band}_v{round(vctrl * 1e4)}",
                            expect=("frequency_ghz",))
    return values["frequency_ghz"] * 1e9


def search_band(header, netlist, kit, folder, target, vdd, behavioural=(), step_s=STEP_S):
    """The band the counted search keeps, the highest whose count at vlow is at most SEARCH_THRESHOLD of 256, and
    the frequencies at vlow of the bands tried."""
    limit = target * SEARCH_THRESHOLD / SEARCH_WINDOW
    tried = {}

    def at_vlow(band):
        tried[band] = frequency(header, netlist, kit, folder, band=band, vctrl=VLOW * vdd, vdd=vdd,
                                behavioural=behavioural, step_s=step_s)
        return tried[band]

    low, high = 0, 15
    if at_vlow(0) > limit:
        raise ngspice.SimulationError(f"band 0 runs above {limit / 1e9:.3f} GHz at vlow")
    while low < high:
        middle = (low + high + 1) // 2
        if at_vlow(middle) <= limit:
            low = middle
        else:
            high = middle - 1
    return low, tried


def lock_point(header, netlist, kit, folder, target, vdd, ratio=28, behavioural=(), delay=True):
    """Band, lock voltage and gain at the target, and the divider's clock-to-fb delay there if asked.

    Every run steps at T_VCO/50 of the target, as the loop decks do.
    """
    step = 1 / target / 50
    band, tried = search_band(header, netlist, kit, folder, target, vdd, behavioural, step)

    # Secant on the tuning curve from vlow and mid-window until the frequency is within tolerance
    v1, v2 = VLOW * vdd, 0.5 * vdd
    f1 = tried[band] if band in tried else frequency(header, netlist, kit, folder, band=band, vctrl=v1, vdd=vdd,
                                                     behavioural=behavioural, step_s=step)
    f2 = frequency(header, netlist, kit, folder, band=band, vctrl=v2, vdd=vdd, behavioural=behavioural, step_s=step)
    kvco = (f2 - f1) / (v2 - v1)
    for _ in range(SECANT_STEPS):
        if kvco <= 0:
            raise ngspice.SimulationError(f"ring gain {kvco:.3g} Hz/V is not positive in band {band}")
        if abs(f2 - target) < SECANT_TOLERANCE_HZ:
            break
        v3 = float(np.clip(v2 + (target - f2) / kvco, VLOW * vdd, VHIGH * vdd))
        if v3 == v2:
            break
        f3 = frequency(header, netlist, kit, folder, band=band, vctrl=v3, vdd=vdd, behavioural=behavioural,
                       step_s=step)
        kvco = (f3 - f2) / (v3 - v2)
        v2, f2 = v3, f3
    if abs(f2 - target) >= SECANT_TOLERANCE_HZ:
        raise ngspice.SimulationError(f"the lock-point secant in band {band} ends {(f2 - target) / 1e6:+.2f} MHz "
                                      f"from {target / 1e9:.4f} GHz at {v2:.4f} V after {SECANT_STEPS} steps")
    vctrl = v2

    if not delay:
        return LockPoint(band, vctrl, f2, kvco, None)
    return LockPoint(band, vctrl, f2, kvco, divider_delay(header, netlist, kit, folder, band=band, vctrl=vctrl, vdd=vdd,
                                                          ratio=ratio, step_s=step, behavioural=behavioural))


def divider_delay(header, netlist, kit, folder, *, band, vctrl, vdd, ratio, step_s, behavioural=()):
    """Median delay from a ring edge to the fb edge it makes, with the buffer and the loads in place."""
    data = "edges.dat"
    text = ring_deck(header, netlist, kit, band=band, vctrl=vctrl, vdd=vdd, ratio=ratio, stop_s=14e-9, step_s=step_s,
                     data_file=data, behavioural=behavioural, footer=_footer(header, netlist, folder, vdd, behavioural))
    ngspice.run(text, folder, "ring_edges", expect=("frequency_ghz",))
    time, (ring, fb) = ngspice.read_wrdata(folder / data)
    ring_edges = phase.rising_edges(time, ring, vdd / 2)
    fb_edges = phase.rising_edges(time, fb, vdd / 2)
    delays = [edge - ring_edges[ring_edges < edge][-1] for edge in fb_edges[1:] if np.any(ring_edges < edge)]
    if not delays:
        raise ngspice.SimulationError("no divider edge follows a ring edge")
    return float(np.median(delays))
