#!/usr/bin/env python3
"""Block benches at the corner crossings"""
import argparse
import datetime
import json
import os
import queue
import re
import signal
import subprocess
import sys
import threading
import time as clock
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from garvane import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "crossings.toml"
CONFIG = "signoff/garvane.toml"
LIMITS = ROOT / "signoff" / "garvane.limits.toml"
FOLDER = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.rst"
SETTINGS = ("vdd", "temp", "rscale", "cscale", "cwire")
CASE_KEYS = {"name", "corner", "at", "about"}
BENCH_KEYS = {"name", "block", "slots", "figure"}
FIGURE_KEYS = {"name", "label", "unit", "row", "min", "max", "strict", "shown"}
ROW_VERDICT = re.compile(r"^row ([A-Za-z0-9_]+), ([^:]+):")


class ListError(ValueError):
    pass


def log(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


# Case list

def _keys(entry, allowed, where):
    if not isinstance(entry, dict):
        raise ListError(f"{where} is not a table")
    unknown = set(entry) - allowed
    if unknown:
        raise ListError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    if not isinstance(entry.get("name"), str) or not re.fullmatch(r"[a-z][a-z0-9_]*", entry["name"]):
        raise ListError(f"{where}: name must be lower case letters, digits and underscores")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ListError(f"{where} must be a number, not {value!r}")
    return float(value)


def read_figure(entry, rows, where):
    _keys(entry, FIGURE_KEYS, where)
    where = f"{where} {entry['name']}"
    if not isinstance(entry.get("label"), str) or not entry["label"]:
        raise ListError(f"{where}: no label")
    figure = {"name": entry["name"], "label": entry["label"], "unit": entry.get("unit", ""),
              "min": None, "max": None, "strict": bool(entry.get("strict", False)),
              "shown": bool(entry.get("shown", False)), "row": entry.get("row")}
    bounds = [key for key in ("min", "max") if key in entry]

    # Take a row's limits from the specification, never from the list
    if figure["row"] is not None:
        if bounds or figure["shown"]:
            raise ListError(f"{where}: a row's figure takes its limits from the row alone")
        row = rows.get(figure["row"])
        if row is None:
            raise ListError(f"{where}: the specification has no row {figure['row']}")
        if row.get("figure", "").split(".")[-1] != figure["name"]:
            raise ListError(f"{where}: row {figure['row']} judges {row.get('figure')}")
        bounds = [key for key in ("min", "max") if key in row]
        for key in bounds:
            figure[key] = _number(row[key], f"{where}: row {figure['row']} {key}")
        figure["unit"] = figure["unit"] or row.get("unit", "")
    else:
        for key in bounds:
            figure[key] = _number(entry[key], f"{where}: {key}")

    # Check that a figure is either judged or shown
    if figure["shown"] and bounds:
        raise ListError(f"{where}: a shown figure has no limits")
    if not figure["shown"] and not bounds:
        raise ListError(f"{where}: no limits, and not shown")
    if figure["min"] is not None and figure["max"] is not None and figure["min"] > figure["max"]:
        raise ListError(f"{where}: min is above max")
    return figure


def read_list(path=CASES, limits=LIMITS):
    """Cases and benches of the list, each figure with its limits."""
    try:
        text = Path(path).read_text()
        listing = tomllib.loads(text)
        rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ListError(f"cannot read the list: {error}") from None
    unknown = set(listing) - {"case", "bench"}
    if unknown:
        raise ListError(f"unknown table {', '.join(sorted(unknown))}")

    # Read the cases
    cases = []
    for entry in listing.get("case", []):
        _keys(entry, CASE_KEYS, "case")
        where = f"case {entry['name']}"
        if entry.get("corner") not in ("tt", "ss", "ff"):
            raise ListError(f"{where}: corner must be tt, ss or ff")
        at = entry.get("at", {})
        if not isinstance(at, dict) or not at or set(at) - set(SETTINGS):
            raise ListError(f"{where}: at must set some of {', '.join(SETTINGS)}")
        cases.append({"name": entry["name"], "corner": entry["corner"], "about": str(entry.get("about", "")),
                      "at": {key: _number(value, f"{where}: {key}") for key, value in at.items()}})

    # Read the benches and their figures
    benches = []
    for entry in listing.get("bench", []):
        _keys(entry, BENCH_KEYS, "bench")
        where = f"bench {entry['name']}"
        slots = entry.get("slots", 1)
        if not isinstance(slots, int) or isinstance(slots, bool) or slots < 1:
            raise ListError(f"{where}: slots must be a whole number of at least 1")
        figures = [read_figure(item, rows, f"{where} figure") for item in entry.get("figure", [])]
        if not figures:
            raise ListError(f"{where}: no figure")
        benches.append({"name": entry["name"], "block": str(entry.get("block", entry["name"])), "slots": slots,
                        "figures": figures})

    for kind, items in (("case", cases), ("bench", benches)):
        if not items:
            raise ListError(f"no {kind}")
        names = [item["name"] for item in items]
        if len(set(names)) != len(names):
            raise ListError(f"a {kind} is listed twice")
    return cases, benches


def select(items, chosen, kind):
    """The items named in chosen (a comma list), in the list's order; all of them when chosen is empty."""
    if not chosen:
        return list(items)
    names = [name.strip() for name in chosen.split(",") if name.strip()]
    known = {item["name"] for item in items}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ListError(f"no {kind} {', '.join(unknown)} in the list")
    return [item for item in items if item["name"] in names]


# Runs

def command(case, bench, out):
    line = ["signoff", "sim", CONFIG, bench["name"], "--corner", case["corner"], "--out", str(out)]
    for key, value in case["at"].items():
        line += ["--at", f"{key}={value:g}"]
    return line


def start(case, bench, folder, done):
    """Start one signoff sim in its folder; a thread reports its exit and CPU to done."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.json", "signoff.log"):
        (folder / stale).unlink(missing_ok=True)
    line = command(case, bench, folder / "signoff")
    began = clock.time()
    stream = open(folder / "signoff.log", "w")
    process = subprocess.Popen(line, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)

    # Wait with wait4, so that the CPU of the bench and its ngspice runs counts too
    def wait():
        _, status, usage = os.wait4(process.pid, 0)
        stream.close()
        record = {"case": case["name"], "bench": bench["name"], "command": line,
                  "exit": os.waitstatus_to_exitcode(status), "cpu_s": usage.ru_utime + usage.ru_stime,
                  "wall_s": clock.time() - began,
                  "started": datetime.datetime.fromtimestamp(began, datetime.UTC).isoformat(timespec="seconds")}
        (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
        done.put(record)

    threading.Thread(target=wait, daemon=True).start()


def run_all(cases, benches, jobs, folder):
    """Every bench at every case, keeping the ngspice runs at once within jobs; the records in list order.

    SIGTERM stops new runs from starting and lets the running ones finish, so the table still gets written
    and shows the rest as not run."""
    pending = [(case, bench) for bench in benches for case in cases]
    total, finished, free, cpu = len(pending), [], jobs, 0.0
    done = queue.Queue()
    running = {}

    # Clear the records of an earlier run, so that a run not started now reads as not run
    for case, bench in pending:
        (folder / case["name"] / bench["name"] / "run.json").unlink(missing_ok=True)

    def stop(number, frame):
        log(f"signal {number}: no new run starts, {len(running)} running runs finish first")
        pending.clear()

    signal.signal(signal.SIGTERM, stop)
    while pending or running:
        # Start what fits, in the list's order
        for item in list(pending):
            case, bench = item
            need = min(bench["slots"], jobs)
            if need > free:
                continue
            pending.remove(item)
            free -= need
            running[(case["name"], bench["name"])] = need
            where = folder / case["name"] / bench["name"]
            log(f"[{total - len(pending)}/{total}] {bench['name']} at {case['name']} started: "
                f"{' '.join(command(case, bench, where / 'signoff'))}")
            start(case, bench, where, done)

        if not running:
            continue
        try:
            record = done.get(timeout=5)
        except queue.Empty:
            continue
        free += running.pop((record["case"], record["bench"]))
        cpu += record["cpu_s"]
        finished.append(record)
        state = "ok" if record["exit"] == 0 else f"exit {record['exit']}"
        log(f"{record['bench']} at {record['case']} finished, {state}: {record['cpu_s']:.0f} s of CPU, "
            f"{record['wall_s']:.0f} s of wall time ({len(finished)} of {total} done, {cpu:.0f} s of CPU so far)")
    return finished


def commit():
    """The commit checked out, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changes else "")


