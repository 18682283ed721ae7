import dataclasses

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

from harness import (CAL_DONE, CAL_FAILED, CAL_FAILURE, COLD_BUDGET, COUNT, CTRL, ENABLE, IRQ,
                     IRQ_ENABLE, LOCKED, LOSS_OF_LOCK, OVERRIDE, REF_LOST, RELOCK_BUDGET, STANDBY, STATUS,
                     Harness, parameters, record, status_band, status_state)

# SEQUENCE OF pll_ctrl, IN REFERENCE CYCLES
BIAS_CYCLES = 8
PRESET_CYCLES = 16
WINDOW_CYCLES = 36
SETTLE_ROUNDS = 4               # rounds of three search windows (over three 32-cycle monitor periods) for the held ring

SHORT_STANDBY_CYCLES = 100
LONG_STANDBY_CYCLES = 600
LOSS_STEP = 0.35                # of a period, between 20% that holds the lock and 60% that slips at tt


def frequency(parameters, band, vctrl_v):
    return float(np.interp(vctrl_v, parameters.tuning_vctrl_v, parameters.tuning_hz[band]))


def clear_band(parameters):
    """A band and a reference in range that the count picks without doubt.

    The reference sits halfway (by ratio) between the band and the next one at the middle
    preset, half a band step from each, where a 32-cycle count can't mistake one for the other.
    """
    middle = parameters.preset_v[0]
    choices = []
    for band in range(7):
        ref_hz = (frequency(parameters, band, middle) * frequency(parameters, band + 1, middle)) ** 0.5 / 8
        if 50e6 <= ref_hz <= 100e6:
            choices.append((abs(ref_hz - 100e6), band, ref_hz))
    if not choices:
        raise AssertionError("no band places 8 x ref between itself and the next one")
    return min(choices)[1:]


async def start(dut, ref_hz, model_parameters=None, harness=None, **loop_arguments):
    if harness is not None:
        harness.stop()
    harness = Harness(dut, ref_hz, model_parameters or parameters(), **loop_arguments)
    harness.task = cocotb.start_soon(harness.run())
    await harness.reset()
    return harness


async def cold_lock(harness, case):
    taken = await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    cycles = await harness.wait_lock(taken, COLD_BUDGET)
    status = await harness.read(STATUS)
    record(case, cold_lock_cycles=cycles, band=status_band(status),
           ref_hz=harness.ref_hz, phase_error_s=harness.loop.phase_error_s)
    what = f"{case}: cold lock"
    assert cycles is not None, f"{what} not flagged within {COLD_BUDGET} cycles"
    assert status & LOCKED and status & CAL_DONE, f"{what}: STATUS reads {status:#04x}"
    assert status_band(status) == harness.loop.band, f"{what}: STATUS band differs from the loop's"
    return cycles


def check_false_locks(harness, case):
    assert not harness.false_locks, (
        f"{case}: lock flagged with the phase error at "
        + ", ".join(f"{error * 1e12:.0f} ps" if error is not None else "none"
                    for _, error in harness.false_locks))


async def hold_lock(harness, case, cycles):
    await harness.cycles(cycles)
    status = await harness.read(STATUS)
    flags = await harness.read(IRQ)
    assert status & LOCKED, f"{case}: lock lost while nothing disturbed the loop"
    assert flags == 0 and not int(harness.dut.irq.value), f"{case}: IRQ reads {flags:#04x}"


# COLD LOCK
async def cold_case(dut, ref_hz, case):
    harness = await start(dut, ref_hz)
    cycles = await cold_lock(harness, case)
    dut._log.info("%s: locked after %d cycles", case, cycles)
    await hold_lock(harness, case, 100)
    check_false_locks(harness, case)


@cocotb.test()
async def cold_lock_50(dut):
    await cold_case(dut, 50e6, "cold_lock_50")


@cocotb.test()
async def cold_lock_100(dut):
    await cold_case(dut, 100e6, "cold_lock_100")


