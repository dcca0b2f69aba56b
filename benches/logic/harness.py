"""Logic bench driver"""
import json
import os
import sys
import time as clock
from pathlib import Path

from cocotb.handle import Immediate
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from garvane import blocks as block_file, cosim  # noqa: E402
from garvane.rules import T_REF  # noqa: E402

T_REF_FS = cosim.T_REF_FS


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def parameters():
    """The block parameters that the runner names."""
    path = os.environ.get("GARVANE_BLOCKS")
    if not path:
        raise RuntimeError("GARVANE_BLOCKS is unset, so the bench has no block parameters")
    return block_file.load(path)


def cases():
    """The cases that the runner gave this simulation."""
    text = os.environ.get("GARVANE_CASES")
    if not text:
        raise RuntimeError("GARVANE_CASES is unset, so the simulation has no case to run")
    return json.loads(text)


def record(result):
    """Append one case's result to the runner's file."""
    path = os.environ.get("GARVANE_RESULTS")
    if not path:
        raise RuntimeError("GARVANE_RESULTS is unset, so the case cannot report")
    with open(path, "a") as stream:
        stream.write(json.dumps(result) + "\n")


class Bench:
    """garvane_ctrl on Icarus with the model's loop driving ref_clk, fb_clk and bb."""

    def __init__(self, dut, blocks, ratio, **coupling):
        self.dut = dut
        self.blocks = blocks
        self.ratio = ratio
        self.coupling = cosim.Coupling(blocks, ratio, **coupling)
        self.now_fs = int(get_sim_time(unit="fs"))
        self.base = self.now_fs // T_REF_FS + 1
        self.ref = self.base
        self.watched = []
        self.later = []
        self.trace = []
        self.moved = 0
        self.read_only = False
        self.handles = {name: getattr(dut, name) for name in ("ref_clk", "fb_clk", "bb")}
        self.began_cpu = clock.process_time()

    # Signals
    def outputs(self):
        # Read the bits as text, because cocotb's per-bit check costs more than the rest of a cycle
        text = str(self.dut.observed.value)
        if text.strip("01"):
            raise cosim.CouplingError(f"an output of the logic is unknown at reference edge {self.ref}: {text}")
        return cosim.unpack(int(text, 2))

    async def settle_to(self, time_fs):
        if time_fs < self.now_fs:
            raise cosim.CouplingError(f"{time_fs} fs is before the bench's time of {self.now_fs} fs")
        if time_fs > self.now_fs:
            await Timer(time_fs - self.now_fs, unit="fs")
            self.now_fs = time_fs
            self.read_only = False

    def drive(self, events):
        # Write at once: a deferred write costs cocotb a trigger of its own at every edge
        for event in events:
            self.handles[event.signal].value = Immediate(event.value)
        self.watched = [event for event in events if (event.signal, event.value) in (("fb_clk", 1), ("ref_clk", 0))]

    def look(self):
        # Outputs after the last drive settle what the cycle assumed; a cycle run again keeps its past
        if not self.watched or not self.coupling.running:
            self.watched = []
            return False
        found = self.outputs()
        again = False
        for event in self.watched:
            if event.signal == "fb_clk":
                again |= self.coupling.observe_fb(event.edge, found)
            else:
                again |= self.coupling.observe_fall(found)
        self.watched = []
        if again:
            cosim.check_driven(self.coupling.previous_events, self.coupling.events, self.now_fs)
        return again

    # Start
    async def reset(self, ratio=None, cycles=4):
        dut = self.dut
        for name, value in (("ref_clk", 0), ("fb_clk", 0), ("rst_n", 0), ("start", 0), ("move_go", 0), ("bb", 0),
                            ("reg_we", 0), ("reg_addr", 0), ("reg_wdata", 0), ("move_word", 0),
                            ("move_cycles", 0), ("ratio", self.ratio if ratio is None else ratio)):
            getattr(dut, name).value = value
        await self.settle_to(self.now_fs + 1)
        await self.settle_to(self.ref * T_REF_FS)
        dut.rst_n.value = 1
        for _ in range(cycles):
            await self.cycle()

    def start_ring(self, vctrl_v, lead_s=0.0):
        """Start the model's ring at rest at vctrl_v from the next reference edge on."""
        self.coupling.start(self.ref + 1, self.outputs(), vctrl_v, lead_s)
        self.watched = []

    # One reference cycle
    async def cycle(self, hold=None):
        """Drive the next reference cycle: its rising edge, then what the model's loop gives in it."""
        self.ref += 1
        rise = self.ref * T_REF_FS
        later, self.later = self.later, []

        # Close the last cycle on the outputs before the edge
        await self.settle_to(rise)
        if self.look():
            later = [event for event in self.coupling.events if event.time_fs >= rise]
        before = self.outputs()
        if self.coupling.running:
            self.coupling.end()

        # Rising edge of ref and what it sets
        due = [event for event in later if event.time_fs == rise]
        self.drive([cosim.Event(rise, "ref_clk", 1)] + due)
        later = [event for event in later if event.time_fs > rise]
        await ReadOnly()
        self.read_only = True
        after = self.outputs()
        self.trace.append(cosim.pack(after))
        if self.coupling.running:
            planned = self.coupling.begin(self.ref, before, after, hold)
        else:
            planned = [cosim.Event(rise + T_REF_FS // 2, "ref_clk", 0)]
        await self._drive_until(later + planned, rise + T_REF_FS, own=self.coupling.running)
        return after

    async def _drive_until(self, events, end_fs, own=False):
        # Drive the events before end_fs in time order and keep the rest for the next cycle
        pending, driven = sorted(events), []
        while True:
            groups, moved = cosim.drive_times([event for event in pending if event.time_fs < end_fs], self.now_fs,
                                              not self.read_only)
            if not groups:
                break
            time_fs, due = groups[0]
            await self.settle_to(time_fs)
            if self.look() and own:
                # The cycle was run again: its new plan less what was driven, and what came from the last cycle
                pending = sorted([event for event in self.coupling.events if event not in driven]
                                 + [event for event in pending if event not in self.coupling.previous_events])
                continue
            self.moved += sum(1 for event in due if event.time_fs != time_fs)
            self.drive(due)
            driven += due
            pending = [event for event in pending if event not in due]
        self.later += [event for event in pending if event.time_fs >= end_fs]

    async def run(self, cycles, hold=None):
        for _ in range(cycles):
            await self.cycle(hold)

    # Register port
    async def write(self, address, value):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await self.cycle()
        dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.cycle()
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise cosim.CouplingError(f"register {address:#04x} reads {value}")
        return value.to_unsigned()

    def unpacked(self, index):
        return cosim.unpack(self.trace[index])

    def cpu_s(self):
        return clock.process_time() - self.began_cpu

    @property
    def seconds(self):
        return (self.ref - self.base) * T_REF