# Figures of a run

def bench_folder(folder, bench):
    """The one folder in which signoff ran the bench."""
    found = [path for path in (Path(folder) / "signoff" / "spec" / bench).glob("*") if path.is_dir()]
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} run folders of {bench} under {folder}")
    return found[0]


def run_figures(folder, bench):
    """Every figure that a run printed: a command bench's log, or a deck's logs and its post script's."""
    where = bench_folder(folder, bench)
    logs = [where / "command.log"] if (where / "command.log").is_file() else sorted(where.glob("*.log"))
    if not logs:
        raise FileNotFoundError(f"no log in {where}")
    found = {}
    for path in logs:
        try:
            found.update(ngspice.figures(path.read_text(errors="replace")))
        except ValueError as error:
            raise ValueError(f"{path}: a figure is not a number ({error})") from None
    return found


def last_error(folder, bench):
    """Why a run failed: signoff's own line on it, else the last line of a log that names a failure."""
    path = Path(folder) / "signoff.log"
    text = path.read_text(errors="replace") if path.is_file() else ""
    for line in reversed(text.splitlines()):
        match = re.search(rf"the command of bench {re.escape(bench)} exited with \d+: (.*)", line)
        if match or line.startswith("SIGNOFF ERROR"):
            reason = match.group(1) if match else line
            return re.sub(r";? see \S+", "", reason).strip(" ;")
    texts = []
    try:
        where = bench_folder(folder, bench)
        texts += [path.read_text(errors="replace") for path in sorted(where.glob("*.log"))]
    except FileNotFoundError:
        pass
    texts.append(text)
    for text in texts:
        found = [line.strip() for line in text.splitlines()
                 if re.search(r"fail|error|not under|beyond|no value|missing|abort", line, re.I)
                 and not ngspice.FIGURE.match(line)]
        if found:
            return found[-1]
    return ""


