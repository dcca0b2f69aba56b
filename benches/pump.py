#!/usr/bin/env python3
"""Charge pump steps under mismatch"""
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import kitcells, mismatch, ngspice  # noqa: E402

CODES = tuple(range(16, 32))
STEP_LIMIT_PCT = 6.5
SEEDS = tuple(range(1, 9))
DRIVER = "INVx1_ASAP7_75t_R"
SWITCH_DRIVER = "INVx2_ASAP7_75t_R"
FIGURES = ("mismatch_seeds", "mismatch_sigma_one_fin_mv", "up_unit_sigma_pct", "dn_unit_sigma_pct",
           *(f"{side}_step{code}_{kind}_pct" for code in CODES[1:] for side in ("up", "dn")
             for kind in ("mean", "3sigma")),
           "pump_step_max_3sigma_pct")


class LimitError(ValueError):
    """A figure beyond the bound that the bench itself enforces."""


# DC sweeps of the pump into a held output, which the model's block runs read
SWEEP_SPAN = 0.24
SWEEP_POINTS = 48
TURN = 1 / 3
HOLD_OHMS = 100


def log(message):
    print(f"pump: {message}", file=sys.stderr, flush=True)


# Measurements

def steps_pct(currents):
    """Rise from each code's current to the next one's, in percent of the lower."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)):
        raise ValueError("need two or more finite currents in code order")
    if np.any(currents <= 0):
        raise ValueError("pump currents must be positive")
    return 100 * (currents[1:] / currents[:-1] - 1)


def seeded_steps(currents):
    """Mean and 3-sigma of each step over seeds, from a seeds-by-codes array of currents.

    The 3-sigma figure is the mean plus three standard deviations, the larger step being the one that
    matters to the loop gain.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 2 or currents.shape[1] < 2:
        raise ValueError("need the currents of two or more seeds at two or more codes")
    steps = np.array([steps_pct(row) for row in currents])
    mean = steps.mean(axis=0)
    return steps, mean, mean + 3 * steps.std(axis=0, ddof=1)


def unit_sigma_pct(currents, codes):
    """Spread of the unit leg over seeds, from the rise between the first two codes, in percent."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 2 or len(codes) != currents.shape[1]:
        raise ValueError("need a seeds-by-codes array of two or more seeds")
    if codes[1] - codes[0] != 1 or codes[0] % 2:
        raise ValueError("the first two codes must differ in bit 0 alone")
    unit = currents[:, 1] - currents[:, 0]
    if not np.all(np.isfinite(unit)) or unit.mean() <= 0:
        raise ValueError("no positive unit current between the first two codes")
    return float(100 * unit.std(ddof=1) / unit.mean())


def check_seeded_steps(largest):
    """Fail when the largest step at 3 sigma reaches the architecture's bound."""
    if not np.isfinite(largest):
        raise ValueError("no finite step at 3 sigma")
    if largest >= STEP_LIMIT_PCT:
        raise LimitError(f"pump_step_max_3sigma_pct = {largest:.4g}: a step between codes in use is not under "
                         f"{STEP_LIMIT_PCT}% at 3 sigma")


# Decks

def drivers(vdd, levels, switch=()):
    """A kit inverter for every digital input, its input fed through 100 ohm from a DC source."""
    lines = []
    for node, level in levels.items():
        cell = SWITCH_DRIVER if node in switch else DRIVER
        lines += [f"vs_{node} s_{node} 0 {0 if level else vdd}",
                  f"rs_{node} s_{node} i_{node} 100",
                  f"xd_{node} 0 vdrv i_{node} {node} {cell}"]
    return lines


def opening(header, netlist, kit, title):
    return [f"* {title}", ngspice.include_lines(header, netlist, [kit]), "",
            "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}"]


PUMP = "xpump vdd 0 vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid out nbias charge_pump"
BIAS = "xbias vdd 0 en vbn vmid vlow bias"


def code_levels(code):
    return {f"icp{bit}": code >> bit & 1 for bit in range(5)}


# DC sweeps for the model

