"""Logic bench cases"""
import math

import cocotb
import numpy as np

from harness import Bench, cases, parameters, record, say
from garvane import model, phase, rules
from garvane.cosim import CouplingError

# Registers
STATUS, BAND, TRIM, ICP, RESIDUE, TEST, GAIN, OFFSET = 0x00, 0x01, 0x02, 0x03, 0x05, 0x06, 0x07, 0x08
GAIN_HIGH, STATE = 0x0B, 0x0E

# Start-up states as the STATE register reads them
STATES = {0: "idle", 1: "bias wait", 2: "search", 3: "gain count at vlow", 4: "gain count at vmid",
          5: "pump code", 6: "lock", 7: "trim", 8: "locked", 9: "failed"}
TRIM_STATE, LOCKED, FAILED = 7, 8, 9
PHASES = (("bias wait", (1,)), ("search", (2,)), ("gain count", (3, 4, 5)), ("lock", (6,)), ("trim", (7,)))

# Longest start-up the bench waits for: the bias wait's largest setting, every band, both gain
# counts, 64 lock windows and the trim's longest setting
START_CYCLES = 255 * 256 + 16 * 256 + 2 * 2048 + 64 * 256 + 255 * 2 * rules.TRIM_STATE

# A move issued as the trim starts, which the logic must ignore until the trim ends (design review R3)
TRIM_MOVE = (8, 2)

# Moves: the settle run's 16-LSB move, and the 128-LSB move that sets settle128
MOVE16 = (8, 2)
MOVE128 = (1, 128)
MOVE_BEFORE, MOVE_AFTER = 60, 300
MOVE16_LAW_LSB = 4.0
MOVE128_SETTLE_NS = 1000.0

# One carry a move, each a cycle later against the lock windows than the one before, modulo 256:
# 129 cycles apart, which is prime to the window of 256
CARRY_MOVE = (64, 2)
CARRY_SPACING = 129
CARRY_MOVES = rules.LOCK_WINDOW

# A loop held slow by this share must lose lock within this many windows, counted from the one that
# holds the slip's start, at each of these starts in a window
SLIP = 0.003
SLIP_WINDOWS = 2
SLIP_CYCLES = 6 * rules.LOCK_WINDOW
SLIP_OFFSETS = tuple(range(0, rules.LOCK_WINDOW, 16))
RELOCK_WINDOWS = 16

# A trim must end within this many codes of its null
TRIM_MISS_MOST = 1.0


class Case:
    """One self-checking case: its figures, its failed checks and its printed line."""

    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.failed = []
        self.text = []
        self.flagged = None

    def figure(self, name, value):
        self.figures[name] = value

    def check(self, good, text):
        if not good:
            self.failed.append(text)
        return good

    def line(self, text):
        self.text.append(text)
        say(f"{self.name}: {text}")

    def done(self, bench=None):
        if bench is not None:
            self.figure("cpu_s", bench.cpu_s())
            self.figure("simulated_us", bench.seconds * 1e6)
            self.figure("reruns", bench.coupling.reruns)
            self.figure("stops", bench.coupling.stops)
            self.figure("moved_events", bench.moved)
        record(dict(name=self.name, figures=self.figures, failed=self.failed, text=self.text, flagged=self.flagged))
        for text in self.failed:
            say(f"{self.name}: failed: {text}")


def ring_voltage(blocks, band, frequency):
    ring = model.ring_fit(blocks.ring_vctrl, blocks.ring_hz[band], (rules.VLOW * blocks.vdd, rules.VHIGH * blocks.vdd))
    return model.ring_voltage(ring, frequency)


def pump_code_for(blocks, gain, ratio):
    """The model's pump code for a gain count, as count_gain turns one into the other."""
    kvco = gain * ratio * rules.FREF / rules.GAIN_WINDOW / ((rules.VMID - rules.VLOW) * blocks.vdd)
    return rules.pump_code(kvco, ratio)


