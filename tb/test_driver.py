import ctypes
import os

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import (CAL_FAILED, CAL_FAILURE, COLD_BUDGET, IRQ, LOCKED, LOSS_OF_LOCK, RELOCK_BUDGET,
                     STATUS, parameters, record, status_band, status_state)
from test_loop import check_false_locks, frequency, start

# STATUS CODES AND IRQ BITS OF hoysel_driver.h
OK, RELOCKED, TIMEOUT, CALIBRATION_FAILED, INVALID_ARGUMENT, REFERENCE_LOST = 0, 1, -1, -2, -3, -4
NAMES = {OK: "OK", RELOCKED: "RELOCKED", TIMEOUT: "TIMEOUT", CALIBRATION_FAILED: "CALIBRATION_FAILED",
         INVALID_ARGUMENT: "INVALID_ARGUMENT", REFERENCE_LOST: "REFERENCE_LOST"}
REF_LOST = 0x04

SHORT_TIMEOUT = 50

READ = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint8)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT), ("context", ctypes.c_void_p)]


class Device(ctypes.Structure):
    _fields_ = [("bus", Bus)] + [(name, ctypes.c_uint8) for name in (
        "losses", "failures", "reference_losses", "losses_taken", "failures_taken",
        "reference_losses_taken", "failure_returned")]