# RELOCK FROM STANDBY
async def relock_case(dut, case, long_standby, ref_hz=100e6):
    harness = await start(dut, ref_hz)
    await cold_lock(harness, case)
    band = harness.loop.band

    await harness.write(CTRL, ENABLE | IRQ_ENABLE | STANDBY)
    await harness.cycles(SHORT_STANDBY_CYCLES)
    if long_standby:
        # The logic counts LONG_STANDBY_CYCLES, past its 511-cycle limit for trusting the hold,
        # and the model alone then lives through the rest of the long hold in one step, until C1
        # has drifted all the way to its rest level.
        await harness.cycles(LONG_STANDBY_CYCLES)
        model = harness.parameters
        span = abs(model.droop_rest_v - model.preset_v[0]) + model.vdd_v
        harness.skip_next_s = min(1.0, max(1e-3, 3 * span / max(abs(model.droop_v_per_s), 1e-9)))
        await harness.cycles(2)
    vctrl_before = harness.loop.vctrl_v

    taken = await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    cycles = await harness.wait_lock(taken, RELOCK_BUDGET)
    status = await harness.read(STATUS)
    record(case, relock_cycles=cycles, vctrl_before_v=vctrl_before, band=status_band(status))
    assert cycles is not None, f"{case}: no relock within {RELOCK_BUDGET} cycles"
    assert status_band(status) == band, f"{case}: band moved from {band} to {status_band(status)}"
    dut._log.info("%s: relocked after %d cycles from vctrl %.3f V", case, cycles, vctrl_before)
    await hold_lock(harness, case, 50)
    check_false_locks(harness, case)


@cocotb.test()
async def relock_short_standby(dut):
    await relock_case(dut, "relock_short_standby", long_standby=False)


@cocotb.test()
async def relock_long_standby(dut):
    await relock_case(dut, "relock_long_standby", long_standby=True)


@cocotb.test()
async def relock_short_standby_50(dut):
    await relock_case(dut, "relock_short_standby_50", long_standby=False, ref_hz=50e6)


@cocotb.test()
async def relock_long_standby_50(dut):
    await relock_case(dut, "relock_long_standby_50", long_standby=True, ref_hz=50e6)


# LOSS OF LOCK
@cocotb.test()
async def loss_of_lock(dut):
    case = "loss_of_lock"
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)

    # A reference phase step of 60% of a period
    harness.delay_ps = round(0.6 * harness.period_ps)
    raised = await harness.wait_for(lambda status: not status & LOCKED, 50)
    await harness.cycles(3)
    flags = await harness.read(IRQ)
    irq = int(dut.irq.value)
    assert raised is not None, f"{case}: the lock flag stayed up after a 60% phase step"
    assert flags & LOSS_OF_LOCK and irq, f"{case}: IRQ reads {flags:#04x}, irq {irq}"

    await harness.write(IRQ, LOSS_OF_LOCK)
    await harness.cycles(2)
    flags = await harness.read(IRQ)
    irq = int(dut.irq.value)
    record(case, loss_cycles=raised, irq_after_clear=irq)
    assert flags == 0 and not irq, f"{case}: IRQ reads {flags:#04x} and irq {irq} after the clear"

    relocked = await harness.wait_lock(harness.lock_rises[-1][0], 10 * COLD_BUDGET)
    assert relocked is not None, f"{case}: no relock after the phase step"
    check_false_locks(harness, case)


