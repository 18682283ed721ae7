#ifndef HOYSEL_DRIVER_H
#define HOYSEL_DRIVER_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTER ADDRESSES */
#define HOYSEL_CTRL   0u
#define HOYSEL_STATUS 1u
#define HOYSEL_IRQ    2u
#define HOYSEL_COUNT  3u

/* CTRL BITS */
#define HOYSEL_CTRL_ENABLE        0x01u
#define HOYSEL_CTRL_STANDBY       0x02u
#define HOYSEL_CTRL_OVERRIDE      0x04u
#define HOYSEL_CTRL_CODE_SHIFT    3u
#define HOYSEL_CTRL_CODE_MASK     0x38u
#define HOYSEL_CTRL_IRQ_ENABLE    0x40u

/* STATUS BITS */
#define HOYSEL_STATUS_LOCKED      0x01u
#define HOYSEL_STATUS_CAL_DONE    0x02u
#define HOYSEL_STATUS_CAL_FAILED  0x04u
#define HOYSEL_STATUS_BAND_SHIFT  3u
#define HOYSEL_STATUS_BAND_MASK   0x38u
#define HOYSEL_STATUS_STATE_SHIFT 6u
#define HOYSEL_STATUS_STATE_MASK  0xc0u

/* STATE FIELD OF STATUS */
#define HOYSEL_STATE_OFF          0u  /* off or failed */
#define HOYSEL_STATE_CALIBRATING  1u
#define HOYSEL_STATE_CLOSED       2u
#define HOYSEL_STATE_STANDBY      3u

/* IRQ BITS, WRITE 1 TO CLEAR */
#define HOYSEL_IRQ_LOSS_OF_LOCK   0x01u
#define HOYSEL_IRQ_CAL_FAILURE    0x02u
#define HOYSEL_IRQ_REF_LOST       0x04u
#define HOYSEL_IRQ_ALL            0x07u

#define HOYSEL_BANDS              8u

/* STATUS CODES */
typedef enum {
    HOYSEL_OK = 0,
    HOYSEL_RELOCKED = 1,
    HOYSEL_TIMEOUT = -1,
    HOYSEL_CALIBRATION_FAILED = -2,
    HOYSEL_INVALID_ARGUMENT = -3,
    HOYSEL_REFERENCE_LOST = -4
} hoysel_status;

/* BUS */
typedef uint8_t (*hoysel_read_function)(void *context, uint8_t address);
typedef void (*hoysel_write_function)(void *context, uint8_t address, uint8_t data);
typedef void (*hoysel_wait_function)(void *context, uint32_t cycles);  /* reference cycles */

typedef struct {
    hoysel_read_function read;
    hoysel_write_function write;
    hoysel_wait_function wait;
    void *context;
} hoysel_bus;

/* DEVICE
   The interrupt routine writes only the event counts, and the application's calls write only
   the rest, so the two never write the same field and need no lock. */
typedef struct {
    hoysel_bus bus;
    volatile uint8_t losses;            /* flags cleared by the interrupt routine */
    volatile uint8_t failures;
    volatile uint8_t reference_losses;
    uint8_t losses_taken;               /* counts already taken by hoysel_check_events */
    uint8_t failures_taken;
    uint8_t reference_losses_taken;
    uint8_t failure_returned;           /* this start's failure has been returned */
} hoysel_device;

/* API */
hoysel_status hoysel_start(hoysel_device *device, uint32_t timeout_cycles, uint32_t *elapsed_cycles);
hoysel_status hoysel_wait_lock(hoysel_device *device, uint32_t timeout_cycles, uint32_t *elapsed_cycles);
hoysel_status hoysel_service_interrupt(hoysel_device *device, uint8_t *flags);
hoysel_status hoysel_check_events(hoysel_device *device, uint32_t timeout_cycles, uint8_t *events);
hoysel_status hoysel_set_band(hoysel_device *device, uint8_t band, uint32_t timeout_cycles);
hoysel_status hoysel_clear_band(hoysel_device *device, uint32_t timeout_cycles);

#ifdef __cplusplus
}
#endif

#endif
