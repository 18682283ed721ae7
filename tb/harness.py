import json
import os
import random
from pathlib import Path

from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from hoysel.model import Loop
from hoysel.parameters import Parameters

# REGISTERS
CTRL, STATUS, IRQ, COUNT = range(4)
ENABLE, STANDBY, OVERRIDE, IRQ_ENABLE = 0x01, 0x02, 0x04, 0x40
LOCKED, CAL_DONE, CAL_FAILED = 0x01, 0x02, 0x04
LOSS_OF_LOCK, CAL_FAILURE, REF_LOST = 0x01, 0x02, 0x04

# LIMITS
COLD_BUDGET = 600
RELOCK_BUDGET = 200
PHASE_LIMIT_S = 150e-12

SIGNALS = {"fb": "clk_fb", "wide": "pfd_wide", "outside": "pfd_outside"}


def parameters():
    path = os.environ.get("HOYSEL_PARAMETERS")
    if not path:
        raise RuntimeError("HOYSEL_PARAMETERS names no parameter file")
    return Parameters.load(path)


def status_band(status):
    return (status >> 3) & 7


def status_state(status):
    return status >> 6


def record(case, **figures):
    """Appends a case's figures to the run's record, which the bench and the runner read."""
    folder = Path(os.environ.get("HOYSEL_RECORD_DIR", "."))
    with open(folder / "cases.jsonl", "a") as stream:
        stream.write(json.dumps({"case": case} | figures) + "\n")


