Design notes
============

Each entry is a failure met while building the loop, with its cause and the fix that was made.

Behavioural loop
----------------

- **Preset vctrl started at vdd plus the preset.** The behavioural run used ``uic`` with an
  ``.ic`` on vctrl, and C1 is returned to vdd. With ``uic`` the capacitor took the preset as its
  own voltage while vdd started at zero, so vctrl sat at 2.7 V. The loop decks now start from an
  operating point with the ``.ic`` values held, and no ``uic``.
- **Behavioural loop rang and slipped.** The first behavioural pll_core had no second pump, so
  vbp only followed vctrl and the loop had no zero. Pump 2 was added as repeated instances of the
  pump cell driving vbp, after which the behavioural loop settled from 770 ps within 10 cycles.

Ring and bias generator
-----------------------

- **Plain pfet loads were off at the slow window edge.** With |Vt| near 0.9 V a pfet_01v8 carries
  about 1.6 nA/um at Vsg = 0.55 V, so the window had no working top. The symmetric loads (and the
  pump sources that copy them) are pfet_01v8_lvt at l = 0.35.
- **A five-transistor OTA could not drive vbn low enough.** Its output can't rise much above
  vctrl plus a Vsg, and the replica loop gain collapsed at low vctrl (-18 dB at 0.4 V). The
  amplifier is now a symmetric OTA whose output swings nearly rail to rail.
- **Start-up sensing vbp stayed on at the top of the window** and pushed current into vbn. It now
  senses vbn and kicks through an NMOS follower that turns off at any working vbn.
- **Replica tail in triode at vctrl = 0.55 V.** The replica loop had 21 dB of gain and 29 MHz of
  unity gain. The pair in the ring, replica and buffer went to l = 0.15. On the current blocks
  (1 um tail fingers) the opened replica loop gives 33.5 dB, 105 MHz of unity gain and 84 degrees
  of phase margin at vctrl = 0.55 V (hand-run AC deck at tt, loop opened at the replica tail's
  gate, with the ring, four converters and five pump cells on vbn).
- **Sixteen pump-2 cells doubled the loop's simulation time.** With a full-size VBP buffer
  (gm_r near 0.96 mS at tt) the damping target needed pump 2 at sixteen pump cells, and the
  transistor loop ran at 3.5 s per simulated ns against 1.7 s without them (hand-run 30 ns decks at tt). The VBP buffer is now
  a quarter replica (gm_r 0.22 mS at tt from the vco bench), so four pump cells give the same
  resistor. The vbp pole moved to 205 MHz (hand-run AC deck of vbp's
  impedance at tt, band 3, vctrl 0.931 V, with the ring and four pump cells on vbp, current
  blocks), about 170 fF on vbp with the vco bench's gm_r, still over forty times the loop bandwidth, and the buffer's supply current fell by three
  quarters.

Phase detector and pumps
------------------------

- **The first PFD dominated every simulation.** Static master-slave flip-flops for up, dn and the
  two wide flags, six-inverter delay lines and matching dummies came to 166 transistors. The
  pfd_pump bench, with five PFD copies, took 4 to 11 CPU minutes a run, over 200 CPU minutes for
  its 10 mismatch samples at three corners. The PFD was rewritten at 60 transistors with
  precharged flip-flops (clocked every reference cycle, so dynamic storage is safe) and an RC
  watch node on each side for the wide flag. pfd_pump now takes 40 to 60 s a run.
- **The lean PFD doubled the static phase error** (53 ps at tt without mismatch, against 27 ps).
  Most of it was the pump: at mid-window its pfet source gave 15.4 uA against the nfet tail's
  13.4 uA at tt, and at ss_hot the closed loop settled with a tail that decayed over some 60
  cycles. Both pump devices were single narrow devices (w = 1 and 0.625 um), while the tails and
  loads that set their currents were 4 and 5 um wide, so narrow-width effects broke the 1/16
  ratio differently at every corner. The ring, replica and VBP-buffer tails are now 1 um fingers
  and the symmetric loads 0.625 um fingers, each finger equal to the pump's device. The static
  phase error without mismatch fell to 9 to 10 ps (tt), 14 to 17 ps (ss_hot) and -2 to 0 ps
  (ff_cold) on the pfd_pump bench.
- **Lock pulses spread wider than the reset delay allows.** The reset loop's delay varies 1.76:1
  between ff_cold and ss_hot, against the 1.67:1 that 150 to 250 ps permits, and a kit poly RC
  spread as much. The pulses were centred on the lower bound, so ss_hot gives 275 ps.
