Hoysel datasheet
================

Hoysel multiplies a 50 to 100 MHz reference by 8 and drives a 400 to 800 MHz clock into 50 fF.
It is a self-biased ring PLL on SKY130 1.8 V devices, for 1.71 to 1.89 V and -40 to 125 C. Every
figure below says where it comes from: the schematic (transistors with junction areas and
estimated wire loads), the model, or the extracted layout. Nothing is extracted yet, and the
model is not built yet.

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

The loop is sized from gains measured on the vco bench at tt, at the band and control voltage
where the ring runs nearest 800 MHz (band 3, vctrl 0.916 V). The vco bench figures are from the
clean-clone run of ``bash .ci/run`` on 2026-12-22 (schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - K_v, with the bias generator following
     - 1.84 GHz/V
     - vco bench, tt
   * - K_p, vbp alone at fixed vbn
     - 0.67 GHz/V
     - vco bench, tt
   * - gm_r of the VBP buffer
     - 0.224 mS
     - vco bench, tt
   * - Stage tail current
     - 250 uA
     - vco bench, tt
   * - Pump current, sink and source, at vctrl 0.926 V
     - 15.5, 14.2 uA
     - hand-run operating point of one pump cell with bias_gen following vctrl, tt
   * - C1 at code 3
     - 45.5 pF
     - hand-run AC analysis of loop_cap at 25 MHz, tt

With N = 8 these give a natural frequency of 1.38 MHz (1.38% of a 100 MHz reference) and a
damping of 1.28, from the continuous formulas with R = (K_p/K_v) I_cp2 / (I_cp1 gm_r). Pump 2
is four pump cells, so I_cp2 / I_cp1 = 4. The sampled loop's bandwidth and peaking are judged
on the model, which is not built yet.

Results
-------

Every figure in this section is from the schematic, made by ``signoff run signoff/hoysel.toml``
inside ``bash .ci/run`` on a clean clone on 2026-12-22. The rows with mismatch ran 10 fixed-seed
samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification's limit
     - tt
     - ss_hot
     - ff_cold
   * - Lowest frequency in the control window (MHz)
     - at most 400
     - 159.3
     - 167.3
     - 197.9
   * - Highest frequency in the control window (MHz)
     - at least 800
     - 2387
     - 1670
     - 3645
   * - Least overlap of adjacent bands (%)
     - at least 10
     - 93.5
     - 87.2
     - 95.9
   * - Static phase error at 50 and 100 MHz, with mismatch (ps)
     - within 150
     - -25.0 to 39.1
     - -28.1 to 53.7
     - -23.5 to 19.5
   * - Duty cycle at 800 MHz into 50 fF, with mismatch (%)
     - 45 to 55
     - 48.40 to 50.16
     - 47.76 to 50.08
     - 48.80 to 50.16
   * - Hold phase error of the transistor loop, last 20 of 80 cycles (ps)
     - at most 150
     - 36.0
     - 100.0
     - 12.9
   * - Analog supply power in lock at 800 MHz, loop bench (mW)
     - (8 with the logic, at tt)
     - 4.59
     - 4.23
     - 6.65

The analog power is printed by the loop bench and includes the bench's reference driver. The
power row of the specification also counts the logic, which is not built yet, so the row is
pending.

The 100 MHz fundamental of vbp in lock with pump 2 attached (pfd_pump bench, 10 samples) reaches
1.22 mV at ss_hot against the 1.2 mV that the spur budget allots to it. The spur itself is judged
on the model.

Not yet characterised
---------------------

Bandwidth, peaking, jitter, reference spur, cold lock, relock, the calibration failure and the
model's agreement with the transistors come from the loop model, which is not built yet. The
control logic, its flow, the bring-up driver and the vco layout are not built yet either.
``signoff/pending`` lists each of them.

