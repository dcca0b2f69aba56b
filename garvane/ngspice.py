"""ngspice runs for the benches."""
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def header_temperature(header):
    """The temperature that a corner's header sets, in degrees Celsius."""
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise SimulationError(f"{header} sets no temperature")
    return float(found[-1])


def corner_value(name):
    """A corner setting such as VDD or CWIRE, as a float."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        raise SimulationError(f"SIGNOFF_{name.upper()} unset")
    return float(value)


def run(deck, folder, name, timeout_s=None, expect=()):
    """Run one deck in its own folder and return (figures, log).

    ngspice on ASAP7 can abort with exit code 0, so every name in expect must
    be printed as 'name = number' or the run fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Load the FinFET model and keep each run on one thread
    init = [f"osdi {os.path.expandvars(OSDI)}", "set num_threads=1", "set ngbehavior=hsa"]
    write_init(folder / ".spiceinit", "\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)

    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            process = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice had not finished after {timeout_s} s") from None
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {process.returncode}; see {log}")
    for line in text.splitlines():
        if re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: .*error"
                     r"|Unable to open input file|mismatched XSPICE/co-simulator", line):
            raise SimulationError(f"{name}: {line.strip()}; see {log}")
    values = figures(text)
    absent = [key for key in expect if key not in values]
    if absent:
        raise SimulationError(f"{name}: no value printed for {', '.join(absent)}; see {log}")
    return values, text


def write_init(path, text):
    """Write ngspice's start-up file by rename, so that a run starting beside it never reads it half-written."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def figures(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path):
    """Columns of an ngspice wrdata file as arrays: time, then one array per vector."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected pairs of time and value")
    # Breakpoints can repeat a time point: keep the last value at each time
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    if np.any(np.diff(data[keep, 0]) <= 0):
        raise SimulationError(f"{path}: time runs backwards")
    data = data[keep]
    time = data[:, 0]
    return time, [data[:, column] for column in range(1, data.shape[1], 2)]


def include_lines(header, netlist, extra=()):
    """The opening lines that every bench deck shares."""
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)