- **Wide window of the lean PFD spread with its switch above the resistor**, which acted as a
  source follower (811 to 1821 ps). With the switch at ground it is 730 to 1418 ps.
- **PFD hung with q near 1.1 V** (first PFD). Strong cross-coupled output inverters fought the
  flip-flop through the always-on pass gate. Weak ties fixed it.
- **Flip-flops half set at the operating point.** A 20 ns dn pulse in the first 50 MHz cycle gave
  -106 ps at ss_hot. The benches hold rst_n low for the first nanosecond.
- **Static phase error moved with the simulator tolerance** (37.6 ps at the default reltol, 25.4 ps
  at 1e-4, 27.4 ps at 1e-5, first PFD, hand-run pfd_pump deck at tt). The pfd_pump deck sets reltol = 1e-4, within 0.4 ps of
  1e-5 with the lean PFD.
- **Clamp and loop-cap switches too weak at ss_hot.** Body effect left a w = 4 clamp at 24 uA at
  0.40 V, and the switches were 0.155 of the section impedance. The clamp went to w = 16 and the
  switches to 48, 96 and 192 um.

Divider
-------

- **Divider limit read as 2.2 GHz at tt.** The divider bench biased vbn at vdd/2 and drove it
  with 150 ps edges on a 0.8 V pulse, too slow a source above 2.5 GHz. Biased at the clamp floor
  and driven by a sine at the ring's levels, the same circuit divides up to 4 GHz at tt.
- **vco bench took 9 to 16 CPU minutes a corner.** Its frequency guess was a stale tt curve, so
  many conditions ran twice. A first run of bands 0 and 7 now sizes the others.

Transistor loop
---------------

- **The first transistor deck ran at 10 s per simulated ns** (hand-run band-search deck at tt). Sixteen pump-2 cells and a
  166-transistor PFD made up most of the 780 devices. With four pump cells, the quarter VBP
  buffer and the lean PFD the deck runs near 2 s per ns at tt.
- **Band search read band 0 at 502 MHz at tt.** It timed clk_out, and the duty loop of the output
  buffer does not follow a 1.5 GHz ring. The search now times the ring's own differential output.
- **Hold phase error set by the start, not by the loop's stability.** Started at the open-loop
  level for 800 MHz, the closed loop at ss_hot settled towards a control voltage 2 to 3 mV higher,
  and the phase error that the proportional path needs for that frequency offset decays with
  R C1 (40 to 60 cycles at ss_hot). With the first pump devices 163 ps remained in the last 20 of
  70 cycles. Matching the pump devices to the ring's fingers (above) brought it to 135.6 ps in the
  last 20 of 80 cycles (first clean-clone run). An open-loop run at ss_hot then showed the ring
  creeping up by 0.33% over its first 50 ns (800.1, 801.8 and 802.7 MHz over cycles 3 to 9, 20
  to 26 and 40 to 46), so the level fit now times the ring after 30 ns. In the next clean-clone run the start at ss_hot was 1.3 mV from the locked level (against 2.6 mV), the error stayed within 150 ps from cycle 6, and 100.0 ps remained in the last 20 of 80 cycles.

Benches
-------

- **Measures in a control block could not read the supply.** ``{vdd/2}`` is not expanded inside
  ``.control``, so the supply bench's trigger levels failed to parse. The measures moved to
  ``.meas`` lines in the netlist, where ``'vdd/2'`` is evaluated.
- **Comparisons in the control language.** ``>`` and ``<`` are taken as redirection inside
  ``.control``, so ``let x = a > b`` lost part of its expression. The divider bench uses ``gt``,
  ``lt`` and ``eq``, and counts with ``mean(x)*length(x)``.
- **Edge counts compared exactly.** ``mean(x)*length(x)`` is not an exact integer, so an exact
  ``eq`` failed at some frequencies and the divider bench printed 1200 MHz at tt although every
  count was right. The count is now compared with a tolerance of 0.5.
- **A failed step kept the last pass.** When one ``let`` failed, the divider loop kept the
  previous frequency's result and reported 2800 MHz. The pass flag is cleared at every frequency
  before counting.

Output buffer
-------------

- **Duty cycle off centre.** The converter's pull-down path has one more mirror than its pull-up
  path, which gave 52.2% at tt on the buffer bench. The output nfet mirrors its diode at 1.17 to 1, which centres it.
