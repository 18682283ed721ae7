Hoysel datasheet
================

Hoysel multiplies a 50 to 100 MHz reference by 8 and drives a 400 to 800 MHz clock into 50 fF.
It is a self-biased ring PLL on SKY130 1.8 V devices, for 1.71 to 1.89 V and -40 to 125 C. Every
figure below says where it comes from: the schematic (transistors with junction areas and
estimated wire loads), the model, or the extracted layout. The ring and its band bank are
drawn, and every bench that holds them simulates their extraction.

Pins of pll_core
----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - Reference clock, 50 to 100 MHz
   * - pd
     - in
     - Power-down of the bias generator and the ring, active high
   * - rst_n
     - in
     - Releases the PFD, which closes the loop, active low
   * - hold
     - in
     - Opens both pumps for standby, so C1 keeps its charge
   * - band0, band1, band2
     - in
     - Band code, 0 fastest, switches the ring's bank and C1 together
   * - preset0, preset1
     - in
     - Drives vctrl to a preset level while asserted: 1 the middle (vdd/2), 2 the fast window edge, 3 the slow window edge, 0 off
   * - div_rst_n
     - in
     - Divider reset, active low
   * - clk_out
     - out
     - Output clock into 50 fF
   * - fb
     - out
     - Divided clock, to the PFD and the control logic
   * - wide
     - out
     - Phase error beyond about 1 ns of either sign in the last reference cycle
   * - outside
     - out
     - Phase error beyond the lock window of about 100 ps, either sign, in the last reference cycle
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

Loop design
-----------

The loop is sized from gains that the model bench measures at tt, at the band and control
voltage where the ring runs nearest 800 MHz (band 2, vctrl 0.909 V). The figures below are from
the model bench in the clean-clone run of ``bash .ci/run`` at commit 747e131 (schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - K_v, with the bias generator following
     - 1.77 GHz/V
   * - K_p, vbp alone at fixed vbn
     - 0.68 GHz/V
   * - gm_r of the VBP buffer
     - 0.233 mS
   * - Pump 1 current, up and down
     - 17.2, 15.4 uA
   * - Pump 2 current (four cells), up and down
     - 68.9, 61.5 uA
   * - PFD reset pulse in lock
     - 223 ps
   * - C1, codes 0 to 7
     - 23.8 to 74.2 pF in steps of 7.20 pF (38.2 pF at code 2)
   * - Ring delay after one pump 2 pulse, dn 0.2, 0.5, 1, 1.5 and 2 ns
     - 39, 92, 154, 178 and 168 ps

With N = 8 the continuous formulas, with R = (K_p/K_v) I_cp2 / (I_cp1 gm_r), give a natural
frequency of 1.53% of a 100 MHz reference and a damping of 1.18 in band 2 (vco bench in the
same run). The sampled loop's
bandwidth and peaking are taken from the edge-by-edge model (Results).

Drawn ring
----------

The ring and its band bank (the vco cell) are drawn by ``layout/vco.tcl`` in Magic from the
kit's device generators. The five stages sit in one row in the folded order 0 4 1 3 2, so no
ring node spans more than two stages, with one equal-length metal2 track per ring node above
them and the five band slices, each as wide as a stage, abutted above the tracks. Every bench
that holds the vco simulates Magic's capacitance extraction of this layout, with each
transistor's fingers joined into one instance (``make extracted``), which moves the ring by
under 0.5% against Magic's netlist as it stands. The figures below are from ``signoff run
signoff/vco.toml --only drc,lvs,pex`` and ``signoff sim signoff/vco.toml ring`` at each corner
on the layout of commit c7bc9f4 (the ring bench runs band 0 with vctrl at 0.55 V, biased and
loaded as in pll_core).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Area of the vco cell
     - 6038 um^2
   * - Wiring capacitance, every net
     - 615 fF (19.5 to 21.4 fF on each ring node)
   * - Band 0 at the fast window edge, tt, ss_hot, ff_cold (extracted)
     - 1372, 958, 2086 MHz
   * - The same on the schematic without wire loads
     - 2454, 1718, 3709 MHz

The extracted ring runs at 0.56 of the schematic's speed. Against the schematic with its
estimated wire loads, fewer bands reach 800 MHz inside the control window: bands 0 to 3 at tt
(all eight before) and bands 0 and 1 at ss_hot (0 to 4 before). C1's bank was derived again from
the extracted ring's K_v, from 16 fixed units and 5 a code step to 21 and 6 (design notes, C1 on
the extracted ring). The bias generator's amplifier and replica were enlarged to cut its flicker
noise, which the reweighted jitter estimate showed to dominate (design notes, Noise estimate).

Results
-------

Every judged figure, with its source and the run that made it, is in the results table of the
README, which ``doc/results_table.py`` generates from the values of the clean-clone CI run.
The loop model's rows (bandwidth, peaking, jitter, spur, lock and relock times, calibration
failure) judge the band that pll_ctrl's search picks at each corner and reference; the model
bench prints every other band that reaches the target under names of its own. Jitter is an
estimate: device noise from .noise at frozen points of the ring's cycle, weighted by the
impulse sensitivity of a kicked transient and shaped by the model's transfers, because ngspice
has no periodic noise analysis and its devices are silent in a transient.

Control logic
-------------

pll_ctrl is clocked by the reference. Its registers are written synchronously to clk_ref.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
   * - 0
     - CTRL (read and write)
     - 0 enable, 1 standby, 2 band override, 5:3 override code, 6 irq enable, 7 reserved
   * - 1
     - STATUS (read only)
     - 0 locked, 1 calibration done, 2 calibration failed, 5:3 band in use, 7:6 state (0 off or failed, 1 calibrating, 2 loop closed, 3 standby)
   * - 2
     - IRQ (write 1 to clear)
     - 0 loss of lock, 1 calibration failure
   * - 3
     - COUNT (read only)
     - fb edges in the last 32-cycle window

On enable the bias starts (8 cycles), vctrl is preset to the middle level (16), and a binary
search by frequency count picks the slowest band still at or above the target, with a fourth
window on the final code and a recount at the window edge before an end code fails. The loop
closes with the divider released on a rising reference edge and the PFD on the next falling
one. Lock needs 24 cycles with exactly one fb edge each and no wide or outside flag. A standby
shorter than 511 reference cycles closes again on the held vctrl, and a longer one presets vctrl
to the last calibration's level first.

Known limits
------------

``signoff/pending`` lists every row that is not met and every part not built, with its reason.
The proportional path makes the bandwidth at a 50 MHz reference higher than at 100 MHz at
ff_cold, where the 50 MHz loop runs band 7 below its middle. At ss_hot and 100 MHz band 1 runs
within 1% of 800 MHz at the middle preset, so the search can end on band 0, and the loop then
settles about 0.15 V above the middle. C1 steps faster over the codes than the ring's gain, so
a band override away from the searched band can put the loop under 4% bandwidth (3.2% in band 4
at tt and 800 MHz, on the model). The ring's frequency is far from linear in vbp past about
0.1 V, so the model takes its answer to long pump 2 pulses from single pulses timed in the band
of the corner's 800 MHz point. The figures of other bands, whose lock ripple on vbp passes the
10 mV linear stretch, carry that approximation.
