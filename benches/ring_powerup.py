#!/usr/bin/env python3
"""Bias and ring power-up bench"""
import importlib.util
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from garvane import kitcells, ngspice, phase, ring  # noqa: E402
from garvane.rules import VLOW  # noqa: E402

BAND = ring.RESET_BAND
CELLS = ("bias", "ring_vco", "clock_buffer", "divider")
INVERTER = "INVx1_ASAP7_75t_R"
LOAD_CAP = "20f"
STEPS_PER_CYCLE = 50
RING_CYCLES = 40
ENABLE_AT = 10e-9
ENABLE_EDGE = 20e-12
GATE_STEP = 10e-9
GATE_STEPS = 10000
FOOTER_STEP = 2e-3
TOLERANCE = 1e-3
FIRST_GUESS_GHZ = 6.0

# The kick starts the ring from its operating point, where every stage sits at its trip point
KICK = "Ikick ring 0 pulse(0 100u 10p 5p 5p 20p)"
# Held at vss, the ring stops while the footer gate settles over microseconds
HOLD = "Vhold ring 0 0"


def log(message):
    print(f"ring_powerup: {message}", file=sys.stderr, flush=True)


def ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def settle_time(time, gate, final_gate, gain, final, start, tolerance=TOLERANCE):
    """Time from start after which the frequency that the footer gate gives, final + gain (gate - final_gate),
    stays within tolerance of final; None if the trace ends outside it."""
    time, gate = np.asarray(time, dtype=float), np.asarray(gate, dtype=float)
    if time.ndim != 1 or time.shape != gate.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the gate trace must be increasing times with a value at each")
    if not final > 0 or not gain > 0:
        raise ValueError(f"final frequency and gain must be positive, not {final} and {gain}")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("the gate trace ends before the start")
    time, gate = time[after], gate[after]
    error = gain * (gate - final_gate) / final
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return None

    # Interpolate the crossing into the band between the last sample outside and the next
    bound = np.sign(error[last]) * tolerance
    share = (error[last] - bound) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def deck(header, netlist, kit, vdd, load, stop, step, data, *, enable_at=None, footer=None):
    """Bias and ring from the operating point. With enable_at, en rises then and the ring is held; otherwise en
    is high, the ring runs, and footer, when given, holds the footer gate there."""
    drives = []
    for bit in range(4):
        level = (BAND >> bit) & 1
        drives.append(f"Vband{bit}n band{bit}n 0 {{vdd*{1 - level}}}")
        drives.append(f"Xband{bit} 0 vdd band{bit}n band{bit} {INVERTER}")
    if enable_at is None:
        enable = "Ven en 0 {vdd}"
        start = KICK
    else:
        enable = f"Ven en 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + ENABLE_EDGE:.4e} {{vdd}})"
        start = HOLD
    held = "" if footer is None else f"Vfooter {ring.FOOTER_GATE} 0 {footer:.6f}"
    return f"""Bias and ring power-up, band {BAND}
.include {header}
.include {netlist}
.include {kit}
Vdd vdd 0 {{vdd}}
{enable}
Vctrl vctrl 0 {VLOW * vdd:.5f}
{chr(10).join(drives)}
Xbias vdd 0 en vbn vmid vlow bias
Xvco vdd 0 vbn vctrl band3 band2 band1 band0 ring ring_vco
Xbuffer vdd 0 ring clk clock_buffer
Cload clk 0 {LOAD_CAP}
{load}
Xdivider vdd 0 ring divider_clock_load
{start}
{held}
.nodeset v(vbn)={'0' if enable_at is not None else '0.3'}
.options method=trap xmu=0.45 klu
.tran {step:.4e} {stop:.5e} 0 {step:.4e}
.control
run
wrdata {data} v(clk) v({ring.FOOTER_GATE}) v(vbn)
let steps = length(time)
print steps
.endc
.end
"""