- **Duty spread of 2 to 2.6% under mismatch.** The worst of 10 samples reached 54.88% at tt and
  45.92% at ss_hot (buffer bench through ``signoff sim``). Turning mismatch off group by group showed the converter's mirrors setting most
  of it, through the slow node between mirror and inverter. Larger mirrors made that node too slow
  and a symmetric converter moved the spread to the loads, so out_buffer now carries its own copy
  of the converter with a duty loop: the output and its complement are averaged by a kit poly
  resistor and a MIM capacitor, and a small pair on the averages trims the converter's loads.
  The worst sample is now 47.68% (ss_hot).
- **Kit resistor overflow during gmin stepping.** A w = 0.35 l = 5.5 xhigh_po filter resistor
  stopped one ff_cold sample with an overflow. The w = 0.69 l = 11 resistor runs every sample.
- **The loop deck's operating point stopped on an overflow in a kit resistor.** After a reset the
  dynamic gmin stepping drove the xhigh_po filter resistors of the duty loop to about 1e110 V,
  where the voltage coefficient's square overflows ("out of range for ^"). ngspice went on with
  true gmin stepping, but the loop bench treats any error line as a failed run. Swapping one
  resistor group at a time showed the duty loop's pair alone to be the cause. They are now
  res_high_po of the same value, whose model has no voltage coefficient, and the buffer bench
  gives 47.44 to 50.16% over 10 samples at each corner.

Open ring, divider and C1 bank
------------------------------

- **The open ring crept for microseconds.** With vctrl, vbp and vbn held, the ring's period fell
  by 0.46% between 30 ns and 900 ns at ss_hot. A hand-run open-ring deck at tt (bias_gen, vco,
  loop_cap holding vctrl at 0.9 V, resting pumps, converters and output buffer, band 3) read
  20 periods of 23.651 ns at 50 ns and 23.605 ns at 980 ns (0.19% faster). Probing the band
  slices showed the cause. The drain of every off band switch floated, and its average moved from
  -0.06 V to +0.06 V over the run while the drains of the on switches stayed within 0.5 mV of
  ground. The off junction's capacitance, in series with its MIM capacitor, changed with it.
  Every off drain is now held at vdd, where the junction stays reverse biased, through a kit
  xhigh_po resistor (1 MOhm, 500 kOhm and 250 kOhm for 1C, 2C and 4C, about 10 ns with the
  capacitor) and a minimum pfet that the band bit turns off when the switch is on. The same deck
  then read 23.2813 ns at 50 ns and 23.2816 ns at 470 ns. The ring is 1.6% faster in that band,
  because the reverse-biased junction is smaller. The vco bench's ring_drift_pct, from 50 ns to
  1 us at the point nearest 800 MHz, reads -0.009% at tt, +0.002% at ss_hot and -0.028% at
  ff_cold. Its row allows 0.03%, a ramp that leaves about 16 ps of phase error in a loop with fN
  at 1.4% of a 50 MHz reference. The ff_cold reading sits close to it and its cause is not found
  yet (the bench runs at the default tolerances and 25 steps a cycle).
  The hold resistors load the off sections, so band 0, with every section off, lost 4 to 5% at
  the fast window edge (2387 to 2280 MHz at tt, 1670 to 1584 MHz at ss_hot, 3645 to 3507 MHz at
  ff_cold, vco bench). That eats into the margin that an extracted ring needs at ss_hot.
- **A long pfet alone was too heavy a hold.** The first fix held the drains with a w = 0.42,
  l = 8 pfet. It stopped the creep, but its channel added about 27 fF of gate capacitance to the
  off section and the ring in band 3 fell from 845 to 759 MHz. The resistor and small switch
  above replaced it.
- **Hand-run figures predated the matching fingers.** The replica loop gain and the vbp pole in
  the ring's entries above were rerun on the current blocks, as noted there. The clamp levels
  were rerun with a DC sweep of loop_cap alone at each corner (hand-run deck). The clamp passes
  1 uA at 0.483 V (tt), 0.458 V (ss_hot) and 0.507 V (ff_cold), carries 572, 98 and 2150 uA at
  0.40 V, and is below 0.1 nA at 0.55 V at every corner. The comment in loop_cap said 0.47 to
  0.53 V and now gives these levels.
- **A fixed vbp kick swung vbp past vdd at small tails.** The vco bench measured K_p and gm_r
  with 20 uA into vbp, sized for the 250 uA tail of the tt design point. At band 1's 400 MHz point
  at tt (52 uA tail) the upward kick drove vbp to 2.28 V and the ring ran faster, not slower. The
  point nearest 800 MHz keeps 20 uA, and every other point takes 8% of its stage tail.