def null_at(blocks, ratio, band, icp, trim, dac_gain):
    """The trim's null, not rounded, and the offset leg's, at the logic's band and pump code (None outside the
    range)."""
    loop = model.Loop(blocks, model.Setting(ratio=ratio, band=band, icp=icp, trim=trim, dac_gain=dac_gain))
    frequency = ratio * rules.FREF
    loop.preset_residue(0)
    loop.start(ring_voltage(blocks, band, frequency), rules.R0 / rules.LSB / frequency)
    loop.run(400)
    return model.trim_equilibrium(loop)


def text_null(value):
    return "none in range" if value is None else f"{value:.2f}"


async def start_up(bench, trim_start=None):
    """Cold start from reset to the end of the sequence; the STATE register's value at every cycle, and the
    cycles in which lock was high before the sequence ended or a move ran during the trim, after a move_go
    issued as the trim starts."""
    await bench.reset()
    if trim_start is not None:
        await bench.write(TRIM, trim_start)
    dut = bench.dut
    dut.reg_addr.value = STATE
    dut.start.value = 1
    started = bench.ref + 1
    await bench.cycle()
    await bench.cycle()
    dut.start.value = 0
    dut.move_word.value, dut.move_cycles.value = TRIM_MOVE
    states, early = [], {"lock": 0, "move_busy": 0, "move_go": 0}
    for _ in range(START_CYCLES):
        after = await bench.cycle()
        dut.move_go.value = 0
        if after.bias_en and not bench.coupling.running:
            bench.start_ring(rules.VLOW * bench.blocks.vdd)
        states.append((bench.ref, after.register))
        if after.register in (LOCKED, FAILED):
            break
        early["lock"] += after.lock
        if after.register == TRIM_STATE:
            early["move_busy"] += after.move_busy
            if not early["move_go"]:
                dut.move_go.value = 1
                early["move_go"] = 1
    return started, states, early


def durations(started, states):
    """Time in each start-up phase and the total, in microseconds, from the STATE register's record."""
    spent = {name: 0 for name, _ in PHASES}
    end = started
    for ref, state in states:
        for name, codes in PHASES:
            if state in codes:
                spent[name] += 1
        if state not in (LOCKED, FAILED):
            end = ref
    result = {name: cycles * rules.T_REF * 1e6 for name, cycles in spent.items()}
    result["total"] = (end + 1 - started) * rules.T_REF * 1e6
    return result


async def read_results(bench):
    values = {}
    for name, address in (("status", STATUS), ("band", BAND), ("trim", TRIM), ("icp", ICP), ("gain", GAIN),
                          ("gain_high", GAIN_HIGH), ("offset", OFFSET)):
        values[name] = await bench.read(address)
    values["gain"] += values.pop("gain_high") << 8
    values["offset"] -= (values["offset"] & 0x80) << 1
    values["lock"] = values["status"] & 1
    values["cal_fail"] = values["status"] >> 1 & 1
    values["band_fail"] = values["status"] >> 2 & 1
    return values


