import ctypes
import os

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import ReadOnly, RisingEdge

from harness import (CAL_FAILED, CAL_FAILURE, COLD_BUDGET, IRQ, LOCKED, LOSS_OF_LOCK, STATUS,
                     parameters, record, status_band, status_state)
from test_loop import check_false_locks, frequency, start

# STATUS CODES OF hoysel_driver.h
OK, RELOCKED, TIMEOUT, CALIBRATION_FAILED, INVALID_ARGUMENT = 0, 1, -1, -2, -3
NAMES = {OK: "OK", RELOCKED: "RELOCKED", TIMEOUT: "TIMEOUT",
         CALIBRATION_FAILED: "CALIBRATION_FAILED", INVALID_ARGUMENT: "INVALID_ARGUMENT"}

SHORT_TIMEOUT = 50

READ = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint8)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT), ("context", ctypes.c_void_p)]


def library():
    path = os.environ.get("HOYSEL_DRIVER_LIBRARY")
    if not path or not os.path.isfile(path):
        raise RuntimeError(f"HOYSEL_DRIVER_LIBRARY names no driver library ({path})")
    driver = ctypes.CDLL(path)
    pointer = ctypes.POINTER(Bus)
    cycles = ctypes.POINTER(ctypes.c_uint32)
    signatures = {
        "hoysel_start": [pointer, ctypes.c_uint32, cycles],
        "hoysel_wait_lock": [pointer, ctypes.c_uint32, cycles],
        "hoysel_service_interrupt": [pointer, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint8)],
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

        self.bus = Bus(READ(guarded(read, 0)), WRITE(guarded(write, None)),
                       WAIT(guarded(wait, None)), None)

    async def call(self, name, *arguments):
        function = getattr(self.library, name)

        def blocking():
            return function(ctypes.byref(self.bus), *arguments)

        result = await bridge(blocking)()
        if self.errors:
            raise self.errors[0]
        return result

    async def start(self, timeout):
        elapsed = ctypes.c_uint32(0)
        result = await self.call("hoysel_start", timeout, ctypes.byref(elapsed))
        return result, elapsed.value

    async def wait_lock(self, timeout):
        elapsed = ctypes.c_uint32(0)
        result = await self.call("hoysel_wait_lock", timeout, ctypes.byref(elapsed))
        return result, elapsed.value

    async def service_interrupt(self, timeout):
        flags = ctypes.c_uint8(0)
        result = await self.call("hoysel_service_interrupt", timeout, ctypes.byref(flags))
        return result, flags.value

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
    result, flags = await driver.service_interrupt(COLD_BUDGET)
    status = await harness.read(STATUS)
    record(case, irq_cycles=raised, result=NAMES.get(result, result), flags=flags, status=status)
    expect(case, "hoysel_service_interrupt", result, RELOCKED)
    assert flags == LOSS_OF_LOCK, f"{case}: the driver read IRQ as {flags:#04x}"
    assert status & LOCKED, f"{case}: STATUS reads {status:#04x} after the service"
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
    serviced, flags = await driver.service_interrupt(COLD_BUDGET)
    status = await harness.read(STATUS)
    record(case, ref_hz=harness.ref_hz, driver_cycles=elapsed, irq_cycles=raised,
           result=NAMES.get(serviced, serviced), flags=flags)
    assert raised is not None, f"{case}: no interrupt with the failure"
    expect(case, "hoysel_service_interrupt", serviced, CALIBRATION_FAILED)
    assert flags == CAL_FAILURE and status & CAL_FAILED, f"{case}: IRQ {flags:#04x}, STATUS {status:#04x}"
    assert not harness.lock_rises, f"{case}: lock flagged before the failure"
    await check_quiet(harness, case)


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
