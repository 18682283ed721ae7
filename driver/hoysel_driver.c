#include "hoysel_driver.h"

#include <stddef.h>

/* The logic takes a register write on one reference edge and updates STATUS on the next, so
   STATUS is read no sooner than this after a write to CTRL. */
#define SETTLE_CYCLES 2u

static int bus_valid(const hoysel_bus *bus)
{
    return bus != NULL && bus->read != NULL && bus->write != NULL && bus->wait != NULL;
}

static uint8_t read_register(const hoysel_bus *bus, uint8_t address)
{
    return bus->read(bus->context, address);
}

static void write_register(const hoysel_bus *bus, uint8_t address, uint8_t data)
{
    bus->write(bus->context, address, data);
}

static void write_control(const hoysel_bus *bus, uint8_t control)
{
    write_register(bus, HOYSEL_CTRL, control);
    bus->wait(bus->context, SETTLE_CYCLES);
}

hoysel_status hoysel_wait_lock(const hoysel_bus *bus, uint32_t timeout_cycles, uint32_t *elapsed_cycles)
{
    uint32_t elapsed = 0;
    hoysel_status result = HOYSEL_TIMEOUT;

    if (!bus_valid(bus)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    for (;;) {
        uint8_t status = read_register(bus, HOYSEL_STATUS);

        if (status & HOYSEL_STATUS_LOCKED) {
            result = HOYSEL_OK;
            break;
        }
        if (status & HOYSEL_STATUS_CAL_FAILED) {
            result = HOYSEL_CALIBRATION_FAILED;
            break;
        }
        if (elapsed >= timeout_cycles) {
            break;
        }
        bus->wait(bus->context, 1);
        elapsed++;
    }

    if (elapsed_cycles != NULL) {
        *elapsed_cycles = elapsed;
    }
    return result;
}

hoysel_status hoysel_start(const hoysel_bus *bus, uint32_t timeout_cycles, uint32_t *elapsed_cycles)
{
    hoysel_status result;
    uint32_t waited = 0;
    uint32_t budget = timeout_cycles > SETTLE_CYCLES ? timeout_cycles - SETTLE_CYCLES : 0;

    if (!bus_valid(bus)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    /* A failed calibration is left only through the off state, so every start passes through it. */
    write_control(bus, 0);
    write_register(bus, HOYSEL_IRQ, HOYSEL_IRQ_LOSS_OF_LOCK | HOYSEL_IRQ_CAL_FAILURE);

    write_control(bus, HOYSEL_CTRL_ENABLE | HOYSEL_CTRL_IRQ_ENABLE);
    result = hoysel_wait_lock(bus, budget, &waited);

    if (elapsed_cycles != NULL) {
        *elapsed_cycles = waited + SETTLE_CYCLES;
    }
    return result;
}

hoysel_status hoysel_service_interrupt(const hoysel_bus *bus, uint32_t timeout_cycles, uint8_t *flags)
{
    uint8_t pending;
    hoysel_status result;

    if (!bus_valid(bus)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    pending = read_register(bus, HOYSEL_IRQ) & (HOYSEL_IRQ_LOSS_OF_LOCK | HOYSEL_IRQ_CAL_FAILURE);
    if (flags != NULL) {
        *flags = pending;
    }
    if (pending == 0) {
        return HOYSEL_OK;
    }

    write_register(bus, HOYSEL_IRQ, pending);

    /* A failed calibration stays failed until the loop is disabled and enabled again. */
    if (pending & HOYSEL_IRQ_CAL_FAILURE) {
        return HOYSEL_CALIBRATION_FAILED;
    }

    /* The logic relocks by itself after a loss, so the driver only waits for it. */
    result = hoysel_wait_lock(bus, timeout_cycles, NULL);
    return result == HOYSEL_OK ? HOYSEL_RELOCKED : result;
}

hoysel_status hoysel_set_band(const hoysel_bus *bus, uint8_t band, uint32_t timeout_cycles)
{
    uint8_t control;

    if (!bus_valid(bus) || band >= HOYSEL_BANDS) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    control = read_register(bus, HOYSEL_CTRL) & (uint8_t)~HOYSEL_CTRL_CODE_MASK;
    control |= HOYSEL_CTRL_OVERRIDE | (uint8_t)(band << HOYSEL_CTRL_CODE_SHIFT);
    write_control(bus, control);
    return hoysel_wait_lock(bus, timeout_cycles, NULL);
}

hoysel_status hoysel_clear_band(const hoysel_bus *bus, uint32_t timeout_cycles)
{
    if (!bus_valid(bus)) {
        return HOYSEL_INVALID_ARGUMENT;
    }

    write_control(bus, read_register(bus, HOYSEL_CTRL) & (uint8_t)~HOYSEL_CTRL_OVERRIDE);
    return hoysel_wait_lock(bus, timeout_cycles, NULL);
}
