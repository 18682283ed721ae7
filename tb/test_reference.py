import cocotb
from cocotb.triggers import ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

from harness import (COLD_BUDGET, CTRL, ENABLE, IRQ, IRQ_ENABLE, LOCKED, REF_LOST, RELOCK_BUDGET,
                     STATUS, record, status_band, status_state)
from test_loop import BIAS_CYCLES, PRESET_CYCLES, WINDOW_CYCLES, check_false_locks, cold_lock, start

# LIMITS OF pll_ctrl, IN FEEDBACK EDGES
ALARM_EDGES = 16
LONG_LOSS_EDGES = 511

SHORT_LOSS_EDGES = 200
LONG_LOSS_STOP_EDGES = 600
SEARCH_LOSS_EDGES = 50
HELD_EDGES = 200
PRESET_MIDDLE = 1


async def stop_after_edge(harness):
    """Stops the reference right after a rising edge and returns that edge's time, in ps."""
    await RisingEdge(harness.dut.clk_ref)
    harness.stop_reference()
    return round(get_sim_time("ps"))


async def watch_alarm(harness, case):
    """Counts fb edges after the stop until the locked bit, irq and pump_hold show the loss.

    Returns the edge at which each first did, and the IRQ register after ALARM_EDGES edges.
    """
    dut = harness.dut
    first = {"unlocked": None, "irq": None, "hold": None}
    for edge in range(1, ALARM_EDGES + 1):
        await harness.feedback_edges(1)
        await ReadOnly()
        readings = {"unlocked": not int(dut.reg_rdata.value) & LOCKED,
                    "irq": bool(int(dut.irq.value)), "hold": bool(int(dut.pump_hold.value))}
        for name, value in readings.items():
            if value and first[name] is None:
                first[name] = edge
    status = await harness.peek(STATUS)
    flags = await harness.peek(IRQ)
    late = [name for name, edge in first.items() if edge is None]
    assert not late, (f"{case}: {', '.join(late)} not shown within {ALARM_EDGES} fb edges of the last "
                      f"reference edge (STATUS {status:#04x}, IRQ {flags:#04x})")
    assert not status & LOCKED, f"{case}: STATUS reads {status:#04x} with the reference stopped"
    assert flags & REF_LOST, f"{case}: IRQ reads {flags:#04x} with the reference stopped"
    return first, flags


async def watch_sequence(harness, seen):
    """Collects (STATUS state, preset select, divider running) at every reference edge."""
    dut = harness.dut
    while True:
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if int(dut.reg_addr.value) == STATUS:
            seen.add((status_state(int(dut.reg_rdata.value)), int(dut.vctrl_preset.value),
                      int(dut.div_rst_n.value)))


def searched_again(seen):
    """The preset step: calibrating, the middle preset on and the divider held."""
    return (1, PRESET_MIDDLE, 0) in seen


async def sticky_flag(harness, case):
    """REF_LOST must stay set after the return and clear with a write of 1."""
    flags = await harness.read(IRQ)
    irq = int(harness.dut.irq.value)
    assert flags & REF_LOST and irq, f"{case}: IRQ reads {flags:#04x} and irq {irq} after the return"
    await harness.write(IRQ, REF_LOST)
    await harness.cycles(2)
    cleared = await harness.read(IRQ)
    irq = int(harness.dut.irq.value)
    assert not cleared & REF_LOST and not irq, f"{case}: IRQ reads {cleared:#04x} and irq {irq} after the clear"
    return flags


# STOPPED IN LOCK
@cocotb.test()
async def reference_stopped(dut):
    case = "reference_stopped"
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)
    await harness.cycles(40)

    vctrl_before = harness.loop.vctrl_v
    await stop_after_edge(harness)
    first, flags = await watch_alarm(harness, case)
    vctrl_held = harness.loop.vctrl_v
    await harness.feedback_edges(HELD_EDGES)
    vctrl_after = harness.loop.vctrl_v
    hold = int(dut.pump_hold.value)
    record(case, alarm_edges=first, flags=flags, vctrl_before_v=vctrl_before,
           climb_before_hold_mv=(vctrl_held - vctrl_before) * 1e3,
           drift_in_hold_mv=(vctrl_after - vctrl_held) * 1e3, held_edges=HELD_EDGES)
    dut._log.info("%s: unlocked, irq and hold after %d, %d and %d fb edges, vctrl %+.2f mV before the hold "
                  "and %+.3f mV over %d fb edges of hold", case, first["unlocked"], first["irq"], first["hold"],
                  (vctrl_held - vctrl_before) * 1e3, (vctrl_after - vctrl_held) * 1e3, HELD_EDGES)
    assert hold, f"{case}: pump_hold fell with the reference still stopped"
    assert abs(vctrl_after - vctrl_held) < 1e-3, (
        f"{case}: vctrl moved {(vctrl_after - vctrl_held) * 1e3:+.2f} mV in {HELD_EDGES} fb edges of hold")


