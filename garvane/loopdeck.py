"""Whole-loop decks: the loop core with its logic, a reference and a load."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "design" / "pll_core.spice"
BEHAVIOURAL = ROOT / "benches" / "behavioural" / "blocks.spice"
BLOCKS = ("bias", "pfd", "charge_pump", "residue_dac", "loop_filter", "ring_vco", "clock_buffer", "divider",
          "bang_bang")
FREF = 250e6


def split_subcircuits(text):
    """Subcircuit texts of a netlist by name, each from .subckt to .ends."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def behavioural_blocks(names):
    """The behavioural stand-ins of the named blocks, for decks outside the product."""
    text = BEHAVIOURAL.read_text()
    parts = dict(re.findall(r"^\*@ (\w+)\n(.*?)(?=^\*@ |\Z)", text, re.S | re.M))
    missing = [name for name in names if name not in parts]
    if missing:
        raise KeyError(f"no behavioural model of {', '.join(missing)}")
    return "\n".join(parts[name] for name in names)


def cells_text(netlist, behavioural=()):
    """The cell netlist with the named blocks replaced by behavioural ones."""
    cells = split_subcircuits(Path(netlist).read_text()) if netlist else {}
    chosen = []
    for name in BLOCKS:
        if name in behavioural:
            continue
        if name not in cells:
            raise KeyError(f"{name} is neither in the cell netlist nor behavioural")
        chosen.append(cells[name])
    return "\n".join(chosen) + "\n" + (behavioural_blocks(behavioural) if behavioural else "")


def deck(*, title, header, netlist, kit, logic_vvp, logic_args, stop_ns, max_step_ps, vctrl_ic, probes,
         data_file, behavioural=(), ring_kick=None, extra=""):
    """A transient of the whole loop, writing probes to data_file and printing its cost."""
    kick = "\n".join(f".ic v({node})={value}" for node, value in (ring_kick or {}).items())
    args = " ".join(f'"{arg}"' for arg in [str(logic_vvp)] + list(logic_args))
    probe_list = " ".join(probes)
    return f"""{title}
.include {header}
.include {kit}
{cells_text(netlist, behavioural)}
.include {CORE}

* Logic
.model garvane_logic d_cosim simulation="ivlng" sim_args=[{args}]

* Supply
vdd vdd 0 {{vdd}}

* Reference with real edges through a source impedance and a kit buffer
vref refsource 0 pulse(0 {{vdd}} 1n 15p 15p {{2n-15p}} 4n)
rref refsource refin 100
xrefa 0 vdd refin refmid INVx2_ASAP7_75t_R
xrefb 0 vdd refmid ref INVx2_ASAP7_75t_R
cwref ref 0 {{cwire*cscale}}

* Loop and its load
xcore vdd 0 ref clk pll_core
cload clk 0 20f

* Preset control voltage, filter state and ring phase
.ic v(xcore.vctrl)={vctrl_ic}
{kick}
{extra}
.options method=trap
.tran {max_step_ps}p {stop_ns}n 0 {max_step_ps}p

.control
save {probe_list}
run
wrdata {data_file} {probe_list}
let supply_current = -i(vdd)
meas tran supply_ua avg supply_current from=1n to={stop_ns}n
rusage totiter traniter tranpoints trancuriters time
.endc
.end
"""
