#include "hoysel_driver.h"

#include <stddef.h>

/* The logic takes a register write on one reference edge and updates STATUS on the next, so
   STATUS is read no sooner than this after a write to CTRL. */
#define SETTLE_CYCLES 2u

static int device_valid(const hoysel_device *device)
{
    return device != NULL && device->bus.read != NULL && device->bus.write != NULL
        && device->bus.wait != NULL;
}

static uint8_t read_register(const hoysel_device *device, uint8_t address)
{
    return device->bus.read(device->bus.context, address);
}

static void write_register(const hoysel_device *device, uint8_t address, uint8_t data)
{
    device->bus.write(device->bus.context, address, data);
}

static void wait_cycles(const hoysel_device *device, uint32_t cycles)
{
    device->bus.wait(device->bus.context, cycles);
}

static void write_control(const hoysel_device *device, uint8_t control)
{
    write_register(device, HOYSEL_CTRL, control);
    wait_cycles(device, SETTLE_CYCLES);
}

static uint8_t take_count(volatile uint8_t *count, uint8_t *taken)
{
    uint8_t now = *count;
    uint8_t pending = (uint8_t)(now - *taken);

    *taken = now;
    return pending;
}

static void drop_events(hoysel_device *device)
{
    (void)take_count(&device->losses, &device->losses_taken);
    (void)take_count(&device->failures, &device->failures_taken);
    (void)take_count(&device->reference_losses, &device->reference_losses_taken);
}

hoysel_status hoysel_wait_lock(hoysel_device *device, uint32_t timeout_cycles, uint32_t *elapsed_cycles)
{
    uint32_t elapsed = 0;
    hoysel_status result = HOYSEL_TIMEOUT;

    if (!device_valid(device)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    for (;;) {
        uint8_t status = read_register(device, HOYSEL_STATUS);

        if (status & HOYSEL_STATUS_LOCKED) {
            result = HOYSEL_OK;
            break;
        }
        if (status & HOYSEL_STATUS_CAL_FAILED) {
            result = HOYSEL_CALIBRATION_FAILED;
            device->failure_returned = 1u;
            break;
        }
        if (elapsed >= timeout_cycles) {
            break;
        }
        wait_cycles(device, 1);
        elapsed++;
    }

    if (elapsed_cycles != NULL) {
        *elapsed_cycles = elapsed;
    }
    return result;
}

hoysel_status hoysel_start(hoysel_device *device, uint32_t timeout_cycles, uint32_t *elapsed_cycles)
{
    hoysel_status result;
    uint32_t waited = 0;
    uint32_t budget = timeout_cycles > SETTLE_CYCLES ? timeout_cycles - SETTLE_CYCLES : 0;

    if (!device_valid(device)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    /* A failed calibration is left only through the off state, so every start passes through
       it, and what the interrupt routine recorded before the start is dropped. */
    write_control(device, 0);
    write_register(device, HOYSEL_IRQ, HOYSEL_IRQ_ALL);
    drop_events(device);
    device->failure_returned = 0u;

    write_control(device, HOYSEL_CTRL_ENABLE | HOYSEL_CTRL_IRQ_ENABLE);
    result = hoysel_wait_lock(device, budget, &waited);

    if (elapsed_cycles != NULL) {
        *elapsed_cycles = waited + SETTLE_CYCLES;
    }
    return result;
}

hoysel_status hoysel_service_interrupt(hoysel_device *device, uint8_t *flags)
{
    uint8_t pending;

    if (!device_valid(device)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    pending = read_register(device, HOYSEL_IRQ) & HOYSEL_IRQ_ALL;
    if (pending != 0u) {
        write_register(device, HOYSEL_IRQ, pending);
    }

    if (pending & HOYSEL_IRQ_LOSS_OF_LOCK) {
        device->losses = (uint8_t)(device->losses + 1u);
    }
    if (pending & HOYSEL_IRQ_CAL_FAILURE) {
        device->failures = (uint8_t)(device->failures + 1u);
    }
    if (pending & HOYSEL_IRQ_REF_LOST) {
        device->reference_losses = (uint8_t)(device->reference_losses + 1u);
    }

    if (flags != NULL) {
        *flags = pending;
    }
    return HOYSEL_OK;
}

hoysel_status hoysel_check_events(hoysel_device *device, uint32_t timeout_cycles, uint8_t *events)
{
    uint8_t found = 0;
    uint8_t failed;
    hoysel_status result = HOYSEL_OK;

    if (!device_valid(device)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    if (take_count(&device->losses, &device->losses_taken) != 0u) {
        found |= HOYSEL_IRQ_LOSS_OF_LOCK;
    }
    (void)take_count(&device->failures, &device->failures_taken);
    if (take_count(&device->reference_losses, &device->reference_losses_taken) != 0u) {
        found |= HOYSEL_IRQ_REF_LOST;
    }

    /* A failure is returned here only if no call has returned it since the start. STATUS
       decides, because the interrupt routine may not have run yet. */
    failed = read_register(device, HOYSEL_STATUS) & HOYSEL_STATUS_CAL_FAILED;
    if (failed && !device->failure_returned) {
        device->failure_returned = 1u;
        found |= HOYSEL_IRQ_CAL_FAILURE;
        result = HOYSEL_CALIBRATION_FAILED;
    } else if (found & HOYSEL_IRQ_REF_LOST) {
        /* The logic relocks by itself once the reference is back, which the caller has to
           judge, so the wait for lock is left to it. */
        result = HOYSEL_REFERENCE_LOST;
    } else if (failed) {
        /* A failed loop never relocks, and its failure has been returned already. */
        found = 0u;
    } else if (found & HOYSEL_IRQ_LOSS_OF_LOCK) {
        result = hoysel_wait_lock(device, timeout_cycles, NULL);
        if (result == HOYSEL_OK) {
            result = HOYSEL_RELOCKED;
        } else if (result == HOYSEL_CALIBRATION_FAILED) {
            found |= HOYSEL_IRQ_CAL_FAILURE;
        }
    }

    if (events != NULL) {
        *events = found;
    }
    return result;
}

hoysel_status hoysel_set_band(hoysel_device *device, uint8_t band, uint32_t timeout_cycles)
{
    uint8_t control;

    if (!device_valid(device) || band >= HOYSEL_BANDS) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    control = read_register(device, HOYSEL_CTRL) & (uint8_t)~HOYSEL_CTRL_CODE_MASK;
    control |= HOYSEL_CTRL_OVERRIDE | (uint8_t)(band << HOYSEL_CTRL_CODE_SHIFT);
    write_control(device, control);
    return hoysel_wait_lock(device, timeout_cycles, NULL);
}

hoysel_status hoysel_clear_band(hoysel_device *device, uint32_t timeout_cycles)
{
    if (!device_valid(device)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    write_control(device, read_register(device, HOYSEL_CTRL) & (uint8_t)~HOYSEL_CTRL_OVERRIDE);
    return hoysel_wait_lock(device, timeout_cycles, NULL);
}