# RETURN AFTER A LOSS IN LOCK
async def loss_in_lock(dut, case, loss_edges, budget, figure):
    """Stops the reference in lock for loss_edges fb edges, starts it again and waits for lock.

    Returns the cycles from the return to the lock flag, the band after it and whether the preset
    and the search ran again.
    """
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)
    band = harness.loop.band
    await harness.cycles(40)

    await stop_after_edge(harness)
    await watch_alarm(harness, case)
    await harness.feedback_edges(loss_edges - ALARM_EDGES)
    seen = set()
    watcher = cocotb.start_soon(watch_sequence(harness, seen))
    harness.restart_reference()
    returned = round(get_sim_time("ps"))
    cycles = await harness.wait_lock(returned, budget)
    watcher.cancel()
    status = await harness.read(STATUS)
    record(case, loss_edges=loss_edges, band=status_band(status), searched=searched_again(seen),
           **{figure: cycles})
    assert cycles is not None, f"{case}: no lock within {budget} cycles of the return"
    assert status_band(status) == band, f"{case}: the band moved from {band} to {status_band(status)}"
    await sticky_flag(harness, case)
    check_false_locks(harness, case)
    return searched_again(seen)


@cocotb.test()
async def reference_short_loss(dut):
    case = "reference_short_loss"
    searched = await loss_in_lock(dut, case, SHORT_LOSS_EDGES, RELOCK_BUDGET, "relock_cycles")
    assert not searched, f"{case}: a short loss ran the preset and the search"


@cocotb.test()
async def reference_long_loss(dut):
    case = "reference_long_loss"
    assert LONG_LOSS_STOP_EDGES > LONG_LOSS_EDGES, f"{case}: the stop is not longer than the logic's limit"
    searched = await loss_in_lock(dut, case, LONG_LOSS_STOP_EDGES, COLD_BUDGET, "cold_lock_cycles")
    assert searched, f"{case}: a loss of {LONG_LOSS_STOP_EDGES} fb edges closed without a search"


# STOPPED DURING THE SEARCH
@cocotb.test()
async def reference_lost_in_search(dut):
    case = "reference_lost_in_search"
    harness = await start(dut, 100e6)
    await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    await harness.cycles(BIAS_CYCLES + PRESET_CYCLES + WINDOW_CYCLES + 20)
    status = await harness.read(STATUS)
    assert status_state(status) == 1, f"{case}: not searching (STATUS {status:#04x})"

    await stop_after_edge(harness)
    await watch_alarm(harness, case)
    await harness.feedback_edges(SEARCH_LOSS_EDGES - ALARM_EDGES)
    seen = set()
    watcher = cocotb.start_soon(watch_sequence(harness, seen))
    harness.restart_reference()
    returned = round(get_sim_time("ps"))
    await harness.cycles(BIAS_CYCLES)
    restarted = searched_again(seen)
    cycles = await harness.wait_lock(returned, COLD_BUDGET)
    watcher.cancel()
    status = await harness.read(STATUS)
    record(case, loss_edges=SEARCH_LOSS_EDGES, cold_lock_cycles=cycles, band=status_band(status),
           preset_after_return=restarted, lock_flags=len(harness.lock_rises))
    assert restarted, f"{case}: the search did not start again from the preset after the return"
    assert cycles is not None, f"{case}: no lock within {COLD_BUDGET} cycles of the return"
    assert status_band(status) == harness.loop.band, f"{case}: STATUS band differs from the loop's"
    await sticky_flag(harness, case)
    check_false_locks(harness, case)
