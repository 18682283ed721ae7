Bring-up driver
===============

The bring-up driver (``driver/hoysel_driver.c`` with its header ``driver/hoysel_driver.h``) is
C that also builds as C++. It reaches pll_ctrl's registers only through the bus that the caller
hands it, so the same file runs on a SoC and in the logic bench. The header holds the register
map and the status codes.

The bus is a ``hoysel_bus`` of three callbacks and a context pointer that the driver passes back
to each of them:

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
   * - ``hoysel_start(bus, timeout, elapsed)``
     - Turns the loop off, clears both interrupt flags, enables the loop with the interrupt and
       waits for lock. elapsed, if not null, gets the cycles from the enable to the lock.
     - OK, TIMEOUT, CALIBRATION_FAILED
   * - ``hoysel_wait_lock(bus, timeout, elapsed)``
     - Waits for the lock flag.
     - OK, TIMEOUT, CALIBRATION_FAILED
   * - ``hoysel_service_interrupt(bus, timeout, flags)``
     - Reads IRQ, clears what it read by writing it back, and after a loss of lock waits for
       the logic's relock. flags, if not null, gets the IRQ bits read.
     - OK (no flag), RELOCKED, TIMEOUT, CALIBRATION_FAILED
   * - ``hoysel_set_band(bus, band, timeout)``
     - Writes a band override (0 to 7) and waits for lock on it.
     - OK, TIMEOUT, CALIBRATION_FAILED, INVALID_ARGUMENT
   * - ``hoysel_clear_band(bus, timeout)``
     - Clears the override and waits for lock. Without a completed search the logic first runs
       the preset and the search.
     - OK, TIMEOUT, CALIBRATION_FAILED

Every function returns INVALID_ARGUMENT when the bus or one of its callbacks is null.

.. list-table::
   :header-rows: 1

   * - Code
     - Value
     - Meaning
   * - ``HOYSEL_OK``
     - 0
     - Locked, or no interrupt flag was set
   * - ``HOYSEL_RELOCKED``
     - 1
     - A loss of lock was cleared and the loop locked again
   * - ``HOYSEL_TIMEOUT``
     - -1
     - No lock within the time-out
   * - ``HOYSEL_CALIBRATION_FAILED``
     - -2
     - STATUS or IRQ reports a calibration failure
   * - ``HOYSEL_INVALID_ARGUMENT``
     - -3
     - A band above 7, or a bus with a null callback

A failed calibration holds until the loop is turned off, so we recover from it with
``hoysel_start``, which passes through the off state.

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
     - After two dropped fb edges the interrupt is serviced, IRQ and irq read zero and the loop
       is locked again
   * - driver_calibration_failure
     - A reference below band 7's reach makes hoysel_start and the service report the failure,
       and the service clears the flag
   * - driver_band_override
     - hoysel_set_band refuses band 8, sets the band next to the searched one and locks on it,
       and hoysel_clear_band returns to the searched band

With the tt parameter file, ``signoff sim signoff/hoysel.toml logic --corner tt`` at commit
f44f446 passed all six cases. The driver saw the lock 243 cycles after the enable at 50 MHz and 268 cycles after
it at 100 MHz, the same cycles as the bench's own cold-lock cases.
