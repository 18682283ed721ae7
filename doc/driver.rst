Bring-up driver
===============

The bring-up driver (``driver/hoysel_driver.c`` with its header ``driver/hoysel_driver.h``) is
C that also builds as C++. It reaches pll_ctrl's registers only through the bus that the caller
hands it, so the same file runs on a SoC and in the logic bench. The header holds the register
map and the status codes.

The caller keeps one ``hoysel_device`` for the PLL and passes it to every call. It holds the bus
and the interrupt record. The bus is a ``hoysel_bus`` of three callbacks and a context pointer
that the driver passes back to each of them:

.. list-table::
   :header-rows: 1

   * - Callback
     - Does
   * - ``read(context, address)``
     - Returns the register at address (0 to 3)
   * - ``write(context, address, data)``
     - Writes the register at address
   * - ``wait(context, cycles)``
     - Returns after that many reference cycles

Every time-out is counted in reference cycles through ``wait``. The driver polls STATUS once a
cycle, and it takes a read as much shorter than a reference cycle. After each write to CTRL it
waits two cycles before it reads STATUS, because the logic takes the write on one reference
edge and updates STATUS on the next.

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Does
     - Returns
   * - ``hoysel_start(device, timeout, elapsed)``
     - Turns the loop off, clears the interrupt flags and the record, enables the loop with the
       interrupt and waits for lock. elapsed, if not null, gets the cycles from the enable to
       the lock.
     - OK, TIMEOUT, CALIBRATION_FAILED
   * - ``hoysel_wait_lock(device, timeout, elapsed)``
     - Waits for the lock flag.
     - OK, TIMEOUT, CALIBRATION_FAILED
   * - ``hoysel_service_interrupt(device, flags)``
     - The interrupt routine. Reads IRQ, clears what it read by writing it back, counts each
       flag in the record and returns without waiting. flags, if not null, gets the IRQ bits
       read.
     - OK
   * - ``hoysel_check_events(device, timeout, events)``
     - Called by the application after an interrupt. Takes what the routine recorded and
       returns a calibration failure not yet returned, then a lost reference, then a loss of
       lock, after which it waits for the logic's relock. events, if not null, gets the IRQ bits
       of what it returns.
     - OK (nothing new), RELOCKED, TIMEOUT, CALIBRATION_FAILED, REFERENCE_LOST
   * - ``hoysel_set_band(device, band, timeout)``
     - Writes a band override (0 to 7) and waits for lock on it. When hot, an override to a band
       much faster than the searched one can end in CALIBRATION_FAILED (datasheet, Known limits).
     - OK, TIMEOUT, CALIBRATION_FAILED, INVALID_ARGUMENT
   * - ``hoysel_clear_band(device, timeout)``
     - Clears the override and waits for lock. Without a completed search the logic first runs
       the preset and the search.
     - OK, TIMEOUT, CALIBRATION_FAILED

Every function returns INVALID_ARGUMENT when the device is null or one of its callbacks is null.

.. list-table::
   :header-rows: 1

   * - Code
     - Value
     - Meaning
   * - ``HOYSEL_OK``
     - 0
     - Locked, or nothing new was recorded
   * - ``HOYSEL_RELOCKED``
     - 1
     - A loss of lock was recorded and the loop locked again
   * - ``HOYSEL_TIMEOUT``
     - -1
     - No lock within the time-out
   * - ``HOYSEL_CALIBRATION_FAILED``
     - -2
     - STATUS reports a calibration failure
   * - ``HOYSEL_INVALID_ARGUMENT``
     - -3
     - A band above 7, or a device or callback that is null
   * - ``HOYSEL_REFERENCE_LOST``
     - -4
     - The reference stopped, and the loop is held until it returns

A failed calibration holds until the loop is turned off, so we recover from it with
``hoysel_start``, which passes through the off state.

Interrupts
----------

