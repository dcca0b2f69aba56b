"""Seeded threshold mismatch"""
import re

import numpy as np

# The kit has no mismatch models: every FinFET gets delvtrand with this sigma over the square
# root of its fin count
SIGMA_ONE_FIN = 0.010


def offset_device(line, generator):
    """A FinFET line with a drawn threshold offset."""
    fins = re.search(r"\bnfin=(\d+)", line, re.I)
    if not fins:
        raise ValueError(f"{line.split()[0]} has no nfin")
    return line + f" delvtrand={generator.normal(0, SIGMA_ONE_FIN / np.sqrt(int(fins.group(1)))):.6e}"


def mismatched(cells, names, seed):
    """The cell netlist with a seeded threshold offset on every FinFET of the named subcircuits."""
    names = (names,) if isinstance(names, str) else tuple(names)
    generator = np.random.default_rng(seed)
    lines, inside = [], False
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() in names
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "nN":
            line = offset_device(line, generator)
        lines.append(line)
    return "\n".join(lines) + "\n"