@cocotb.test()
async def loss_without_slip(dut):
    """A reference step inside one period loses lock through four wide flags in a row, with every fb edge counted."""
    case = "loss_without_slip"
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)
    await harness.cycles(40)

    # The registers show neither a slip nor the wide run, so both are read inside the logic.
    slips = []
    wide_runs = []

    async def watch():
        while True:
            await RisingEdge(dut.clk_ref)
            await ReadOnly()
            if int(dut.locked.value) and int(dut.fb_delta.value) != 1:
                slips.append(int(dut.fb_delta.value))
            if int(dut.loss_event.value):
                wide_runs.append(int(dut.wide_run.value))

    watcher = cocotb.start_soon(watch())
    stepped = round(get_sim_time("ps"))
    harness.delay_ps = round(LOSS_STEP * harness.period_ps)
    raised = await harness.wait_for(lambda status: not status & LOCKED, 50)
    await harness.cycles(3)
    flags = await harness.read(IRQ)
    irq = int(dut.irq.value)
    relocked = await harness.wait_lock(stepped, RELOCK_BUDGET)
    watcher.cancel()
    record(case, step=LOSS_STEP, loss_cycles=raised, irq=irq, flags=flags, slips=slips,
           wide_runs=wide_runs, relock_cycles=relocked)
    assert raised is not None, f"{case}: the lock flag stayed up after a {LOSS_STEP:.0%} phase step"
    assert flags & LOSS_OF_LOCK and irq, f"{case}: IRQ reads {flags:#04x}, irq {irq}"
    assert not slips, f"{case}: the step slipped (fb counts {slips} in a reference cycle)"
    assert wide_runs == [3], f"{case}: lock lost with the wide run at {wide_runs}, where four flags in a row read 3"
    assert relocked is not None, f"{case}: no relock within {RELOCK_BUDGET} cycles of the phase step"
    check_false_locks(harness, case)


@cocotb.test()
async def injected_slip(dut):
    case = "injected_slip"
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)
    await harness.cycles(40)

    harness.drop_fb = 2
    raised = await harness.wait_for(lambda status: not status & LOCKED, 10)
    await harness.cycles(3)
    flags = await harness.read(IRQ)
    record(case, loss_cycles=raised, irq=int(dut.irq.value))
    assert raised is not None, f"{case}: one missing fb edge left the lock flag up"
    assert flags & LOSS_OF_LOCK and int(dut.irq.value), f"{case}: IRQ reads {flags:#04x}"
    check_false_locks(harness, case)


# BAND OVERRIDE
@cocotb.test()
async def band_override_locked(dut):
    case = "band_override_locked"
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)
    band = harness.loop.band
    target = band + 1 if band < 7 else band - 1

    taken = await harness.write(CTRL, ENABLE | IRQ_ENABLE | OVERRIDE | target << 3)
    cycles = await harness.wait_lock(taken, COLD_BUDGET)
    status = await harness.read(STATUS)
    flags = await harness.read(IRQ)
    record(case, from_band=band, to_band=target, relock_cycles=cycles)
    assert status_band(status) == target and harness.loop.band == target, (
        f"{case}: STATUS band {status_band(status)}, loop band {harness.loop.band}, asked {target}")
    assert cycles is not None, f"{case}: no relock on band {target}"
    assert flags == 0, f"{case}: IRQ reads {flags:#04x} after a requested band change"
    check_false_locks(harness, case)


async def override_at_enable(dut, ref_hz, case):
    """Finds the searched band, then enables afresh with the band next to it as an override.

    Returns the harness, both bands and the time of the enable. Nothing waits for the lock.
    """
    harness = await start(dut, ref_hz)
    await cold_lock(harness, case)
    searched = harness.loop.band
    target = searched + 1 if searched < 7 else searched - 1

    harness = await start(dut, ref_hz, harness=harness)
    taken = await harness.write(CTRL, ENABLE | IRQ_ENABLE | OVERRIDE | target << 3)
    return harness, searched, target, taken


async def locked_on_override(dut, ref_hz, case):
    harness, searched, target, taken = await override_at_enable(dut, ref_hz, case)
    first = await harness.wait_lock(taken, COLD_BUDGET)
    assert first is not None, f"{case}: no lock on override band {target}"
    return harness, searched, target, first


def check_searched_lock(harness, case, searched, cycles, status, flags):
    assert cycles is not None, f"{case}: no lock within {COLD_BUDGET} cycles (IRQ {flags:#04x})"
    assert status_band(status) == searched and harness.loop.band == searched, (
        f"{case}: STATUS band {status_band(status)}, loop band {harness.loop.band}, the search gives {searched}")
    assert flags == 0, f"{case}: IRQ reads {flags:#04x}"
    check_false_locks(harness, case)