async def trimmed_start(case, bench, ratio, dac_gain=1.0, trim_start=None, must_fail=False, blocks=None,
                        label="start-up"):
    """Cold start, read back, and compare with the model's own calibrate and the trim's null."""
    blocks = bench.blocks if blocks is None else blocks
    started, states, early = await start_up(bench, trim_start)
    final = states[-1][1] if states else -1
    case.figure("lock_cycles_early", early["lock"])
    case.figure("move_busy_cycles_in_trim", early["move_busy"])
    case.check(early["lock"] == 0, f"lock was high for {early['lock']} cycles before the sequence ended")
    if early["move_go"]:
        case.line(f"move_go as the trim started: move_busy high for {early['move_busy']} cycles of the trim; lock "
                  f"high for {early['lock']} cycles before the sequence ended")
        case.check(early["move_busy"] == 0, f"a move issued as the trim started ran for {early['move_busy']} cycles "
                                            f"of the trim")
    values = await read_results(bench)
    spent = durations(started, states)
    for name, value in spent.items():
        case.figure(f"{name.replace(' ', '_')}_us", value)
    for name in ("band", "gain", "icp", "trim", "offset", "cal_fail", "lock"):
        case.figure(name, values[name])
    case.figure("state", final)

    own = model.calibrate(blocks, ratio, dac_gain=dac_gain,
                          trim_start=rules.TRIM_NOMINAL if trim_start is None else trim_start)
    for name, value in (("band", own.band), ("gain", own.gain_count), ("icp", own.icp), ("trim", own.trim),
                        ("offset", own.offset), ("cal_fail", int(own.cal_fail))):
        case.figure(f"model_{name}", value)
    case.line(f"{label} at N = {ratio}: state {STATES.get(final, final)}, band {values['band']} (model "
              f"{own.band}), gain count {values['gain']} (model {own.gain_count}), pump code {values['icp']} (model "
              f"{own.icp}), trim {values['trim']} (model {own.trim}), offset {values['offset']} (model "
              f"{own.offset}), cal_fail {values['cal_fail']} (model {int(own.cal_fail)}), "
              + ", ".join(f"{name} {value:.1f} us" for name, value in spent.items()))
    if must_fail:
        case.flagged = bool(values["cal_fail"])
        case.check(values["cal_fail"] == 1, f"cal_fail was not raised (STATUS {values['status']:#04x})")
        return values, own
    case.check(final == LOCKED and values["lock"] == 1, f"the sequence ended in state {STATES.get(final, final)} "
                                                         f"with lock {values['lock']}")
    case.check(values["cal_fail"] == 0, "cal_fail was raised")
    case.check(values["band"] == own.band, f"band {values['band']} against the model's {own.band}")
    case.check(abs(values["gain"] - own.gain_count) <= 2, f"gain count {values['gain']} against the model's "
                                                          f"{own.gain_count}")
    wanted = pump_code_for(blocks, values["gain"], ratio)
    case.check(values["icp"] == wanted, f"pump code {values['icp']} against {wanted} from the model's rule for "
                                        f"gain count {values['gain']}")
    return values, own


async def trim_figures(case, bench, values, own, ratio, dac_gain):
    """The trim against its null at the logic's band and pump code."""
    blocks = bench.blocks
    wanted, offset = null_at(blocks, ratio, values["band"], values["icp"], values["trim"], dac_gain)
    miss = math.inf if wanted is None else abs(values["trim"] - wanted)
    case.figure("trim_null", wanted)
    case.figure("offset_null", offset)
    case.figure("trim_miss_codes", miss)
    case.line(f"trim {values['trim']} against the model's own {own.trim} and its null {text_null(wanted)} "
              f"(miss {miss:.2f} codes), offset {values['offset']} against its null {text_null(offset)}")
    return wanted, miss


def make_bench(dut, ratio, blocks=None, **coupling):
    return Bench(dut, parameters() if blocks is None else blocks, ratio, **coupling)


# Start-up and trim

async def start_up_case(dut, settings):
    """Cold start to lock and trim at a ratio, from a DAC gain and a stale trim, with fb late at the logic; at
    N = 28 the moves and the slow loop follow in lock."""
    ratio = settings.get("ratio", 28)
    dac_gain = settings.get("dac_gain", 1.0)
    delay = settings.get("fb_delay_ps", 0.0)
    case = Case(settings.get("name", f"start_{ratio}"))
    bench = make_bench(dut, ratio, dac_gain=dac_gain, fb_delay_s=delay * 1e-12)
    label = f"start-up with fb {delay:g} ps late at the logic" if delay else "start-up"
    try:
        values, own = await trimmed_start(case, bench, ratio, dac_gain, settings.get("trim_start"), label=label)
        wanted, miss = await trim_figures(case, bench, values, own, ratio, dac_gain)
        case.check(miss <= TRIM_MISS_MOST, f"trim {values['trim']} is {miss:.2f} codes from its null")
    finally:
        case.done(bench)
    if settings.get("moves"):
        await moves(bench, ratio)


