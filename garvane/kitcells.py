"""Kit standard cells in a form ngspice loads with the FinFET model."""
import os
import re
import sys
from pathlib import Path

KIT = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"
DEVICE = re.compile(r"^M(\S+)(.*)$", re.I)

# Every resistor of the kit's extracted cells is wiring, 1e-5 to 171 ohm (20 ohm at most in
# the inverters and the buffer). A larger one would not be, so the conversion stops rather than short it.
PARASITIC_OHMS = 200.0

# Junction geometry by the rule of the device symbols: a fin pitch wide and half a gate pitch
# long for each fin, 27 nm by 27 nm
JUNCTION_AREA_PER_FIN = 729e-18
JUNCTION_PERIMETER_PER_FIN = 54e-9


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
            line = "N" + match.group(1) + re.sub(r"\s[Ww]=\S+", "", match.group(2)) + junctions(line)
        if line.strip() and not line.startswith("*"):
            out.append(line)
    return out


def junctions(line):
    """Source and drain junction areas and perimeters of a device line, from its fin count."""
    match = re.search(r"\snfin=(\d+)", line, re.I)
    if not match:
        raise ValueError(f"no fin count on the device {line.split()[0]}")
    return junction_geometry(int(match.group(1)))


def junction_geometry(fins):
    """Instance parameters of the source and drain junctions of a device of so many fins."""
    area = fins * JUNCTION_AREA_PER_FIN
    perimeter = (fins + 1) * JUNCTION_PERIMETER_PER_FIN
    return f" asej={area:.6g} adej={area:.6g} psej={perimeter:.6g} pdej={perimeter:.6g}"


def ohms(text):
    """A SPICE resistance with an optional scale suffix, in ohms."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the resistance {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def flat_elements(name, cells, nodes, prefix):
    """Devices, capacitors and resistors of a cell with its calls expanded, as (kind, name, nodes, rest)."""
    lines = convert(cells[name])
    ports = lines[0].split()[2:]
    if len(ports) != len(nodes):
        raise ValueError(f"{name} takes {len(ports)} nodes, called with {len(nodes)}")
    mapping = {port.lower(): node for port, node in zip(ports, nodes)}

    def node_of(word):
        return mapping.get(word.lower(), f"{prefix}{word.lower()}")

    elements = []
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            called = words[-1]
            if called not in cells:
                raise KeyError(f"{called}, called by {name}, is not in the kit netlist")
            inner = [node_of(word) for word in words[1:-1]]
            elements += flat_elements(called, cells, inner, f"{prefix}{words[0].lower()}/")
        elif kind == "n":
            if prefix:
                raise ValueError(f"{name} holds the device {words[0]}, expected wiring only")
            elements.append(("n", words[0], [node_of(word) for word in words[1:5]], words[5:]))
        elif kind in "cr":
            elements.append((kind, words[0], [node_of(word) for word in words[1:3]], words[3:]))
        else:
            raise ValueError(f"{name}: cannot convert the line '{line}'")
    return elements


def merged(name, cells):
    """One cell flattened, with the nodes that its wiring resistors join merged and the resistors dropped."""
    header = convert(cells[name])[0].split()
    ports = header[2:]
    elements = flat_elements(name, cells, [port.lower() for port in ports], "")

    # Join the ends of every resistor
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for kind, element, (first, second), rest in (item for item in elements if item[0] == "r"):
        if ohms(rest[0]) > PARASITIC_OHMS:
            raise ValueError(f"{name}: {element} of {rest[0]} ohm is not wiring")
        parent[root(first)] = root(second)

    # Name each merged node after its port, else after a node of the cell itself
    names = {}
    for port in ports:
        group = root(port.lower())
        if group in names:
            raise ValueError(f"{name}: ports {names[group]} and {port} are joined by resistors")
        names[group] = port
    for kind, element, nodes, rest in elements:
        for node in nodes:
            group = root(node)
            if group not in names and "/" not in node:
                names[group] = node
    taken = {node for item in elements for node in item[2]}
    count = 0
    for kind, element, nodes, rest in elements:
        for node in nodes:
            group = root(node)
            while group not in names:
                count += 1
                if f"net{count}" not in taken:
                    names[group] = f"net{count}"

    # Write the devices, then every capacitor whose ends stay apart
    lines = [" ".join(header)]
    for kind, element, nodes, rest in elements:
        if kind == "n":
            lines.append(" ".join([element] + [names[root(node)] for node in nodes] + rest))
    capacitor = 0
    for kind, element, nodes, rest in elements:
        if kind != "c":
            continue
        first, second = (names[root(node)] for node in nodes)
        if first.lower() == second.lower():
            continue
        capacitor += 1
        lines.append(" ".join([f"c{capacitor}", first, second] + rest))
    lines.append(f".ends {name}")
    return lines


def extract(names, kit=KIT):
    """The named cells, each flat, with the capacitance of their wiring and none of its resistance."""
    cells = subcircuits(Path(os.path.expandvars(kit)).read_text())
    missing = [name for name in names if name not in cells]
    if missing:
        raise KeyError(f"{', '.join(missing)} not in the kit netlist")
    text = [f"* ASAP7 cells {' '.join(names)}, converted from the kit netlist by garvane/kitcells.py",
            "* Wiring resistors merged away, wiring capacitance kept on the merged nodes"]
    for name in dict.fromkeys(names):
        text += merged(name, cells)
    return "\n".join(text) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: kitcells.py OUTPUT CELL...")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[1]).write_text(extract(sys.argv[2:]))
    print(f"wrote {sys.argv[1]} with {len(sys.argv) - 2} cells", file=sys.stderr)