@cocotb.test()
async def band_override_cold(dut):
    case = "band_override_cold"
    harness, searched, target, taken = await override_at_enable(dut, 100e6, case)
    cycles = await harness.wait_lock(taken, COLD_BUDGET)
    status = await harness.read(STATUS)
    record(case, searched_band=searched, band=status_band(status), cold_lock_cycles=cycles)
    assert cycles is not None, f"{case}: no lock on override band {target}"
    assert status_band(status) == target and harness.loop.band == target, (
        f"{case}: STATUS band {status_band(status)}, loop band {harness.loop.band}, asked {target}")
    check_false_locks(harness, case)


async def override_cleared_case(dut, ref_hz, case):
    """An override written at enable and cleared once locked must start the search it skipped."""
    harness, searched, target, first = await locked_on_override(dut, ref_hz, case)

    cleared = await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    search = await harness.wait_for(lambda status: status_state(status) == 1 and not status & LOCKED, 4)
    cycles = await harness.wait_lock(cleared, COLD_BUDGET)
    status = await harness.read(STATUS)
    flags = await harness.read(IRQ)
    record(case, searched_band=searched, override_band=target, first_lock_cycles=first,
           search_seen=search is not None, cold_lock_cycles=cycles, band=status_band(status),
           loop_band=harness.loop.band, vctrl_v=harness.loop.vctrl_v, irq=flags)
    assert search is not None, f"{case}: no search after the override was cleared (STATUS {status:#04x})"
    check_searched_lock(harness, case, searched, cycles, status, flags)


@cocotb.test()
async def override_cleared_50(dut):
    await override_cleared_case(dut, 50e6, "override_cleared_50")


@cocotb.test()
async def override_cleared_100(dut):
    await override_cleared_case(dut, 100e6, "override_cleared_100")


@cocotb.test()
async def override_cleared_in_standby(dut):
    """An override cleared during standby leaves no band to close on, so the cold sequence runs."""
    case = "override_cleared_in_standby"
    harness, searched, target, first = await locked_on_override(dut, 50e6, case)

    await harness.write(CTRL, ENABLE | IRQ_ENABLE | OVERRIDE | STANDBY | target << 3)
    await harness.cycles(SHORT_STANDBY_CYCLES)
    await harness.write(CTRL, ENABLE | IRQ_ENABLE | STANDBY)
    await harness.cycles(4)
    woken = await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    await harness.cycles(BIAS_CYCLES + 4)
    preset = await harness.read(STATUS)
    cycles = await harness.wait_lock(woken, COLD_BUDGET)
    status = await harness.read(STATUS)
    flags = await harness.read(IRQ)
    record(case, searched_band=searched, override_band=target, first_lock_cycles=first,
           status_after_bias=preset, cold_lock_cycles=cycles, band=status_band(status), irq=flags)
    assert status_state(preset) == 1, f"{case}: STATUS reads {preset:#04x} after the bias, not calibrating"
    check_searched_lock(harness, case, searched, cycles, status, flags)