async def cal_fail_case(dut, settings):
    """A start-up whose calibration cannot succeed must raise cal_fail."""
    ratio = settings.get("ratio", 28)
    dac_gain = settings.get("dac_gain", 1.0)
    case = Case(settings["name"])
    blocks = parameters()
    if "zero_lsb" in settings:
        blocks = blocks._replace(dac_zero_lsb=blocks.dac_zero_lsb + settings["zero_lsb"])
        case.line(f"the DAC's zero-code charge raised by {settings['zero_lsb']:.2f} LSB to "
                  f"{float(np.mean(blocks.dac_zero_lsb)):.2f} LSB")
    bench = make_bench(dut, ratio, blocks=blocks, dac_gain=dac_gain)
    try:
        values, own = await trimmed_start(case, bench, ratio, dac_gain, must_fail=True, blocks=blocks)
        wanted, offset = null_at(blocks, ratio, values["band"], values["icp"], rules.TRIM_NOMINAL, dac_gain)
        case.figure("trim_null", wanted)
        case.figure("offset_null", offset)
        case.line(f"cal_fail {values['cal_fail']} (model {int(own.cal_fail)}), trim {values['trim']} against the "
                  f"model's own {own.trim} and its null {text_null(wanted)}, offset {values['offset']} against its "
                  f"null {text_null(offset)}")
    finally:
        case.done(bench)


# Moves after start-up

async def move(bench, word, cycles):
    dut = bench.dut
    dut.move_word.value = word
    dut.move_cycles.value = cycles
    dut.move_go.value = 1
    await bench.cycle()
    dut.move_go.value = 0


async def moves(bench, ratio):
    """The 16-LSB and 128-LSB moves, a carry at every alignment against the lock windows, and a slow loop."""
    for label, (word, cycles), check in (("move_16", MOVE16, "law"), ("move_128", MOVE128, "settle")):
        sub = Case(label)
        try:
            await one_move(sub, bench, word, cycles, check)
        finally:
            sub.done()
    sub = Case("carry_alignments")
    try:
        await carry_alignments(sub, bench)
    finally:
        sub.done()
    sub = Case("slow_slip")
    try:
        await slow_slip(sub, bench, ratio)
    finally:
        sub.done()


async def one_move(case, bench, word, cycles, check):
    coupling = bench.coupling
    coupling.grid = True
    first = len(coupling.cycles)
    trace_first = len(bench.trace)
    await bench.run(MOVE_BEFORE)
    await move(bench, word, cycles)
    busy = []
    for _ in range(MOVE_AFTER):
        after = await bench.cycle()
        busy.append(after.move_busy)
    coupling.grid = False
    await bench.cycle()
    record_ = coupling.cycles[first:first + MOVE_BEFORE + 1 + MOVE_AFTER]
    codes = [bench.unpacked(index).code for index in range(trace_first, trace_first + len(record_))]
    lock = [bench.unpacked(index).lock for index in range(trace_first, trace_first + len(record_))]

    # Cycle of the move's first add: the one before the code register first shows it
    changed = [index for index in range(1, len(codes)) if codes[index] != codes[0]]
    if not case.check(changed, "the residue never changed"):
        return
    start = changed[0] - 1
    residues = codes[changed[0]:changed[0] + cycles]
    expected = [(codes[0] + word * step) % rules.LSB for step in range(1, cycles + 1)]
    time = np.array([cycle.time for cycle in record_])
    record_phase = np.array([cycle.phase for cycle in record_])
    before = phase.lock_phase(record_phase, start)
    target = before + word * cycles
    miss30 = float(record_phase[start + phase.MOVE_CHECK_CYCLES] - target)
    try:
        settled = phase.settling_time(time, record_phase, start, final=target)
    except ValueError:
        settled = math.inf
    excursion = phase.excursion(record_phase, start, word, cycles, final=target)
    final = float(np.mean(record_phase[-phase.AVERAGE_CYCLES:]) - target)
    case.figure("law_miss_30_lsb", miss30)
    case.figure("law_miss_final_lsb", final)
    case.figure("settle_ns", settled)
    case.figure("excursion_lsb", excursion)
    case.line(f"W = {word} for K = {cycles}: residues {'as' if residues == expected else 'not as'} the accumulator "
              f"gives, {miss30:+.2f} LSB from the law 30 cycles after the start and {final:+.2f} LSB over the last "
              f"ten of the {len(record_) - start} cycles from it, "
              f"settled to 2 LSB in {settled:.1f} ns, "
              f"excursion {excursion:.2f} LSB, lock {'held' if all(lock) else 'lost'}, move_busy "
              f"{'cleared' if not busy[-1] else 'stuck'}")
    case.check(residues == expected, f"residues {residues} against {expected}")
    case.check(all(lock), "lock fell during the move")
    case.check(not busy[-1], "move_busy did not clear")
    if check == "law":
        case.check(abs(miss30) <= MOVE16_LAW_LSB, f"{miss30:+.2f} LSB from the law 30 cycles after the start")
    else:
        case.check(settled <= MOVE128_SETTLE_NS, f"settled to 2 LSB in {settled:.1f} ns")