def row_verdicts(folder):
    """Each row's verdict as signoff sim printed it, by row name."""
    path = Path(folder) / "signoff.log"
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = ROW_VERDICT.match(line)
        if match:
            found[match.group(1)] = match.group(2).strip()
    return found


def rows_explain(status, folder, bench):
    """True when the run succeeded, or when signoff sim failed it only for the rows it printed as missed.

    signoff sim exits 1 both when the bench's command fails and when a row misses at the case, and
    only the first is a failed run."""
    if status == 0:
        return True
    path = Path(folder) / "signoff.log"
    if status != 1 or not path.is_file():
        return False
    text = path.read_text(errors="replace")
    if re.search(rf"the command of bench {re.escape(bench)} exited|SIGNOFF (ERROR|FAIL)|Traceback", text):
        return False
    return any(status.startswith("missed") for status in row_verdicts(folder).values())


def judge(figure, values, verdicts=None):
    """(value, verdict, note) of one figure: verdict is met, missed, shown or absent.

    A row's verdict is signoff's own where signoff printed one."""
    value = values.get(figure["name"])
    if value is None:
        return None, "absent", ""
    if figure["shown"]:
        return value, "shown", ""
    status = (verdicts or {}).get(figure["row"]) if figure["row"] else None
    if status is not None:
        plain = status in ("met on the schematic", "missed on the schematic")
        return value, "met" if status.startswith("met") else "missed", "" if plain else f"signoff: {status}"
    low, high = figure["min"], figure["max"]
    if value != value:
        return value, "missed", "not a number"
    above = value >= high if figure["strict"] and high is not None else high is not None and value > high
    below = low is not None and value < low
    return value, "missed" if above or below else "met", ""


def target(figure):
    """The figure's limit in words."""
    unit = f" {figure['unit']}" if figure["unit"] else ""
    low, high = figure["min"], figure["max"]
    if figure["shown"]:
        return "no limit"
    if low is not None and high is not None:
        if figure["name"].startswith("pfd_gain"):
            return f"{0.5 * (low + high):g} ± {0.5 * (high - low):g}"
        return f"{low:g} to {high:g}{unit}"
    words = "under" if figure["strict"] else "at most"
    return f"at least {low:g}{unit}" if low is not None else f"{words} {high:g}{unit}"


def number(value):
    return f"{value:.4g}"


# Table