@cocotb.test()
async def override_cleared_in_preset(dut):
    """An override cleared during the preset must leave the search to start on its own first trial."""
    case = "override_cleared_in_preset"
    harness, searched, target, taken = await override_at_enable(dut, 50e6, case)
    await harness.cycles(BIAS_CYCLES + PRESET_CYCLES // 2)
    await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    cycles = await harness.wait_lock(taken, COLD_BUDGET)
    status = await harness.read(STATUS)
    flags = await harness.read(IRQ)
    record(case, searched_band=searched, override_band=target, cold_lock_cycles=cycles,
           band=status_band(status), irq=flags)
    check_searched_lock(harness, case, searched, cycles, status, flags)


# INTERRUPT
@cocotb.test()
async def irq_enable_gates(dut):
    """Flags latch with the interrupt disabled, and irq follows once it is enabled."""
    case = "irq_enable_gates"
    harness = await start(dut, 100e6)
    taken = await harness.write(CTRL, ENABLE)
    cycles = await harness.wait_lock(taken, COLD_BUDGET)
    assert cycles is not None, f"{case}: no cold lock"
    await harness.cycles(40)

    harness.drop_fb = 2
    await harness.cycles(10)
    flags = await harness.read(IRQ)
    quiet = int(dut.irq.value)
    await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    await harness.cycles(2)
    raised = int(dut.irq.value)
    await harness.write(IRQ, 0xff)
    await harness.cycles(2)
    cleared = int(dut.irq.value)
    after = await harness.read(IRQ)
    record(case, flags=flags, irq_disabled=quiet, irq_enabled=raised, irq_cleared=cleared)
    assert flags & LOSS_OF_LOCK, f"{case}: IRQ reads {flags:#04x} after a slip"
    assert not quiet, f"{case}: irq raised with the interrupt disabled"
    assert raised, f"{case}: irq stayed low once enabled"
    assert not cleared and after == 0, f"{case}: irq {cleared}, IRQ {after:#04x} after the clear"
    check_false_locks(harness, case)


# CALIBRATION FAILURE
async def failure_case(dut, case, ref_hz):
    harness = await start(dut, ref_hz)
    await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    failed = await harness.wait_for(lambda status: status & CAL_FAILED, 2 * COLD_BUDGET)
    await harness.cycles(3)
    status = await harness.read(STATUS)
    flags = await harness.read(IRQ)
    irq = int(dut.irq.value)
    record(case, ref_hz=ref_hz, failure_cycles=failed, status=status, irq=irq,
           lock_flags=len(harness.lock_rises))
    assert failed is not None, f"{case}: no calibration failure at {ref_hz / 1e6:.2f} MHz"
    assert flags & CAL_FAILURE and irq, f"{case}: IRQ reads {flags:#04x}, irq {irq}"
    assert not harness.lock_rises, f"{case}: lock flagged before the failure"
    return flags


@cocotb.test()
async def slow_reference(dut):
    model = parameters()
    slowest = min(frequency(model, 7, model.window_v[1]), frequency(model, 7, model.window_v[0]))
    await failure_case(dut, "slow_reference", 0.8 * slowest / 8)


@cocotb.test()
async def reference_far_below(dut):
    """The first trial gives fb twelve edges a reference cycle, so every window reads the reference as lost."""
    case = "reference_far_below"
    model = parameters()
    trial = frequency(model, 4, model.preset_v[0])
    flags = await failure_case(dut, case, trial / 8 / 12)
    assert flags & REF_LOST, f"{case}: IRQ reads {flags:#04x} without REF_LOST"


@cocotb.test()
async def fast_reference(dut):
    model = parameters()
    fastest = max(frequency(model, 0, model.window_v[0]), frequency(model, 0, model.window_v[1]))
    await failure_case(dut, "fast_reference", 1.25 * fastest / 8)


# WINDOW-EDGE RECOUNT
async def edge_case(dut, case, band, edge_v):
    """8 x ref lies between the band's speed at the middle preset and at a window edge."""
    model = parameters()
    ref_hz = (frequency(model, band, model.preset_v[0]) * frequency(model, band, edge_v)) ** 0.5 / 8
    harness = await start(dut, ref_hz)
    cycles = await cold_lock(harness, case)
    status = await harness.read(STATUS)
    assert status_band(status) == band, f"{case}: locked on band {status_band(status)}"
    await hold_lock(harness, case, 100)
    check_false_locks(harness, case)
    dut._log.info("%s: locked on band %d at %.1f MHz after %d cycles", case, band, ref_hz / 1e6, cycles)


@cocotb.test()
async def band_0_fast_edge(dut):
    await edge_case(dut, "band_0_fast_edge", 0, parameters().window_v[0])


@cocotb.test()
async def band_7_slow_edge(dut):
    await edge_case(dut, "band_7_slow_edge", 7, parameters().window_v[1])


# STANDBY DURING THE SEARCH
@cocotb.test()
async def standby_during_search(dut):
    case = "standby_during_search"
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)
    searched = harness.loop.band
    results = []

    for step in range(4):
        harness = await start(dut, 100e6, harness=harness)
        taken = await harness.write(CTRL, ENABLE | IRQ_ENABLE)
        await harness.cycles(BIAS_CYCLES + PRESET_CYCLES + WINDOW_CYCLES * step + 20)
        status = await harness.read(STATUS)
        assert status_state(status) == 1, f"{case}: not searching in step {step} (STATUS {status:#04x})"
        await harness.write(CTRL, ENABLE | IRQ_ENABLE | STANDBY)
        await harness.cycles(50)
        taken = await harness.write(CTRL, ENABLE | IRQ_ENABLE)
        cycles = await harness.wait_lock(taken, COLD_BUDGET)
        status = await harness.read(STATUS)
        results.append((step, cycles, status_band(status)))
        check_false_locks(harness, f"{case} step {step}")

    record(case, searched_band=searched, steps=results)
    for step, cycles, band in results:
        assert cycles is not None, f"{case}: no lock after standby in search step {step}"
        assert band == searched, f"{case}: step {step} locked on band {band}, the search gives {searched}"


