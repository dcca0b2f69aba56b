"""Whole-loop decks: the loop core with its logic, a reference and a load."""
import os
import re
from pathlib import Path

from garvane import ngspice

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "design" / "pll_core.spice"
BEHAVIOURAL = ROOT / "benches" / "behavioural" / "blocks.spice"
IDLE = ROOT / "benches" / "behavioural" / "idle.spice"
PHASE_DOMAIN = ROOT / "benches" / "behavioural" / "phase_domain.spice"
PHASE_DOMAIN_BLOCKS = ("ring_vco", "clock_buffer", "divider")
REFUSAL = "v(xcore.xdivider.refused)"
BLOCKS = ("bias", "pfd", "pfd_replica", "charge_pump", "residue_dac", "loop_filter", "ring_vco", "clock_buffer",
          "divider", "bang_bang")
CELLS = ROOT / "build" / "xschem"
TYPICAL_VDD = 0.7
TYPICAL = """* tt, written by garvane/loopdeck.py for runs outside signoff
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15e-15 rscale=1 cscale=1
"""


def split_subcircuits(text):
    """Subcircuit texts of a netlist by name, each from .subckt to .ends."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def internal_nodes(netlist, name, behavioural=()):
    """Nodes of a block that are not its ports, from the netlist or the behavioural stand-in."""
    if name in behavioural:
        text = behavioural_blocks([name])
    else:
        text = split_subcircuits(Path(netlist).read_text()).get(name)
        if text is None:
            raise KeyError(f"{name} is missing from the cell netlist")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")][0]
    ports = set(header.split()[2:])
    nodes = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "rRcC":
            nodes.update(words[1:3])
    return sorted(nodes - ports - {"0", "vss"})


def block_nodes(netlist, name):
    """Every node of a block's devices that is not one of its ports or ground."""
    text = split_subcircuits(Path(netlist).read_text()).get(name)
    if text is None:
        raise KeyError(f"{name} is missing from the cell netlist")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    ports = set(lines[0].split()[2:])
    nodes = set()
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0] in "nN":
            nodes.update(words[1:5])
        elif words and words[0][0] in "rRcC":
            nodes.update(words[1:3])
    return sorted(nodes - ports - {"0"})


def block_devices(netlist, name):
    """Every transistor and resistor of a block as (name, drain, source), the two ends of a resistor in their
    places, names in lower case as ngspice gives them."""
    text = split_subcircuits(Path(netlist).read_text()).get(name)
    if text is None:
        raise KeyError(f"{name} is missing from the cell netlist")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    devices = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0] in "nN":
            devices.append((words[0].lower(), words[1], words[3]))
        elif words and words[0][0] in "rR":
            devices.append((words[0].lower(), words[1], words[2]))
    return devices


def device_current(path, device):
    """The vector of a device's current in an instance path: a transistor's drain current or a resistor's."""
    return f"@{device[0]}.{path}.{device}[{'i' if device[0] == 'r' else 'ids'}]"


def behavioural_blocks(names, source=BEHAVIOURAL):
    """The behavioural stand-ins of the named blocks, for decks outside the product."""
    text = source.read_text()
    parts = dict(re.findall(r"^\*@ (\w+)\n(.*?)(?=^\*@ |\Z)", text, re.S | re.M))
    missing = [name for name in names if name not in parts]
    if missing:
        raise KeyError(f"no behavioural model of {', '.join(missing)}")
    return "\n".join(parts[name] for name in names)


def cells_text(netlist, behavioural=(), only=BLOCKS, idle=(), phase_domain=False):
    """The cell netlist with the named blocks replaced by behavioural or idle ones.

    With phase_domain, the ring, clock buffer and divider come from the phase-domain
    stand-in unless they are idle.
    """
    cells = split_subcircuits(Path(netlist).read_text()) if netlist else {}
    chosen = [behavioural_blocks([name for name in only if name in idle], IDLE)] if idle else []
    in_phase = [name for name in only if phase_domain and name in PHASE_DOMAIN_BLOCKS and name not in idle]
    if in_phase:
        chosen.append(behavioural_blocks(in_phase, PHASE_DOMAIN))
    standing_in = [name for name in only if name in behavioural and name not in idle and name not in in_phase]
    for name in only:
        if name in behavioural or name in idle or name in in_phase:
            continue
        if name not in cells:
            raise KeyError(f"{name} is neither in the cell netlist nor behavioural")
        chosen.append(cells[name])
    return "\n".join(chosen) + "\n" + (behavioural_blocks(standing_in) if standing_in else "")