class Harness:
    """Closes pll_ctrl's loop around the model, one half reference period at a time."""

    def __init__(self, dut, ref_hz, parameters, **loop_arguments):
        self.dut = dut
        self.half_ps = round(0.5e12 / ref_hz)
        self.period_ps = 2 * self.half_ps
        self.ref_hz = 1e12 / self.period_ps
        self.parameters = parameters
        self.loop = Loop(parameters, self.ref_hz, **loop_arguments)
        self.start_ps = round(get_sim_time("ps"))
        self.skip_s = 0.0                   # model time skipped, ahead of the simulator
        self.pending = []                   # (ps, signal, value) not driven yet
        self.applied = {}
        self.status = 0
        self.lock_rises = []                # (ps, phase error) at each rise of the lock flag
        self.false_locks = []
        self.drop_fb = 0                    # fb events still to remove
        self.jitter_ps = 0.0
        self.random = random.Random(1)
        self.delay_ps = 0                   # extra length of the next half period
        self.skip_next_s = 0.0
        self.force_vctrl_v = None           # vctrl held by the bench
        self.reference_running = True
        self.last_reference_ps = None       # time of the last rising reference edge
        self.task = None

    # CLOCK AND MODEL
    def stop(self):
        self.task.cancel()

    def stop_reference(self):
        """Holds clk_ref low from its next fall. The model gets no reference edges and runs on."""
        self.reference_running = False

    def restart_reference(self):
        """Starts clk_ref again with a rise at the next half period."""
        self.reference_running = True

    def model_time(self, ps):
        return (ps - self.start_ps) * 1e-12 + self.skip_s

    def outputs(self):
        dut = self.dut
        return {
            "enable": not int(dut.pd.value),
            "band": int(dut.band.value),
            "preset": int(dut.vctrl_preset.value),
            "pfd_enable": bool(dut.pump_enable.value),
            "hold": bool(dut.pump_hold.value),
            "divider_enable": bool(dut.div_rst_n.value),
        }

    async def run(self):
        dut = self.dut
        level = 0
        now_ps = round(get_sim_time("ps"))
        while True:
            # A stop takes effect on the next fall, so clk_ref rests low.
            rising = not level and self.reference_running
            if self.reference_running or level:
                level ^= 1
            dut.clk_ref.value = level
            await ReadOnly()

            if self.skip_next_s:
                self.skip_s += self.skip_next_s
                self.skip_next_s = 0.0
            time_s = self.model_time(now_ps)
            if self.force_vctrl_v is not None:
                self.loop.vctrl_v = self.force_vctrl_v
            changed = {name: value for name, value in self.outputs().items()
                       if self.applied.get(name) != value}
            if changed:
                self.loop.apply(time_s, **changed)
                self.applied.update(changed)
            if rising:
                self.loop.reference_edge(time_s)
                self.last_reference_ps = now_ps
                self.watch_status(now_ps)

            end_ps = now_ps + self.half_ps + self.delay_ps
            self.delay_ps = 0
            for event in self.loop.advance(self.model_time(end_ps)):
                self.queue(event)
            now_ps = await self.drive(now_ps, end_ps)

    def queue(self, event):
        ps = (event.time_s - self.skip_s) * 1e12 + self.start_ps
        if event.signal == "fb":
            if self.drop_fb and (event.value == 1 or self.drop_fb == 1):
                self.drop_fb -= 1
                return
            if self.jitter_ps:
                ps += self.random.uniform(-self.jitter_ps, self.jitter_ps)
        self.pending.append((round(ps), event.signal, int(event.value)))

    async def drive(self, now_ps, end_ps):
        self.pending.sort(key=lambda item: item[0])
        later = []
        first = True
        for ps, signal, value in self.pending:
            if ps > end_ps:
                later.append((ps, signal, value))
                continue
            # The first write after ReadOnly must wait at least one step.
            wait = max(ps - now_ps, 1 if first else 0)
            if wait:
                await Timer(wait, "ps")
                now_ps += wait
            first = False
            getattr(self.dut, SIGNALS[signal]).value = value
        self.pending = later
        if end_ps > now_ps:
            await Timer(end_ps - now_ps, "ps")
        elif first:
            await Timer(1, "ps")
            end_ps = now_ps + 1
        return end_ps

    def watch_status(self, now_ps):
        if int(self.dut.reg_addr.value) != STATUS or int(self.dut.reg_write.value):
            return
        status = int(self.dut.reg_rdata.value)
        if status & LOCKED and not self.status & LOCKED:
            error = self.loop.phase_error_s
            self.lock_rises.append((now_ps, error))
            if error is None or abs(error) > PHASE_LIMIT_S:
                self.false_locks.append((now_ps, error))
        self.status = status

    # BUS
    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_fb.value = 0
        dut.pfd_wide.value = 0
        dut.pfd_outside.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        await ClockCycles(dut.clk_ref, 4)
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk_ref, 4)

    async def write(self, address, data):
        """Writes a register and returns the time of the edge that takes it, in ps."""
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await RisingEdge(dut.clk_ref)
        taken_ps = round(get_sim_time("ps"))
        await FallingEdge(dut.clk_ref)
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        return taken_ps

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        await Timer(1, "ps")
        value = int(dut.reg_rdata.value)
        dut.reg_addr.value = STATUS
        return value

    # WAITS
    def cycles_since(self, ps):
        return round((round(get_sim_time("ps")) - ps) / self.period_ps)

    async def wait_lock(self, since_ps, budget):
        """Cycles from since_ps to the lock flag, or None when the budget ran out."""
        rises = len(self.lock_rises)
        while self.cycles_since(since_ps) <= budget:
            await RisingEdge(self.dut.clk_ref)
            await ReadOnly()
            if len(self.lock_rises) > rises:
                return round((self.lock_rises[-1][0] - since_ps) / self.period_ps)
        return None

    async def wait_for(self, condition, budget):
        """Cycles until condition(status) holds, or None."""
        for cycle in range(budget):
            await RisingEdge(self.dut.clk_ref)
            await ReadOnly()
            if condition(self.status):
                return cycle
        return None

    async def cycles(self, count):
        await ClockCycles(self.dut.clk_ref, count)

    async def feedback_edges(self, count, limit_cycles=100):
        """Waits for count rising edges of clk_fb and returns the time of the last one, in ps.

        Each edge must come within limit_cycles reference periods, because a stopped fb would
        otherwise hang the case.
        """
        for _ in range(count):
            edge = RisingEdge(self.dut.clk_fb)
            fired = await First(edge, Timer(limit_cycles * self.period_ps, "ps"))
            if fired is not edge:
                raise AssertionError(f"no fb edge within {limit_cycles} reference periods")
        return round(get_sim_time("ps"))

    async def peek(self, address):
        """Reads a register without waiting for the reference, through the combinational read mux."""
        await Timer(1, "ps")
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        value = int(self.dut.reg_rdata.value)
        self.dut.reg_addr.value = STATUS
        return value