# FALSE LOCK AND SLIPS
@cocotb.test()
async def clipped_tuning_curve(dut):
    """The band that the search picks never runs slower than 5% above 8 x ref."""
    case = "clipped_tuning_curve"
    model = parameters()
    band, ref_hz = clear_band(model)
    curves = [list(row) for row in model.tuning_hz]
    curves[band] = [max(value, 1.05 * 8 * ref_hz) for value in curves[band]]
    clipped = dataclasses.replace(model, tuning_hz=tuple(tuple(row) for row in curves))

    harness = await start(dut, ref_hz, clipped)
    await harness.write(CTRL, ENABLE | IRQ_ENABLE)
    failed = await harness.wait_for(lambda status: status & CAL_FAILED, 2 * COLD_BUDGET)
    record(case, band=band, loop_band=harness.loop.band, lock_flags=len(harness.lock_rises),
           failure_cycles=failed)
    assert not harness.lock_rises, f"{case}: lock flagged on a loop 5% off frequency"
    assert failed is not None, f"{case}: no calibration failure reported"


@cocotb.test()
async def feedback_jitter(dut):
    case = "feedback_jitter"
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)
    await harness.cycles(40)

    error = harness.loop.phase_error_s or 0.0
    harness.jitter_ps = abs(error) * 1e12 + 200
    await harness.cycles(300)
    harness.jitter_ps = 0.0
    status = await harness.read(STATUS)
    flags = await harness.read(IRQ)
    record(case, jitter_ps=abs(error) * 1e12 + 200, irq=flags)
    assert status & LOCKED and flags == 0, (
        f"{case}: jitter of ±{abs(error) * 1e12 + 200:.0f} ps on fb read as a slip (IRQ {flags:#04x})")
    check_false_locks(harness, case)


