#!/usr/bin/env python3
"""Charge pump bench post-processing"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garvane.ngspice import figures  # noqa: E402

CODES = tuple(range(16, 32))
STEP_LIMIT_PCT = 6.5
OFF_CHARGE_LIMIT_FC = 1.0
OFF_VBN_LIMIT_MV = 50.0
VBN_START_MV = 100.0
FIGURES = (*(f"icp{code}_ua" for code in CODES), *(f"step{code}_pct" for code in CODES[1:]), "step_max_pct",
           *(f"updn_mismatch_icp{code}_pct" for code in CODES), "updn_mismatch_max_pct", "icp24_spread_pct",
           "hold_low_error_mv", "hold_mid_error_mv", "hold_error_mv", "hold_span_error_pct", "hold_settle_ns",
           "net_charge_fc", "net_charge_lsb", "overlap_ps", "power_uw", "off_charge_fc", "off_vbn_mv",
           "bias_start_ns", "vbn_mv", "pump_bias_start_ns")


class LimitError(ValueError):
    """A figure beyond the bound that the bench itself enforces."""


def log(message):
    print(f"pump_post: {message}", file=sys.stderr, flush=True)


def cost_ms(text):
    """CPU milliseconds per accepted transient step, from the first rusage lines (the overlap run)."""
    seconds = re.search(r"Transient analysis time\s*=\s*([-+0-9.eE]+)", text)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    if not seconds or not points or int(points.group(1)) == 0:
        raise ValueError("no transient time or step count in the log")
    return 1e3 * float(seconds.group(1)) / int(points.group(1))


def missing(found):
    return [name for name in FIGURES if name not in found]


def check(found):
    """Every bound that the bench enforces, as a list of the figures that miss it."""
    problems = []
    steps = [found[f"step{code}_pct"] for code in CODES[1:]]
    if max(steps) >= STEP_LIMIT_PCT:
        problems.append(f"step_max_pct = {max(steps):.4g}: a step between codes in use is not under "
                        f"{STEP_LIMIT_PCT}%")
    if abs(found["off_charge_fc"]) > OFF_CHARGE_LIMIT_FC:
        problems.append(f"off_charge_fc = {found['off_charge_fc']:.4g}: the bias-off charge is beyond "
                        f"{OFF_CHARGE_LIMIT_FC:.0f} fC a cycle")
    if found["off_vbn_mv"] > OFF_VBN_LIMIT_MV:
        problems.append(f"off_vbn_mv = {found['off_vbn_mv']:.4g}: vbn rises with the bias off")
    if found["vbn_mv"] <= VBN_START_MV:
        problems.append(f"vbn_mv = {found['vbn_mv']:.4g}: the bias did not start")
    return problems


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR unset: not run by signoff")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    text = path.read_text(errors="replace")

    # Read the deck's figures and time its overlap run
    found = figures(text)
    absent = missing(found)
    if absent:
        raise ValueError(f"the deck printed no value for {', '.join(absent)}")
    print(f"step_ms = {cost_ms(text):.6g}")
    log(f"{len(found)} figures read from {path}")

    # Judge the bounded figures
    problems = check(found)
    if problems:
        raise LimitError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