def results(cases, benches, folder):
    """Each run's record, figures and verdicts, and the errors that make the target fail."""
    found, errors = {}, []
    for bench in benches:
        for case in cases:
            where = Path(folder) / case["name"] / bench["name"]
            entry = {"record": None, "values": {}, "failure": "", "cells": []}
            path = where / "run.json"
            if not path.is_file():
                entry["failure"] = "not run"
            else:
                entry["record"] = json.loads(path.read_text())
                if not rows_explain(entry["record"]["exit"], where, bench["name"]):
                    entry["failure"] = f"signoff sim exited {entry['record']['exit']}"
                try:
                    entry["values"] = run_figures(where, bench["name"])
                except (FileNotFoundError, ValueError) as error:
                    entry["failure"] = entry["failure"] or str(error)
            entry["reason"] = last_error(where, bench["name"]) if entry["failure"] and entry["record"] else ""
            if entry["failure"]:
                reason = f" ({entry['reason']})" if entry["reason"] else ""
                errors.append(f"{bench['name']} at {case['name']}: {entry['failure']}{reason}")
            verdicts = row_verdicts(where)
            for figure in bench["figures"]:
                value, verdict, note = judge(figure, entry["values"], verdicts)
                entry["cells"].append((figure, value, verdict, note))
                if verdict == "absent" and not entry["failure"]:
                    errors.append(f"{bench['name']} at {case['name']}: {figure['name']} not printed")
            found[(case["name"], bench["name"])] = entry
    return found, errors


def cell(value, verdict, note, failed):
    if verdict == "absent":
        return "failed run" if failed else "failed run (not printed)"
    text = number(value) if verdict == "shown" else f"{number(value)} {verdict}"
    if note:
        text += f" ({note})"
    return text + (", run failed" if failed else "")


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}" for item in row[1:]]
    return lines + [""]


def setting(case):
    parts = [f"{key} {value:g}" for key, value in case["at"].items()]
    return f"{case['corner']} with {', '.join(parts)}"


def misses_sentence(bench, cases, found):
    """One sentence for each case with a miss or a failure, or one that says there is none."""
    lines = []
    for case in cases:
        entry = found[(case["name"], bench["name"])]
        if entry["failure"] == "not run":
            lines.append(f"The run at {case['name']} was not made.")
        elif entry["failure"]:
            ending = f" with \"{entry['reason'].rstrip('.')}\"" if entry["reason"] else ""
            lines.append(f"The run at {case['name']} failed ({entry['failure']}){ending}.")
        missed = []
        for figure, value, verdict, _ in entry["cells"]:
            label = figure["label"]
            name = label if label[1:2].isupper() else label[0].lower() + label[1:]
            name += f" ({figure['row']})" if figure["row"] else ""
            if verdict == "missed":
                unit = f" {figure['unit']}" if figure["unit"] else ""
                missed.append(f"{name} is {number(value)}{unit} against {target(figure)}")
            elif verdict == "absent" and not entry["failure"]:
                missed.append(f"{name} was not printed")
        if missed:
            lines.append(f"At {case['name']} the {', the '.join(missed[:-1])}"
                         f"{' and the ' if len(missed) > 1 else ''}{missed[-1]}.")
    if not lines:
        judged = any(not figure["shown"] for figure in bench["figures"])
        lines.append("Every judged figure is met at every case run." if judged else
                     "Every figure was printed at every case run, and none has a limit.")
    return " ".join(lines)