# Logic outputs into the loop core and the rest of the bench, most significant bit first
LOGIC_BUSES = (("p", 6), ("code", 7), ("r0en", 1), ("offset", 8), ("trim", 8), ("icp", 5), ("band", 4),
               ("hold", 1), ("hold_mid", 1), ("bb_sel", 1), ("bias_en", 1))

# Logic output delay
# The logic's outputs read zero while the operating point is found and take their presets
# only once the transient starts, so the simulator's shortest delay keeps that step brief.
LOGIC_DELAY = "1p"

# Time points every half picosecond while the logic boots
# The co-simulation steps in whole picoseconds and stops the run when the analog solver steps
# back by more than one, which a rejected step longer than that does while the logic's own
# boot clock runs.
BOOT_S = 40e-12
BOOT_POINT_S = 0.5e-12

# Latches held at rest while the operating point is found, as shares of vdd
# Left free, the operating point balances them at mid-rail and the detector fires by itself.
LATCHES = {"xpfd.up_state": 1, "xpfd.up_true": 0, "xpfd.dn_state": 1, "xpfd.dn_true": 0,
           "bb": 0, "xsampler.q_n": 1}


# The source's edge is 15 ps, so its middle is 7.5 ps after the pulse delay
REFERENCE_HALF_EDGE = 7.5e-12


def forced_current(index):
    """The vector of the current through a forced node's source, as the deck names it."""
    return f"vforced{index}#branch"


def reference(delay_s, ramp=False):
    """The reference: real edges through a source impedance and two kit inverters, on a bench supply."""
    supply = "pwl(0 0 200p {vdd})" if ramp else "{vdd}"
    return f"""* Reference with real edges through a source impedance and a kit buffer
vbench vbench 0 {supply}
vref refsource 0 pulse(0 {{vdd}} {delay_s:.6e} 15p 15p {{2n-15p}} 4n)
rref refsource refin 100
xrefa 0 vbench refin refmid INVx2_ASAP7_75t_R
xrefb 0 vbench refmid ref INVx2_ASAP7_75t_R
cwref ref 0 {{cwire*cscale}}
"""


def reference_delay(header, kit, folder, vdd):
    """Delay from the reference source's mid-edge to the loop's ref node, in seconds."""
    text = f"""Garvane reference buffer
.include {header}
.include {kit}
{reference(1e-9)}
cload ref 0 1f
.tran 1p 3n
.control
run
meas tran arrival when v(ref)={vdd / 2:.4f} rise=1
let buffer_ps = (arrival - {1e-9 + REFERENCE_HALF_EDGE:.6e})*1e12
print buffer_ps
.endc
.end
"""
    values, _ = ngspice.run(text, folder, "reference", expect=("buffer_ps",))
    return values["buffer_ps"] * 1e-12


def preset_conditions(netlist, vctrl, settings, vdd, behavioural=(), idle=()):
    """Node voltages that hold the loop core at its preset while the operating point is found.

    settings gives every logic output bus by name as an integer. vctrl and the
    filter's nodes take the preset control voltage, each logic output its
    preset level, and the detector's and sampler's latches their rest state.
    """
    missing = [name for name, _ in LOGIC_BUSES if name not in settings]
    if missing:
        raise KeyError(f"no preset for {', '.join(missing)}")
    held = {"xcore.vctrl": vctrl}
    if "loop_filter" not in idle:
        held.update({f"xcore.xfilter.{node}": vctrl for node in internal_nodes(netlist, "loop_filter", behavioural)})
    for name, width in LOGIC_BUSES:
        value = int(settings[name])
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{name} = {value} does not fit {width} bits")
        bits = [name] if width == 1 else [f"{name}{bit}" for bit in range(width)]
        for bit, node in enumerate(bits):
            held[f"xcore.{node}"] = vdd * ((value >> bit) & 1)
            held[f"xcore.{node}_n"] = vdd * (1 - ((value >> bit) & 1))
    for node, share in LATCHES.items():
        held[f"xcore.{node}"] = vdd * share
    return held


