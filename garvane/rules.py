"""Loop constants and register rules"""
import numba
import numpy as np

# Reference and phase
FREF = 250e6
T_REF = 1 / FREF
LSB = 128
R0 = 8

# Trim register
TRIM_NOMINAL = 128
TRIM_CODES = 256

# Pump code: Icp = 3.125 uA x (icp + 1), codes 16 to 31 in use, loop gain held at the filter's
# design point of code 24 (78.125 uA) against 4.349 GHz/V at N = 28
ICP_UNIT_UA = 3.125
ICP_NOMINAL_UA = 78.125
KVCO_NOMINAL = 4.349e9
ICP_CODES = (16, 31)
NOMINAL_RATIO = 28

# Control window, in vdd
VLOW = 0.3
VMID = 0.5
VHIGH = 0.7

# The search threshold's default, for a ring that holds its band within 1.5% over temperature
SEARCH_THRESHOLD = 240
SEARCH_WINDOW = 256

# Gain count and lock
GAIN_WINDOW = 2048
LOCK_WINDOW = 256
LOCK_WINDOWS = 4

# Two-state trim: states of 320 cycles read over their last 128, 128 pairs by default
TRIM_STATE = 320
TRIM_SAMPLED = 128
TRIM_PAIRS = 128
TRIM_STATE_B_CODE = 120


def pump_code(kvco, ratio):
    """Pump code that holds Icp·Kvco/N at the filter's design point."""
    units = ICP_NOMINAL_UA * KVCO_NOMINAL / kvco * ratio / NOMINAL_RATIO / ICP_UNIT_UA
    return int(np.clip(round(units) - 1, *ICP_CODES))


@numba.njit(cache=False)
def widths(delay, phases, up, dn):
    # UP and DN widths when fb follows ref by delay, straight beyond the measured span
    if delay < phases[0]:
        return up[0], dn[0] + (phases[0] - delay)
    if delay > phases[-1]:
        return up[-1] + (delay - phases[-1]), dn[-1]
    return np.interp(delay, phases, up), np.interp(delay, phases, dn)