def write_table(path, cases, benches, folder, manifest, listed):
    found, errors = results(cases, benches, folder)
    records = [entry["record"] for entry in found.values() if entry["record"]]
    cpu = sum(record["cpu_s"] for record in records)
    lines = [".. Generated by benches/crossings.py from the runs in build/crossings/; do not edit.", "",
             "Corner crossings", "================", ""]
    lines += [
        "Each block's shortest testbench runs once at the crossings of the specification's ranges, outside CI, "
        "before the corners count as closed. A crossing is one of the locked corners with its supply, "
        "temperature or passive scales moved by ``signoff sim --at``. Every figure is from the schematic. A "
        "figure that a row of the specification reads takes that row's limit and signoff's verdict, and the "
        "others are held to the architecture's budgets. ``make crossings`` runs every bench at every case, "
        "``JOBS`` ngspice runs at once (8 by default), and writes this page from the figures that the runs "
        "printed. A run that failed or a figure that was not printed makes the target fail.",
        "",
        f"The tables below come from the run started {manifest['started']} and ended {manifest['ended']} at "
        f"commit {manifest['commit']}, with {manifest['jobs']} ngspice runs at once and {cpu / 60:.1f} minutes "
        f"of CPU in all."
        + (f" The page was written again from that run's folders at commit {manifest['written']}, with the "
           f"figures and limits of that commit's list." if manifest.get("written", manifest["commit"])
           != manifest["commit"] else ""),
        ""]

    # Cases and the CPU of each run
    lines += ["Cases", "-----", ""]
    lines += list_table(["Case", "Setting", "Crossing"],
                        [[case["name"], setting(case), case["about"]] for case in cases])
    rows = []
    for bench in benches:
        row = [bench["name"]]
        for case in cases:
            entry = found[(case["name"], bench["name"])]
            record = entry["record"]
            text = "not run" if record is None else f"{record['cpu_s']:.0f}"
            row.append(text + (", failed" if record is not None and entry["failure"] else ""))
        rows.append(row)
    lines += ["CPU time of each run in seconds:", ""]
    lines += list_table(["Bench"] + [case["name"] for case in cases], rows)
    left = [item for item in listed["benches"] if item not in {bench["name"] for bench in benches}]
    left_cases = [item for item in listed["cases"] if item not in {case["name"] for case in cases}]
    if left or left_cases:
        parts = []
        if left:
            parts.append(f"the bench{'es' if len(left) > 1 else ''} {', '.join(left)}")
        if left_cases:
            parts.append(f"the case{'s' if len(left_cases) > 1 else ''} {', '.join(left_cases)}")
        lines += [f"This run left out {' and '.join(parts)}, and no figure of what it left out is on this page.", ""]

    # One table a block
    for bench in benches:
        lines += [bench["block"], "-" * len(bench["block"]), ""]
        lines += [f"Figures of the ``{bench['name']}`` bench:", ""]
        rows = []
        for index, figure in enumerate(bench["figures"]):
            row = [figure["label"] + (f" ({figure['row']})" if figure["row"] else ""), target(figure)]
            for case in cases:
                entry = found[(case["name"], bench["name"])]
                _, value, verdict, note = entry["cells"][index]
                row.append(cell(value, verdict, note, bool(entry["failure"])))
            rows.append(row)
        lines += list_table(["Figure", "Target"] + [case["name"] for case in cases], rows)
        lines += [misses_sentence(bench, cases, found), ""]

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
    return errors


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings and write the table")
    parser.add_argument("action", choices=("run", "table"), help="run the benches and write the table, or write it "
                        "again from the last run's folders")
    parser.add_argument("--jobs", type=int, default=8, help="ngspice runs at once")
    parser.add_argument("--cases", default="", help="only these cases, with commas between them")
    parser.add_argument("--benches", default="", help="only these benches, with commas between them")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--output", type=Path, default=TABLE)
    arguments = parser.parse_args()
    arguments.folder = arguments.folder.resolve()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        cases, benches = read_list()
        manifest_path = arguments.folder / "run.json"
        if arguments.action == "run":
            chosen_cases = select(cases, arguments.cases, "case")
            chosen_benches = select(benches, arguments.benches, "bench")
            manifest = {"started": datetime.datetime.now(datetime.UTC).strftime("%Y-%m-%d %H:%M UTC"),
                        "commit": commit(), "jobs": arguments.jobs,
                        "cases": [case["name"] for case in chosen_cases],
                        "benches": [bench["name"] for bench in chosen_benches]}
            log(f"{len(chosen_benches)} benches at {len(chosen_cases)} cases, {arguments.jobs} ngspice runs at once, "
                f"commit {manifest['commit']}")
            arguments.folder.mkdir(parents=True, exist_ok=True)
            records = run_all(chosen_cases, chosen_benches, arguments.jobs, arguments.folder)
            manifest["ended"] = datetime.datetime.now(datetime.UTC).strftime("%Y-%m-%d %H:%M UTC")
            manifest_path.write_text(json.dumps(manifest, indent=1) + "\n")
            log(f"total: {sum(record['cpu_s'] for record in records):.0f} s of CPU over {len(records)} runs")
        else:
            if not manifest_path.is_file():
                raise FileNotFoundError(f"{manifest_path} is missing: run the benches first")
            manifest = json.loads(manifest_path.read_text())
            chosen_cases = select(cases, ",".join(manifest["cases"]), "case")
            chosen_benches = select(benches, ",".join(manifest["benches"]), "bench")
            manifest["written"] = commit()
        listed = {"cases": [case["name"] for case in cases], "benches": [bench["name"] for bench in benches]}
        errors = write_table(arguments.output, chosen_cases, chosen_benches, arguments.folder, manifest, listed)
    except (ListError, FileNotFoundError, json.JSONDecodeError, KeyError) as error:
        log(f"failed: {error}")
        return 1
    log(f"wrote {arguments.output}")
    for error in errors:
        log(f"error: {error}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