def falling_counts(cycles):
    """fb edges between ref's falling edges, one count a cycle, from the coupling's record, as the logic counts.
    The record keeps no fb edge from before its first reference edge, so the counts start at the falling edge
    after it."""
    times = np.array([cycle.time for cycle in cycles])
    edges = np.sort(np.concatenate([np.asarray(cycle.fb_times, dtype=float) for cycle in cycles]))
    return np.diff(np.searchsorted(edges, times[1:] - rules.T_REF / 2, side="right"))


def uneven_alignments(counts):
    """Alignments of the lock windows on a record of fb counts a cycle at which some window holds other than 256."""
    counts = np.asarray(counts)
    found = 0
    for alignment in range(rules.LOCK_WINDOW):
        whole = (counts.size - alignment) // rules.LOCK_WINDOW
        sums = counts[alignment:alignment + whole * rules.LOCK_WINDOW].reshape(whole, rules.LOCK_WINDOW).sum(axis=1)
        found += bool(np.any(sums != rules.LOCK_WINDOW))
    return found


async def carry_alignments(case, bench):
    coupling = bench.coupling
    first = len(coupling.cycles)
    trace_first = len(bench.trace)
    word, cycles = CARRY_MOVE
    for _ in range(CARRY_MOVES):
        await move(bench, word, cycles)
        await bench.run(CARRY_SPACING - 1)
    await bench.run(rules.LOCK_WINDOW)
    lock = [bench.unpacked(index).lock for index in range(trace_first, len(bench.trace))]
    rising = [cycle.fb_count for cycle in coupling.cycles[first:]]
    falling = falling_counts(coupling.cycles[first:])
    dropped = len(lock) - sum(lock)
    lost = model.alignments_lost(falling, rules.LOCK_WINDOW, len(falling) - rules.LOCK_WINDOW)
    uneven = uneven_alignments(rising)
    case.figure("cycles_unlocked", dropped)
    case.figure("model_alignments_lost", lost)
    case.figure("rising_alignments_uneven", uneven)
    case.line(f"{CARRY_MOVES} moves of W = {word} for K = {cycles}, {CARRY_SPACING} cycles apart, one carry each at "
              f"every alignment against the lock windows: lock low for {dropped} cycles; counted between falling "
              f"edges of ref, the model's rule loses lock at {lost} of {rules.LOCK_WINDOW} alignments, while "
              f"between rising edges a window would read other than {rules.LOCK_WINDOW} at {uneven}")
    case.check(lost == 0, f"the model's rule loses lock at {lost} alignments")
    case.check(dropped == 0, f"lock fell for {dropped} cycles")