def deck(*, title, header, netlist, kit, logic_vvp, logic_args, stop_s, max_step_s, ref_delay_s, probes, data_file,
         conditions, nodesets=None, warmup=False, behavioural=(), idle=(), fitted=None, power_from_s=None,
         power_to_s=None, standin=None, options="", commands="run", forced=None, temperature=None):
    """A transient of the whole loop, writing probes to data_file and printing its cost and supply current.

    The run starts from the deck's operating point with every node of conditions
    held there, and releases them when the transient starts. A warm-up instead
    ramps the supply from the initial conditions (uic), whose only use is a
    snapshot of the nodes that have no operating point of their own. standin,
    the parameters from garvane.standin.params, puts the phase-domain ring and
    divider in the deck, and the run then fails if that divider refused a ratio.
    options are added to the deck's .options line, and commands replace the
    plain run, for runs that stop and resume. forced drives nodes from ideal
    sources for the whole run, which only a warm-up may do. temperature
    replaces the corner's.
    """
    if forced and not warmup:
        raise ValueError("only a warm-up may force nodes from ideal sources")
    args = " ".join(f'"{arg}"' for arg in [str(logic_vvp)] + list(logic_args))
    probe_list = " ".join(probes)
    power_from = power_from_s if power_from_s is not None else 0.5 * stop_s
    power_to = power_to_s if power_to_s is not None else stop_s
    fitted_params = "\n".join(f".param {name}={value:.6g}" for name, value in (fitted or {}).items())
    if standin is not None:
        fitted_params += "\n" + "\n".join(f".param {name}={value!r}" for name, value in standin.items())
    refusal = f"""meas tran standin_refused max {REFUSAL}
print standin_refused
if standin_refused > 0.5
  echo "Error: the phase-domain divider refused a ratio"
end
""" if standin is not None else ""
    saved = f"{probe_list} {REFUSAL}" if standin is not None else probe_list
    extra = f" {options}" if options else ""
    held = "\n".join(f".ic v({node})={value:.6g}" for node, value in conditions.items())
    hints = "\n".join(f".nodeset v({node})={value:.6g}" for node, value in (nodesets or {}).items())
    sources = "\n".join(f"vforced{index} {node} 0 {value:.6g}" for index, (node, value) in enumerate((forced or {}).items()))
    points = " ".join(f"{index * BOOT_POINT_S:.4e} 0" for index in range(round(BOOT_S / BOOT_POINT_S) + 1))
    supply = "pwl(0 0 200p {vdd})" if warmup else "{vdd}"
    start = " uic" if warmup else ""
    return f"""{title}
.include {header}
.include {kit}
{cells_text(netlist, behavioural, idle=idle, phase_domain=standin is not None)}
.include {CORE}
{fitted_params}
{f".temp {temperature:g}" if temperature is not None else ""}
* Logic
.model garvane_logic d_cosim simulation="ivlng" delay={LOGIC_DELAY} sim_args=[{args}]

* Supply
vdd vdd 0 {supply}

{reference(ref_delay_s, ramp=warmup)}
* Loop and its load
xcore vdd 0 ref clk pll_core
cload clk 0 20f

* Time points while the logic boots
vboot boot 0 pwl({points})
rboot boot 0 1meg

* Preset state, held only while the operating point is found
{held}
{sources}
{hints}
.options method=trap xmu=0.45 minbreak=1e-14 klu{extra}
.tran {max_step_s:.4e} {stop_s:.6e} 0 {max_step_s:.4e}{start}

.control
save {saved} vdd#branch
{commands}
{refusal}wrdata {data_file} {probe_list}
let supply_current = -vdd#branch
meas tran supply_ua avg supply_current from={power_from:.6e} to={power_to:.6e}
let supply_ua = supply_ua*1e6
print supply_ua
rusage totiter traniter tranpoints trancuriters time
.endc
.end
"""


def typical_environment(folder):
    """Set up the typical corner in folder and hand it to a bench as signoff would, for runs outside signoff."""
    folder = Path(folder).resolve()
    header, netlist = typical_corner(folder)
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                      SIGNOFF_VDD=f"{TYPICAL_VDD:g}", SIGNOFF_CORNER="tt")
    return folder


def typical_corner(folder):
    """Header and cell netlist at tt from the kit and the built schematics, for runs outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(os.path.expandvars(TYPICAL))
    netlist = folder / "cells.spice"
    parts = []
    for block in BLOCKS:
        path = CELLS / f"{block}.spice"
        if not path.is_file():
            raise ngspice.SimulationError(f"{path} is missing; run make first")
        parts.append(path.read_text())
    netlist.write_text("\n".join(parts))
    return header, netlist
