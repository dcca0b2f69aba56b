"""Loop model stepped by the logic"""
from typing import NamedTuple

import numpy as np

from garvane import model
from garvane.model import S_EDGE, S_FB_EVENT, S_FB_TARGET, S_LAST_FB, S_REF, S_RESIDUE, S_TIME, S_WINDOW_CODE
from garvane.rules import T_REF, TRIM_NOMINAL, VLOW, VMID

NEVER = 1e300
FEMTOSECOND = 1e-15
T_REF_FS = round(T_REF / FEMTOSECOND)

# The sampler's q settles after the slowest decision that the pfd bench found at tt (61 ps)
SAMPLER_DELAY_S = 61e-12

# fb stays high for half a reference period, as the model's divider holds it
FB_HIGH_S = model.FB_HIGH

# A carry this large keeps the divider's next count out of the cycle, so that a rerun stops after an
# earlier fb edge and gives its time
STOP_CARRY = 1 << 30

# Carries and residues held for the fb edges of one cycle
EDGES_HELD = 16

# The logic's outputs, packed by the bench's top from its least significant bit up
FIELDS = (("offset", 8), ("trim", 8), ("code", 7), ("p", 6), ("icp", 5), ("band", 4), ("move_busy", 1),
          ("lock", 1), ("bias_en", 1), ("bb_sel", 1), ("hold_mid", 1), ("hold", 1), ("r0en", 1), ("register", 8))
WIDTH = sum(width for _, width in FIELDS)


class Outputs(NamedTuple):
    offset: int
    trim: int
    code: int
    p: int
    icp: int
    band: int
    move_busy: int
    lock: int
    bias_en: int
    bb_sel: int
    hold_mid: int
    hold: int
    r0en: int
    register: int = 0


def unpack(word):
    """The logic's outputs from the packed word; offset comes out signed."""
    word = int(word)
    if word < 0 or word >> WIDTH:
        raise ValueError(f"{word:#x} is not a {WIDTH}-bit word of outputs")
    values = []
    for _, width in FIELDS:
        values.append(word & ((1 << width) - 1))
        word >>= width
    values[0] -= (values[0] & 0x80) << 1
    return Outputs(*values)


def pack(outputs):
    """The packed word of a set of outputs, the inverse of unpack."""
    word, shift = 0, 0
    for (name, width), value in zip(FIELDS, outputs):
        value = int(value)
        if name == "offset":
            value &= 0xFF
        if not 0 <= value < 1 << width:
            raise ValueError(f"{name} = {value} does not fit {width} bits")
        word |= value << shift
        shift += width
    return word


def hold_level(outputs):
    """The pump's hold as the model takes it, in vdd: hold wins over hold_mid."""
    if outputs.hold:
        return VLOW
    if outputs.hold_mid:
        return VMID
    return None


def to_fs(seconds):
    return int(round(seconds / FEMTOSECOND))


class Event(NamedTuple):
    """One drive of the logic's inputs at a time in femtoseconds of the simulation."""
    time_fs: int
    signal: str
    value: int
    edge: int = -1


class Cycle(NamedTuple):
    """What one reference cycle left in the loop: the model's figures at its reference edge and its fb edges."""
    ref: int
    time: float
    phase: float
    vctrl: float
    bb: int
    fb_count: int
    lead: float
    lead1: float
    fb_times: tuple


class CouplingError(RuntimeError):
    pass