async def window_start(bench, window_end):
    # Run to the first cycle of a lock window
    for _ in range(2 * rules.LOCK_WINDOW):
        await bench.cycle()
        if int(window_end.value):
            return
    raise CouplingError("no lock window ended in two windows")


async def slow_slip(case, bench, ratio):
    """Hold the loop slow from a lock window's first cycle, then from later in a window after lock returns."""
    coupling = bench.coupling
    window_end = getattr(bench.dut.ctrl, "window_end", None)
    if window_end is None:
        raise CouplingError("the logic has no window_end to align the slip with a lock window")
    held = ring_voltage(bench.blocks, coupling.loop.setting.band, (1 - SLIP) * ratio * rules.FREF) / bench.blocks.vdd
    lost = {}
    for offset in SLIP_OFFSETS:
        # Release the hold and wait for lock
        if offset:
            for _ in range(RELOCK_WINDOWS * rules.LOCK_WINDOW):
                if (await bench.cycle()).lock:
                    break
            else:
                case.check(False, f"lock did not return within {RELOCK_WINDOWS} windows after the slip")
                break
        await window_start(bench, window_end)
        await bench.run(offset)

        # Hold slow until lock falls
        first = len(coupling.cycles)
        windows, lost_at = 0, None
        for cycle in range(SLIP_CYCLES):
            after = await bench.cycle(hold=held)
            if int(window_end.value):
                windows += 1
            if not after.lock:
                lost_at = cycle
                break
        counts = np.array([cycle.fb_count for cycle in coupling.cycles[first:]])
        lost[offset] = windows if lost_at is not None else math.inf
        case.line(f"held {100 * SLIP:.1f} % slow from cycle {offset} of a lock window: lock lost "
                  + (f"{lost_at} cycles later, in window {windows} counted from the one that holds the start"
                     if lost_at is not None else f"never in {SLIP_CYCLES} cycles")
                  + f", {int(counts.sum())} fb edges in {counts.size} cycles")
    worst = max(lost.values()) if lost else math.inf
    case.figure("lock_lost_window", lost.get(0, math.inf))
    case.figure("lock_lost_window_worst", worst)
    late = [offset for offset, window in lost.items() if window > SLIP_WINDOWS]
    case.check(lost and not late, f"held slow, lock was not lost within {SLIP_WINDOWS} windows from cycles "
                                  f"{', '.join(str(offset) for offset in late) or 'none run'} of a lock window")


async def test_mode_case(dut, settings):
    """Test mode's presets with the ring started at rest at the lock point, then the 16-LSB move."""
    ratio, band = settings["ratio"], settings["band"]
    case = Case(settings["name"])
    bench = make_bench(dut, ratio)
    try:
        await bench.reset()
        for address, value in ((BAND, band), (TRIM, settings["trim"]), (ICP, settings["icp"]), (RESIDUE, 0)):
            await bench.write(address, value)
        frequency = ratio * rules.FREF
        bench.start_ring(ring_voltage(bench.blocks, band, frequency), rules.R0 / rules.LSB / frequency)
        await bench.write(TEST, 1)
        await bench.run(settings.get("settle", 200))
        await one_move(case, bench, *MOVE16, "law")
    finally:
        case.done(bench)


KINDS = {"start_up": start_up_case, "cal_fail": cal_fail_case, "test_mode": test_mode_case}


@cocotb.test()
async def logic_cases(dut):
    """Every case that the runner gave this simulation, one after another, each from reset."""
    broken = []
    for settings in cases():
        try:
            await KINDS[settings["kind"]](dut, settings)
        except Exception as error:  # a case that cannot run is reported and the rest still run
            say(f"{settings['name']}: the case could not run: {type(error).__name__}: {error}")
            record(dict(name=settings["name"], error=str(error)))
            broken.append(settings["name"])
    assert not broken, f"cases that could not run: {', '.join(broken)}"
