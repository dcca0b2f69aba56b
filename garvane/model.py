"""Edge-by-edge loop model"""
import math
from typing import NamedTuple

import numba
import numpy as np

from garvane.rules import (FREF, GAIN_WINDOW, LOCK_WINDOW, LOCK_WINDOWS, LSB, R0, SEARCH_THRESHOLD, SEARCH_WINDOW,
                           T_REF, TRIM_CODES, TRIM_NOMINAL, TRIM_PAIRS, TRIM_SAMPLED, TRIM_STATE, TRIM_STATE_B_CODE,
                           VHIGH, VLOW, VMID, pump_code, widths)

OFFSET_RANGE = (-128, 127)
ICP_RESET = 24

# Trim's search
COARSE_STEP = 16.0
FINE_STEP = 1 / 16
FINE_PAIRS_LEAST = 32
FINE_RUN = 32
REVERSAL_PAIRS = 32

# The accumulator's schedule covers this many fb edges a reference cycle, more than the top
# band at vhigh gives at N = 20
EDGES_PER_CYCLE = 4

# fb stays high for half a reference period, so the sampler reads an edge that late as early
FB_HIGH = T_REF / 2

# Layout of the core's state vector
(S_TIME, S_V, S_U, S_THETA, S_FB_TARGET, S_FB_EVENT, S_CLOSE_TARGET, S_CLOSE_EVENT, S_UP_END, S_DN_END,
 S_PFD, S_PFD_TIME, S_DAC_ON, S_CODE, S_LAST_FB, S_LAST_FB1, S_EDGE, S_REF, S_FB_COUNT, S_RESIDUE,
 S_WINDOW_CODE) = range(21)
STATE_SIZE = 21

# Detector states
IDLE, REF_FIRST, FB_FIRST = 0, 1, 2


class Setting(NamedTuple):
    """Register settings and the die's conditions for one model run."""
    ratio: int
    band: int
    icp: int
    trim: float = TRIM_NOMINAL
    offset: int = 0
    r0en: int = 1
    sel: int = 0
    seed: int = -1
    dac_gain: float = 1.0
    delta_s: float = None
    hold: float = None


class Record(NamedTuple):
    """One value per reference cycle."""
    time: np.ndarray
    phase: np.ndarray
    vctrl: np.ndarray
    bb: np.ndarray
    fb_count: np.ndarray
    lead: np.ndarray
    lead1: np.ndarray
    edge: np.ndarray
    vctrl_max: np.ndarray
    vctrl_min: np.ndarray


# Closed-form segment

@numba.njit(cache=False)
def _ring(v, lo, hi, middle, c0, c1, c2, c3):
    # Frequency, slope and curvature of the band's cubic, straight beyond the fitted window
    x = min(max(v, lo), hi) - middle
    f = c0 + x * (c1 + x * (c2 + x * c3))
    slope = c1 + x * (2 * c2 + 3 * x * c3)
    curve = 2 * c2 + 6 * x * c3
    if v < lo or v > hi:
        f += slope * (v - middle - x)
        curve = 0.0
    return f, slope, curve


@numba.njit(cache=False)
def _segment(v0, u0, current, dt, c1, c2, tau):
    # Filter state after dt with a constant current into vctrl: total charge ramps, the
    # zero-resistor voltage settles with tau = R C1 C2 / (C1 + C2)
    total = c1 + c2
    settled = current * tau / c2
    decay = math.exp(-dt / tau)
    u = settled + (u0 - settled) * decay
    v = v0 + current * dt / total + c1 * (u - u0) / total
    return v, u


# Gauss-Legendre nodes and weights on [0, 1]
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)
NODES = 0.5 * (_NODES + 1)
WEIGHTS = 0.5 * _WEIGHTS


@numba.njit(cache=False)
def _vctrl(v0, u0, current, t, c1, c2, tau):
    # vctrl = v0 + b t + e (exp(-t/tau) - 1) along a segment of constant current; also b and e
    total = c1 + c2
    b = current / total
    e = c1 * (u0 - current * tau / c2) / total
    return v0 + b * t + e * math.expm1(-t / tau), b, e


@numba.njit(cache=False)
def _phase_gain(v0, u0, current, t, c1, c2, tau, ring):
    # Ring phase advanced over t and the ring's frequency at t, by quadrature of the band's curve along vctrl
    if t <= 0:
        return 0.0, _ring(v0, ring[0], ring[1], ring[2], ring[3], ring[4], ring[5], ring[6])[0]
    advance = 0.0
    for node in range(NODES.size):
        v, _, _ = _vctrl(v0, u0, current, NODES[node] * t, c1, c2, tau)
        advance += WEIGHTS[node] * _ring(v, ring[0], ring[1], ring[2], ring[3], ring[4], ring[5], ring[6])[0]
    v, _, _ = _vctrl(v0, u0, current, t, c1, c2, tau)
    rate = _ring(v, ring[0], ring[1], ring[2], ring[3], ring[4], ring[5], ring[6])[0]
    return advance * t, rate


@numba.njit(cache=False)
def _extremes(v0, u0, current, t, c1, c2, tau, low, high):
    # Lowest and highest vctrl over a segment: its ends and the turn of the exponential between them
    v, b, e = _vctrl(v0, u0, current, t, c1, c2, tau)
    low, high = min(low, v0, v), max(high, v0, v)
    if b != 0 and e != 0 and 0 < b * tau / e < 1:
        turn = -tau * math.log(b * tau / e)
        if 0 < turn < t:
            v, _, _ = _vctrl(v0, u0, current, turn, c1, c2, tau)
            low, high = min(low, v), max(high, v)
    return low, high