def waveform(time, value, names="time and value", rising=True):
    """Two equal, finite one-dimensional arrays, the first strictly rising unless told otherwise."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError(f"{names} must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{names} hold a value that is not finite")
    if rising and np.any(np.diff(time) <= 0):
        raise ValueError(f"{names.split()[0]} does not rise")
    return time, value


def on_grid(vout, current, grid):
    """Current at each grid voltage, interpolated along a sweep of the output voltage."""
    vout, current = waveform(vout, current, "vout and current")
    grid = np.asarray(grid, dtype=float)
    if grid.min() < vout[0] or grid.max() > vout[-1]:
        raise ValueError("sweep does not cover the grid")
    return np.interp(grid, vout, current)


def rising_part(sweep, vout, current):
    """The part of a mid, bottom, top sweep from the bottom up."""
    sweep = np.asarray(sweep, dtype=float)
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    if sweep.ndim != 1 or sweep.shape != vout.shape or sweep.shape != current.shape:
        raise ValueError("sweep, vout and current must be equal one-dimensional arrays")
    rising = sweep >= TURN - 1e-6
    if np.count_nonzero(rising) < 2:
        raise ValueError("the sweep never turns up")
    return vout[rising], current[rising]


def dc_deck(header, netlist, kit, vdd, states, points, shunt, name="dc", span=SWEEP_SPAN):
    levels = {"en": 1, "hold": 0, "hold_mid": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **code_levels(CODES[0])}
    lines = opening(header, netlist, kit, "pump DC currents across the window")
    lines += drivers(vdd, levels, switch=("up", "upb", "dn", "dnb"))

    # Run out from mid-window to the bottom and up to the top in one sweep, so that each state needs one
    # operating point, solved at mid-window where it converges without source stepping. Sweeping down across
    # the window fails now and then at ff, so the long part rises.
    lines += [BIAS, PUMP, "vsweep sweep 0 0",
              f"bhold hsrc 0 v = {{vdd}} * (0.5 - {span} * (v(sweep) < {TURN} ? v(sweep) / {TURN} : "
              f"(1 + {TURN} - 2 * v(sweep)) / (1 - {TURN})))",
              "vhold held hsrc 0", f"rhold held out {HOLD_OHMS}", "",

              # Allow 200 iterations a point and put a conductance from every node to ground, because at ff and
              # ss the default 50 falls back to gmin stepping along the sweep and the stacked nodes leave the
              # matrix near singular
              f".options itl2=200 rshunt={shunt:.0e}", ".control"]
    drive = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, "dn": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}}
    for code, state in states:
        for node, level in {**code_levels(code), **drive[state]}.items():
            lines.append(f"alter vs_{node} dc={0 if level else vdd}")
        lines += [f"dc vsweep 0 {1 + 0.25 / points:.9f} {1 / points:.9f}",
                  f"wrdata dc_{code}_{state}.dat v(out) i(vhold)"]
    lines += [f"echo {name}_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_complete(path, points):
    """True when a sweep's file holds every point of the sweep."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        return False
    data = np.loadtxt(path, ndmin=2)
    return data.shape[1] == 4 and data.shape[0] == points + 1 and data[-1, 0] > 1 - 0.5 / points


def run_sweeps(header, netlist, kit, vdd, folder, states, span=SWEEP_SPAN):
    """The DC states given, with one retry at a finer step and a smaller shunt for sweeps that stopped.

    span is the sweep's reach either side of mid-window, as a share of vdd."""
    states = list(states)
    # The stacks of an idle leg float on leakage, so the sweeps take the pump deck's 1 nS to ground. At
    # 100 pS the twelve-high legs failed their operating point at ff and 0 C.
    attempts = (("dc", SWEEP_POINTS, 1e9), ("dc_retry", 2 * SWEEP_POINTS, 1e9))
    for name, points, shunt in attempts:
        begun = clock.time()
        try:
            simulate(dc_deck(header, netlist, kit, vdd, states, points, shunt, name, span), folder, name)
        except ngspice.SimulationError as error:
            log(f"{name}: stopped after {clock.time() - begun:.0f} s: {error}")
        states = [(code, state) for code, state in states
                  if not sweep_complete(folder / f"dc_{code}_{state}.dat", points)]
        if not states:
            return
        log(f"{name}: {len(states)} sweeps stopped short: "
            f"{', '.join(f'icp {code} {state.upper()}' for code, state in states)}")
    raise ngspice.SimulationError(f"DC sweeps stopped short after a retry: "
                                  f"{', '.join(f'icp {code} {state.upper()}' for code, state in states)}")


