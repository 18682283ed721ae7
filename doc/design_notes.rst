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
  unity gain. The pair in the ring, replica and buffer went to l = 0.15, which gave 35 dB and
  128 MHz (an AC run of the opened replica loop at tt).
- **Sixteen pump-2 cells doubled the loop's simulation time.** With a full-size VBP buffer
  (gm_r near 0.96 mS at tt) the damping target needed pump 2 at sixteen pump cells, and the
  transistor loop ran at 3.5 s per simulated ns against 1.7 s without them (hand-run 30 ns decks at tt). The VBP buffer is now
  a quarter replica (gm_r 0.22 mS at tt from the vco bench), so four pump cells give the same
  resistor. The vbp pole moved to 215 MHz (AC run at tt with the ring and four pump cells on
  vbp), still over forty times the loop bandwidth, and the buffer's supply current fell by three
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
- **make lock failed on a loop that locked.** On a clean clone the loop locked at tt (hold
  phase error 35.984 ps), but make lock exited 2 and never drew the plot, because ``signoff sim``
  exits non-zero while any row of the bench has no value, and model_agreement had none. The
  target now shows the tool's status, draws the plot from the run's trajectories and leaves the
  decision to ``hoysel/lock_result.py``, which reads both runs' hold_phase_ps from the bench's log
  and checks that ``spec/values.csv`` is readable and agrees. A missing figure or a garbled file
  reads as not locked (tests/test_lock_result.py).
- **The trajectory ran a cycle ahead while the feedback edge led.** ``wrapped_errors`` pairs each
  reference edge with the next feedback edge, so an early feedback edge was booked against the
  following cycle. A behavioural run of the two-step bench showed the written trajectory one
  cycle off the hold figure. The bench now pairs each reference edge with its nearest feedback
  edge for the CSV files and the model comparison.
- **Held error still drifting when the step comes.** The loop now closes as the control logic
  will (LR5): the divider is released a clock-to-q after a rising reference edge and the PFD on
  the following falling edge, both through bench inverters. At tt the first feedback edge comes
  0.49 ns after the divider's release and the first error is +501 ps. The hold window is the 20
  cycles before the step at cycle 50, where the error was still moving from -72 to -40 ps and
  vctrl still rising by 0.4 mV, so the hold figure is 67.6 ps against 36.0 ps over cycles 60 to
  79 of the old bench (first two-step run at tt, reltol 1e-4). This is the slow tail of LR3,
  which the ring's fix for the creep should shorten.
- **A phase step past pump 2's range overshoots** (LR1). In the same run the 200 ps step decayed
  without overshoot to within 1 ps of the pre-step trend in 22 cycles. The 1.5 ns step (a 1.5 ns
  DN pulse) came back through zero after 11 cycles, overshot to +149 ps at cycle 70 and was
  still at +90 ps at cycle 89, with vctrl 2.4 mV above its pre-step level against 0.5 mV for the
  small step.
- **Simulator settings for the 90-cycle decks.** Both decks of the run above took 11.2 and 11.4
  minutes side by side (0.72 s per simulated ns at tt), against 1.47 s per ns for the 80-cycle
  deck of the clean-clone CI run on a busier machine. The same decks were rerun by hand with
  changed settings and compared cycle by cycle:

  ==================================  ==========  ==================  ====================
  Settings (trap throughout)           Time (s)    Hold error (ps)     Largest change (ps)
  ==================================  ==========  ==================  ====================
  reltol 1e-4, 10 ps step (before)     673, 683    67.65               reference
  reltol 1e-3, 10 ps step              491, 515    67.06               1.2
  reltol 1e-4, 25 ps step              572, 585    48.32               35
  ==================================  ==========  ==================  ====================

  A 25 ps step moved the locked vctrl by 0.44 mV, so the ring itself ran differently. The decks
  now run at reltol 1e-3 with the 10 ps step. A 5 ps step was not tried, so the error of the
  10 ps step itself is not known. The machine's load moves the time as much as the setting
  does: the same reltol 1e-3 decks took 10.7 and 11.1 minutes in one ``make lock`` run and 6.9
  and 7.1 minutes in the next.