class Coupling:
    """The model's analog loop advanced one reference cycle at a time with the logic's outputs as its settings.

    The model is configured at trim 128 with the r0 leg and offset leg off for good. The code register, r0en,
    the offset leg and the trim enter through the code that the window after each falling edge of ref
    carries, as the logic loads them on that edge. The band, pump code and holds are taken as they stand
    after the rising edge, and the sampler's select as it stood before it.

    Each cycle is run on assumptions (the carries of its fb edges and the code at its falling edge, unchanged
    from before), and is run again from its start whenever the logic's outputs after an edge say otherwise.
    An edge already driven never moves, because what an assumption sets comes later than the edge that
    settles it.
    """

    def __init__(self, blocks, ratio, dac_gain=1.0, fb_delay_s=0.0):
        self.blocks = blocks
        self.ratio = int(ratio)
        self.loop = model.Loop(blocks, model.Setting(ratio=self.ratio, band=len(blocks.ring_hz) - 1,
                                                     icp=model.ICP_RESET, trim=TRIM_NOMINAL, offset=0, r0en=0,
                                                     sel=0, dac_gain=dac_gain, hold=VLOW))
        self.origin_fs = 0
        self.origin_ref = 0
        self.fb_delay_fs = to_fs(fb_delay_s)
        self.running = False
        self.begun = False
        self.cycles = []
        self.grid = False
        self.reruns = 0
        self.stops = 0
        self.assumed = {}
        self.previous_events = []
        self._icp_terms = {}
        self._windows = {}

    # Time
    def model_time(self, ref):
        """Model time of the simulation's reference edge ref."""
        return (ref - self.origin_ref) * T_REF

    def sim_fs(self, seconds):
        return self.origin_fs + to_fs(seconds)

    # Start
    def start(self, ref, outputs, vctrl_v, lead_s=0.0):
        """Start the ring at rest at vctrl_v at the simulation's reference edge ref, the first fb edge lead_s
        before the next one."""
        self.origin_ref = ref
        self.origin_fs = self.origin_ref * T_REF_FS
        self._apply(outputs, outputs.bb_sel)
        self.loop.start(vctrl_v, lead_s)

        # The first window carries the code that the logic holds at the start
        loop = self.loop
        add, scale = self.window_terms(outputs)
        bits = sum(weight for bit, weight in enumerate(loop.weights) if outputs.code >> bit & 1)
        loop.state[S_WINDOW_CODE] = (loop.fixed_lsb + bits + add) * scale
        self.running = True

    def _apply(self, outputs, sel, hold=None):
        wanted = dict(band=outputs.band, icp=outputs.icp, hold=hold_level(outputs) if hold is None else hold, sel=sel)
        setting = self.loop.setting
        changes = {name: value for name, value in wanted.items() if getattr(setting, name) != value}
        if changes:
            self.loop.change(**changes)

    def _terms(self, icp):
        # r0 leg and offset step in LSB at this pump code
        if icp not in self._icp_terms:
            blocks = self.blocks
            self._icp_terms[icp] = (model._by_code(blocks.dac_codes, blocks.dac_r0_lsb, icp),
                                    model._by_code(blocks.dac_codes, blocks.dac_offset_step_lsb, icp))
        return self._icp_terms[icp]

    def window_terms(self, outputs):
        """(code_add, code_scale) that put r0en, the offset leg and the trim into the window's code."""
        key = (self.loop.setting.icp, outputs.r0en, outputs.offset, outputs.trim)
        if key not in self._windows:
            icp = key[0]
            r0, step = self._terms(icp)
            self._windows[key] = (outputs.r0en * r0 + outputs.offset * step,
                                  model.trim_factor(self.blocks, icp, outputs.trim)
                                  / model.trim_factor(self.blocks, icp, TRIM_NOMINAL))
        return self._windows[key]

    # One cycle
    def begin(self, ref, before, after, hold=None):
        """Plan reference cycle ref of the simulation from the outputs before and after its rising edge.

        hold, when given, holds vctrl there (in vdd) whatever the logic sets. Returns the cycle's events.
        """
        if not self.running:
            raise CouplingError("the ring has not been started")
        self.ref = ref
        self.whole = int(self.loop.state[S_REF]) + self.origin_ref == ref
        if not self.whole and not (int(self.loop.state[S_REF]) + self.origin_ref == ref + 1
                                   and self.loop.state[S_TIME] == 0):
            raise CouplingError(f"the model stands at reference edge {int(self.loop.state[S_REF]) + self.origin_ref}, "
                                f"not {ref}")
        self._apply(after, before.bb_sel, hold)
        self.snapshot = self.loop.state.copy()
        self.first_edge = int(self.loop.state[S_EDGE])
        self.counted_from = self.first_edge + int(self.loop.state[S_FB_EVENT] < NEVER)

        # Assume that the code and p stay as they are
        self.code = after.code
        self.terms = self.window_terms(after)
        self.fall_outputs = (after.code, after.r0en, after.offset, after.trim)
        self.carries = np.full(EDGES_HELD, after.p - self.ratio, dtype=np.int64)
        self.previous_events = []
        self._simulate()
        self.begun = True
        return self.events

    def _once(self, carries, state):
        loop = self.loop
        loop.state[:] = state
        residues = np.full(EDGES_HELD, self.code, dtype=np.int64)
        loop.state[S_RESIDUE] = self.code
        hold = np.nan if loop.setting.hold is None else loop.setting.hold * self.blocks.vdd
        add, scale = self.terms
        return model._run(loop.state, int(self.whole), self.ratio, carries, residues, np.zeros(1), self.grid,
                          loop.ring, loop.filter, loop.pump_v, loop.pump_up, loop.pump_dn, loop.dac_v,
                          loop.dac_gain, loop.dac_lsb_a, loop.weights, loop.fixed_lsb, loop.pfd[0], loop.pfd[1],
                          loop.pfd[2], loop.timing, int(loop.setting.sel), hold, False, np.array([add]),
                          np.array([scale]))

    def _simulate(self):
        # Run the cycle, then once more for each fb edge but the last, stopped after it, for its time
        outputs = self._once(self.carries, self.snapshot)
        after = self.loop.state.copy()
        fired = int(after[S_EDGE]) - self.first_edge
        times = []
        for index in range(fired - 1):
            carries, state = self.carries.copy(), self.snapshot.copy()
            if self.first_edge + index < self.counted_from:
                state[S_FB_TARGET] += STOP_CARRY
            else:
                carries[index] = STOP_CARRY
            self._once(carries, state)
            self.stops += 1
            times.append(float(self.loop.state[S_LAST_FB]))
        if fired:
            times.append(float(after[S_LAST_FB]))
        self.loop.state[:] = after
        self.outputs = outputs
        self.fb_times = tuple(times)

        # Carries taken at the counts of this cycle
        counted_to = int(after[S_EDGE]) + int(after[S_FB_EVENT] < NEVER)
        for edge in range(self.counted_from, counted_to):
            self.assumed[edge] = int(self.carries[edge - self.first_edge])
        for edge in [edge for edge in self.assumed if edge < self.first_edge - EDGES_HELD]:
            del self.assumed[edge]

        # Events: the sampler's q, the falling edge of ref, and fb
        start = self.model_time(self.ref)
        events = [Event(self.sim_fs(start + T_REF / 2), "ref_clk", 0)]
        if self.whole:
            events.append(Event(self.sim_fs(start + SAMPLER_DELAY_S), "bb", int(outputs[3][0])))
        for index, time in enumerate(times):
            events.append(Event(self.sim_fs(time) + self.fb_delay_fs, "fb_clk", 1, self.first_edge + index))
            fall = time + FB_HIGH_S
            if index + 1 < len(times):
                fall = min(fall, 0.5 * (time + times[index + 1]))
            events.append(Event(self.sim_fs(fall) + self.fb_delay_fs, "fb_clk", 0))
        self.events = sorted(events)

    def observe_fb(self, edge, outputs):
        """The logic's outputs after fb edge edge; True when the cycle was run again."""
        carry = outputs.p - self.ratio
        if edge not in self.assumed:
            raise CouplingError(f"fb edge {edge} was driven before its count was taken")
        assumed = self.assumed[edge]
        if assumed == carry:
            return False
        if edge >= self.counted_from:
            self.carries[edge - self.first_edge:] = carry
        elif edge + 1 >= self.counted_from:
            # The count came in an earlier cycle, so the count after it moves from the cycle's start
            self.snapshot[S_FB_TARGET] += carry - assumed
            self.assumed[edge] = carry
            self.carries[:] = carry
        else:
            raise CouplingError(f"fb edge {edge} reached the logic after the count that its carry sets")
        self._rerun()
        return True

    def observe_fall(self, outputs):
        """The logic's outputs after the falling edge of ref; True when the cycle was run again."""
        found = (outputs.code, outputs.r0en, outputs.offset, outputs.trim)
        if found == self.fall_outputs:
            return False
        self.fall_outputs = found
        self.code = outputs.code
        self.terms = self.window_terms(outputs)
        self._rerun()
        return True

    def _rerun(self):
        self.previous_events = self.events
        self._simulate()
        self.reruns += 1

    def end(self):
        """Close the cycle and keep its figures; None for the ring's first part cycle."""
        if not self.begun:
            return None
        self.begun = False
        if not self.whole:
            return None
        outputs = self.outputs
        cycle = Cycle(self.ref, float(outputs[0][0]), float(outputs[1][0]), float(outputs[2][0]),
                      int(outputs[3][0]), int(outputs[4][0]), float(outputs[5][0]), float(outputs[6][0]),
                      self.fb_times)
        self.cycles.append(cycle)
        return cycle


def drive_times(events, now_fs, now_open=True):
    """Events grouped by time, in order, each group as (time, events). An event due before now_fs, or at it when
    now_open is false, moves to 1 fs after it, because the bench cannot drive the past. Returns the groups and how
    many moved."""
    moved = 0
    groups = {}
    for event in events:
        time = event.time_fs
        if time < now_fs or (time == now_fs and not now_open):
            time = now_fs + 1
            moved += 1
        groups.setdefault(time, []).append(event)
    return sorted(groups.items()), moved


def check_driven(driven, planned, now_fs):
    """Fail when a run again moved an event that was already driven (before now_fs)."""
    before = [event for event in driven if event.time_fs < now_fs]
    again = [event for event in planned if event.time_fs < now_fs]
    if before != again:
        raise CouplingError(f"a run again moved events already driven before {now_fs} fs: {before} against {again}")