def ring_frequency(header, netlist, kit, folder, vdd, load, guess, name, footer=None):
    """Frequency of the running ring over the last half of RING_CYCLES, from its operating point, in Hz."""
    step = 1 / guess / STEPS_PER_CYCLE
    text = deck(header, netlist, kit, vdd, load, RING_CYCLES / guess, step, f"{name}.dat", footer=footer)
    values, _ = ngspice.run(text, folder, name, expect=("steps",))
    time, (clk, gate, _) = ngspice.read_wrdata(Path(folder) / f"{name}.dat")
    edges = phase.rising_edges(time, clk, vdd / 2)
    settled = edges[edges > time[-1] / 2]
    if settled.size < 3:
        raise ngspice.SimulationError(f"{name}: the ring makes {settled.size} edges in the last half of its run")
    return (settled.size - 1) / (settled[-1] - settled[0]), float(gate[-1]), int(values["steps"])


def main():
    header, netlist, folder = ngspice.corner()
    vdd = ngspice.corner_value("vdd")
    text = netlist.read_text()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
    if missing:
        raise ngspice.SimulationError(f"the netlist has no {', '.join(missing)}")
    kit = folder / "kit_cells.spice"
    kit.write_text(kitcells.extract([INVERTER]))
    load = ring_bench().divider_clock_load(text)

    # Settled frequency with the bias enabled from the operating point
    final, final_gate, steps = ring_frequency(header, netlist, kit, folder, vdd, load, FIRST_GUESS_GHZ * 1e9, "final")
    log(f"settled: {final / 1e9:.4f} GHz at band {BAND}, vctrl = vlow, footer gate {1e3 * final_gate:.2f} mV")

    # The ring's gain on its footer gate about the settled point
    found = []
    for sign in (-1, 1):
        frequency, _, count = ring_frequency(header, netlist, kit, folder, vdd, load, final,
                                             f"footer_{'low' if sign < 0 else 'high'}",
                                             footer=final_gate + sign * FOOTER_STEP)
        found.append(frequency)
        steps += count
    gain = (found[1] - found[0]) / (2 * FOOTER_STEP)
    log(f"gain on the footer gate: {gain / 1e9:.2f} GHz/V, so {100 * TOLERANCE:g}% is "
        f"{1e3 * TOLERANCE * final / gain:.3f} mV of the gate")

    # Enable the bias with the ring held, and follow the footer gate until the frequency it gives stays within 0.1%
    stop = ENABLE_AT + GATE_STEPS * GATE_STEP
    text = deck(header, netlist, kit, vdd, load, stop, GATE_STEP, "powerup.dat", enable_at=ENABLE_AT)
    values, _ = ngspice.run(text, folder, "powerup", expect=("steps",))
    steps += int(values["steps"])
    time, (_, gate, vbn) = ngspice.read_wrdata(folder / "powerup.dat")
    before = float(np.interp(ENABLE_AT, time, gate))
    log(f"footer gate {1e3 * before:.2f} mV at enable, {1e3 * gate[-1]:.3f} mV after {1e6 * (stop - ENABLE_AT):g} us "
        f"against {1e3 * final_gate:.3f} mV settled; vbn {1e3 * vbn[-1]:.1f} mV")
    if abs(gate[-1] - final_gate) * gain > 0.1 * TOLERANCE * final:
        raise ngspice.SimulationError(f"the footer gate ends {1e3 * (gate[-1] - final_gate):+.3f} mV from its "
                                      f"operating point with the ring running")
    settle = settle_time(time, gate, final_gate, gain, final, ENABLE_AT)
    cpu = clock.process_time() + sum(os.times()[2:4])
    print(f"powerup_gate_step_mv = {1e3 * (final_gate - before):.4g}")
    print(f"powerup_footer_gain_ghz_per_v = {gain / 1e9:.4g}")
    print(f"powerup_final_ghz = {final / 1e9:.6g}")
    print(f"powerup_steps = {steps}")
    print(f"powerup_cpu_s = {cpu:.1f}")
    if settle is None:
        log(f"the ring is still over {100 * TOLERANCE:g}% from its settled frequency {1e6 * (stop - ENABLE_AT):g} us "
            f"after enable")
        return 1
    print(f"powerup_settle_ns = {1e9 * settle:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