pll_ctrl raises irq, when CTRL enables it, for any of three IRQ flags. Each is cleared by
writing 1 to it.

.. list-table::
   :header-rows: 1

   * - Bit
     - Flag
     - Set when
   * - 0 (0x01)
     - LOSS_OF_LOCK
     - The lock is lost. The logic relocks by itself.
   * - 1 (0x02)
     - CAL_FAILURE
     - The search or the lock time-out fails, and the loop stays failed until it is turned off.
   * - 2 (0x04)
     - REF_LOST
     - The reference stops. The locked bit then reads 0 and both pumps hold. The flag stays set
       after the reference returns, and the logic relocks by itself.

The interrupt routine never waits. It only counts the flags that it clears, and the application
calls ``hoysel_check_events`` from its own context to learn what happened and to wait for a
relock. The routine writes only the counts and the application's calls write only the rest of
the record, so the two sides need no lock between them.

``hoysel_check_events`` returns a calibration failure only when no call has returned it since
the last start. When the failure is raised while it waits for a relock, that call returns it,
and the CAL_FAILURE flag that the routine records afterwards gives nothing more. The same holds
for a failure that ``hoysel_start`` or another waiting call has returned, and a loss of lock
recorded on a failed loop is dropped. A call that waits for lock on a failed loop still returns
CALIBRATION_FAILED as its own result. After REFERENCE_LOST the application waits for lock with
``hoysel_wait_lock`` once it knows the reference is back.

The first interrupt routine waited for the relock itself. A failure raised during that wait
came back twice, once from the wait and once from the CAL_FAILURE flag at the next interrupt,
and the routine held the processor for up to the whole time-out.

Build and bench
---------------

``make driver`` compiles the file with ``gcc -std=c11`` and builds the shared library with
``g++ -x c++`` into ``build/driver``, both with ``-Wall -Wextra -Werror -pedantic``. The logic
bench builds its own copy in its run folder the same way and fails if either build fails. Its
cocotb cases in ``tb/test_driver.py`` load the library through ctypes and call it from a cocotb
bridge thread, and each callback runs the harness's bus cycles in the simulator through a
resume function.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - driver_lock_50, driver_lock_100
     - hoysel_start locks at 50 and 100 MHz on the band that STATUS and the model agree on
   * - driver_timeout
     - hoysel_start with a 50-cycle time-out returns TIMEOUT after exactly 50 cycles during the
       search, and hoysel_wait_lock then locks
   * - driver_loss_serviced
     - After two dropped fb edges the routine records the loss, hoysel_check_events returns
       RELOCKED, and IRQ and irq read zero
   * - driver_calibration_failure
     - A reference below band 7's reach makes hoysel_start return the failure, the routine
       clears the flag, and hoysel_check_events returns nothing more
   * - driver_failure_during_relock
     - With vctrl held where the ring runs fastest the lock is lost and the lock time-out fails
       while hoysel_check_events waits for the relock. That call returns the failure, the
       routine then records CAL_FAILURE, and the next check returns OK, so the failure is
       returned once
   * - driver_reference_lost
     - With the reference stopped after lock, irq rises within 16 fb edges. Once it is back the
       routine records REF_LOST, hoysel_check_events returns REFERENCE_LOST once, and
       hoysel_wait_lock locks within 200 cycles. It needs the REF_LOST flag in pll_ctrl and
       the harness's reference stop, and is a listed miss of the logic bench until both exist
   * - driver_band_override
     - hoysel_set_band refuses band 8, sets the band next to the searched one and locks on it,
       and hoysel_clear_band returns to the searched band

With the tt parameter file, ``signoff sim signoff/hoysel.toml logic --corner tt`` at commit
7d4918c passed seven of the eight driver cases, and driver_reference_lost failed as its listed
miss. The driver saw the lock 244 cycles after the enable at 50 MHz and 269 cycles after it at
100 MHz, the same cycles as the bench's own cold-lock cases.
