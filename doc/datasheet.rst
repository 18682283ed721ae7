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

RESULTS_TABLE
