"""Kit standard cells in a form ngspice loads with the FinFET model."""
import os
import re
import sys
from pathlib import Path

KIT = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"
DEVICE = re.compile(r"^M(\S+)(.*)$", re.I)


def subcircuits(text):
    """Each .subckt of a netlist by name, with its lines."""
    found, name, lines = {}, None, []
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1], [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[name] = lines
                name = None
    return found


def convert(lines):
    """Rename MOS devices to N, the prefix of ngspice's compiled models, and drop the layout notes."""
    out = []
    for line in lines:
        line = re.sub(r"\s\$\S.*$", "", line)
        match = DEVICE.match(line)
        if match:
            line = "N" + match.group(1) + re.sub(r"\s[Ww]=\S+", "", match.group(2))
        if line.strip() and not line.startswith("*"):
            out.append(line)
    return out


def extract(names, kit=KIT):
    """The named cells and every subcircuit they call, converted."""
    cells = subcircuits(Path(os.path.expandvars(kit)).read_text())
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop(0)
        if name in order:
            continue
        if name not in cells:
            raise KeyError(f"{name} is not in the kit netlist")
        order.append(name)
        for line in cells[name][1:-1]:
            words = line.split()
            if words and words[0][0] in "xX":
                wanted.append(words[-1])
    text = [f"* ASAP7 cells {' '.join(names)}, converted from the kit netlist by garvane/kitcells.py"]
    for name in reversed(order):
        text += convert(cells[name])
    return "\n".join(text) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: kitcells.py OUTPUT CELL...")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[1]).write_text(extract(sys.argv[2:]))
    print(f"wrote {sys.argv[1]} with {len(sys.argv) - 2} cells", file=sys.stderr)