async def divider_case(dut, case, floor, ring_ratio, ceiling):
    """vctrl is held where the ring runs above a lowered divider limit, until the logic restarts."""
    model = parameters()
    ref_hz = 100e6
    target = 8 * ref_hz
    harness = await start(dut, ref_hz)
    await cold_lock(harness, case)
    band = harness.loop.band

    # The limit clears every trial of the search at the middle preset, so the search itself
    # still counts right. Above the limit the model's divider passes every other edge, so a ring
    # between the limit and the ceiling (at most 1.5 x 8 x ref) reads under 3/4 of the target.
    trials = [band] + [(band & ~((2 << bit) - 1)) | 1 << bit for bit in range(3)]
    visited = max(frequency(model, code, model.preset_v[0]) for code in trials)
    limit = 1.03 * max(visited, floor * target)
    ring_hz = ring_ratio * limit
    assert ring_hz < ceiling * target, f"{case}: the trials of band {band} leave no room under the divider's limit"
    points = model.tuning_vctrl_v
    curve = model.tuning_hz[band]
    held_v = float(np.interp(ring_hz, curve[::-1], points[::-1]))
    limited = dataclasses.replace(model, divider_max_hz=limit)

    harness = await start(dut, ref_hz, limited, harness=harness)
    first = await cold_lock(harness, case)

    # With feedback slow the PFD holds UP for most of each cycle, and pump 2's kick then runs
    # the ring above its rate at the held vctrl (by about a sixth at tt). The bench moves the
    # held level along the band's curve by the ring's measured excess, round by round, until
    # the ring itself runs at ring_hz, where two 32-cycle counts in a row read slow and the logic
    # must restart.
    restarted = None
    waited = 0
    for _ in range(SETTLE_ROUNDS):
        harness.force_vctrl_v = held_v
        step = await harness.wait_for(lambda status: status_state(status) == 1, 3 * WINDOW_CYCLES)
        if step is not None:
            restarted = waited + step
            break
        waited += 3 * WINDOW_CYCLES
        excess_hz = harness.loop.frequency_hz - frequency(model, band, held_v)
        held_v = float(np.interp(ring_hz - excess_hz, curve[::-1], points[::-1]))
    harness.force_vctrl_v = None
    assert restarted is not None, f"{case}: the search did not restart with vctrl held at {held_v:.3f} V"
    since = harness.lock_rises[-1][0]
    cycles = await harness.wait_lock(since, 10 * COLD_BUDGET)
    status = await harness.read(STATUS)
    record(case, divider_limit_hz=limit, held_vctrl_v=held_v, first_lock_cycles=first,
           restart_cycles=restarted, relock_cycles=cycles, band=status_band(status))
    assert cycles is not None, f"{case}: no lock after the restart"
    check_false_locks(harness, case)


@cocotb.test()
async def divider_drops_edges(dut):
    # The floor of 1.3 x 8 x ref also clears the ring's overshoot while the loop pulls in after
    # closing, where a first UP pulse of up to a ring period kicks it about 30% above the
    # target through pump 2.
    await divider_case(dut, "divider_drops_edges", floor=1.3, ring_ratio=1.05, ceiling=1.45)


# The case's first stimulus, kept beside the one above. Its limit lies inside the pull-in
# overshoot that the later floor clears.
@cocotb.test()
async def divider_drops_edges_original(dut):
    await divider_case(dut, "divider_drops_edges_original", floor=1.15, ring_ratio=1.08, ceiling=1.4)


# REGISTERS
@cocotb.test()
async def register_misuse(dut):
    case = "register_misuse"
    harness = await start(dut, 100e6)
    await cold_lock(harness, case)
    faults = []

    async def read_only(address, name):
        before = await harness.read(address)
        for value in (0x00, 0xff, before ^ 0xff):
            await harness.write(address, value)
            after = await harness.read(address)
            if after != before:
                faults.append(f"{name} read {after:#04x} after a write of {value:#04x}, {before:#04x} before")

    await read_only(STATUS, "STATUS")

    # Reserved CTRL bit 7 reads back as written
    await harness.write(CTRL, 0x80 | ENABLE | IRQ_ENABLE)
    ctrl = await harness.read(CTRL)
    if ctrl != 0x80 | ENABLE | IRQ_ENABLE:
        faults.append(f"CTRL read {ctrl:#04x} after a write of {0x80 | ENABLE | IRQ_ENABLE:#04x}")
    status = await harness.read(STATUS)
    if not status & LOCKED:
        faults.append("the reserved CTRL bit dropped the lock")

    # IRQ: zeros clear nothing and the upper bits read zero
    await harness.write(IRQ, 0xfc)
    flags = await harness.read(IRQ)
    if flags:
        faults.append(f"IRQ read {flags:#04x} with no event")

    # COUNT holds still once the loop is off
    await harness.write(CTRL, 0)
    await harness.cycles(4)
    await read_only(COUNT, "COUNT")
    await read_only(STATUS, "STATUS when off")

    record(case, faults=faults)
    assert not faults, f"{case}: " + "; ".join(faults)
    check_false_locks(harness, case)