- **The vco bench ran past its 12 minutes.** The per-code gains, the divider counts and the
  drift run added 75 conditions, and the first tt run was stopped by the time-out while its last
  batch ran. The sweep now runs in two ngspice processes as the new batches do, and the bench is
  given 25 minutes. It took 9.0 wall and 16.2 CPU minutes at tt, 7.8 and 13.7 at ss_hot, and
  18.0 and 28.9 at ff_cold, of which the 1 us drift run is about 4 CPU minutes.
- **The divider's runt at ss_hot was the bench's count window.** The first loop's divider bench
  read div_max_mhz = 600 at ss_hot, with 9 rises of fb at 30% of vdd and 8 at 70% at its 800 MHz
  point (vctrl at vdd/2). A hand-run copy of that point with the first loop's bias_gen (110 ns,
  clk, q1 to q3, fb and the converter's output written out) shows clean rail-to-rail edges on
  every node, and fb crossing 30% of vdd at 22.312 ns and 70% at 22.363 ns. The bench counts
  rises from 22.3 ns over 64 input cycles, exactly 8 output periods, so an fb edge that starts
  within a few picoseconds of the window's opening can be counted at 30% at both ends and at 70% at
  one end.
  No runt was found. On the current blocks the bench, run through ``signoff sim`` at ss_hot,
  counts 8 and 8 at every frequency up to 2800 MHz, because the bias_gen fingers moved vbn and
  with it the edge. The bench's count is still open to the same coincidence, and is listed in
  ``signoff/pending``. The divider is judged by the vco bench's check on the ring (below).
- **The divider check on the ring read a false 9 and 7.** The vco bench drives d2s and
  tspc_div8 from the ring at each band's 800 MHz and 400 MHz points inside the window and at the
  clamp floor. Its first rule counted the input rises between two fb rises. At ss_hot, band 3 at
  the clamp floor (1051 MHz), fb crosses 70% of vdd about one input cycle after the edge that
  clocks it, in the same sample as the next input rise, so one period counted 9 and the next 7
  while every period lasted 8 input cycles. Each output period is now timed against the mean
  input cycle from interpolated crossings, and must lie within 0.25 cycle of 8 at 30% and at 70%
  of vdd. A runt still fails it, because it splits a period at one level only. Every point is
  run, 23 at tt, 19 at ss_hot and 22 at ff_cold (bands that miss 800 or 400 MHz inside the window
  drop those points), and all of them divide by exactly 8. The ss_hot run used the timed rule,
  the tt and ff_cold runs the first rule.
- **C1 did not follow the ring's gain across the codes.** The bank stepped 2.29:1 from code 0 to
  7 (16 fixed units and 3 a code step) on an estimate of the ring's band capacitance. Holding
  fN/fref at 800 MHz asks instead for C1 in proportion to I_cp1 K_v at each code's 800 MHz point,
  which the vco bench now measures. At tt that product rises 1.72:1 from code 0 to code 7 and
  flattens above code 5, at ss_hot 1.49:1 from code 0 to code 4 (the last code that reaches
  800 MHz), and at ff_cold 2.05:1 from code 0 to code 7. The bank is now 19 fixed units and 2 a
  code step (19 to 33 units of 30 um by 30 um, 0.030 mm^2 of MIM against 0.033 before). It steps
  1.73:1, within 0.3% of the tt ratio, and code 3 keeps its 25 units, so the tt design point is
  unchanged. With a straight-line bank the end codes sit 14% above the tt product and codes 2 to
  5 within 5%. The ratio it gives is 5% short of the product at ss_hot and 16% short at ff_cold.
- **Damping rises with the code.** With the measured gains the 800 MHz points give fN/fref of
  1.29 to 1.41% and damping of 1.19 to 1.91 over the codes at tt, 1.09 to 1.16% and 1.49 to 2.19
  at ss_hot, and 1.44 to 1.58% and 0.76 to 1.13 at ff_cold (vco bench, continuous formulas). At a
  fixed fN the damping goes as R I_cp1 K_v. R = 4 (K_p/K_v)/gm_r stays between 6.5 and 8.4 kOhm
  over the codes at tt while I_cp1 K_v rises 1.72:1, so no bank can hold both. The spread is left
  for the loop model to judge with pump 2 and the VBP buffer.