@numba.njit(cache=False)
def _crossing(v0, u0, current, limit, target, c1, c2, tau, ring):
    # Time within [0, limit] at which the ring's phase has advanced by target, by Newton's method
    # kept inside a shrinking bracket
    advance, rate = _phase_gain(v0, u0, current, limit, c1, c2, tau, ring)
    if advance < target:
        return -1.0
    low, high = 0.0, limit
    f0, _, _ = _ring(v0, ring[0], ring[1], ring[2], ring[3], ring[4], ring[5], ring[6])
    t = min(max(target / f0, 0.0), limit)
    for _ in range(60):
        advance, rate = _phase_gain(v0, u0, current, t, c1, c2, tau, ring)
        error = advance - target
        if error > 0:
            high = t
        else:
            low = t
        if abs(error) < 1e-12:
            return t
        step = t - error / rate
        t = step if low < step < high else 0.5 * (low + high)
        if high - low < 1e-18:
            return t
    return t


# Detector, pump and DAC

@numba.njit(cache=False)
def _detector(state, t, reference, phases, up, dn):
    # The first edge of a pair turns its output on; the second sets both ends from the width table
    mine, other = (REF_FIRST, FB_FIRST) if reference else (FB_FIRST, REF_FIRST)
    if state[S_PFD] == IDLE:
        state[S_PFD] = mine
        state[S_PFD_TIME] = t
        state[S_UP_END if reference else S_DN_END] = 1e300
    elif state[S_PFD] == other:
        ref_time, fb_time = (t, state[S_PFD_TIME]) if reference else (state[S_PFD_TIME], t)
        width_up, width_dn = widths(fb_time - ref_time, phases, up, dn)
        state[S_UP_END] = max(ref_time + width_up, t)
        state[S_DN_END] = max(fb_time + width_dn, t)
        state[S_PFD] = IDLE


@numba.njit(cache=False)
def _current(v, up_on, dn_on, dac_on, dac_current, pump_v, pump_up, pump_dn, dac_v, dac_gain):
    current = 0.0
    if up_on:
        current += np.interp(v, pump_v, pump_up)
    if dn_on:
        current -= np.interp(v, pump_v, pump_dn)
    if dac_on:
        current += dac_current * np.interp(v, dac_v, dac_gain)
    return current


# Event loop