def seed_deck(header, netlist, kit, vdd, seed):
    """UP and DN currents of a seeded pump at every code in use, out held at mid-window."""
    lines = opening(header, netlist, kit, f"pump currents at every code with mismatch seed {seed}")
    levels = {"en": 1, "hold": 0, "hold_mid": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, **code_levels(CODES[0])}
    lines += drivers(vdd, levels, switch=("up", "upb", "dn", "dnb"))
    lines += [BIAS, PUMP.replace(" charge_pump", f" charge_pump_seed{seed}"), "vout out 0 {vdd/2}", "",
              ".options itl2=200 rshunt=1e9", ".control"]

    # Solve each code with UP on, then with DN on
    drive = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, "dn": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}}
    for code in CODES:
        for state, sign in (("up", ""), ("dn", "-")):
            for node, level in {**code_levels(code), **drive[state]}.items():
                lines.append(f"alter vs_{node} dc={0 if level else vdd}")
            lines += ["op", f"let {state}{code} = {sign}i(vout)", f"print {state}{code}"]
    lines += [f"echo seed{seed}_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seeded_netlist(netlist, folder, seed):
    """A copy of the cells with the pump renamed for the seed and offsets drawn on its every FinFET."""
    text = mismatch.mismatched(Path(netlist).read_text(), "charge_pump", seed)
    text = re.sub(r"^(\.subckt\s+)charge_pump\b", rf"\g<1>charge_pump_seed{seed}", text, flags=re.M | re.I)
    path = Path(folder) / f"cells_seed{seed}.spice"
    path.write_text(text)
    return path


# Runs

def simulate(deck, folder, name, expect=()):
    begun = clock.time()
    _, text = ngspice.run(deck, folder, name, expect=(*expect, f"{name}_done"))
    log(f"{name}: done in {clock.time() - begun:.0f} s")
    return text


def seed_figures(seeds):
    """Steps of UP and DN at 3 sigma over the seeds; seeds maps each seed to its printed currents."""
    found = {"mismatch_seeds": len(seeds), "mismatch_sigma_one_fin_mv": 1e3 * mismatch.SIGMA_ONE_FIN}
    largest = -np.inf
    for side in ("up", "dn"):
        currents = np.array([[values[f"{side}{code}"] for code in CODES] for values in seeds.values()])
        steps, mean, upper = seeded_steps(currents)
        found[f"{side}_unit_sigma_pct"] = unit_sigma_pct(currents, CODES)
        for index, code in enumerate(CODES[1:]):
            found[f"{side}_step{code}_mean_pct"] = mean[index]
            found[f"{side}_step{code}_3sigma_pct"] = upper[index]
            log(f"{side.upper()} step to icp {code}: " + " ".join(f"{step:5.2f}" for step in steps[:, index])
                + f" %, mean {mean[index]:.2f} %, 3 sigma {upper[index]:.2f} %")
        largest = max(largest, float(upper.max()))
    found["pump_step_max_3sigma_pct"] = largest
    return found


def main():
    header, netlist, folder = ngspice.corner()
    vdd = ngspice.corner_value("vdd")
    kit = folder / "kit_cells.spice"
    kit.write_text(kitcells.extract([DRIVER, SWITCH_DRIVER]))
    log(f"corner at {vdd} V in {folder}")

    # Hold out at mid-window and read every code in use with each seed's offsets
    seeds = {}
    begun = clock.time()
    for seed in SEEDS:
        log(f"seed {seed}: UP and DN at icp {CODES[0]} to {CODES[-1]}")
        copy = seeded_netlist(netlist, folder, seed)
        names = [f"{side}{code}" for code in CODES for side in ("up", "dn")]
        text = simulate(seed_deck(header, copy, kit, vdd, seed), folder, f"seed{seed}", names)
        seeds[seed] = ngspice.figures(text)
    log(f"{len(SEEDS)} seeds in {clock.time() - begun:.0f} s")
    found = seed_figures(seeds)

    # Print every figure, then judge the largest step
    missing = [name for name in FIGURES if name not in found or not np.isfinite(found[name])]
    if missing:
        raise ngspice.SimulationError(f"no value for {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    check_seeded_steps(found["pump_step_max_3sigma_pct"])


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