def library():
    path = os.environ.get("HOYSEL_DRIVER_LIBRARY")
    if not path or not os.path.isfile(path):
        raise RuntimeError(f"HOYSEL_DRIVER_LIBRARY names no driver library ({path})")
    driver = ctypes.CDLL(path)
    pointer = ctypes.POINTER(Device)
    cycles = ctypes.POINTER(ctypes.c_uint32)
    flags = ctypes.POINTER(ctypes.c_uint8)
    signatures = {
        "hoysel_start": [pointer, ctypes.c_uint32, cycles],
        "hoysel_wait_lock": [pointer, ctypes.c_uint32, cycles],
        "hoysel_service_interrupt": [pointer, flags],
        "hoysel_check_events": [pointer, ctypes.c_uint32, flags],
        "hoysel_set_band": [pointer, ctypes.c_uint8, ctypes.c_uint32],
        "hoysel_clear_band": [pointer, ctypes.c_uint32],
    }
    for name, arguments in signatures.items():
        function = getattr(driver, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    return driver


class Driver:
    """The C driver on the harness's bus, run from a bridge thread."""

    def __init__(self, harness):
        self.harness = harness
        self.library = library()
        self.errors = []

        @resume
        async def read(address):
            return await harness.read(address)

        @resume
        async def write(address, data):
            await harness.write(address, data)

        @resume
        async def wait(cycles):
            await harness.cycles(cycles)

        # ctypes prints and drops an exception raised in a callback, so each is kept here and
        # raised again once the driver returns.
        def guarded(function, fallback):
            def call(_context, *arguments):
                try:
                    return function(*arguments)
                except BaseException as error:
                    self.errors.append(error)
                    return fallback
            return call

        self.device = Device(Bus(READ(guarded(read, 0)), WRITE(guarded(write, None)),
                                 WAIT(guarded(wait, None)), None))
        self.failures_returned = 0

    async def call(self, name, *arguments):
        function = getattr(self.library, name)

        def blocking():
            return function(ctypes.byref(self.device), *arguments)

        result = await bridge(blocking)()
        if self.errors:
            raise self.errors[0]
        if result == CALIBRATION_FAILED:
            self.failures_returned += 1
        return result

    async def start(self, timeout):
        elapsed = ctypes.c_uint32(0)
        result = await self.call("hoysel_start", timeout, ctypes.byref(elapsed))
        return result, elapsed.value

    async def wait_lock(self, timeout):
        elapsed = ctypes.c_uint32(0)
        result = await self.call("hoysel_wait_lock", timeout, ctypes.byref(elapsed))
        return result, elapsed.value

    async def service_interrupt(self):
        flags = ctypes.c_uint8(0)
        result = await self.call("hoysel_service_interrupt", ctypes.byref(flags))
        return result, flags.value

    async def check_events(self, timeout):
        events = ctypes.c_uint8(0)
        result = await self.call("hoysel_check_events", timeout, ctypes.byref(events))
        return result, events.value

    async def set_band(self, band, timeout):
        return await self.call("hoysel_set_band", band, timeout)

    async def clear_band(self, timeout):
        return await self.call("hoysel_clear_band", timeout)


def expect(case, what, result, wanted):
    assert result == wanted, f"{case}: {what} returned {NAMES.get(result, result)}, {NAMES[wanted]} expected"


async def wait_irq(harness, budget):
    for cycle in range(budget):
        await RisingEdge(harness.dut.clk_ref)
        await ReadOnly()
        if int(harness.dut.irq.value):
            return cycle
    return None


async def check_quiet(harness, case):
    flags = await harness.read(IRQ)
    irq = int(harness.dut.irq.value)
    assert flags == 0 and not irq, f"{case}: IRQ reads {flags:#04x} and irq {irq} after the service"


# BRING-UP
async def bring_up(dut, ref_hz, case):
    harness = await start(dut, ref_hz)
    driver = Driver(harness)
    result, elapsed = await driver.start(COLD_BUDGET)
    status = await harness.read(STATUS)
    record(case, result=NAMES.get(result, result), driver_cycles=elapsed, band=status_band(status),
           ref_hz=harness.ref_hz)
    expect(case, "hoysel_start", result, OK)
    assert status & LOCKED and status_band(status) == harness.loop.band, f"{case}: STATUS reads {status:#04x}"
    assert elapsed <= COLD_BUDGET, f"{case}: {elapsed} cycles to lock"
    return harness, driver


async def lock_and_hold(dut, ref_hz, case):
    harness, _ = await bring_up(dut, ref_hz, case)
    await harness.cycles(100)
    status = await harness.read(STATUS)
    assert status & LOCKED, f"{case}: lock lost while nothing disturbed the loop"
    check_false_locks(harness, case)


@cocotb.test()
async def driver_lock_50(dut):
    await lock_and_hold(dut, 50e6, "driver_lock_50")


@cocotb.test()
async def driver_lock_100(dut):
    await lock_and_hold(dut, 100e6, "driver_lock_100")


@cocotb.test()
async def driver_timeout(dut):
    case = "driver_timeout"
    harness = await start(dut, 100e6)
    driver = Driver(harness)
    result, elapsed = await driver.start(SHORT_TIMEOUT)
    status = await harness.read(STATUS)
    expect(case, f"hoysel_start with {SHORT_TIMEOUT} cycles", result, TIMEOUT)
    assert elapsed == SHORT_TIMEOUT, f"{case}: gave up after {elapsed} cycles, not {SHORT_TIMEOUT}"
    assert status_state(status) == 1, f"{case}: STATUS reads {status:#04x} at the time-out"

    result, more = await driver.wait_lock(COLD_BUDGET)
    record(case, timeout_cycles=elapsed, further_cycles=more, result=NAMES.get(result, result))
    expect(case, "hoysel_wait_lock after the time-out", result, OK)
    check_false_locks(harness, case)


# INTERRUPT
@cocotb.test()
async def driver_loss_serviced(dut):
    case = "driver_loss_serviced"
    harness, driver = await bring_up(dut, 100e6, case)
    await harness.cycles(40)

    harness.drop_fb = 2
    raised = await wait_irq(harness, 20)
    assert raised is not None, f"{case}: no interrupt after a missing fb edge"
    serviced, flags = await driver.service_interrupt()
    result, events = await driver.check_events(COLD_BUDGET)
    status = await harness.read(STATUS)
    record(case, irq_cycles=raised, result=NAMES.get(result, result), flags=flags, events=events, status=status)
    expect(case, "hoysel_service_interrupt", serviced, OK)
    assert flags == LOSS_OF_LOCK, f"{case}: the interrupt routine read IRQ as {flags:#04x}"
    expect(case, "hoysel_check_events", result, RELOCKED)
    assert events == LOSS_OF_LOCK, f"{case}: events {events:#04x} returned"
    assert status & LOCKED, f"{case}: STATUS reads {status:#04x} after the check"
    await check_quiet(harness, case)
    check_false_locks(harness, case)


@cocotb.test()
async def driver_calibration_failure(dut):
    case = "driver_calibration_failure"
    model = parameters()
    slowest = min(frequency(model, 7, model.window_v[1]), frequency(model, 7, model.window_v[0]))
    harness = await start(dut, 0.8 * slowest / 8)
    driver = Driver(harness)
    result, elapsed = await driver.start(2 * COLD_BUDGET)
    expect(case, "hoysel_start", result, CALIBRATION_FAILED)
    raised = await wait_irq(harness, 4)
    serviced, flags = await driver.service_interrupt()
    checked, events = await driver.check_events(COLD_BUDGET)
    status = await harness.read(STATUS)
    record(case, ref_hz=harness.ref_hz, driver_cycles=elapsed, irq_cycles=raised,
           result=NAMES.get(checked, checked), flags=flags, events=events)
    assert raised is not None, f"{case}: no interrupt with the failure"
    expect(case, "hoysel_service_interrupt", serviced, OK)
    assert flags == CAL_FAILURE and status & CAL_FAILED, f"{case}: IRQ {flags:#04x}, STATUS {status:#04x}"
    expect(case, "hoysel_check_events after hoysel_start returned the failure", checked, OK)
    assert events == 0, f"{case}: events {events:#04x} returned for a failure already returned"
    assert driver.failures_returned == 1, f"{case}: the failure was returned {driver.failures_returned} times"
    assert not harness.lock_rises, f"{case}: lock flagged before the failure"
    await check_quiet(harness, case)


@cocotb.test()
async def driver_failure_during_relock(dut):
    case = "driver_failure_during_relock"
    model = parameters()
    harness, driver = await bring_up(dut, 100e6, case)
    await harness.cycles(40)

    # vctrl is held where the ring runs fastest, so feedback edges come two in a cycle, the
    # lock is lost and never comes back, and the logic fails when its lock time-out runs out.
    band = harness.loop.band
    fast_v = max(model.tuning_vctrl_v, key=lambda vctrl: frequency(model, band, vctrl))
    assert frequency(model, band, fast_v) > 1.1 * 8 * harness.ref_hz, f"{case}: band {band} has no fast point"
    harness.force_vctrl_v = fast_v
    raised = await wait_irq(harness, 20)
    assert raised is not None, f"{case}: no interrupt after the lock was lost"
    loss_serviced, loss_flags = await driver.service_interrupt()
    waited, waited_events = await driver.check_events(COLD_BUDGET)

    failure_raised = await wait_irq(harness, 4)
    failure_serviced, failure_flags = await driver.service_interrupt()
    checked, checked_events = await driver.check_events(COLD_BUDGET)
    harness.force_vctrl_v = None
    status = await harness.read(STATUS)
    record(case, held_vctrl_v=fast_v, irq_cycles=raised, loss_flags=loss_flags,
           wait_result=NAMES.get(waited, waited), wait_events=waited_events, failure_irq_cycles=failure_raised,
           failure_flags=failure_flags, check_result=NAMES.get(checked, checked), check_events=checked_events,
           failures_returned=driver.failures_returned)
    expect(case, "hoysel_service_interrupt on the loss", loss_serviced, OK)
    assert loss_flags == LOSS_OF_LOCK, f"{case}: the interrupt routine read IRQ as {loss_flags:#04x} on the loss"
    expect(case, "hoysel_check_events waiting for relock", waited, CALIBRATION_FAILED)
    assert waited_events == LOSS_OF_LOCK | CAL_FAILURE, f"{case}: events {waited_events:#04x} after the wait"
    assert failure_raised is not None, f"{case}: no interrupt with the failure"
    expect(case, "hoysel_service_interrupt on the failure", failure_serviced, OK)
    assert failure_flags == CAL_FAILURE, f"{case}: the interrupt routine read IRQ as {failure_flags:#04x}"
    expect(case, "hoysel_check_events after the failure was returned", checked, OK)
    assert checked_events == 0, f"{case}: events {checked_events:#04x} returned for a failure already returned"
    assert driver.failures_returned == 1, f"{case}: the failure was returned {driver.failures_returned} times"
    assert status & CAL_FAILED and not status & LOCKED, f"{case}: STATUS reads {status:#04x}"
    await check_quiet(harness, case)
    check_false_locks(harness, case)


@cocotb.test()
async def driver_reference_lost(dut):
    case = "driver_reference_lost"
    harness, driver = await bring_up(dut, 100e6, case)
    assert hasattr(harness, "stop_reference") and hasattr(harness, "restart_reference"), (
        f"{case}: the harness can't stop the reference")
    await harness.cycles(40)

    # The bus runs on the reference, so the driver is called once the reference is back. The
    # fb edges are awaited against a deadline, so that a loop that stops with the reference
    # fails the case instead of hanging the bench.
    harness.stop_reference()
    raised = None
    deadline_ps = get_sim_time("ps") + 40 * harness.period_ps
    fb_edge = RisingEdge(dut.clk_fb)
    for edge in range(16):
        left_ps = round(deadline_ps - get_sim_time("ps"))
        if left_ps <= 0 or await First(fb_edge, Timer(left_ps, "ps")) is not fb_edge:
            break
        await ReadOnly()
        if int(dut.irq.value):
            raised = edge
            break
    harness.restart_reference()
    serviced, flags = await driver.service_interrupt()
    result, events = await driver.check_events(RELOCK_BUDGET)
    relocked, cycles = await driver.wait_lock(RELOCK_BUDGET)

    # A loss of lock that the logic raised beside the lost reference is serviced too, and the
    # lost reference must not be returned again.
    later = []
    for _ in range(2):
        if not int(dut.irq.value):
            break
        await driver.service_interrupt()
        later.append(await driver.check_events(RELOCK_BUDGET))
    record(case, fb_edges_to_irq=raised, flags=flags, result=NAMES.get(result, result), events=events,
           relock_cycles=cycles, later=[(NAMES.get(code, code), bits) for code, bits in later])
    assert raised is not None, f"{case}: no interrupt within 16 fb edges of the stopped reference"
    expect(case, "hoysel_service_interrupt", serviced, OK)
    assert flags & REF_LOST, f"{case}: the interrupt routine read IRQ as {flags:#04x}"
    expect(case, "hoysel_check_events", result, REFERENCE_LOST)
    assert events & REF_LOST, f"{case}: events {events:#04x} returned"
    expect(case, "hoysel_wait_lock after the reference returned", relocked, OK)
    for code, bits in later:
        assert code in (OK, RELOCKED) and not bits & REF_LOST, (
            f"{case}: a later check returned {NAMES.get(code, code)} with events {bits:#04x}")
    await check_quiet(harness, case)
    check_false_locks(harness, case)


# BAND OVERRIDE
@cocotb.test()
async def driver_band_override(dut):
    case = "driver_band_override"
    harness, driver = await bring_up(dut, 100e6, case)
    searched = harness.loop.band
    target = searched + 1 if searched < 7 else searched - 1

    invalid = await driver.set_band(8, COLD_BUDGET)
    result = await driver.set_band(target, COLD_BUDGET)
    status = await harness.read(STATUS)
    overridden = status_band(status), harness.loop.band
    cleared = await driver.clear_band(COLD_BUDGET)
    after = await harness.read(STATUS)
    record(case, searched_band=searched, override_band=target, set_result=NAMES.get(result, result),
           clear_result=NAMES.get(cleared, cleared), bands_on_override=overridden,
           band_after_clear=status_band(after))
    expect(case, "hoysel_set_band(8)", invalid, INVALID_ARGUMENT)
    expect(case, f"hoysel_set_band({target})", result, OK)
    assert overridden == (target, target), f"{case}: STATUS and loop bands {overridden} on override {target}"
    expect(case, "hoysel_clear_band", cleared, OK)
    assert after & LOCKED and status_band(after) == searched == harness.loop.band, (
        f"{case}: STATUS reads {after:#04x} after the clear, the search gives band {searched}")
    await check_quiet(harness, case)
    check_false_locks(harness, case)