@numba.njit(cache=False)
def _run(state, cycles, ratio, carries, residues, jitter, grid, ring, filter_, pump_v, pump_up, pump_dn, dac_v,
         dac_gain, dac_lsb_a, dac_weights, dac_fixed_lsb, pfd_phase, pfd_up, pfd_dn, timing, sel, hold, split,
         code_add, code_scale):
    c1, c2, resistor = filter_[0], filter_[1], filter_[2]
    tau = resistor * c1 * c2 / (c1 + c2)
    delay, delta, flip, t_ref = timing[0], timing[1], timing[2], timing[3]
    never = 1e300
    out_time = np.empty(cycles)
    out_phase = np.zeros(cycles)
    out_v = np.empty(cycles)
    out_bb = np.zeros(cycles, dtype=np.int64)
    out_count = np.zeros(cycles, dtype=np.int64)
    out_lead = np.full(cycles, np.nan)
    out_lead1 = np.full(cycles, np.nan)
    out_edge = np.zeros(cycles, dtype=np.int64)
    out_high = np.full(cycles, -np.inf)
    out_low = np.full(cycles, np.inf)
    first_ref = int(state[S_REF])
    first_edge = int(state[S_EDGE])
    end = (first_ref + cycles) * t_ref
    grid_index = 0
    grid_next = first_ref * t_ref
    held = not math.isnan(hold)
    rate = ratio / t_ref
    cycle = -1
    second_half = False

    t = state[S_TIME]
    v, u, theta = state[S_V], state[S_U], state[S_THETA]
    if held:
        v, u = hold, 0.0
    while True:
        # Next scheduled event
        index = int(state[S_REF]) - first_ref
        ref_next = state[S_REF] * t_ref + (jitter[index] if index < cycles else 0.0)
        fall_next = (state[S_REF] - 0.5) * t_ref
        if fall_next <= t:
            fall_next += t_ref
        up_on = state[S_UP_END] > t
        dn_on = state[S_DN_END] > t
        t_next = min(ref_next, fall_next, state[S_FB_EVENT], state[S_CLOSE_EVENT], end)
        if up_on:
            t_next = min(t_next, state[S_UP_END])
        if dn_on:
            t_next = min(t_next, state[S_DN_END])

        # Current into the filter and the ring's crossing of fb's count or of the window's close before the
        # event; the current is taken again at the segment's middle vctrl, so that the pump's and DAC's
        # output resistance act to second order over the segment
        current = 0.0
        if not held:
            current = _current(v, up_on, dn_on, state[S_DAC_ON] > 0, state[S_CODE] * dac_lsb_a, pump_v, pump_up,
                               pump_dn, dac_v, dac_gain)
        target = min(state[S_FB_TARGET], state[S_CLOSE_TARGET]) - theta
        span = t_next - t
        hit = -1.0
        for attempt in range(1 if held else 2):
            if attempt:
                middle, _ = _segment(v, u, current, 0.5 * span, c1, c2, tau)
                current = _current(middle, up_on, dn_on, state[S_DAC_ON] > 0, state[S_CODE] * dac_lsb_a, pump_v,
                                   pump_up, pump_dn, dac_v, dac_gain)
            span = t_next - t
            hit = -1.0
            if target <= 0:
                hit = 0.0
            elif span > 0:
                hit = _crossing(v, u, current, span, target, c1, c2, tau, ring)
            if hit >= 0:
                span = hit

        # Test switch: cut every segment in two at its middle, with no event there
        halfway = False
        if split:
            if second_half:
                second_half = False
            elif span > 1e-15:
                span *= 0.5
                hit = -1.0
                t_next = t + span
                halfway = second_half = True

        # vctrl's extremes over the segment
        if cycle >= 0 and span > 0:
            out_low[cycle], out_high[cycle] = _extremes(v, u, current, span, c1, c2, tau, out_low[cycle],
                                                        out_high[cycle])

        # Output phase at the grid points in the segment
        if grid:
            while grid_index < cycles * ratio and grid_next <= t + span:
                advance, _ = _phase_gain(v, u, current, grid_next - t, c1, c2, tau, ring)
                out_phase[grid_index // ratio] += theta + advance - rate * grid_next
                grid_index += 1
                grid_next = (first_ref + grid_index / ratio) * t_ref

        # Advance the ring and the filter
        if span > 0:
            advance, _ = _phase_gain(v, u, current, span, c1, c2, tau, ring)
            theta += advance
            if not held:
                v, u = _segment(v, u, current, span, c1, c2, tau)

        if hit >= 0:
            t += span
            if state[S_FB_TARGET] <= state[S_CLOSE_TARGET]:
                # Divider count reached: fb follows after the divider's delay, the next period is N + c
                state[S_FB_EVENT] = t + delay
                state[S_CLOSE_TARGET] = state[S_FB_TARGET] + 1.0
                edge = int(state[S_EDGE]) - first_edge
                if edge >= carries.size:
                    raise ValueError("more fb edges than the accumulator's schedule holds")
                state[S_FB_TARGET] += ratio + carries[edge]
            else:
                state[S_CLOSE_EVENT] = t + delay
                state[S_CLOSE_TARGET] = never
            continue
        t = t_next
        if t >= end:
            break
        if halfway:
            continue

        if t == state[S_FB_EVENT]:
            # fb edge: accumulator, DAC window, detector
            state[S_FB_EVENT] = never
            state[S_RESIDUE] = residues[int(state[S_EDGE]) - first_edge]
            state[S_EDGE] += 1
            state[S_LAST_FB] = t
            state[S_FB_COUNT] += 1
            state[S_DAC_ON] = 1.0
            state[S_CODE] = state[S_WINDOW_CODE]
            if not held:
                _detector(state, t, False, pfd_phase, pfd_up, pfd_dn)
        elif t == state[S_CLOSE_EVENT]:
            # Window closes on fb1 in the divider, and fb1 reaches the sampler delta later
            state[S_CLOSE_EVENT] = never
            state[S_DAC_ON] = 0.0
            state[S_LAST_FB1] = t + delta
        elif t == ref_next:
            # Reference edge: close the last cycle's count, sample, detector
            if cycle >= 0:
                out_count[cycle] = int(state[S_FB_COUNT])
            cycle += 1
            state[S_FB_COUNT] = 0
            out_time[cycle] = t
            out_v[cycle] = v
            out_low[cycle] = min(out_low[cycle], v)
            out_high[cycle] = max(out_high[cycle], v)
            out_lead[cycle] = t - state[S_LAST_FB]
            out_lead1[cycle] = t - state[S_LAST_FB1]
            out_edge[cycle] = int(state[S_EDGE]) - 1
            lead = t - (state[S_LAST_FB1] if sel else state[S_LAST_FB])
            out_bb[cycle] = 1 if flip < lead < flip + FB_HIGH else 0
            if not grid:
                out_phase[cycle] = theta - rate * t
            state[S_REF] += 1
            if not held:
                _detector(state, t, True, pfd_phase, pfd_up, pfd_dn)
        elif t == fall_next:
            # Code register takes the residue on the falling edge of ref
            residue = int(state[S_RESIDUE])
            code = dac_fixed_lsb
            for bit in range(7):
                if (residue >> bit) & 1:
                    code += dac_weights[bit]
            index = min(max(int(state[S_REF]) - first_ref - 1, 0), cycles - 1)
            state[S_WINDOW_CODE] = (code + code_add[index]) * code_scale[index]

    if cycle >= 0:
        out_count[cycle] = int(state[S_FB_COUNT])
    state[S_TIME], state[S_V], state[S_U], state[S_THETA] = t, v, u, theta
    if grid:
        out_phase /= ratio
    return out_time, LSB * out_phase, out_v, out_bb, out_count, out_lead, out_lead1, out_edge, out_high, out_low


# Block parameters at one setting

def ring_fit(vctrl, frequency, window):
    """Cubic of one band's frequency about the window's middle: (low, high, middle, c0, c1, c2, c3)."""
    low, high = window
    middle = 0.5 * (low + high)
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    coefficients = np.polynomial.polynomial.polyfit(vctrl[inside] - middle, frequency[inside], 3)
    return np.array([low, high, middle, *coefficients])


def ring_frequency(ring, vctrl):
    return _ring(float(vctrl), *ring)[0]


def ring_slope(ring, vctrl):
    return _ring(float(vctrl), *ring)[1]


def ring_voltage(ring, frequency):
    """Control voltage at which the band's cubic runs at frequency, by bisection over 0 to 1 V."""
    low, high = 0.0, 1.0
    if not ring_frequency(ring, low) < frequency < ring_frequency(ring, high):
        raise ValueError(f"{frequency / 1e9:.4f} GHz is outside the band's curve")
    while high - low > 1e-7:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if ring_frequency(ring, middle) < frequency else (low, middle)
    return 0.5 * (low + high)


def _by_code(codes, values, code):
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        return float(np.interp(code, codes, values))
    return np.array([np.interp(code, codes, column) for column in values.T])


def pump_currents(blocks, icp):
    """UP and DN current tables against vctrl at pump code icp, interpolated between measured codes."""
    up = np.array([_by_code(blocks.pump_codes, blocks.pump_up_a[:, point], icp)
                   for point in range(blocks.pump_vctrl.size)])
    dn = np.array([_by_code(blocks.pump_codes, blocks.pump_dn_a[:, point], icp)
                   for point in range(blocks.pump_vctrl.size)])
    return up, dn


def ripple_capacitance(blocks):
    """The filter's ripple capacitor with the ring, pump and DAC on vctrl beside it."""
    return blocks.filter_c2 + blocks.vctrl_load_f


def pulse_currents(blocks, icp):
    """UP and DN currents as the detector's pulses deliver them: the DC tables times the detector-and-pump
    charge per second of phase over DC current times width."""
    up, dn = pump_currents(blocks, icp)
    return up * blocks.pump_pulse_up, dn * blocks.pump_pulse_dn


def trim_factor(blocks, icp, trim):
    """DAC gain at a trim code against trim 128, straight between the measured ends."""
    low = _by_code(blocks.dac_codes, blocks.dac_trim_low_pct, icp) / 100
    high = _by_code(blocks.dac_codes, blocks.dac_trim_high_pct, icp) / 100
    if trim <= TRIM_NOMINAL:
        return 1 + low * (TRIM_NOMINAL - trim) / TRIM_NOMINAL
    return 1 + high * (trim - TRIM_NOMINAL) / (TRIM_CODES - 1 - TRIM_NOMINAL)


def trim_for(blocks, icp, factor):
    """Trim code, not rounded, whose gain is factor."""
    low = _by_code(blocks.dac_codes, blocks.dac_trim_low_pct, icp) / 100
    high = _by_code(blocks.dac_codes, blocks.dac_trim_high_pct, icp) / 100
    if factor <= 1:
        return TRIM_NOMINAL - (factor - 1) / low * TRIM_NOMINAL
    return TRIM_NOMINAL + (factor - 1) / high * (TRIM_CODES - 1 - TRIM_NOMINAL)


def dac_weights(blocks, icp, seed):
    """Bit weights in LSB: the static cells scaled so that the nominal full scale is 127 LSB."""
    nominal = _by_code(blocks.dac_codes, blocks.dac_bits_nominal, icp)
    cells = nominal if seed < 0 else _by_code(blocks.dac_codes, blocks.dac_bits_seeds[seed], icp)
    return cells * 127 / nominal.sum()


class Loop:
    """The loop at one corner and setting, advanced a reference cycle at a time."""

    def __init__(self, blocks, setting, dac_ratio=1.0, detector_offset_s=0.0, split=False):
        self.blocks = blocks
        self.dac_ratio = dac_ratio
        self.detector_offset_s = detector_offset_s
        self.split = split
        self.state = np.zeros(STATE_SIZE)
        self.state[[S_FB_EVENT, S_CLOSE_EVENT, S_CLOSE_TARGET]] = 1e300
        self.state[[S_LAST_FB, S_LAST_FB1]] = -1e300
        self.schedule = {}
        self.residue_preset = 0
        self.edge_base = 0
        self.fits = {}
        self.carries = np.zeros(0, dtype=np.int64)
        self.residues = np.zeros(0, dtype=np.int64)
        self.records = []
        self.configure(setting)

    # Settings
    def configure(self, setting):
        blocks = self.blocks
        self.setting = setting
        vdd = blocks.vdd
        if setting.band not in self.fits:
            self.fits[setting.band] = ring_fit(blocks.ring_vctrl, blocks.ring_hz[setting.band],
                                               (VLOW * vdd, VHIGH * vdd))
        self.ring = self.fits[setting.band]
        self.filter = np.array([blocks.filter_c1, ripple_capacitance(blocks), blocks.filter_r])
        self.pump_v = np.asarray(blocks.pump_vctrl, dtype=float)
        self.pump_up, self.pump_dn = pulse_currents(blocks, setting.icp)
        self.dac_v = np.array([VLOW, VMID, VHIGH]) * vdd
        self.dac_gain = 1 + np.array([blocks.dac_gain_vlow_pct, 0.0, blocks.dac_gain_vhigh_pct]) / 100
        # The DAC's ratio is to the pump's DC current at mid-window
        icp_mid = float(np.interp(VMID * vdd, self.pump_v, pump_currents(blocks, setting.icp)[1]))
        ratio = _by_code(blocks.dac_codes, blocks.dac_lsb_ratio, setting.icp)
        self.dac_lsb_a = (ratio * icp_mid / LSB * trim_factor(blocks, setting.icp, setting.trim)
                          * setting.dac_gain * self.dac_ratio)
        self.weights = dac_weights(blocks, setting.icp, setting.seed)
        zero = _by_code(blocks.dac_codes, blocks.dac_zero_lsb, setting.icp)
        r0 = _by_code(blocks.dac_codes, blocks.dac_r0_lsb, setting.icp)
        step = _by_code(blocks.dac_codes, blocks.dac_offset_step_lsb, setting.icp)
        self.fixed_lsb = zero + setting.r0en * r0 + setting.offset * step
        self.pfd = (np.asarray(blocks.pfd_phase_s, dtype=float) + self.detector_offset_s,
                    np.asarray(blocks.pfd_up_s, dtype=float), np.asarray(blocks.pfd_dn_s, dtype=float))

        # A mismatch seed sets the DAC's bits, the divider's skew and the sampler's flip points together
        if setting.seed < 0:
            delta, self.flips = blocks.delta_nominal_s, np.asarray(blocks.bb_flip_s, dtype=float)
        else:
            seeded = getattr(blocks, "bb_flip_seeds_s", None)
            if seeded is None:
                raise ValueError("the block parameters hold no sampler flip points per mismatch seed")
            delta, self.flips = blocks.delta_seeds_s[setting.seed], np.asarray(seeded[setting.seed], dtype=float)
        if setting.delta_s is not None:
            delta = setting.delta_s
        self.timing = np.array([blocks.divider_delay_s, delta, self.flips[setting.sel], T_REF])

    def change(self, **changes):
        self.configure(self.setting._replace(**changes))

    # Start
    def start(self, vctrl, lead_s):
        """Start at rest at vctrl, with the first fb edge lead_s before the first reference edge."""
        frequency = ring_frequency(self.ring, vctrl)
        self.state[S_TIME] = 0.0
        self.state[S_V], self.state[S_U], self.state[S_THETA] = vctrl, 0.0, 0.0
        self.state[S_REF] = 1
        self.state[S_FB_TARGET] = frequency * (T_REF - lead_s - self.blocks.divider_delay_s)
        self.state[S_RESIDUE] = self.residue_preset
        self.state[S_WINDOW_CODE] = self.fixed_lsb + sum(
            weight for bit, weight in enumerate(self.weights) if self.residue_preset >> bit & 1)

    # Accumulator
    def preset_residue(self, residue):
        """Residue register preset from the next fb edge on, as test mode and the trim states set it."""
        self.residue_preset = int(residue)
        self.state[S_RESIDUE] = residue
        self.schedule = {edge: move for edge, move in self.schedule.items() if edge < self.next_edge}
        self.schedule[self.next_edge] = ("set", int(residue))
        self._trim_schedule(self.next_edge)

    @property
    def next_edge(self):
        return int(self.state[S_EDGE])

    def move(self, word, cycles, latency=0):
        """Add word to the accumulator at cycles fb edges, from latency edges after the next one."""
        first = self.next_edge + 1 + latency
        for edge in range(first, first + cycles):
            self.schedule[edge] = ("add", int(word))
        self._trim_schedule(first)
        return first

    def _trim_schedule(self, edge):
        keep = max(edge - self.edge_base, 0)
        self.carries = self.carries[:keep]
        self.residues = self.residues[:keep]

    def _accumulate(self, first, last):
        # Carry and residue of every edge from first to last; earlier edges are dropped
        drop = first - self.edge_base
        if drop > 0:
            self.carries, self.residues = self.carries[drop:], self.residues[drop:]
            self.edge_base = first
            self.schedule = {edge: move for edge, move in self.schedule.items() if edge >= first}
        edge = self.edge_base + self.residues.size
        residue = int(self.residues[-1]) if self.residues.size else self.residue_preset
        carries, residues = [], []
        while edge <= last:
            carry = 0
            kind, value = self.schedule.get(edge, ("hold", 0))
            if kind == "set":
                residue = value
            elif kind == "add":
                residue += value
                carry, residue = residue // LSB, residue % LSB
            carries.append(carry)
            residues.append(residue)
            edge += 1
        self.carries = np.concatenate((self.carries, np.array(carries, dtype=np.int64)))
        self.residues = np.concatenate((self.residues, np.array(residues, dtype=np.int64)))

    # Run
    def run(self, cycles, grid=False, jitter=None, code_add=None, code_scale=None):
        """Run whole reference cycles and return their record.

        code_add (LSB) and code_scale, one a cycle, change the code that the window after that cycle's
        falling edge carries: (code + code_add) code_scale.
        """
        first = self.next_edge
        self._accumulate(first, first + EDGES_PER_CYCLE * cycles + 8)
        hold = np.nan if self.setting.hold is None else self.setting.hold * self.blocks.vdd
        jitter = np.zeros(cycles) if jitter is None else np.asarray(jitter, dtype=float)
        outputs = _run(self.state, int(cycles), int(self.setting.ratio), self.carries, self.residues, jitter,
                       bool(grid), self.ring, self.filter, self.pump_v, self.pump_up, self.pump_dn, self.dac_v,
                       self.dac_gain, self.dac_lsb_a, self.weights, self.fixed_lsb,
                       self.pfd[0], self.pfd[1], self.pfd[2], self.timing, int(self.setting.sel), hold,
                       bool(self.split), np.zeros(cycles) if code_add is None else np.asarray(code_add, dtype=float),
                       np.ones(cycles) if code_scale is None else np.asarray(code_scale, dtype=float))
        record = Record(*outputs)
        self.records.append(record)
        return record

    def history(self):
        return Record(*(np.concatenate(values) for values in zip(*self.records)))


# Start-up sequencer

class Calibration(NamedTuple):
    loop: Loop
    band: int
    icp: int
    trim: int
    offset: int
    cal_fail: bool
    locked: bool
    band_counts: dict
    gain_count: int
    lock_windows: int
    trim_log: list


def count(loop, cycles):
    return int(loop.run(cycles).fb_count.sum())


def search_band(loop, threshold=SEARCH_THRESHOLD):
    """Band whose fb count at vlow over 256 cycles is at most threshold and nearest 256, from the top down."""
    counts = {}
    for band in range(len(loop.blocks.ring_hz) - 1, -1, -1):
        loop.change(band=band, hold=VLOW)
        counts[band] = count(loop, SEARCH_WINDOW)
        if counts[band] <= threshold:
            return band, counts
    return None, counts


def count_gain(loop):
    """fb count at vmid less the count at vlow, each over 2048 cycles, and the pump code it gives."""
    loop.change(hold=VLOW)
    low = count(loop, GAIN_WINDOW)
    loop.change(hold=VMID)
    middle = count(loop, GAIN_WINDOW)
    kvco = (middle - low) * loop.setting.ratio * FREF / GAIN_WINDOW / ((VMID - VLOW) * loop.blocks.vdd)
    return middle - low, pump_code(kvco, loop.setting.ratio)


def wait_for_lock(loop, most_windows=64):
    """Reference windows until four in a row count exactly one fb edge a reference edge."""
    agreeing = 0
    for window in range(1, most_windows + 1):
        agreeing = agreeing + 1 if count(loop, LOCK_WINDOW) == LOCK_WINDOW else 0
        if agreeing == LOCK_WINDOWS:
            return window
    return None


def falling_counts(record):
    """fb edges between ref's falling edges, one count a cycle: from the falling edge before each reference edge
    of the record but the last to the one before the next, as the logic captures its count.

    In lock fb sits near ref's rising edge, so a carry, which delays one fb edge by a VCO period, leaves every
    count at 1. The count up to a falling edge is the count up to the reference edge after it less the edge
    that fell in the half cycle between them, which needs fb slower than twice the reference.
    """
    recent = np.nan_to_num(np.asarray(record.lead, dtype=float), nan=T_REF) < T_REF / 2
    return np.diff(np.asarray(record.edge) + 1 - recent)


def lock_lost(counts):
    """Window at which lock is lost, or None: the first whose fb count, taken between ref's falling edges
    (falling_counts), is not 256."""
    for window, found in enumerate(counts):
        if int(found) != LOCK_WINDOW:
            return window
    return None


def alignments_lost(counts, first, last):
    """Lock windows' alignments, of the 256 that a record of fb counts a reference cycle allows, at which lock
    is lost. Every alignment's windows must cover the cycles first to last.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or first < LOCK_WINDOW or counts.size - last < LOCK_WINDOW:
        raise ValueError(f"a record of {counts.size} cycles cannot window cycles {first} to {last} at every "
                         f"alignment")
    lost = 0
    for alignment in range(LOCK_WINDOW):
        whole = (counts.size - alignment) // LOCK_WINDOW
        sums = counts[alignment:alignment + whole * LOCK_WINDOW].reshape(whole, LOCK_WINDOW).sum(axis=1)
        lost += lock_lost(sums) is not None
    return lost


def _sign(bb):
    # +1 when fb or fb1 led ref beyond the sampler's flip point in at least half of the last 128 samples;
    # a tie counts as a lead, because with the legs' dither a noiseless run can split the samples evenly
    return 1 if 2 * int(np.sum(np.asarray(bb[-TRIM_SAMPLED:]))) >= TRIM_SAMPLED else -1


def applied(value):
    """The code that the logic applies from an accumulator with a fraction: its value plus a half, truncated."""
    return math.floor(value + 0.5)


class Search:
    """One leg of the trim: a coarse-to-fine sign-sign search in an accumulator with a fraction."""

    def __init__(self, value, low, high):
        self.value, self.low, self.high = float(value), low, high
        self.step = COARSE_STEP
        self.last = 0
        self.run = 0
        self.fine = []

    def update(self, sign):
        # Halve the step at a reversal, and after one code drop to the fine step
        self.run = self.run + 1 if sign == self.last else 1
        if self.last and sign != self.last:
            self.step = FINE_STEP if self.step <= 1 else self.step / 2

        # Two codes of fine steps one way mean that the null has moved: back to one code
        if self.step == FINE_STEP and self.run > FINE_RUN:
            self.step = 1.0
            self.fine = []
        self.value = min(max(self.value - self.step * sign, self.low), self.high)
        if self.step == FINE_STEP:
            self.fine.append(self.value)
        self.last = sign

    @property
    def railed(self):
        return self.value <= self.low or self.value >= self.high


def dithered(value, cycles):
    """Whole part of an accumulator in sixteenths, and one bit a cycle whose mean is its fraction.

    The bit is the carry of a 4-bit phase accumulator, cleared at the state's start, that adds the fraction's
    sixteenths every cycle.
    """
    whole = math.floor(value)
    sixteenths = int(round((value - whole) * 16))
    phase, bits = 0, np.zeros(cycles)
    for cycle in range(cycles):
        phase += sixteenths
        if phase >= 16:
            phase -= 16
            bits[cycle] = 1
    return whole, bits


def trim(loop, pairs=TRIM_PAIRS, jitter_s=0.0, seed=1):
    """Two-state trim: the offset leg nulls state A on fb, trim nulls state B on fb1.

    Each pair runs state A (code 0, r0 off, fb sampled) and then state B (code 120, r0 on, fb1 sampled)
    for 320 reference cycles each. The offset leg (half-LSB codes, -128 to 127) and the trim (0 to 255)
    are accumulators with four fraction bits. Both are applied in both states as their whole part plus
    one code on the cycles on which a 4-bit phase accumulator, cleared at the state's start and adding the
    fraction's sixteenths every cycle, carries; the codes change with the code register on ref's falling
    edge. A state's sign is +1 when at least 64 of its last 128 samples found the edge leading ref, else
    -1. After each pair the offset accumulator steps against state A's sign, and in every pair whose
    offset step is 1/16 after that update the trim accumulator steps against state B's, so the trim
    pauses while the offset leg is back at one code; each is clamped to its range. Each leg's step starts at 16 codes and is halved, before that pair's step, at every reversal
    of its own sign (a sign opposite to the one it last used) down to 1 code; the next reversal drops
    it to 1/16 of a code. A leg at 1/16 whose sign has been the same for more than 32 of its updates in
    a row goes back to 1 code and drops its fine pairs, because its null has moved. Pairs stepped by
    1/16 are fine pairs. The trim ends on the mean of its accumulator after each of its remaining fine
    pairs, plus a half, truncated, and the offset register takes the offset accumulator plus a half,
    truncated. cal_fail is raised when, after the last pair, either accumulator sits on an end of its
    range, the trim has fewer than 32 fine pairs, or state A's sign has not taken both values over the
    last 32 pairs; with cal_fail on a rail the trim is that rail.

    Returns the trim and offset codes, cal_fail and one line a pair.
    """
    generator = np.random.default_rng(seed)
    legs = {"offset": Search(loop.setting.offset, *OFFSET_RANGE),
            "trim": Search(loop.setting.trim, 0, TRIM_CODES - 1)}
    log, signs_a = [], []
    for pair in range(pairs):
        signs = {}
        for residue, r0en, sel, leg in ((0, 0, 0, "offset"), (TRIM_STATE_B_CODE, 1, 1, "trim")):
            offset_code, offset_bits = dithered(legs["offset"].value, TRIM_STATE)
            trim_code, trim_bits = dithered(legs["trim"].value, TRIM_STATE)
            loop.change(r0en=r0en, sel=sel, offset=offset_code, trim=trim_code)
            loop.preset_residue(residue)
            icp = loop.setting.icp
            step = _by_code(loop.blocks.dac_codes, loop.blocks.dac_offset_step_lsb, icp)
            ratio = trim_factor(loop.blocks, icp, trim_code + 1) / trim_factor(loop.blocks, icp, trim_code)
            jitter = generator.normal(0.0, jitter_s, TRIM_STATE) if jitter_s else None
            signs[leg] = _sign(loop.run(TRIM_STATE, jitter=jitter, code_add=offset_bits * step,
                                        code_scale=1 + trim_bits * (ratio - 1)).bb)
        # The trim waits for the offset leg's fine step, because state B reads the offset leg's error too
        legs["offset"].update(signs["offset"])
        if legs["offset"].step == FINE_STEP:
            legs["trim"].update(signs["trim"])
        signs_a.append(signs["offset"])
        log.append((pair, signs["offset"], signs["trim"], legs["offset"].value, legs["trim"].value,
                    legs["offset"].step, legs["trim"].step))

    # End value and the checks
    search = legs["trim"]
    fine = search.fine
    trim_code = applied(float(np.mean(fine))) if fine else applied(search.value)
    if search.railed:
        trim_code = int(search.value)
    stalled = not {1, -1} <= set(signs_a[-REVERSAL_PAIRS:])
    failed = search.railed or legs["offset"].railed or len(fine) < FINE_PAIRS_LEAST or stalled
    return trim_code, applied(legs["offset"].value), bool(failed), log


def calibrate(blocks, ratio, seed=-1, dac_gain=1.0, dac_ratio=1.0, threshold=SEARCH_THRESHOLD, pairs=TRIM_PAIRS,
              delta_s=None, detector_offset_s=0.0, jitter_s=0.0, trim_start=TRIM_NOMINAL, split=False):
    """Start-up as the sequencer runs it: band search, gain count, release, lock, trim from trim_start."""
    setting = Setting(ratio=ratio, band=len(blocks.ring_hz) - 1, icp=ICP_RESET, trim=trim_start, seed=seed,
                      dac_gain=dac_gain, delta_s=delta_s, hold=VLOW)
    loop = Loop(blocks, setting, dac_ratio=dac_ratio, detector_offset_s=detector_offset_s, split=split)
    loop.start(VLOW * blocks.vdd, 0.0)
    band, counts = search_band(loop, threshold)
    if band is None:
        return Calibration(loop, -1, ICP_RESET, TRIM_NOMINAL, 0, True, False, counts, 0, 0, [])
    loop.change(band=band)
    gain, icp = count_gain(loop)

    # Release vctrl from vlow and wait for lock
    loop.change(icp=icp, hold=None)
    windows = wait_for_lock(loop)
    if windows is None:
        return Calibration(loop, band, icp, TRIM_NOMINAL, 0, True, False, counts, gain, 0, [])

    # Trim, then the offset leg off and the residue in use at 0
    trim_code, offset, failed, log = trim(loop, pairs, jitter_s)
    loop.change(trim=trim_code, offset=0, r0en=1, sel=0)
    loop.preset_residue(0)
    return Calibration(loop, band, icp, trim_code, offset, failed, True, counts, gain, windows, log)


# Static operating points

def settled_lead(loop, which=0, cycles=300, tail=20):
    """fb's (which 0) or fb1's (which 1) lead on ref less the sampler's flip point, after cycles at rest."""
    record = loop.run(cycles)
    lead = (record.lead1 if which else record.lead)[-tail:]
    lead = np.mod(lead + T_REF / 2, T_REF) - T_REF / 2
    return float(np.mean(lead)) - loop.flips[which]


def _bisect(function, low, high, tolerance):
    # Root of an increasing function between low and high
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        return None
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trim_equilibrium(loop, rounds=3):
    """Trim and offset, not rounded, at which fb meets ref in state A and fb1 meets ref in state B.

    The offset leg adds charge with trim, so the two are solved in turn.
    """
    trim_value, offset = float(loop.setting.trim), float(loop.setting.offset)

    def state_a(value):
        loop.change(r0en=0, sel=0, offset=value, trim=trim_value)
        loop.preset_residue(0)
        return settled_lead(loop, 0)

    def state_b(value):
        loop.change(r0en=1, sel=1, offset=offset, trim=value)
        loop.preset_residue(TRIM_STATE_B_CODE)
        return settled_lead(loop, 1)

    for _ in range(rounds):
        offset = _bisect(state_a, OFFSET_RANGE[0], OFFSET_RANGE[1], 0.01)
        if offset is None:
            return None, None
        trim_value = _bisect(state_b, 0, TRIM_CODES - 1, 0.01)
        if trim_value is None:
            return None, offset
    return trim_value, offset


# Rows of the model

def code_errors(loop, dwell=64, averaged=8):
    """Distance from the law of every code of a full accumulator cycle, in LSB, from residue 0 with W = 1.

    The last entry is residue 0 again after the carry, one VCO cycle on.
    """
    loop.preset_residue(0)
    phases = [float(np.mean(loop.run(4 * dwell, grid=True).phase[-averaged:]))]
    for _ in range(LSB):
        loop.move(1, 1)
        phases.append(float(np.mean(loop.run(dwell, grid=True).phase[-averaged:])))
    phases = np.array(phases)
    return phases - phases[0] - np.arange(LSB + 1)


def detector_gain(blocks, icp, vctrl, lead_s, step_s=2e-12):
    """Charge into the filter per second of fb lateness at the detector's operating point, in amperes."""
    up = np.interp(vctrl, blocks.pump_vctrl, pulse_currents(blocks, icp)[0])
    dn = np.interp(vctrl, blocks.pump_vctrl, pulse_currents(blocks, icp)[1])

    def charge(delay):
        width_up, width_dn = widths(delay, np.asarray(blocks.pfd_phase_s, dtype=float),
                                     np.asarray(blocks.pfd_up_s, dtype=float), np.asarray(blocks.pfd_dn_s, dtype=float))
        return up * width_up - dn * width_dn
    return (charge(-lead_s + step_s) - charge(-lead_s - step_s)) / (2 * step_s)


def open_loop(blocks, gain_a, kvco, ratio, frequency):
    """Open-loop gain at frequency: Icp·Kvco·Z(s)/(N s) with the detector's half-period delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r, c1, c2 = blocks.filter_r, blocks.filter_c1, ripple_capacitance(blocks)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return gain_a * kvco * impedance / (ratio * s) * np.exp(-s * T_REF / 2)


def closure(blocks, gain_a, kvco, ratio):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    low, high = 1e4, 1e9
    if not abs(open_loop(blocks, gain_a, kvco, ratio, low)) > 1 > abs(open_loop(blocks, gain_a, kvco, ratio, high)):
        raise ValueError("the open loop does not cross unity between 10 kHz and 1 GHz")
    while high / low > 1 + 1e-9:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(open_loop(blocks, gain_a, kvco, ratio, middle)) > 1 else (low, middle)
    crossing = math.sqrt(low * high)

    # Two integrators, the zero, the ripple pole and the delay
    omega = 2 * math.pi * crossing
    r, c1, c2 = blocks.filter_r, blocks.filter_c1, ripple_capacitance(blocks)
    margin = math.atan(omega * r * c1) - math.atan(omega * r * c1 * c2 / (c1 + c2)) - omega * T_REF / 2
    return crossing, math.degrees(margin)


def closed_loop_bandwidth(gain, low=1e4, high=1e9, points=2001):
    """Closed-loop -3 dB frequency in Hz: the highest at which |G/(1+G)| falls through 1/sqrt(2).

    gain is the open loop as a function of frequency in Hz.
    """
    frequency = np.geomspace(low, high, points)
    open_ = gain(frequency)
    closed = np.abs(open_ / (1 + open_))
    if not np.all(np.isfinite(closed)):
        raise ValueError("the closed loop is not finite over the sweep")
    above = closed >= 1 / math.sqrt(2)
    if not above[0] or above[-1]:
        raise ValueError("the closed loop does not fall through -3 dB between the sweep's ends")
    last = int(np.flatnonzero(above)[-1])
    low, high = frequency[last], frequency[last + 1]

    def level(f):
        value = gain(f)
        return abs(value / (1 + value))
    while high / low > 1 + 1e-9:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if level(middle) >= 1 / math.sqrt(2) else (low, middle)
    return math.sqrt(low * high)


def bandwidth_3db(blocks, gain_a, kvco, ratio):
    """Closed-loop -3 dB bandwidth of the loop in Hz, with the detector's half-period delay."""
    return closed_loop_bandwidth(lambda frequency: open_loop(blocks, gain_a, kvco, ratio, frequency))


def closure_points(blocks, calibration, residues=(0, 64)):
    """Closure at each residue, at the lock point and at the two ends of a full-scale move's frequency.

    One dict a point: residue, point, vctrl, kvco, gain_a, bandwidth (unity gain), margin and
    bandwidth_3db, in SI units and degrees.
    """
    ratio, band, icp = calibration.loop.setting.ratio, calibration.band, calibration.icp
    ring = calibration.loop.fits[band]
    window = (VLOW * blocks.vdd, VHIGH * blocks.vdd)
    target = ratio * FREF
    points = []
    for residue in residues:
        for name, frequency in (("low", target - FREF * 127 / 128), ("lock", target),
                                ("high", target + FREF * 127 / 128)):
            vctrl = min(max(ring_voltage(ring, frequency), window[0]), window[1])
            lead = (residue + R0) / LSB / ring_frequency(ring, vctrl)
            gain_a = detector_gain(blocks, icp, vctrl, lead)
            kvco = ring_slope(ring, vctrl)
            bandwidth, margin = closure(blocks, gain_a, kvco, ratio)
            points.append(dict(residue=residue, point=name, vctrl=vctrl, kvco=kvco, gain_a=gain_a,
                               bandwidth=bandwidth, margin=margin,
                               bandwidth_3db=bandwidth_3db(blocks, gain_a, kvco, ratio)))
    return points


def move_cycle(record, edge):
    """Index of the reference cycle whose edge follows the given fb edge."""
    found = np.flatnonzero(record.edge == edge)
    if found.size == 0:
        raise ValueError(f"fb edge {edge} is not in the record")
    return int(found[0])


def move_record(loop, before, word, cycles, after, latency=0):
    """Phase record of a move after before cycles, and the index of its first cycle."""
    first = len(loop.records)
    loop.run(before, grid=True)
    edge = loop.move(word, cycles, latency)
    loop.run(after + latency + 2, grid=True)
    record = Record(*(np.concatenate(values) for values in zip(*loop.records[first:])))
    return record, move_cycle(record, edge)