- **Model agreement read the pre-step tail as disagreement.** The comparison first took each
  trajectory's own mean over the 20 held cycles off before differencing. Because the
  transistor's error was still drifting there, this added the tails' mismatch and gave 17.6%
  for the 200 ps step, against 7.6% for the trajectories as they are (second ``make lock`` run
  at tt, computed again from its waveforms and its saved parameters). The bench now compares
  the two trajectories directly, both started from the same band, vctrl and first feedback edge.
- **The 1.5 ns step misses the model's 20%.** In the same run the transistor loop gained back
  190 ps in the first cycle after the step and the model 397 ps, and the transistor overshot to
  +149 ps against the model's +105 ps, which gave 23% for the large step. The likely cause is
  the large-signal range of LR1: a DN pulse longer than about 0.7 ns cuts the VBP buffer's loads
  off, which the model's static pump and vbp curves do not follow. It is not probed yet.
- **At ss_hot the model and the transistors part in the slow tail.** One ``signoff sim`` run of
  the loop bench at ss_hot held 132.8 ps over cycles 30 to 49, within the 150 ps limit but close
  to it. The model's acquisition was far slower (+335 ps at cycle 10 against -52 ps) and before
  the step it sat at +74 ps against the transistors' -109 ps. Over the 40 cycles after the step
  the transistors' error rose by 60 ps while the model's fell by 60 ps, so the 200 ps step gave
  89% and the 1.5 ns step 19.5%. The first cycles after the step agree (the 200 ps step gained
  back 47 ps in the transistors and 45 ps in the model). The open ring's creep at ss_hot (LR3)
  keeps the transistors' vctrl rising, and the model has no creep, so the comparison at ss_hot
  is to be read again once the creep is removed.
- **At ff_cold the 1.5 ns step recovers slowly and overshoots past the lock window.** One
  ``signoff sim`` run at ff_cold held 21.8 ps before the step. After the 1.5 ns step the
  transistors gained back 45 ps in the first cycle against the model's 416 ps, and then
  overshot to +271 ps at cycle 69 (model +101 ps), still +157 ps at cycle 89. The model agreement
  was 32.3% for the 200 ps step, where the model sat 67 ps below the transistors before the
  step, and 49.6% for the 1.5 ns step. This is the strongest sign yet of LR1: after a long DN
  pulse the proportional path is far weaker than the model's, and the loop's own recovery
  goes outside the 150 ps lock window.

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

Model bench
-----------

- **The vbp sweep cost three CPU minutes.** With the ring on vbp, every point of the DC sweep
  solved the ring's metastable balance again (184 s for five sweeps at tt). The load gates draw
  no current at DC, so the sweep now leaves the ring out (19 s), and the AC run that finds the
  vbp pole keeps it.
- **A threshold deck of the PFD stopped with a time step too small.** A feedback edge at 1.175 ns
  fell between two 10 ps steps and the run collapsed at its stop time, which also sat on a
  reference edge. The bisected offsets are now rounded to 10 ps and the run stops half a
  nanosecond after the sampling point.
- **The PFD cases took three CPU minutes at 10 ps steps** (19 cases over four reference cycles).
  The threshold cases now run three cycles at a 50 ps maximum step, and only the aligned case,
  whose pulse width moved by 7 ps at 50 ps, keeps 10 ps in a deck of its own.
- **The first tuning sweep alone took six CPU minutes** (pilots at 20 ps over 40 ns, then five
  settling and five measured cycles at every point). The pilots now take 40 ps steps over 20 ns,
  and each point settles for three cycles and is timed over three, still at 50 steps a cycle.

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

Loop model
----------

- **The small-signal transfer depended on the sign of the kick.** The first model interpolated
  vbp_current_a linearly in the offset, so the node's conductance jumped at every table point,
  and a table with a point at zero offset gave a different gm_r for a kick of either sign (0.99
  and 1.1 times gm_r in the example parameters of the tests). The bandwidth from a 2 ps phase
  step then moved from 3.85% to 4.06% of fref when the band around rest that is solved in
  closed form shrank from 1 mV to 10 uV (band 3 at 100 MHz, example parameters). The offset
  axis is now a monotone cubic, and the same two settings agree within 0.3%.
