Design notes
============

Each entry is a failure met while building the loop, with its cause and the fix that was made.

Entries on the wider ring, C1 on the wider ring, pump 2's noise, the ring model from vbn and CI on
the wider ring name commits of a working history that did not land: 7e40dc9, d0bbee3, f79d7ee,
f97655a, ef67258, cff6f56, 7bcf193, 827596b, 15ec0dc, f4d1606 and 183d3ef. Its last tree, that of
183d3ef, landed as one commit, ``Wider ring, per-band gains, C1 refit, pump 2's noise and the
ring model from vbn``. Each figure still names the commit that it was run on.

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

- **Plain pfet loads were off at the slow window edge.** With \|Vt\| near 0.9 V a pfet_01v8 carries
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

Lock-window flag
----------------

The PFD's ``outside`` output is high after a cycle whose phase error lies beyond about 100 ps of
either sign, and low after a cycle within it. Each side's set node (``up_set_b``, ``dn_set_b``)
is sampled by its own precharged flip-flop, clocked by the other input, whose edge ends that
side's pulse. The flag therefore compares the two input edges, and the reset pulse that both
sides share in lock drops out. ``outside`` is the OR of the two flip-flops and holds until the
next edge of the same input. The flag added 24 transistors (84 in the PFD).

- **A delay chain after the output stage put the window above 200 ps.** The first try watched
  up_q through three minimum inverters. Under the pump load up_q rises about 100 ps after ref
  and the chain added 90 ps, which left the flip-flop's first stage 12 ps before the fb edge,
  too little to set, so a feedback edge 200 ps late was not flagged (hand-run sweep deck at tt). Two inverters from up_set_b still
  missed 160 ps, because lag_x had reached only 0.6 V when fb closed the first stage. The
  flip-flops now sample the set nodes directly. The set stage's delay and the charging of the
  first stage make the window, and no chain is needed.
- **Window near the top of its range at ss_hot.** With the wide flag's 0.84 um pfets in the first
  stage the trip lay between 100 and 120 ps at tt and between 120 and 140 ps at ss_hot (hand-run
  sweep decks in 20 ps steps). These two series pfets went to 1.26 um, which moved the trip to 90
  to 100 ps at tt, 120 to 130 ps at ss_hot and 70 to 80 ps at ff_cold (10 ps steps).
- **Interpolated window read high.** The bench interpolates the level of the flip-flop's first
  node between the two offsets that the flags bracket. That node rises slowly at first, so with
  25 ps steps the bench read 82.3 ps at ff_cold where the sweep put the trip between 70 and 80 ps.
  The steps are now 15 ps from 75 to 135 ps, and the result is clamped to the bracket. It still
  reads up to about 5 ps high (81.9 ps at ff_cold, pfd bench through ``signoff sim``).
- **The pfd bench went from 18 s to 3.6 minutes** at tt with twelve window cases over 35 ns.
  Seventeen cases (fourteen of them for the window) over 20 ns take 2 to 3.5 minutes a corner on
  the shared machine.
- **Lock pulses grew by about 14 ps**, because the flip-flops load the set nodes (up 199.9 to
  213.0 ps at tt, and 289.6 ps at ss_hot against 275 ps, pfd bench through ``signoff sim``). The
  static phase error without mismatch moved by 4.5 ps at most (57.6 and 56.7 ps to 62.1 and
  59.8 ps at tt, 60.7 and 61.3 ps to 64.5 and 60.9 ps at ss_hot, at 50 and 100 MHz, hand-run
  copies of the pfd_pump deck with mismatch off and the old and new PFD). With mismatch the
  pfd_pump bench gives -16.3 to 64.0 ps at tt and -17.8 to 82.4 ps at ss_hot, against -25.0 to
  39.1 ps and -28.1 to 53.7 ps before. The samples are drawn from a fixed seed, and the new
  devices most likely shift the draws of the pumps after them, so the samples can't be compared
  one by one. The worst sample was not traced further.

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
- **model_agreement was judged on the peak difference.** The row defines the RMS difference of
  the model's and the transistors' phase-step responses over the transistors' RMS response, but
  the bench printed the largest difference over the step as a share of the step under the row's
  name. By the row's definition the clean-clone CI run at commit 6f85f61 gave 57.0% (tt), 28.3%
  (ss_hot) and 44.6% (ff_cold) for the 200 ps step and 6.0, 5.8 and 3.8% for the 1.5 ns step,
  most of it the acquisition's tail, still about 40 ps at the step at tt. ``step_error_pct`` is
  now the row's figure and the peak form is printed as ``step_peak_pct``.
- **Responses to the step alone need a twin run or a later step.** Each stepped run is now
  compared with a third run that has no step, and each response is the stepped trajectory
  less the twin's, for the transistors and the model alike, so the acquisition's tail drops
  out exactly. One twin serves both steps and runs beside them, so the bench's wall time does
  not change and its CPU time rises by a third. A step placed where the tail has died to 2 to
  3 ps would need about 25 more cycles in each of the two decks (the tail of the twin at tt and
  ss_hot), about the same CPU time in all but a longer wall time on the critical path, and it
  would still leave those few picoseconds in the figure. With the twin the step moved from
  cycle 50 to cycle 40, because the tail no longer matters there and the hold window (cycles
  20 to 39) is still 15 cycles past the settling. The acquisition is now printed beside
  model_agreement as ``acquisition_rms_ps``, the RMS difference of the twin's and the model's
  trajectories over cycles 0 to 49.
- **model_agreement is met at every corner.** With the pumps' measured charges, the cubic
  tuning curves, the anchored band and the twin, the loop bench printed these figures
  (``signoff sim`` at each corner, commits 632f8c2 (tt), f32610a (ss_hot) and 4870be4
  (ff_cold)):

  ===========  ================  ================  ====================  ==============
  Corner       200 ps step (%)   1.5 ns step (%)   Acquisition RMS (ps)  Hold (ps)
  ===========  ================  ================  ====================  ==============
  tt           1.93              2.51              7.43                  41.484
  ss_hot       2.24              2.04              9.39                  48.019
  ff_cold      2.92              3.67              7.03                  41.016
  ===========  ================  ================  ====================  ==============

  The hold figures are over cycles 20 to 39, before the step at cycle 40.
- **The twin costs a third more CPU time.** The bench prints each deck's CPU minutes
  (``small_deck_cpu_min``, ``large_deck_cpu_min``, ``twin_deck_cpu_min``), the fit's
  (``fit_cpu_min``), the block measurements' (``model_blocks_cpu_min``) and the sum
  (``loop_cpu_min``), all from the simulators' own resource usage. The figures depend on the
  machine's load: the same deck took 0.69 to 0.72 CPU seconds a simulated nanosecond with the
  load near 8 and 0.90 to 0.92 with it at 12 to 15.

  ===============================  ===================  =====  ======  =====
  Run (``signoff sim``)            Decks (CPU minutes)  Fit    Blocks  Sum
  ===============================  ===================  =====  ======  =====
  tt, 638c6c4, steps at cycle 50   10.7, 10.6, 10.7     2.0    6.2     40.1
  ss_hot, b4ca9f7, steps at 50     11.2, 11.0, 11.0     2.1    6.4     41.7
  ss_hot, f32610a, steps at 40     12.7, 12.6, 12.5     2.7    7.9     48.4
  ff_cold, 4870be4, steps at 40    12.7, 12.8, 12.4     2.5    9.5     49.9
  tt, 632f8c2, steps at 40         10.9, 10.8, 10.7     2.7    8.0     43.0
  ===============================  ===================  =====  ======  =====

  The bench as it was (two decks, the fit and the blocks without the pumps' charge deck) comes
  to 28.3 CPU minutes at tt and 29.5 at ss_hot from the parts of the first two runs. With the
  twin and the steps at cycle 40 it comes to about 37 and 38 at the same load, and its wall
  time falls by a ninth, since the three decks run side by side. The pumps' charge deck adds
  1.1 minutes and the two longer up kicks 0.3. The block measurements still time every band
  at five levels, of which the comparison uses one band, and that is the next cut to make.
- **A 20 ps maximum step changes the ring.** The 10 ps maximum step forces every time step of
  the closed-loop decks (94130 points over 930 ns at tt). A 20 ps step cut the CPU time of a
  deck from 10.7 to 6.6 to 6.8 minutes at tt, but the first phase error moved from 491.8 to
  524.5 ps, the locked vctrl by 0.5 mV and the hold figure from 27.4 to 10.4 ps (``signoff sim``
  at tt at commits 638c6c4 and 641e7fd). The decks stay at 10 ps. Whether 10 ps is itself
  converged is not known, because no 5 ps deck was run.

- **The transistor loop took over 30 minutes a corner.** The loop bench's two 80-cycle decks on
  the extracted ring took 20 to 27 CPU minutes each, and the bench 62.2, 57.9 and 65.3 CPU
  minutes at tt, ss_hot and ff_cold in the clean-clone CI run at commit ab094e3, where they set
  the spec stage's critical path. The machine of the later runs takes about twice the CPU for the
  same decks (the model bench took 43.8 CPU minutes at tt under ``signoff sim`` against 28.2 in
  that CI run). The specification lets two runs stand in for such a loop, so the loop bench now
  runs them:

  * The settling run. The PFD, both pumps, loop_cap, the preset and the bias generator are
    transistors, and the ring with its converters and divider is a ring model fitted at the
    corner. Its phase integrates f_band(u) - K_p seen(vbp - u - rest(u)), where u is the vctrl
    that the bias generator's static map gives for the present vbn (The ring model read vctrl,
    below), with the model's curves taken from the bench's own phase-step blocks and anchored
    on the fit's timed
    point, and the feedback rises at every eighth ring cycle from the divider's release. The
    ring's gates stay on the bias nodes as the capacitance of the extracted ring, its converters
    and divider at the start level (495 fF on vbn and 154.5 fF on vbp at tt, of 214 fF on vbp in
    all). Both decks (the steps and the twin) and the model comparison run on it as before.
  * Ten reference cycles of the whole transistor loop with the extracted ring, from the fit's
    level, with the reference placed on the feedback edge that the open ring gave there. The
    bench fails unless every divider period holds eight ring cycles and the phase error moves
    towards zero. Two such runs now start on either side of that edge (Loop on the model).

  ``HOYSEL_LOOP_FULL=1`` (``make lock``) still runs the closed loop on transistors alone. The
  ring model has a known-answer test in ``tests/test_loop_bench.py``: with vbp at rest its first
  feedback rise comes the set latency after the release, within 3 ps, and its period is eight
  cycles of f_band, within 0.02%.
- **The ring model read vctrl, not vbn.** The settling run's ring took its frequency from
  f_band(vctrl), so the bias generator's lag from vctrl to vbn, which the transistor ring sees,
  was on neither side of model_agreement (RR4). The loads deck now also sweeps the bias
  generator alone from 0.35 V to 0.02 V past the slow window edge in 10 mV steps, and the ring
  model reads u, the vctrl of that static map at the present vbn, in place of vctrl, so a vbn
  that lags vctrl slows or speeds the model ring as it does the transistor one. With vbn at its
  static level u equals vctrl and the model's frequency is unchanged. The map must fall strictly
  over the model's curves, or the bench fails, and a known-answer test holds vbn at the level of
  another vctrl and finds the ring at that vctrl's f_band. ``signoff sim signoff/hoysel.toml
  loop`` at the three corners on the tree of commit 046b71a, beside three ``make lock`` runs:

  ===================  =====================  =====================  =====================
  Figure               tt                     ss_hot                 ff_cold
  ===================  =====================  =====================  =====================
  hold_phase_ps        37.778 (37.74)         27.161 (27.147)        55.147 (55.208)
  model_agreement (%)  4.34, 2.08             4.89, 4.43             2.59, 5.31
                       (4.16, 1.92)           (4.73, 4.24)           (2.47, 5.59)
  bench_cpu_min        18.52 (12.99)          18.09 (12.73)          20.34 (13.94)
  ===================  =====================  =====================  =====================

  The figures in brackets are the clean-clone CI run at 15ec0dc, whose ring model read vctrl.
  The agreement moved by at most 0.28 points. The CPU minutes rose with the machine's load (up
  to twelve simulators at once), and were not measured alone.

  ``make lock`` (the closed loop on transistors alone, the extracted ring included) ran at the
  three corners on the same tree, one corner a worktree, side by side with those benches. Every
  corner locked:

  =========================  ===============  ===============  ===============
  Figure                     tt               ss_hot           ff_cold
  =========================  ===============  ===============  ===============
  Band, start level (V)      1, 0.929         0, 0.859         5, 0.934
  hold_phase_ps              41.63            48.249           42.759
  model_agreement (%)        2.54, 2.49       2.60, 2.01       1.97, 2.48
  Transistor decks, CPU min  26.38            25.89            27.75
  Wall, CPU min (make)       20.1, 29.2       19.6, 28.7       20.6, 31.1
  =========================  ===============  ===============  ===============

  model_agreement here compares the model with the transistor loop itself, so the ring model
  is on neither side.
- **The ring model needs the transistor decks' time step.** On the tt parameter file of a
  ``signoff sim`` model bench run on the tree of commit 05bf94a, the settling decks gave these
  figures at three maximum steps (a trial start level, not the bench's own fit):

  ===================  ======  ======  ======
  Maximum step (ps)    50      20      10
  ===================  ======  ======  ======
  hold_phase_ps        105.9   103.3   104.1
  200 ps step (%)      8.71    7.54    6.01
  1.5 ns step (%)      3.29    2.62    2.56
  acquisition (ps)     8.72    13.8    13.4
  CPU minutes a deck   0.9     1.9     3.8
  ===================  ======  ======  ======

  The feedback edge is a steep function of the phase, and a coarse step places it late or early
  at the PFD. The decks keep 10 ps, as on transistors.
- **The ring model started a nanosecond off.** Its first latency came from the fit's level check,
  whose divider is released 2 ns after the ring's start from its initial condition, while the
  closed-loop decks release it at the second reference edge. The settling run at tt started
  1033 ps late against 490 ps on transistors and held 121.9 ps. The level check now releases the
  divider as the closed-loop decks do, and the latency is read there (0.495 ns at tt).
- **The ten transistor cycles started outside the lock window.** The reference was first placed
  on the level check's first feedback edge after the release. The open ring runs about 1% fast
  for its first 25 ns after its initial condition (the first divider period was 9.89 ns at tt),
  so the first phase error was -250, -265 and -307 ps at tt, ss_hot and ff_cold. The reference is
  now placed on the first feedback rise after 35 ns of an open-loop run at the ten cycles' own
  level, 80 ps before the reference, which is a source on the PFD's input. A run at the fit's
  checked level missed that edge by 220 ps at ss_hot, where the check ran at 794 MHz.
- **Figures of the pair.** The settling figures are from ``signoff sim`` of the loop bench at
  each corner, and the ten cycles from the bench's ``in_lock_run`` called by hand on each of
  those runs' netlists and fits. The bench's CPU minutes are from the same runs, on the slower
  machine, before the open-loop run at the ten cycles' own level was added to them.

  ================================  ============  ============  ============
  Figure                            tt            ss_hot        ff_cold
  ================================  ============  ============  ============
  hold_phase_ps (settling)          51.27         35.61         50.62
  initial_phase_ps (settling)       556.2         713.8         454.0
  200 ps step (%)                   6.19          3.29          3.92
  1.5 ns step (%)                   2.61          2.85          3.86
  acquisition_rms_ps                11.66         4.93          7.08
  Ten cycles: first, last (ps)      -79.1, 15.0   -79.1, 12.5   -79.3, 3.0
  Ten cycles: ring cycles a period  8             8             8
  Ten cycles: analog_mw             5.41          5.99          8.24
  Bench CPU minutes                 33.8          32.2          38.3
  ================================  ============  ============  ============

  The hold figures lie 6 ps above, 2 ps below and 14 ps above the transistor loop's in the CI run
  at commit ab094e3 (44.94, 38.02 and 36.12 ps), and model_agreement rose from 1.3 to 2.7% to at
  most 6.2%, most of it the 200 ps step at tt. The ring model has no creep of its own, so the
  settling run can't show the open ring's drift (LR3), which the vco bench's ring_drift row
  bounds.

Top cell
--------

The top cell hoysel is what an integrator instantiates: pll_core and pll_ctrl joined, with the
reference, the logic's reset, the register bus, irq, clk_out and one supply pair as its pins.
The nets carry the logic's names, and four core pins differ only in name: pump_enable is the
PFD's active-low reset rst_n, pump_hold is hold, and vctrl_preset[0] and [1] are the preset
cell's sel0 and sel1 (preset0, preset1). The divided clock and the PFD's flags return as clk_fb,
pfd_wide and pfd_outside.

The logic instance is a subcircuit named pll_ctrl whose ports follow the RTL module's header,
each bus most significant bit first, then vdd and vss. A deck fills it with the top bench's
d_cosim wrapper or with the routed gate netlist on kit cells (``HOYSEL_TOP_LOGIC=cells``), which
lists its ports in another order and is wrapped by name into this one. The top bench with the
gate netlist on kit cells was not run. The netlist check takes the RTL's module names as known
subcircuits, and the join test (tests/test_top.py) runs the RTL in Icarus from reset through
BIAS, PRESET, the search, LOCKING, LOCKED and STANDBY and checks each core pin's level in each
state. Seven wrong joins in tests/cases/ (swapped preset selects, swapped resets, a reversed
band code, swapped flags, an open pd, a short instance and two outputs on one net) must fail it.

The top bench runs hoysel from reset on the extracted ring and the other blocks' schematics,
with the logic's routed gate netlist (from ``make flow``) in Icarus through ngspice's
d_cosim. The kit's Verilog cell models run with FUNCTIONAL set and a flop delay of 300 ps in
place of their unit delay of 1 ns. Each input passes an adc_bridge at vdd/2, and each output a
dac_bridge with 100 ps edges followed by a kit buf_2 on transistors, so the core sees a gate's
edges and never a bridge's source. The bench writes CTRL with enable on the fourth reference
edge and then reads STATUS, so reg_rdata carries the lock flag. It runs 42 reference cycles at
100 MHz with 25 ps steps at most, into the first search count.

Figures from ``signoff sim signoff/hoysel.toml top --corner tt`` at
commit 277b462 (tt, 1.8 V, 25 C):

==============================================  ========================================
Figure                                          tt
==============================================  ========================================
Middle preset at the core's pins                120.5 ns after the first reference edge
Divider released                                280.46 ns
Band at the core's pins in PRESET               4
vctrl, last 3 cycles of PRESET                  0.8996 V
vbn in the top, and the bias generator alone    0.9036 V and 0.9036 V (under 0.01 mV apart)
Ring in band 4, last 3 cycles of PRESET         453.41 MHz
Feedback at clk_fb, first search count          56.678 MHz over 4 periods
Ring over those 4 periods                       453.42 MHz, 32 rises
Eight times the feedback over the ring, less 1  0.0008%
Co-simulation time reversals                    2, the larger 3.32 ps
Bench CPU                                       5.87 minutes (5.85 the deck)
==============================================  ========================================

An earlier run of the same deck at commit 8f5cad2 gave the same figures in 4.39 CPU minutes on
the shared machine. The ring's 453.41 MHz at 0.8996 V agrees with band 4 in the tuning table (453.2 MHz by
interpolation between 0.85 and 0.95 V, make tuning at b9768c2), and the preset's level with the
preset bench's 0.8997 V at tt. The bridges start low at the operating point, so the core starts
with pd low until the logic's reset reaches its pin at 0.86 ns. While pd is high, vctrl moves
from its start at the clamp floor (0.40 V) to 0.69 V within about 20 ns, and the ring runs in
band 0 near 1.2 GHz through BIAS. The preset then brings vctrl to its level within PRESET.

``make top`` runs the same deck from reset to lock with 15 ps steps at most. The first run, at
commit 2af173e with 350 reference cycles, searched bands 4, 2, 1 and 0 (windows from 285.4,
645.4, 1005.4 and 1365.4 ns), closed at 1725.4 ns, released the PFD at 1740.4 ns and raised the
lock flag at 2395.4 ns. That is 236 reference cycles from the edge that sampled the enable
write, in band 0. Over the last 20 reference cycles the feedback edge came 8.8 ps after the
reference every cycle (hold phase error 8.81 ps), with the ring at 800.0005 MHz and vctrl at
0.9373 V. The co-simulation ran ahead of ngspice 12 times, by 11.0 ps at most. The simulator
took about 48 CPU minutes. The bench then failed on its PRESET figures (below), so these figures
were read from that run's waveform and event file with the corrected bench (commit 62acbb8),
which gives the same PRESET figures as the short run except the ring and its feedback (453.68 MHz at 15 ps steps
against 453.41 MHz at 25 ps). Note that the loop
bench found 25 ps steps moved the held error by 19 ps against 10 ps, so the 8.8 ps is a 15 ps
figure and not the loop bench's.

The second run, at commit 62acbb8 with 280 reference cycles (``make top TOP_CYCLES=280``), gave
the same stages and times, locked after 236 cycles in band 0 with a hold phase error of
8.66 ps, met the four top rows and took 43.31 CPU minutes (bench_cpu_min). make top still
exited 1 with "not locked at tt", because the bench printed no locked figure on a lock. It now
prints locked = 1.

Both runs above used a gate netlist routed from the RTL before the reference watch. ``make top``
at commit 946a039, with the gate netlist of ``make flow`` on the watch's RTL, searched the same
bands at the same times, closed at 1725.4 ns and raised the lock flag at 2555.4 ns, 252 reference
cycles from the enable write, in band 0. The hold phase error over the last 20 of 351 reference
cycles was 8.78 ps, the four top rows were met, the co-simulation ran ahead 11 times by 12.03 ps at
most, and the bench took 58.21 CPU minutes on a machine shared with a clean-clone CI run. make top
exited 0. We have not traced why the lock flag came 16 cycles later than on the earlier netlist.

- **d_cosim reversed a bus.** A trial deck with a two-bit counter showed the output vector's
  first element on the Verilog port's leftmost bit. The wrapper now declares both vectors as
  [0:N-1] and joins each pll_ctrl bit to its element by name, in the SPICE port order.
- **The gate-level deck failed on the shim's time reversal.** With the flops' delay in the
  cell models, ngspice rejected a step after Icarus had moved on, and the shim printed an error
  line (Icarus 3.3 ps ahead, twice, when the preset and band flops switch at 125.4 ns), which
  the project's ngspice runner treats as a failed run. The RTL, whose flops have no delay, gave
  none. The bench now allows those lines, reads the size of each, and fails when Icarus runs
  ahead by more than one step.
- **The first search count held three feedback edges.** The deck was sized for a feedback clock
  near the reference, but in band 4 at the middle preset the ring runs at 453 MHz, so fb comes
  at 56.7 MHz. The count now spans ten reference cycles, which hold four feedback periods of a
  ring down to 400 MHz from any phase.
- **make top named CLOSE as preset.** In CLOSE the logic keeps the middle preset with the
  divider in reset, and the divider leaves reset half a cycle before the PFD, so the stage names
  read preset and then a search window in band 0 before locking. Several outputs also change one
  by one at the same time. Stages are now named from the last event at each time, and both steps
  read as close after a search. The second run (commit 62acbb8) held the latest time's events
  back until a later one came, so the lock flag, the last event, went unnamed until the run's
  end. One quiet poll of the event file now releases them.
- **make top's first run ended without figures.** The PRESET figures required exactly one
  divider release, and CLOSE resets the divider a second time. The bench now takes the first.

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
- **The supply bench measured the ring away from its operating point.** It held band 3 with
  vctrl at 0.9 V at every corner, where the ring ran at 858 MHz at tt, 705 to 1235 MHz at three
  crossings and 346 MHz at ss_cold, too slow there for the 40 edges before the step, so
  supply_step had no value at ss_cold. The deck now finds the point where the loop runs the ring
  before it steps the supply. Its control block searches the band codes at the middle preset
  (vdd/2) as pll_ctrl does, for the slowest band still at or above 800 MHz, and keeps band 0 when
  none is. A secant from the preset and a level 50 mV towards the target, and one more step from
  the level it gives, then sets vctrl for 800 MHz in that band. The step runs there with the old
  timing and measures. The deck prints no supply_step_pct when the level falls outside the
  control window (0.55 V to vdd - 0.55 V), where pll_ctrl fails the calibration, or when the ring
  runs more than 1% off 800 MHz before the step.

  The figures below are from ``signoff sim signoff/hoysel.toml supply`` at tt, ss_hot and
  ff_cold and from ``make crossings CROSSING_BENCHES=supply`` with ``CROSSING_JOBS=2`` (the
  supply crossings table, Crossings: supply), all with the deck of commit 4dae59e. The samples
  are the two mismatch samples of the crossings run.

  ==================  ====  =========  ==========  ===============  =====================
  Corner              Band  vctrl (V)  Ring (MHz)  supply_step (%)  Samples (%)
  ==================  ====  =========  ==========  ===============  =====================
  tt                  3     0.931      800.2       -0.446
  ss_hot              1     0.922      800.6       -0.518
  ff_cold             7     0.961      800.0       -0.380
  ss_cold             0     0.805      801.1       -0.698           -0.673, -0.623
  ff_hot_low_supply   7     0.909      800.1       -0.481           -0.456 to -0.427
  ss_passives_low     2     0.889      800.3       -0.548           -0.582 to -0.538
  ff_passives_high    5     0.946      800.0       -0.394           -0.371 to -0.358
  ==================  ====  =========  ==========  ===============  =====================

  Each run took 68 to 100 s with two runs side by side, against 49 s for the old deck run by
  hand at tt, so the search adds about half to the bench's time.

- **Search state lost between runs.** A vector made by ``let`` after a run belongs to that run's
  plot and is gone after the next ``tran``. The supply deck makes its search vectors before the
  first run, in the constant plot, which every run leaves in place.
- **A search trial must not fail a measure.** A slow band gives fewer edges than a measure asks
  for, and the failed measure voids the run. Each 7 ns trial first counts the ring's rises with
  vector operations and times the period only with five or more, and a slower ring is counted as
  below 800 MHz. The step's trigger level is passed into the control block as ``$&half``.
- **A hand run without the tool's spice init found another operating point.** Without
  ``set ngbehavior=hsa`` the old supply deck's initial solution at tt had vbp at 1.008 V against
  0.904 V, and the ring ran at 177 MHz against 858 MHz. Hand runs of bench decks use the init
  lines of the sign-off tool.
- **The benches printed no CPU time.** A CI run gives only its total (291 CPU minutes at
  commit 6f85f61), so every bench now prints ``bench_cpu_min`` at each corner and sample, a
  figure that no row reads. The vco and model benches (and the loop bench through
  ``benches/model.py``) add up the resource usage of the script and of every simulator and
  script that it waited for. The ngspice here is an OpenMP build, and its ``rusage
  totalcputime`` prints the elapsed time instead: two copies of one deck pinned to one core each
  read 2.4 s for a transient that used 1.2 s of CPU. Each deck therefore calls
  ``benches/cpu_minutes.py`` through ``shell`` as the last line of its control block, and the
  script reads the calling ngspice's user and system time from ``/proc``.
- **CPU minutes of each bench at tt.** Each bench was run alone with ``signoff sim
  signoff/hoysel.toml BENCH --corner tt -j 1``, before the cuts on the tree of commit 12e4d60
  and after them at commit 86b1493 (the decks with ``--samples 2``, one figure a run). The
  command benches ran through a scratch driver that makes their thread pools serial, so that
  one simulator ran at a time. The machine's load was between 1 and 12 on its 8 cores, which
  adds about a tenth to the CPU time of the same run on a quiet machine. The logic bench was
  not measured. Figures are CPU minutes at tt.

  ==========  ==========  ==========  =======================================================
  Bench       Before      After       Runs in a CI run
  ==========  ==========  ==========  =======================================================
  vco         12.88       10.96       3 corners
  model       9.01        9.01        3 corners, and 3 more for the fault on peaking_ref100
  loop        28.05       28.05       3 corners
  pfd_pump    0.37        0.37        10 samples at each of 3 corners
  pfd         2.07        2.07        3 corners, and 3 more for the fault on outside_late
  supply      0.94        0.94        3 corners
  preset      0.13        0.13        3 corners
  standby     0.06        0.06        3 corners
  buffer      0.03        0.03        10 samples at each of 3 corners
  ==========  ==========  ==========  =======================================================

  The model bench's 9.01 minutes are 6.53 of block measurements (2.7 of them the tuning curves
  and their pilots, 1.5 the pump 2 kicks, 1.0 the PFD thresholds), about 2.1 of noise
  estimate (1.9 the quiet and kicked ISF transients) and the logic's acquisition cases. The loop
  bench's 28.05 minutes are 2.13 of its band and level fit, 10.64 and 10.37 for its two decks
  and 4.92 for the block measurements of its phase-step model, which repeat the model bench's
  tuning curves, gains, kicks, vbp curves, pumps, C1 and PFD reset at the same corner.
- **The vco bench kicked vbp at every code.** Its last stage injected current into vbp both ways
  at every code's 800 MHz and 400 MHz points, for per-code K_p, gm_r, fN/fref and damping that
  no row reads (they served the sizing of C1's bank, below). That was 26 of the stage's 47 runs
  at tt. The kicks now run only at the point nearest 800 MHz, which keeps ``kp_mhz_per_v``,
  ``gmr_ms`` and that band's fN/fref and damping. The bench went from 12.88 to 10.96 CPU
  minutes at tt (the second run on a busier machine, with the same number of steps its
  decks imply 10.6), and every figure that it still prints, the rows' included, is unchanged.
- **Simulators beyond the cores.** signoff counts a command bench as one core, but the vco
  bench runs up to four simulators, the model bench four plus the noise estimate's two, and the
  loop bench two decks beside two block simulators. In the CI runs of CR7 the load reached 15 to
  20 on 8 cores. A list schedule of the CI run, built from the figures above and signoff's
  first-come order of runs (vco, model, 30 pfd_pump and 30 buffer samples, then loop), gives
  39 minutes for the 291 CPU minutes at 6f85f61 against the 41.0 measured. It puts the loop
  bench's corners last in either case, so the wall time is set by the CPU minutes and the loop
  bench, not by the load. Serial vco and model benches would make the faults stage 18 minutes
  instead of 7, because the fault on peaking_ref100 reruns the model bench at three corners on
  two cores. The benches therefore keep their own parallel stages, the Makefile passes -j 8
  and not more, and ``HOYSEL_BENCH_WORKERS`` caps the vco and model benches for a hand run on
  part of the machine, without changing how their runs are grouped. The simulator slots
  further down (Simulators beyond the cores in CI) now bound them instead.
- **The extracted ring takes three to four times the CPU.** The ring's extraction from the
  layout worktree's ``signoff extract`` at 08:05 UTC holds 310 MOSFETs (the 35 ring transistors
  drawn finger by finger, and the band slices), 140 resistors and 1080 wire capacitors. A scratch
  configuration gave the vco cell that netlist through a ``netlist`` key. One loaded-ring
  transient of the vco bench's circuit (band 2, vctrl 0.9 V, 50 ns at a 25 ps step) took 12.1 s
  of CPU on the schematic and 39.6 s extracted, at the same 2045 to 2060 accepted time points,
  and the ring ran at 597.1 MHz against 813.6 MHz. The loop bench's 50 ns open-loop deck of
  pll_core took 26.9 s and 79.5 s. The vco bench at tt took 39.46 CPU minutes extracted
  against 10.96 on the schematic (3.6 times). Its rows held: range_low 99.96 MHz, range_high
  1403.9 MHz, band_overlap 95.0%, ring_drift -0.0016%, and both divider rows 1. The point
  nearest 800 MHz moved to band 0, and bands 4 to 7 no longer reach 800 MHz inside the window.
  The cost is in the fingers. With every group of parallel fingers written as one device with
  its count as m (95 devices, a scratch netlist only), the same transient took 24.7 s and ran at
  597.139 MHz. The KLU solver (``.option klu``) saved a further 9% on the extracted deck at the
  same time points and frequency.
- **CI will not fit 45 minutes with the extracted ring.** The list schedule above, with the
  ring's share of each bench scaled by these runs (vco 3.6, the model bench's ring runs 3.3, the
  loop bench 3.0), gives about 104 minutes of wall time and 780 CPU minutes for a CI run on
  8 cores. Written with merged fingers the ring would give about 67 minutes. The loop bench's
  two decks share their first 50 cycles, and its phase-step fit measures the tuning curves of
  every band where its model reads one. Running both steps in one deck and tuning one band
  would bring that to about 58 minutes, and KLU to about 53. The 45 minutes with a third in
  hand (34 minutes here) needs about half of the remaining CPU minutes on top of that.
- **KLU in the vco bench.** The bench's ring decks now run with ``.option klu``. On the
  schematic the bench went from 10.96 to 10.78 CPU minutes at tt (commit 86b1493 against the
  change, both through ``signoff sim`` at tt), and the saving is the 9% above on the extracted
  ring. Three figures moved in their last digits, band3_slow_mhz from 208.931 to 208.909 and
  the band 3 400 MHz point's K_v from 1382.73 to 1382.83 MHz/V, and ring_drift_pct from
  0.00836% to 0.00757%, inside the 0.01% that the drift measurement moves between runs. The
  bench has no .noise, which KLU breaks.
- **Time-outs for the extracted ring.** The vco and loop benches get 90 minutes a run and the
  model bench 50, because their ff_cold runs on the extracted ring, under the load of a CI run,
  would pass the old 50, 45 and 25.

- **CI on the extracted ring passes 45 minutes.** The clean-clone CI run at commit 3564e5f,
  with the fingers joined, finished its spec stage after about 78 minutes on 8 cores. The loop
  bench took 106.2, 103.2 and 112.3 CPU minutes at tt, ss_hot and ff_cold (three decks of about
  30 CPU minutes each, the twin without the step included), the model bench 32.3, 31.6 and 44.2
  and the vco bench 29.7, 24.8 and 57.8, against 28, 9 and 11 at tt on the schematic. The loop
  bench's corners start last and end last. What would win the time back, none of it done yet:
  both steps and the twin in fewer decks, the loop bench's phase-step fit on the one band it
  compares, a shorter fault on the proportional path than the whole model bench at three
  corners, and the settling run on behavioural oscillator and dividers fitted at the corner
  with ten transistor cycles started in lock, which the specification allows above 30 minutes
  a corner. The first two are done (the next two items); the shorter fault and the behavioural
  settling run are not.
- **CI after the loop, vco and model cuts.** The clean-clone CI run at commit ab094e3 took
  80.9 minutes of wall time and 510 CPU minutes on 8 cores, against 106 minutes at 3564e5f. Its
  spec stage took 59 minutes and its faults 20. The loop bench took 62.2, 57.9 and 65.3 CPU
  minutes at tt, ss_hot and ff_cold, the model bench 28.2, 26.9 and 37.4 and the vco bench
  28.4, 23.6 and 53.2. Under the CI run's load, about 19 on 8 cores at its peak, the same decks
  took about 1.3 times the CPU of the quiet runs above. Three things still stand between this
  and 45 minutes. The model bench's fault runs only after the spec stage, and reruns the whole
  bench at three corners. The drawn ring's configuration runs after the loop's, on an idle
  machine. The loop bench's two 80-cycle decks are the spec stage's critical path, which only
  the behavioural settling run with ten transistor cycles would shorten.
- **CI with the settling run.** The clean-clone CI run at commit 82e1432 took 90.4 minutes of
  wall time and 569 CPU minutes on 8 cores, on a machine that took about 1.5 times the CPU of the
  one above for the same benches. Its spec stage took 61 minutes and its faults 28. The loop
  bench took 33.1, 32.1 and 36.6 CPU minutes at tt, ss_hot and ff_cold, against 57.9 to 65.3 for
  the transistor loop on the faster machine. The vco bench took 42.2, 35.4 and 71.3 and the model bench
  43.3, 41.5 and 56.3, and they now set the spec stage. signoff starts the benches in the order of
  the configuration, so the loop bench's corners waited for the 30 pfd_pump samples and started
  between 26 and 36 minutes in (its run folders appeared between two looks 10 minutes apart). What would win the time back, none of it done yet: the long benches first
  in the configuration, a fault on the proportional path that does not rerun the whole model
  bench at three corners, and fewer ring runs in the vco and model benches, whose tuning curves,
  kicks and supply runs are each about 2 CPU seconds a simulated nanosecond of the extracted ring.
- **The loop bench spent a deck on each step.** Each step had its own 80-cycle deck beside the
  twin, about 27 CPU minutes each at tt, and the phase-step blocks timed all eight bands (about
  8.7 CPU minutes with the pilots) although the comparison reads only the fitted band. The
  bench now runs two decks of 80 cycles. The stepped deck delays the reference by 200 ps from
  cycle 40 and by a further 1.5 ns from cycle 60, and the twin has no step. Each response is
  the stepped trajectory less the twin's over the 20 cycles from its own step, and the model
  runs the same reference edges and its own twin. The hold figure is still taken over cycles
  20 to 39 and is printed for both decks.

  The blocks that do not depend on the band run beside the fit. The ring runs wait for the fit's
  band and time its tuning curve alone, and the gains and pump 2 kicks are taken at that band's
  800 MHz point, which the operating-point search picked anyway at every corner of the
  clean-clone CI run at commit 3564e5f. The phase-step model reads no other band, so the bench's
  parameter file holds copies of the fitted band's row in the other rows and says so in its
  ``generated_by`` entry. The vbp sweep, the pumps' charge deck and all ten kicks stay, because
  the model's vbp node, pump charge and kick curve read them. One ``signoff sim`` run of the
  loop bench at tt at commit 0d027ed gave these figures against the same CI run:

  ==========================  ==================  ================
  Figure                      CI at 3564e5f       Run at 0d027ed
  ==========================  ==================  ================
  hold_phase_ps               44.944              44.944, 44.944
  step_error_pct (%)          2.66, 2.70          2.49, 2.72
  step_peak_pct (%)           1.55, 1.93          1.55, 1.95
  acquisition_rms_ps          4.89                4.89
  Decks (CPU minutes)         27.4, 28.1, 27.0    20.0, 19.3
  Fit (CPU minutes)           6.27                3.80
  Blocks (CPU minutes)        17.35               7.10
  loop_cpu_min                106.18              50.19
  ==========================  ==================  ================

  The hold and acquisition figures and every block figure of band 0 are unchanged. The bench no
  longer prints ring_max_mhz, the top of band 0, which only the model bench needs. The small
  step's figure fell from 2.66 to 2.49% only because its window is now 20 cycles, since the
  stepped deck matches the old small-step deck up to cycle 59. The bench's replay of the
  comparison on the CI run's tt waveforms, over 20 cycles, also gives 2.49%. The small step has
  not died by cycle 60. Its response there is +23.2 ps in the transistors and +22.8 ps in the
  model, so the large step's window carries that residue in both, and the two differ by 0.4 ps
  there, small against the 1.5 ns step. Tuning the one band took 56 CPU seconds against 521 for
  all eight. The machine was lightly loaded during the run (1.44 CPU seconds a simulated ns in
  the decks, against 1.98 in the CI run), so its CPU minutes are lower than a CI run's would be.
  At the CI run's load the bench would come to about 69 CPU minutes a corner. The run took 22.5
  minutes of wall time.

- **The vco bench's pilots ran twice on the extracted ring.** The guesses that size the first runs
  followed the schematic ring, and the extracted ring runs at 0.56 to 0.78 times them, and up to
  1.13 times them at the slow window edge at ss_hot. In the clean-clone CI run at commit 3564e5f
  four of the seven pilots at tt and five at ff_cold found too few cycles in their window and ran
  again at half the guess, which took 84 and 164 CPU seconds. The guess curve is now 0.7 times the
  schematic's. Every pilot of that run then lies at 0.80 to 1.61 times its guess, inside the 0.67
  to 1.87 that the window and the step accept. A schematic ring runs faster than the new guess, so
  some of its pilots take a second, short run at the step they need.
- **Runs that no row or parameter reads.** The vco bench's rows read its band edges, divider
  flags and drift, and the model bench's rows read its parameter file. These runs fed neither,
  or repeated another run at the same point:

  * The vco bench's vbp kicks at the point nearest 800 MHz gave only ``kp_mhz_per_v``,
    ``gmr_ms`` and that band's fN/fref and damping, which are no longer printed. The model bench
    measures K_p and gm_r for the model.
  * The vco bench timed ring_max in a pilot and again in the run that counts its divider. It is
    now timed only in the divider run, sized at 1.06 times band 0's fast edge (1.03 to 1.08 at
    the three corners of the CI run, 1.12 at ss_cold in the crossings table).
  * The vco bench's drift run and the 800 MHz centre of the same band ran at the same band and
    vctrl. The drift run now counts the divider over its microsecond and gives that point's
    frequency and currents. It takes 25 steps a cycle against the centre's 55, so
    ``point_band0_mhz`` and ``kv_point_mhz`` read the ring 0.47% slower at tt. That step error
    cancels in the drift.
  * The model bench's centre point of the gains gave only ``op_mhz``, which now comes from the
    kick deck's run without a pulse, timed from 8 to 24 ns. It reads 799.32 MHz at tt against
    797.94 MHz after the centre's two settling cycles.
  * Each of the two kick decks ran its own run without a pulse, and the two runs were the same.
    The first deck keeps it, and the second deck's pulses are timed against it. Every kick run
    now ends at 24 ns instead of 26 ns, because the fourth timed edge comes by 22.4 ns at every
    corner of the CI run.
  * The noise estimate's doubled kicks gave only ``isf_doubling_pct`` (2.84% at tt in the CI
    run), and the centre run of its bias slopes gave only ``slope_ring_mhz`` and
    ``slope_asymmetry_pct``. None of the three is printed now. The quiet and kicked runs carry
    24 kicks instead of 32, and the slopes are the same central differences as before.

- **KLU in the model bench.** The model bench's ring decks (pilots, tuning, gains, kicks and
  supply) and the noise estimate's ring and slope decks now run with KLU, as the vco bench does.
  The CI run's ``tune0_0`` deck, run by hand, took 60.2 s of CPU with KLU against 66.4 s, with
  every frequency the same to 0.1 kHz. Its ``kick_0`` deck took 110.4 s with KLU and the 24 ns
  stop against 123.9 s, with the same delays to 0.1 fs.
- **CPU minutes after the cuts.** Each bench was run at tt with ``signoff sim
  signoff/hoysel.toml BENCH --corner tt``, on the tree of commit b36beb0 before the cuts and on
  the tree with them, each with ``HOYSEL_BENCH_WORKERS`` at 1, and once more after the cuts with
  it at 3. The runs shared the machine with other benches, and the load moves a deck's CPU time
  by about a tenth. The vco bench's pair decks, nearly the same in both trees, took 255.7 s
  before and 226.3 s after. The CI run, with every bench running at once, gave higher figures
  for the same decks. Figures are CPU minutes at tt.

  ======  =================  ======  =====  ================
  Bench   CI run at 3564e5f  Before  After  After, 3 workers
  ======  =================  ======  =====  ================
  vco     29.74              22.94   19.69  22.57
  model   32.25              23.25   18.99  19.89
  ======  =================  ======  =====  ================

  In the vco bench the pilots went from 148.2 to 80.6 s and the check stage from 751.3 to
  692.7 s. The model bench's block measurements went from 14.59 to 12.66 CPU minutes, with the
  kick decks from 259.8 to 201.6 s, and the quiet and kicked ISF runs of the noise estimate
  from 162.5 and 160.8 s of wall time to 103.6 and 101.1 s. The two runs after the cuts gave the
  same figures.

  The rows at tt against the CI run:

  ==========================  ============  ============
  Row                         CI run        After
  ==========================  ============  ============
  range_low (MHz)             99.404        99.345
  range_high (MHz)            1389.17       1389.98
  band_overlap (%)            95.018        95.038
  ring_drift (%)              -0.00319      -0.00279
  divider_margin              1             1
  divider_counts              1             1
  bandwidth_ref50 (%)         5.919         5.919
  bandwidth_ref100 (%)        5.727         5.727
  peaking_ref50 (dB)          0.856         0.856
  peaking_ref100 (dB)         0.992         0.992
  jitter_rms (ps)             7.683         7.683
  reference_spur (dBc)        -65.34        -65.34
  supply_ripple_jitter (ps)   37.64         37.64
  cold_lock (cycles)          243, 268      243, 268
  relock (cycles)             38, 116       38, 116
  calibration_failure         1             1
  ==========================  ============  ============

  The before runs of both benches gave the CI run's figures to the last digit. The band points of
  bands 0 and 7 moved by up to 0.09% and the other bands by up to 0.03%, because their pilots now
  run at other steps and the other bands are sized from them. ring_max moved from 1468.42 to
  1467.23 MHz (0.08%), timed at the divider run's step. ring_drift moved by 0.0004%, well inside
  the 0.01% that its measurement moves between runs. Every field of the model bench's parameter
  file but the noise estimates is the same as in the CI run to 2e-7, and every block figure but
  ``op_mhz`` to its printed digits. Of the noise figures, Gamma_dc moved from -0.01495 to -0.01551
  (0.2% of Gamma_rms), the phase noise at 10 kHz from -51.97 to -51.80 dBc/Hz and the flicker
  corner from 15.1 to 16.3 kHz, while jitter_rms_ps kept its four digits.

- **Simulators beyond the cores in CI.** The clean-clone CI run at commit 82e1432 ran at a load
  of 16 to 18 on 8 cores. Each configuration ran at -j 8, and the vco, model and loop benches
  started up to four simulators each beside the one core that signoff counts for a command bench.
  The Makefile now takes the core count from ``nproc`` and keeps every simulator of ``make
  signoff`` within it:

  * The loop's configuration runs at -j of half the cores (at least 1), and the drawn ring's at
    -j 1, because its drc, lvs, pex and ring deck run one after another.
  * A command bench runs its first simulator on the core that signoff counts for it. Every
    further simulator holds a slot of a pool while it runs. The pool is a folder of empty slot
    files (``build/simulator_pool``, passed to the benches as ``HOYSEL_SIMULATOR_POOL``), and a
    simulator holds its slot by an ``flock`` on the file, which the kernel drops if the bench
    dies.
  * The pool starts with the cores that the two -j leave, and a configuration's cores join the
    pool when it ends. The -j of the running configurations and the pool's slots therefore never
    add up to more than ``nproc``.
  * With one core the two configurations run one after the other.

  =====  ==============  ===========  =====  =========================
  Cores  hoysel.toml -j  vco.toml -j  Slots  Slots after vco.toml ends
  =====  ==============  ===========  =====  =========================
  8      4               1            3      4
  4      2               1            1      2
  2      1               1            0      1
  =====  ==============  ===========  =====  =========================

  Every ngspice that the vco, model, noise and loop code start goes through
  ``hoysel.spice.simulate``, which takes the slot, so the vco bench's and the noise estimate's
  own launches and the loop bench's decks share the one bound. A bench keeps its own ceiling as
  well, the lesser of four and the cores or ``HOYSEL_BENCH_WORKERS`` when it is set, and three
  in the loop bench. A hand run without a pool folder runs up to that ceiling. A stage is still
  split into four decks (``spice.GROUPS``) on any machine, so the decks and figures do not
  depend on the cores. ``make crossings`` gets the same split: -j at half the cores
  (``CROSSING_JOBS``) and the rest as slots.

  The slots are covered by unit tests (``tests/test_spice.py``, a slot held by another process
  included). The vco and loop bench runs after the cuts below ran with a pool folder of one slot
  and ``HOYSEL_BENCH_WORKERS=2``. A one-second sample of this tree's ngspice processes, taken
  during those two runs and the model bench's run, never saw more than two. ``make signoff``
  itself was not run, so the wall time that the bound gives in CI is not known yet.
- **The loop bench started 26 to 36 minutes into CI.** signoff starts the benches in the order of
  the configuration, and the loop bench came after the 30 pfd_pump samples.
  ``signoff/hoysel.toml`` now lists the vco, loop and model benches first, then supply, pfd,
  pfd_pump, logic, preset, standby and buffer. The loop bench was first put ahead, because its
  chain (fit, blocks beside the ten transistor cycles, settling decks) is the least parallel of
  the three. In the runs at tt below, each with two simulators, it took 18.6 minutes of wall time
  for 31.9 CPU minutes, the vco bench 17.3 for 30.2 and the model bench 20.0 for 34.0. On the
  ring with straight holds (Ring layout, Band slice) the vco bench at ff_cold took 14.1 minutes
  of wall time with four simulators, 7.2 of them its one-microsecond drift deck, which waits for
  the pilots, sweeps and pairs, against 11.5 to 12.0 minutes for the loop bench with two
  simulators at any corner. The vco bench now leads, so that its ff_cold run, the longest chain,
  starts first. ``signoff/vco.toml`` has one bench.
- **Runs that no row or parameter reads, at tt.** The loop bench's phase-step blocks already time
  the fitted band alone (above). In the run before the cuts they took 9.60 of the bench's 31.9
  CPU minutes: 318 s for the ten kicks, 95 s for the band's pilots and tuning points, 91 s for
  the pumps' charge deck, 37 s for the gains, 23 s for the vbp sweeps and 14 s for the rest. The
  fit took 7.43, the ten transistor cycles with their open-loop check 6.87 and the two settling
  decks 7.83. These runs fed no row:

  * The phase-step model interpolates the pump currents, the pumps' charge and the vbp curves
    linearly in vctrl, so it reads only the two levels on either side of the loop's vctrl. Both
    settling decks kept vctrl between 0.9227 and 0.9267 V from its start at 0.9235 V. The loop
    bench now runs these curves only at the levels that bracket 50 mV either side of the fit's
    start level, two of the five pump levels (0.7833 and 1.0167 V) and three of the five vbp
    levels (0.725 to 1.075 V) at tt. It fails if the settling decks' vctrl or the kicks' level
    leaves that span. The charge deck went from 91.1 to 33.1 s of CPU, the pump currents from 2.1
    to 1.6 s and the vbp sweeps from 22.5 to 19.3 s, most of which is the operating point that the
    first sweep solves. The curves wait for the fit now, which in the settling-run bench is done
    before the blocks start, and in ``HOYSEL_LOOP_FULL=1`` puts them beside the transistor decks
    instead of the fit.
  * The band search timed bands 2, 4 and 6 side by side, and the search reads only one of 2
    and 6. At tt it read 4, 2, 1 and 0, and band 6 took 34 s of wall time in a slot for a
    figure (band6_preset_below_mhz) that only the log shows. Each band is now timed when the
    search first reads it, which adds one band run in series to the fit.
  * The vco bench's ring decks saved every node and device current of the extracted ring, and
    the measures, the divider count and the drift read nine vectors. A ``.save`` of those
    nine took 8.5% off the first 150 ns of the drift deck, run by hand side by side with the
    deck as it was (79.1 against 86.5 s of CPU, the same printed values). After the change the
    bench printed the same value for every figure but bench_cpu_min. The one-microsecond drift
    run is the bench's longest deck (478 s of CPU at tt). Its span, from 50 ns to 20 cycles past
    1 us, is what ring_drift's definition asks, and both ends share its 25 steps a cycle so
    that the step error cancels, so neither was cut. Counting the divider over the whole run
    costs no simulation.
  * In the model bench every run feeds the parameter file or a figure that a row reads, so no
    run was cut. Three of band 7's pilots (at 0.40, 1.0167 and 1.25 V) found too few cycles in
    their window and ran again with twice the stop, 44.5 s of CPU at tt. Sizing them right
    would move the tuning points by their step, so it is left for a change that can take new
    figures.

  The vco and loop benches ran before and after the cuts with ``HOYSEL_BENCH_WORKERS=2 signoff sim
  signoff/hoysel.toml BENCH --corner tt``, one bench at a time. Before the cuts the vco bench ran
  at commit bfc9ebc and the loop bench at commit 04e2100, which holds the slots (without them the
  loop bench runs three simulators). After the cuts the vco bench ran at commit 0cdb518 and the
  loop bench at 6a5f5ff. The model bench ran once, at commit 0113a8d with the loop bench's cut in
  the tree, which leaves the model bench's runs as they were. Other simulations shared
  the machine, at a load of 4 to 7 on its 8 cores, and the same deck's CPU time moved by up to a
  third between runs (the kick decks took 318 s in the loop bench and 420 s in the model bench at
  the same point). The cut runs' own CPU, from the run before, is therefore the firmer figure of
  what was saved. Figures are CPU minutes at tt, and wall times are in minutes.

  ======  =============  ======  =====  ==================  ==================================
  Bench   CI at 82e1432  Before  After  Wall before, after  CPU of the cut runs, before
  ======  =============  ======  =====  ==================  ==================================
  vco     42.2           30.15   33.47  17.3, 19.4          about 8% of every ring deck
  model   43.3           34.04          20.0                no cut
  loop    33.1           31.90   29.21  18.6, 17.5          58 s charge, 3 s vbp, 34 s band 6
  ======  =============  ======  =====  ==================  ==================================

  The vco bench's after run came out higher because the machine was busier: its pilot deck,
  the same in both runs but for the ``.save``, took 164.9 s against 110.4 s. In the loop bench
  the fit went from 7.43 to 6.29 CPU minutes and the blocks from 9.60 to 8.90, while the two
  settling decks, unchanged, went from 7.83 to 7.38. Both runs printed every other figure with
  the same value, except that band6_preset_below_mhz is gone and vbp_draw_max_ua and
  vbp_source_max_ua (printed only) now span the three vbp levels measured (115.2 and 310.9 uA
  against 180.1 and 459.2 uA over all five). The rows:

  ====================  ======================  ======================
  Row                   Before                  After
  ====================  ======================  ======================
  range_low (MHz)       99.3453                 99.3453
  range_high (MHz)      1389.98                 1389.98
  band_overlap (%)      95.0376                 95.0376
  ring_drift (%)        -0.00279001             -0.00279001
  divider_margin        1                       1
  divider_counts        1                       1
  lock_typical (ps)     51.265                  51.265
  lock_corners (ps)     51.265                  51.265
  model_agreement (%)   6.19, 2.61              6.19, 2.61
  ====================  ======================  ======================

  The model bench's rows in its one run were those of the CI run at 82e1432 to the printed
  digit (bandwidth_ref50 5.919%, bandwidth_ref100 5.727%, peaking_ref50 0.856 dB,
  peaking_ref100 0.992 dB, jitter_rms 7.683 ps, reference_spur -65.34 dBc,
  supply_ripple_jitter 37.64 ps, cold_lock 243 and 268, relock 38 and 116, calibration_failure
  1). What the whole CI run gains from the bound, the order and the cuts is not known until it
  runs again.

- **CI on the straight-hold ring.** The clean-clone CI run at commit a85132e, the first on the
  ring with straight holds (Ring layout, Band slice) and with the simulator bound, took 46.2
  minutes of wall time and 225.9 CPU minutes on 8 cores, against 90.4 and 569 at commit 82e1432.
  Its spec stage took 26.3 minutes and its faults 18.5. The README gives each bench's CPU minutes
  a corner. Three attempts at the CI bound are recorded in these notes: the vco, model and loop
  cuts and the settling run with ten transistor cycles (commits 1eaa591, 0d027ed and 82e1432,
  above), the straight holds, which cut the ring deck at tt from 88 to 23 CPU seconds on the
  joined netlist, and the simulator bound with the cuts of runs that no row reads. The run still
  misses the aim of 30 minutes and 200 CPU minutes, and stays under 60 minutes and 400 CPU
  minutes. What was seen and what would still win time:

  * signoff started the benches in the order of the limits file's rows, not of the
    configuration: vco and model first, then the 30 pfd_pump and 30 buffer samples, and the loop
    bench only after them, about 17 minutes in. The configuration's order (vco, loop, model) did
    not change it. While the samples ran, four of the eight cores were idle, because a deck takes
    one of signoff's four jobs and can't use the pool's slots.
  * The fault on the proportional path reruns the whole model bench at three corners (44.6 CPU
    minutes, most of the 18.5-minute fault stage), because one circuit fault must move a row of
    the model.
  * The model and loop benches each measure the same blocks at the same corner (tuning, kicks,
    pumps' charge), because benches share no results. In the model bench at ff_cold the tuning
    decks took 310 s and the kicks 146 s of its 14.8 CPU minutes of blocks.
  * The vco bench's drift deck at ff_cold (7.2 minutes alone) waits for the pilots, sweeps and
    pairs, and sets that run's 14-minute chain.
  * On a machine of 2 cores the same work runs one simulator at a time beside the vco
    configuration, so about 226 CPU minutes would not fit a landing's 120 minutes.

  Every row met at commit 82e1432 was met again. What moved on the new ring: bandwidth_ref50 at
  ss_hot fell from 8.75 to 7.91% and supply_step at ss_hot from -1.47 to -1.31% (both still
  pending), jitter_rms at tt rose from 7.68 to 7.97 ps, and relock at ff_cold rose from 121 to 192
  cycles against 200 (the long standby case), which leaves 4% of margin there.

- **The tuning table named a tree it was not run on.** ``doc/plots/tuning_table.py`` first read
  the commit when it wrote ``doc/plots/tuning.txt``, after the three corners, so documents edited
  during the 14-minute sweep marked the table as made from uncommitted changes. ``make tuning``
  now records the commit and the tree's state in ``build/tuning/commit.txt`` before the first
  corner, and the table takes it from there. The committed table's run started on a clean tree
  at b9768c2, whose commit file was written by hand from that state.
- **Error lines out of place in the runner's logs.** ``hoysel.spice.run`` sent ngspice's stdout
  and stderr into one file. ngspice writes its error lines to stderr at once, while a redirected
  stdout is written in blocks. On a small deck with two failed measures, each followed by an
  ``echo`` of its value, all four error lines came ahead of the measures' own ``failed!`` lines
  and of the values printed between them. On a long log a block boundary can also fall inside a
  value line, and an error line then lands in the middle of it, where neither ``error_lines``
  nor ``parse_values`` reads it. The vco bench did not have this, because it started ngspice
  with ``-o``. The runner now does the same, so ngspice writes the log itself in order, and a
  unit test checks the order of a failed measure's lines and the echo after it.

- **The pfd_pump deck ran the ring for a figure that no row reads.** Its 100 MHz loop drove the
  extracted ring from vbn and vbp for the vbp ripple in lock, which the model bench's spur row
  has since taken over. The ring took about half of each run, and the bench's 30 samples took
  19.9 of the 263 bench CPU minutes in the clean-clone CI run at a5ca856. The ring and the ripple
  measure are gone. On sample 1 at tt (hand runs of that run's deck) the run took 8.1 against
  15.0 CPU seconds, and the static phase error moved from 18.31 to 18.59 ps at 100 MHz and from
  29.81 to 29.34 ps at 50 MHz, where no ring ran, so part of the move is the step control's.
  ``signoff sim signoff/hoysel.toml pfd_pump --corner tt`` on the changed deck gave 0.21 to 0.33
  CPU minutes a sample against 0.6 to 0.8, and its 20 figures moved by -2.63 to +0.29 ps from
  the CI run's. The worst stayed sample 5 at 50 MHz, 40.41 against 40.59 ps, with a limit of
  150 ps.

- **CI time.** The clean-clone CI run at a5ca856 took 55.0 minutes and 272.7 CPU minutes: 36.1
  minutes of spec stage and 14.2 of faults. Its bench folders showed where the time went. signoff
  started the benches in the order in which their figures first appear in the rows, so the power
  bench started 15.5 minutes in, after the 60 sampled runs, and its logic deck (20.5 CPU minutes,
  one simulator) ended the spec stage at 36.1 minutes. In the fault stage signoff shared its -j 5
  among the three faults, one job each. The VBP-buffer fault's model bench therefore ran its
  three corners one after another, for 14.1 minutes. Four changes followed: the logic deck's start
  without an operating point (Power), pfd_pump without the ring (above), the model bench's
  acquisition cases beside its noise and ripple decks (they took 27 to 30 s of wall time a
  corner after them at a5ca856), and
  signoff's -j at three quarters of the cores (6 of 8), which gives each fault two jobs. ``make
  test`` also runs the unit tests, the extraction and the flow side by side. The clean-clone CI
  run at b544bd4 took 38.0 minutes and 201.1 CPU minutes, exit 0: 23.0 minutes of spec stage and
  11.1 of faults. Of the 265 values of the specification's rows only the power (6.196 against
  6.195 mW) and the 60 static phase errors differ from a5ca856's. In that run the other benches did the same work in 5 to 28% less CPU time
  than at a5ca856, so part of every CPU figure is the machine's load. The run still misses the
  specification's aim of 30 minutes and 200 CPU minutes.
- **CI on the wider ring.** The clean-clone CI runs of this landing took 38.6 minutes and 203.3
  CPU minutes at 827596b (exit 2, the VBP-buffer fault's patch did not apply), 41.1 and 220.5 at
  15ec0dc and 41.4 and 223.8 at f4d1606 (both exit 0, SIGNOFF PASS on both configurations). The
  spec stage took 24.1 minutes at f4d1606 and the faults 13.8, against 23.0 and 11.1 at b544bd4.
  The model, loop and vco benches hold the wider cell at every corner, and the VBP-buffer fault's
  model bench at ff_cold alone took 19.3 CPU minutes.
- **The fingers bench printed no CPU minutes.** ``doc/cpu_table.py`` stopped on the clean-clone
  CI run at 15ec0dc, because benches/fingers.py printed its two frequencies and their error but no
  bench_cpu_min. It now prints its own and both simulators' CPU minutes (1.216 at tt in
  ``signoff sim`` on this branch).
- **make tuning had stopped on an import.** ``doc/plots/tuning_sweep.py`` still took the ring
  points and the block context from ``benches/model.py``, which no longer holds them since the
  block measurements moved to ``benches/blocks/``, so every corner stopped at its first line and
  the plot kept the curves of commit b9768c2. It now imports them from ``benches/blocks``. The
  sweep of the wider ring at the three corners took 8.5 minutes of wall time and 15.1 CPU
  minutes, with no failed point.
- **The VBP-buffer fault reran the whole model bench.** The fault that restores the full-size
  VBP buffer must move a row of the model, and its row was peaking_ref100, so signoff reran the
  model bench, noise, ripple, acquisition and every band's blocks included, at all three
  corners: 46.3 CPU minutes in the clean-clone CI run at f4d1606, and most of the fault stage's
  13.8 minutes. The dynamics bench (``benches/dynamics.py``) now measures only what the
  transfer at a 100 MHz reference reads: the middle preset level, the band that the search
  keeps from ring runs at that level, that band's tuning curve, K_v and K_p at its 800 MHz
  point, both pumps' currents and PFD charges, C1, vbp's curves and pole and the PFD's reset. It
  prints the project row dynamics_peaking_ref100 under the specification's peaking bound, and the
  fault names that row. Pump 2's kicks on the ring are left out: on the parameter file of a
  model bench run at tt on this tree, the transfer gave 0.94063 dB and 4.984% with and without
  the kick fields alike, while leaving out the PFD charge fields moved it to 1.018 dB and 4.545%,
  so the charges stay. ``signoff sim signoff/hoysel.toml dynamics --corner tt`` on the tree of
  b7aa4ee gave band 1,
  0.94035 dB and 4.985% (the model bench 0.94063 dB and 4.984%) in 2.72 CPU minutes against
  18.05 for the model bench beside it, and 7.006 dB with the fault's patch applied to a copy.
- **The vco bench timed K_v at every band's points, which no row reads.** It ran a vctrl pair
  around each band's 800 and 400 MHz estimates (28 runs) to place the centre runs where the
  divider is counted and to print each band's K_v, which the model bench measures for the
  model. Only the searched point's pair is left, for ring_point_vctrl and K_v/f, and the other
  centres sit where a log interpolation of the band's three sweep points puts 800 and 400 MHz.
  ``signoff sim signoff/hoysel.toml vco --corner tt`` on the tree of b7aa4ee gave every row's
  value as before (the
  same 22 divider points, all counting 8), with 15 CPU seconds in the pair stage against 188
  (11.19 against 13.41 CPU minutes for the bench, the earlier run beside the model and loop
  benches). The bench no longer prints each band's K_v or C1 wanted against the gain.
- **The pfd bench's one deck stepped every case at every case's edges.** Its seventeen cases
  (the wide, early and lock cases and fourteen window offsets, each a PFD with its five pump
  cells) shared one transient, so the window cases' edges, 15 to 65 ps apart, set the time steps
  of all of them: 3.24 CPU minutes at tt, and the window-flop fault reran the whole deck at every
  corner. The deck is now three: pfd.sp (wide, early and lock cases), pfd_window_late.sp and
  pfd_window_early.sp (seven offsets each), with the window rows on the last two and the fault on
  the late one. ``signoff sim`` at tt on the tree of adc491a gave 8.7, 38.8 and 38.7 CPU seconds
  against 193 for the
  one deck. Every flag read as before; window_late moved from 101.80 to 101.52 ps and
  window_early from 103.76 to 104.41 ps, the pulse widths by under 1 ps, and with the fault's
  patch on a copy pfd_window_late read outside_late 0 and window_late 200 ps in 0.56 CPU
  minutes.
- **The pump charge moves with the deck's partition.** The same split was tried on the charge
  deck of the blocks (three phase errors, 50 ps apart, in one transient): one deck an error took
  29.2 against 36.4 CPU seconds in the dynamics bench at tt (a scratch change on the tree of
  adc491a, not committed), but pump 1's charge at zero error
  moved from 0.333 to 0.363 fC and the dynamics bench's bandwidth_ref100 from 4.985 to 5.152%
  (peaking 0.940 to 0.919 dB). The charge at zero error is a small difference of large charges,
  and the simulator's step control sets it to about 0.03 fC. The one deck stays, since the split
  saved little and moved the loop's figures; the spread is a limit of the measurement.
- **The flow held back the sign-off runs.** ``make test`` ran the unit tests, the extraction
  and the flow side by side and started signoff when all three had ended, about 4.5 minutes
  later, for the flow, on two of eight cores. Only the flow, power and top benches read the
  flow's results, so where the simulator pool has a slot (more than four cores) the flow now
  runs beside the sign-off runs on that slot and returns it to the pool when it ends. It holds
  an exclusive lock on build/flow.lock while it runs, those three benches take a shared lock on
  it before they read its results, and ``make test`` fails when the flow fails. The flow keeps
  its two threads (NUM_CORES=2), because its routing and slacks may move with the thread count,
  so for its 4.5 minutes it averages about 1.4 cores on a one-core slot.
- **CI after the cuts, on a slower machine.** The clean-clone CI run at adc491a (dynamics bench,
  vco pair, three pfd decks, flow beside the sign-off runs) took 40.8 minutes of wall time and
  251.5 CPU minutes on 8 cores, exit 0, SIGNOFF PASS on both configurations: 35.0 minutes of spec
  stage and 4.4 of faults (13.8 at f4d1606). The faults took 14.6 CPU minutes against 57.0. Every
  bench that did the same work as at f4d1606 took 7 to 69% more CPU (fingers 3.2 against 3.0,
  model 69.2 against 48.2, loop 63.2 against 40.1, top 8.6 against 5.1), while a hand run of the
  old pfd deck alone took 3.24 CPU minutes at tt against 3.0 in that CI, so this machine is
  slower most of all under a full load, where eight simulators share its memory. The top bench,
  one simulator, was the last bench that signoff started, after every other bench had been
  handed out: in the release run on the same clone it ran from 24.6 to 31.5 minutes into the
  spec stage, the last 3.4 of them beside no other bench, and in the CI run the load average had
  fallen to 1.1 by the stage's last minute. Its rows and the dynamics row now lead the
  project's rows, so that signoff starts both right after the locked limits' benches. The
  clean-clone CI run at 14090a6, with that order, took 32.3 minutes and 223.2 CPU minutes, exit
  0, SIGNOFF PASS on both configurations: 27.4 minutes of spec stage and 3.7 of faults, every
  row's value as at adc491a. The benches' CPU fell with the same work (model 62.2 against 69.2,
  loop 55.8 against 63.2), so a part of each figure is the load's. Both runs miss the
  specification's aim of 30 minutes and 200 CPU minutes; the model, loop and vco benches hold
  seven tenths of the CPU, most of it ring runs of every band at every corner. The last run, at
  e87e8ff (the parameter reader's two table checks joined), took 31.2 minutes and 210.7 CPU
  minutes with the same row values: 26.3 minutes of spec stage and 3.8 of faults.
  The clean-clone CI run at 1613f6f, whose benches differ only in searches that act when a
  ring pilot, a PFD flag or a ripple seed misses its first range (none acted), gave the same
  row values in 46.1 minutes and 318.5 CPU minutes: 39.3 minutes of spec stage and 5.2 of
  faults. Every bench took 1.2 to 2.3 times its CPU of the run at e87e8ff, the logic bench,
  which simulates RTL alone, 1.4 times, so the machine of this run was the slower one.
  The run at d0ee2f4, which changed the PFD bench's further offsets to extend only the flag that
  needed them, gave the same values in 45.3 minutes and 294.8 CPU minutes, exit 0, SIGNOFF PASS
  on both configurations.
  The run at 8bd8df1, whose pll_ctrl fails a calibration that loses the reference four times
  without finishing a count window, took 40.8 minutes and 274.5 CPU minutes, exit 0, SIGNOFF
  PASS on both configurations: 34.9 minutes of spec stage and 4.6 of faults. Only the logic
  bench's case count, the flow's slack and the power at tt moved.
  The run at 0e331a4, whose circuits, logic and benches are those of 8bd8df1 (only documents
  changed between them), took 48.2 minutes and 324.1 CPU minutes, exit 0, SIGNOFF PASS on both
  configurations: 41.9 minutes of spec stage and 5.4 of faults.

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
  The threshold cases now run at a 50 ps maximum step, and only the aligned case,
  whose pulse width moved by 7 ps at 50 ps, keeps 10 ps in a deck of its own.
- **The first tuning sweep alone took six CPU minutes** (pilots at 20 ps over 40 ns, then five
  settling and five measured cycles at every point). The pilots went to 40 ps steps over 20 ns,
  and each point to three settling and three timed cycles, still at 50 steps a cycle.
- **ff_cold took 8.4 CPU minutes against the 6 allowed.** Half of each ring point's time is its
  operating point, which needs true gmin stepping after dynamic gmin stepping fails (2.1 s of
  4.2 s in a hand-run ff_cold point). Neither a ``.nodeset`` of every node from an earlier
  operating point nor the KLU solver (18% off the transient, nothing off the operating point)
  avoided the stepping, so neither was kept. Hand-run operating points at tt traced the stepping
  to two loads of the ring. tspc_div8 converges once it is held in reset through the operating
  point, but out_buffer still needs the stepping with its averaging nodes set by ``.ic`` or
  ``.nodeset``, so the divider is left as it was. Instead the curves went to five points, each point
  settles for two cycles, the pilots are stretched with the loads' overdrive from 2.5 ns (band 0)
  and 4 ns (band 7) at the clamp floor, and the PFD threshold decks run two reference cycles.
  The model bench then took 4.1 CPU minutes at tt, 3.9 at ss_hot and 6.3 at ff_cold (ngspice's
  own CPU time, with the machine's load between 5 and 13 on its 8 cores), with the PFD that has
  no lock-window flag. A hand run of the script at tt with that flag and the preset block, made
  before the supply run got its flat twin, took 5.7.
- **The gain point missed 800 MHz by 3 to 4%** (826 MHz at tt and 832 MHz at ff_cold) once the
  curves had five points, because a straight line in log frequency cuts the bend of each curve.
  The vctrl of the point now comes from a monotone cubic through the curve, which put ff_cold's
  point at 797 MHz.
- **The supply sensitivity carried the open ring's creep.** Timed 5 to 14 cycles before and 10 to
  19 cycles after a 50 mV step, the ring at ss_hot gave 12.5%/V, while the same deck without the
  step drifts by +0.20% between those windows (+0.09% at tt, nothing at ff_cold). The bench now
  runs the flat deck beside the stepped one and takes its drift off, which gives 16.4%/V at
  ss_hot, 9.4%/V at tt and 7.2%/V at ff_cold (model bench, each corner's 800 MHz point). That
  is 0.47% for the step at tt, as the supply bench reads, but 0.82% at ss_hot against the supply
  bench's 0.04%, whose windows sit inside the same creep.
- **The model's proportional path was far too strong for a long pulse.** This is the third
  attempt at the model_agreement row, after the large-signal vbp curve and the band slice's
  off-drain hold. In the loop bench at the clean-clone CI run at commit 38de060 the 1.5 ns
  step gave 20.16% at tt, 9.28% at ss_hot and 48.59% at ff_cold. A hand-run block deck (the
  ring with its loads, bias_gen and pump 2 on that run's netlist, vctrl held at the 800 MHz
  point, pump 1 resting) pulsed pump 2 once and timed the ring's edges against a run without
  the pulse. After a 1.5 ns dn pulse the ring was 178 ps late at tt, 307 ps at ss_hot and
  39 ps at ff_cold, against 403, 412 and 418 ps in the model. The loop's own first cycle after
  the step agrees with the deck (185, 312 and 48 ps, a few of them from pump 1). vbp itself
  moved much as the model has it (a 235 mV peak at tt against 260 mV). The ring is the cause.
  With vbp forced against vctrl (hand-run deck) its frequency bottoms out near +0.1 V and
  rises above it (755 MHz at +0.1 V and 884 MHz at +0.3 V at tt, 763 and 932 MHz at
  ff_cold), while ss_hot only flattens (about 700 MHz from +0.25 V). The ring also lags a fast vbp,
  so that static curve alone predicted -29 ps for ff_cold's 1.5 ns pulse, and the model built
  on it ran away after the large step (128%).
- **The model now takes its proportional path from measured kicks.** The model bench times
  the ring after dn pulses of 0.2 to 2 ns and up pulses of 0.2 to 1 ns in two decks of five
  runs, 2 to 3 CPU minutes a corner and 1 to 1.5 minutes of wall time with two simulators
  (114 and 134 s of CPU in two runs at tt, 118 s at ss_hot and 177 s at ff_cold). These were
  hand runs of the bench's kick decks on the same netlist at the 800 MHz point of that CI run,
  not a bench run. The model builds from them the offset that the ring answers to (Loop
  model, Equations). Recomputed from the stored transistor runs of that CI run, with its loop
  bench parameters and those kick decks:

  ========  =================  =================  ==================  ==================
  Corner    Small step (%)     Large step (%)     Small step RMS (%)  Large step RMS (%)
  ========  =================  =================  ==================  ==================
  tt        19.66 to 19.18     20.16 to 2.40      62.89 to 60.97      26.40 to 6.55
  ss_hot    11.03 to 14.07     9.28 to 2.41       20.69 to 22.33      13.05 to 4.51
  ff_cold   23.06 to 17.89     48.61 to 2.32      54.47 to 46.73      50.87 to 3.34
  ========  =================  =================  ==================  ==================

  The first figures differ from the bench's own (19.64, 11.09 and 23.25% for the small step)
  because the log gives the start level to 0.1 mV. The judged bandwidth and peaking of the
  tt model bench parameters did not move. The other bands at 100 MHz did (band 7's peaking
  from 1.98 to 2.13 dB), because their pump 2 mismatch swings vbp by some 45 mV in every lock
  cycle (an estimate from the pump table), past the 10 mV in which that offset is the true
  one, and the curve comes from band 3 alone. The logic's acquisition cases (``tb/acquire.py``
  on each corner's model bench parameters of that run with the kicks added) stay inside their
  budgets of 600 and 200 cycles:

  ========  ======================  ======================  ======================
  Corner    Cold lock 50/100 MHz    Short standby relock    Long standby relock
  ========  ======================  ======================  ======================
  tt        386/287 to 374/323      75 to 38                134 to 170
  ss_hot    311/348 to 294/323      57 to 42                195 to 170
  ff_cold   429/343 to 425/307      83 to 76                128 to 134
  ========  ======================  ======================  ======================

- **The small step is still set by the slow tail.** Two causes remain. The divider's first
  edge after its release comes 98 ps (tt), 82 ps (ss_hot) and 166 ps (ff_cold) later than its
  steady latency behind the ring's output, and the model's ring is placed by that edge. Placed
  by the ring instead, the model starts at 462 ps against the transistors' 495 ps at tt (547 ps
  placed by the edge), but the small step moved only to 18.28% at tt and 17.15% at ff_cold and rose to
  15.33% at ss_hot, so the comparison still uses the first feedback edge. The lasting part
  is the tail. The model's vctrl falls 0.21 mV further than the transistors' by cycle 8 and is
  still 0.07 mV under theirs at the step, where the model reads -41 ps against -5 ps. Pump 1's
  net charge in an aligned cycle (hand-run PFD deck at tt) is 0.28 fC sunk against the model's
  0.38 fC from its DC currents, worth about 7 ps of static error, so most of the offset is not
  found yet.

- **The gains were measured at one point.** The bench timed K_v and K_p at the operating point
  alone (the band whose 800 MHz crossing lies nearest mid-window) and the parameter file carried
  that one ratio. It now times both gains at each band's own 400 MHz and 800 MHz points inside
  the window, four ring runs a point as before (vctrl 25 mV either side, 5 uA into and out of
  vbp), and prints each as ``bandN_400_kp_over_kv`` or ``bandN_800_kp_over_kv`` beside its vctrl,
  K_v and K_p. The operating point is one of them, so its own figures are unchanged. The ring
  runs cost 154 s of CPU at tt (12 points) and 102 s at ss_hot (9 points) against about 10 s
  for the one point, and the bench took 15.1 CPU minutes at tt and 13.8 at ss_hot
  (``HOYSEL_BENCH_WORKERS=2 signoff sim signoff/hoysel.toml model --corner CORNER`` at commit
  9bcb85c, one corner at a time). K_p/K_v and the vctrl of each point:

  ====  ===============  ===============  ===============  ===============
  Band  tt 400 MHz       tt 800 MHz       ss_hot 400 MHz   ss_hot 800 MHz
  ====  ===============  ===============  ===============  ===============
  0     0.268, 1.168 V   0.385, 0.940 V   0.335, 1.073 V   0.591, 0.754 V
  1     0.300, 1.111 V   0.429, 0.848 V   0.374, 0.991 V   0.930, 0.564 V
  2     0.327, 1.054 V   0.534, 0.741 V   0.418, 0.906 V
  3     0.346, 1.010 V   0.702, 0.659 V   0.465, 0.837 V
  4     0.370, 0.954 V                    0.572, 0.753 V
  5     0.391, 0.908 V                    0.755, 0.670 V
  6     0.417, 0.859 V                    0.864, 0.572 V
  7     0.442, 0.820 V
  ====  ===============  ===============  ===============  ===============

  An empty cell is a point that the band misses inside the window. The ratio follows vctrl far
  more than the band. At ss_hot band 4 at 400 MHz and band 0 at 800 MHz sit 0.6 mV apart and
  read 0.572 and 0.591, while band 0 alone runs from 0.335 to 0.591 between its two points. The
  ratio rises towards the fast window edge at both corners.

  The rows at both corners, beside the clean-clone CI at b544bd4 and the same parameter files
  with every cell of the table set to the operating point's ratio (the model before this change
  on the same blocks, a hand run of ``closed_loop_transfer`` and ``loop_numbers``):

  ===================  ==========  ==========  ==========  ==========  ==========  ==========
  Row                  tt CI       tt, one     tt, table   ss_hot CI   ss_hot,     ss_hot,
                                   ratio                               one ratio   table
  ===================  ==========  ==========  ==========  ==========  ==========  ==========
  bandwidth_ref50 (%)  5.757       5.741       5.833       7.913       7.802       5.444
  bandwidth_ref100     5.473       5.456       5.456                   5.289       5.289
  peaking_ref50 (dB)   0.888       0.890       0.866                   0.456       0.809
  peaking_ref100       1.014       1.016       1.016                   0.623       0.623
  ===================  ==========  ==========  ==========  ==========  ==========  ==========

  The searched band at 100 MHz is band 0 at both corners, whose 800 MHz point is the operating
  point, so the 100 MHz rows do not move. At 50 MHz the search picks band 5 at tt and band 2 at
  ss_hot. Band 2's ratio at 400 MHz is 0.418 against 0.591, and its damping falls from 1.90 to
  1.34, so bandwidth_ref50 at ss_hot now reads 5.444%, inside the specification's 4 to 6%. No
  settling run at a 50 MHz reference was made, on transistors or on the ring model, so this is
  a model figure only.

  A loop bench at a 50 MHz reference was tried by hand on the wider ring at ss_hot, with the
  reference taken from an environment variable and the fit's window scaled to the same number
  of ring cycles. It stopped in its block measurements: the phase-step blocks time the band at
  its 800 MHz point, and the kick deck, made for that point, found too few ring edges after the
  pulses in the band that the search picks for 400 MHz. The change was not kept, and the settling
  run at 50 MHz stays open (``gains_every_band`` in ``signoff/pending``).

  The planted fault tests/faults/vbp_buffer_full_size.patch still applies. On a copy of the tree
  at b8feec2 with it applied, the same bench at tt read peaking_ref100 at 6.065 dB against the
  specification's 1.5 dB (13.8 CPU minutes), so the fault's row still fails.

  On the wider ring the patch no longer applied. The buffer's comments now give its devices as
  5/26 of the ring's, so in the clean-clone CI run at 827596b the patch stopped on its context
  ("1 out of 1 hunk FAILED") and the faults stage failed with 2 of 3 faults run. The patch now
  takes the buffer's lines as they stand and puts in a full-size copy of the wider cell's half
  (the tail's sixteen 1.3 um fingers, the 5.2 um pair and 6.5 um loads), about five times gm_r.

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

- **The wider ring with the gain table, before the refit.** On the wider cell (Ring layout, Wider
  cell) with K_p/K_v per band and point and C1 and the pumps unchanged, ``signoff sim
  signoff/hoysel.toml model`` at 47b1ba0 gave at tt (band 1, 0.930 V) bandwidth_ref50 5.137%,
  bandwidth_ref100 4.984%, peaking 0.841 and 0.941 dB, cold lock 313 and 415 cycles and relock
  up to 197 cycles against the specification's 200, and at ss_hot (band 0, 0.858 V)
  bandwidth_ref50 5.061%, bandwidth_ref100 4.869%, peaking 0.679 and 0.722 dB, relock up to 130
  cycles and supply_ripple_jitter 41.52 ps (92.0 ps at b544bd4). At ff_cold (band 5, 0.935 V)
  two rows missed: relock 201 cycles against 200 (relock_long_standby_50, no relock within 200
  cycles) and reference_loss 1 case (reference_long_loss, the band moved from 5 to 4), with
  bandwidth_ref50 5.29%, bandwidth_ref100 5.027%, peaking 1.141 and 0.991 dB and cold lock up to
  452 cycles. The relock at tt has 1.5% of margin. C1's refit brought both back (Open ring,
  divider and C1 bank, C1 on the wider ring).

Loop model
----------

- **The small-signal transfer depended on the sign of the kick.** The first model interpolated
  vbp_current_a linearly in the offset, so the node's conductance jumped at every table point,
  and a table with a point at zero offset gave a different gm_r for a kick of either sign (0.99
  and 1.1 times gm_r in the example parameters of the tests). The bandwidth from a 2 ps phase
  step then moved from 3.85% to 4.06% of fref when the band around rest that is solved in
  closed form shrank from 1 mV to 10 uV (band 3 at 100 MHz, example parameters). The offset
  axis is now a monotone cubic, and the same two settings agree within 0.3%.
- **Pump 1's DC currents gave the model a standing phase offset the transistors do not have.**
  The model took pump 1's charge per aligned cycle as its DC currents over the reset pulse,
  (15.4 - 17.2 uA) times 223 ps at tt, which is -0.41 fC and holds the model's loop some 25 ps
  below the transistors'. A transient deck of pump 1 driven by the PFD's own pulses
  at the corner (Loop model) gives +0.17, +0.21 and -0.06 fC at tt, ss_hot and ff_cold against
  -0.41, -0.36 and -0.66 fC from the DC currents, and a current between pulses of 0.02, 0.03
  and 4.2 nA at the start level (loop bench runs at commits 641e7fd, f32610a and 4870be4). With the
  measured charge, the mean phase error over cycles 40 to 49 of the run without a step is
  -11.0 ps in the model against -10.5 ps in the transistors at tt, where the DC currents gave
  -45.1 ps.
- **The model's acquisition departed from the transistors by up to 210 ps at ss_hot.** The
  tuning curves were straight lines between points 0.20 to 0.23 V apart. At ss_hot band 1 the
  line gives 795.0 MHz at the start level of 0.8606 V, where the level fit timed the core's own
  ring at 800.7 MHz, and 0.7% is 57 ps of phase a reference cycle. The model then ran 274 ps
  late at cycle 7 where the transistors were 65 ps late. The same lines gave a K_v 8% under the
  measured one at tt (1.63 against 1.77 GHz/V), because K_v came from differences between
  neighbouring points. The curves are now monotone cubics through the logarithm of the
  frequency, with K_v from their slope (799.2 MHz at the same point, and 1.51 GHz/V against
  the gain deck's 1.50 GHz/V). The loop bench also scales the band's curve so that it runs at the frequency that
  its level fit timed, and starts the model from the first feedback edge after the PFD's
  release, because the ring runs fast for its first few nanoseconds after the .ic (58 ps over
  the first divider period at tt), which the model does not follow.
- **Pump 2's charge moved the ring by 0.08%.** With pump 1 mended and the band anchored, the
  model still ran about 0.1% fast at tt and ss_hot: scaling its band by -0.05 to -0.1% brought
  the acquisition from 17 and 23 ps down to 9 ps. Pump 2's measured charge of an aligned
  decision is +0.63 fC at tt and +0.76 fC at ss_hot against -1.65 and -1.45 fC from its DC
  currents, and the difference, 2.3 fC every 10 ns, holds vbp about 1 mV above rest through
  gm_r, which slows the ring by K_p times that. The model now takes pump 2's charge from the
  same deck as pump 1's.

  The table gives the row's figure for the 200 ps and the 1.5 ns step and the acquisition's RMS
  difference over cycles 0 to 49, each change added to those above it. The tt and ss_hot
  columns are ``benches/loop.py --replay`` on the transistor runs of ``signoff sim`` at commits
  638c6c4 (tt) and b4ca9f7 (ss_hot), whose steps came at cycle 50, with the block figures of
  the runs at commits 641e7fd (tt) and f32610a (ss_hot), which hold pump 2's charge. The ff_cold
  column is the run at commit 4870be4, with the steps at cycle 40.

  ====================================  ==================  ==================  ==================
  Model                                 tt                  ss_hot              ff_cold
  ====================================  ==================  ==================  ==================
  Whole trajectories, DC currents       57.2, 6.0%, 36 ps   27.8, 5.7%, 135 ps  56.2, 6.9%, 114 ps
  Twin run without the step             5.5, 1.5%, 36 ps    1.6, 2.3%, 135 ps   8.2, 3.7%, 114 ps
  Pump 1's measured charge              1.4, 3.1%, 19 ps    4.3, 3.3%, 150 ps   4.6, 1.6%, 101 ps
  Start at the first compared edge      1.4, 3.1%, 8 ps     4.5, 3.3%, 150 ps   4.3, 2.1%, 94 ps
  Cubic tuning curves                   2.3, 3.5%, 33 ps    3.9, 2.9%, 27 ps    2.3, 3.9%, 57 ps
  Band anchored to the level fit        2.5, 3.6%, 18 ps    2.9, 2.6%, 23 ps    1.6, 5.4%, 9 ps
  Pump 2's measured charge              2.0, 2.6%, 7 ps     2.2, 2.1%, 9 ps     2.9, 3.7%, 7 ps
  ====================================  ==================  ==================  ==================

- **The spur row took the model's own ripple.** spur_dbc read the fundamental of the model's vbp
  offset in lock (155 uV at tt), while vbp on the pump bench reads several times that under
  mismatch (0.33 to 0.71 mV at tt with aligned edges, ``signoff sim signoff/hoysel.toml pfd_pump
  --corner tt`` at fcacdf5). The model bench now takes the ripple from transistors. A deck of the
  loop without the ring (PFD, pump 1 into C1 through a meter, the four pump-2 cells into vbp,
  loop_cap and bias_gen) runs at the searched band and its 800 MHz vctrl, on the corner's header
  with the kit's mismatch switched on, for seeds 1 to 10. Each seed runs twice with the same draw:

  * five cycles with the feedback 100 and 50 ps early, aligned, and 50 and 100 ps late give pump
    1's charge a cycle, and a quadratic through the points around its sign change gives the
    zero-charge offset,
  * four cycles at that offset follow, and vbp's fundamental over the last two, with a straight
    drift fitted beside it, is the sample's ripple.

  spur_dbc takes the worst sample with the fitted K_p, and the model's own figure stays beside it
  as spur_model_dbc. The ripple samples cost 2.3 to 3.0 CPU minutes a corner (spur_cpu_min)
  with the machine under load.
- **The ripple follows the lock offset steeply.** Pump 2's net charge a cycle sets nearly all of
  vbp's fundamental, and pump 2 is four cells, so 0.1 fC of pump 1 charge left in each lock cycle
  moves the ripple by about 0.2 mV. A straight line between the two cycles at 100 ps left up to
  0.11 fC and put seed 9 at tt at 1136 uV against 896 uV with the quadratic (hand runs of the
  deck). The quadratic leaves at most 0.022 fC (spur_lock_residual_fc), and the bench fails a seed
  above 5% of pump 1's charge across 100 ps.
- **The zero-charge offset moved with the BLAS kernels.** The quadratic's zero was first taken
  from its fitted coefficients (numpy's least-squares fit and the companion matrix's roots).
  Where pump 1's charge is nearly straight in the offset, the leading coefficient is a rounding
  residue and the root can land anywhere in the bracket. The unit test failed that way in the
  design review's runs with OPENBLAS_CORETYPE and OPENBLAS_L2_SIZE unset. The zero now comes
  from bisecting the same quadratic, written in Newton form on the bracket's own points, between
  the measured signs. The unit tests hold straight curves perturbed by a few ulps, of both slopes
  and with the zero at 159 places across the grid, to 1e-9 ns, where the old code missed them.
  ``make unit`` at 7d4918c passed its 407 tests both with the two variables unset and as the
  machine sets them.
- **A mismatch sample stopped on a false operating point.** Seed 9 at ss_hot settled with
  up_long_b at -245 V and up_drain at 9.2 kV across the PFD's xhigh_po watch resistor, and its
  transient stopped on a time step too small (at 21fee12 it is still the one seed that fails its
  first run). A ``.nodeset`` of every node from the nominal operating point cured it. Given to
  every seed, it left seed 8 at tt with vbp at 1.44 V against 0.94 V and a pump charge that never
  crossed zero, which we took at first for a second state of bias_gen. It was not one. The design
  review's rerun of that deck (Review of the specification's last parts) found that the
  operating point had failed and that ngspice's transient fallback had dropped the ``.ic`` on
  vctrl, so vctrl started at 1.764 V and vbp followed it. Its DC sweeps of vctrl up and down at
  the three corners, with pump 2 attached, show one state and no hysteresis. Those are the
  review's runs, and we have not repeated them. A seed now runs as it is and, only when its
  run fails, again from the nominal point. The bench fails when a sample's vbp at time zero lies
  more than 0.1 V from the nominal one (mismatch moves it by about 15 mV) or when the two runs of
  a seed start from different points.
- **The deck leaves the ring out.** vbp then carries about 60 fF against 209 fF in the core
  (the model bench's vbp_cap_ff less the loop bench's ring_vbp_load_ff at tt, CI run at
  f0952dc). With gm_r at 0.22 mS the node's impedance at 100 MHz is then about 15% higher than in
  the core, and the ripple reads high by about as much. This is an estimate from those figures,
  not a run.

  The table gives the row before (the model's own ripple, clean-clone CI at f0952dc) and after
  (``signoff sim signoff/hoysel.toml model --corner CORNER`` at 21fee12, one corner at a time,
  two simulators). Every other figure of the bench, apart from its CPU and wall times, printed
  the same values as in that CI run.

  ========  =====================  =======================  ==================  ==========
  Corner    Before (dBc, ripple)   Worst sample (seed)      Least sample        spur_dbc
  ========  =====================  =======================  ==================  ==========
  tt        -65.18, 155 uV         996 uV (2)               638 uV              -49.05
  ss_hot    -64.99, 176 uV         1839 uV (9)              1251 uV             -44.59
  ff_cold   -67.91, 123 uV         1029 uV (2)              762 uV              -49.48
  ========  =====================  =======================  ==================  ==========

- **The model closed from the preset's level, not from where the release left vctrl.** The
  preset's switches stepped vctrl by 5 to 28 mV as they opened (Preset and standby), and the
  model ignored it. The model bench now releases each preset from its level at codes 0 and 7
  (``preset_release_v``), and the model steps vctrl by the released level less the preset's level
  when the select returns to off. A band between the codes takes the step interpolated in 1/C1,
  because the old drivers' steps at tt were a fixed charge within 4% (0.77 pC for the middle
  preset, 0.57 to 0.58 pC for the fast edge and 0.64 to 0.66 pC for the slow edge at codes 0 and
  7, with C1 at 31.2 and 91.6 pF). relock is now also printed at 50 MHz, after a short and a
  long standby, and each cycle count follows a comment line that names its case and reference.

  The matched switches' column is ``signoff sim signoff/hoysel.toml model --corner CORNER`` on
  the tree of commit 045741e, one corner at a time with two simulators. The other columns are
  hand runs of ``tb/acquire.py`` on the parameter files of those runs, with the step set to zero
  (the model before this change) and with the steps of the old drivers from the preset bench.
  Every other figure of the model bench printed the same values as the model bench of the tree
  before this change, apart from CPU times and the released levels, which are new.

  ===============================  =================  =================  =================
  Cycles at tt, ss_hot, ff_cold    Zero step          Matched switches   Old steps
  ===============================  =================  =================  =================
  cold_lock_50                     230, 335, 399      250, 336, 427      238, 323, 322
  cold_lock_100                    302, 376, 344      303, 376, 331      235, 367, 237
  relock_short_standby             39, 44, 39         39, 44, 39         39, 44, 72
  relock_long_standby              150, 177, 193      151, 177, 180      82, 168, 85
  relock_short_standby_50          40, 57, 39         39, 57, 39         39, 57, 39
  relock_long_standby_50           79, 184, 188       98, 185, 170       84, 172, failed
  ===============================  =================  =================  =================

  The old steps would have failed relock at ff_cold, where the long standby at 50 MHz found no
  relock within 200 cycles. With the matched switches the step is at most 4.5 mV, yet the lock
  times still move by up to 28 cycles against a zero step. Lock needs 24 quiet cycles in a row,
  so a step that breaks one run of quiet cycles late adds nearly a whole run, and the times move
  in either direction. The largest is cold_lock_50 at ff_cold (427 against 399, 173 cycles
  inside the specification's 600). relock after the long standby at 50 MHz reads 185 at ss_hot
  and 170 at ff_cold, 15 and 30 cycles inside the specification's 200.
- **The ring model's table of the vbp curve missed it at rest by 0.24 mV.** The loop bench's
  ring model reads the curve g from a table of 81 even points across the offset range, and the
  chords across g's bends 10 mV either side of rest passed 0.24 mV below zero at rest with the
  tt parameter file regenerated for this change. The ring model then ran 0.021% slow at rest,
  and its known-answer test (0.02%) failed, where the earlier tt file had left 0.018%. The table
  now takes g's own points as well, and the same test reads 0.003% (``pytest
  tests/test_loop_bench.py``). The loop bench was not rerun on it.
- **divider_drops_edges_original no longer locks on the regenerated tt file.** Its divider limit
  (1.15 times 8 x ref and 3% more, 948 MHz) lies inside the ring's pull-in overshoot, as the case's
  comment says, and on the tt parameter file from the model bench at 045741e the first lock with
  that limit is never flagged within 600 cycles. A zero release step fails the same way, and the
  earlier tt file passes (hand runs of the two divider cases). divider_drops_edges, whose floor
  clears the overshoot, passes, so the original case is listed as a miss in the logic bench
  (``signoff sim signoff/hoysel.toml logic``: 32 cases, no failure, one listed miss).

- **One gain ratio set the 50 MHz loop at ss_hot.** The model took K_p as the operating point's
  K_p/K_v times each band's K_v, in every band and at every level. At ss_hot that point is band
  0 at 0.754 V, near the fast window edge, where the ratio is 0.591, and band 2, which the
  search picks at 50 MHz, locks at 0.906 V, where its own ratio is 0.418 (Model bench). With the
  borrowed ratio the model gave band 2 damping near 1.9 and 7.80% of bandwidth, and the notes on
  C1 (C1 on the extracted ring) put the miss on the proportional path. The parameter file now
  carries ``kp_over_kv`` as a table over bands and the two frequencies, and the model
  interpolates it linearly in each band's frequency (Loop model, Equations). The reader fails a
  scalar, a short or garbled table and garbled columns (``tests/test_parameters.py``).
- **The measured ratios move bands that the search does not pick.** Bands near the slow window
  edge now take a smaller ratio and bands near the fast edge a larger one. At 100 MHz bands 2
  and 3 at tt, at damping 1.09 and 1.01 with one ratio, now read 1.52 and 1.85. At 50 MHz band 0
  at tt drops from damping 1.21 to 0.84 with 1.65 dB of peaking, and bands 1 to 3 there read
  1.01 to 1.10. At ss_hot band 5 at 50 MHz reads 6.44% of bandwidth. None of these is the
  searched band, so no row reads them, but ``peaking_ref50_every_band_highest_db`` (1.653 at tt)
  and ``bandwidth_ref50_every_band_highest_pct`` (6.441 at ss_hot) print them.
- **The ripple stretch misses at ss_hot with any vbp capacitance that the pole rule allows.**
  On the wider ring supply_ripple_jitter reads 32.29, 40.96 and 33.96 ps at tt, ss_hot and
  ff_cold against the specification's 15 ps (model bench at the three corners on 7bcf193). Pump
  2's kick each cycle moves vbp at its pole, and more capacitance on vbp spreads it. Three
  attempts were run on the model alone (``ripple_jitter_pp_ps`` on those parameter files with
  vbp_cap_f raised, 0.24 pF as measured):

  ===========  ===========================  ===========================
  Added (pF)   Ripple jitter (ps), tt,      vbp pole (MHz), tt,
               ss_hot, ff_cold              ss_hot, ff_cold
  ===========  ===========================  ===========================
  0.3          16.49, 26.21, 19.61          65, 51, 90
  0.4          14.90, 24.87, 17.02          55, 43, 76
  0.5          14.20, 23.77, 15.10          48, 38, 66
  ===========  ===========================  ===========================

  The pole rule of the plan review (DR11) keeps the vbp pole at ten times the loop bandwidth,
  about 48 MHz at ss_hot, and 0.3 pF already takes ss_hot to 51 MHz while its ripple stays at
  26 ps. Even 4 pF more, far past the rule, leaves 20.13 ps at ss_hot (12.08 ps at tt), so the
  rest there comes from the ring's own answer to the supply and not from the kick. No capacitor
  was added, and the row stays the stretch miss that it was.

Preset and standby
------------------

- **Middle level 40 mV low.** The first preset had pull-up pfets twice as wide as the pull-down
  nfets, and their resistance was twice the nfets' (about 55 against 25 Ohm, worked back from the
  levels), so the middle level read 0.860 V and the slow edge 1.150 V at tt (hand-run preset
  deck). Each far switch is now half its near switch, so the switch resistances scale with the
  arms that they end, and the near pfet is sized to the near nfet at tt. The levels are 0.8997,
  0.5995 and 1.2000 V at tt.
- **Preset from the clamp floor took 20 cycles.** Started at 0.40 V, the fast-edge level overshot
  to 0.622 V and crept back for over 200 ns at tt. loop_cap's clamp still sourced 94 uA at 0.62 V
  after 100 ns, because the tail of its amplifier, with its gate on the 6/11 tap, sat below the
  pfet's threshold and carried tens of nA, while vctrl had bootstrapped the clamp gate up to
  1.42 V. The tail's gate is now on the floor tap (3/11), which gives about 0.5 uA, and the clamp
  lets go within 20 ns at tt and ss_hot and within 50 ns at ff_cold (hand-run loop_cap deck with
  vctrl stepped from 0.40 to 0.62 V). The clamp's 1 uA point moved up by about 5 mV, to 0.490,
  0.464 and 0.515 V at tt, ss_hot and ff_cold (hand-run DC sweep), and the supply bench reads
  -0.478% at tt (``signoff sim``, against -0.477% before).
- **Off leakage of 125 nA at 125 C.** With pfet_01v8 switches at l = 0.15 the off preset sourced
  125 nA into vctrl at ss_hot, 1.8 mV/us on C1 at code 7. pfet_01v8_hvt cut that to 2.7 nA, but
  at ff_cold its resistance was three times that of pfet_01v8 (70 against 24 Ohm at w = 120 in
  5 um fingers), which pulled the middle level down to 0.844 V. The pull-ups are now pfet_01v8 at
  l = 0.25, which leaks about 8.6 pA/um at ss_hot against 455 pA/um at l = 0.15, for 1.6 times the
  resistance (hand-run deck of single 10 um devices).
- **The preset sets the standby drift at 125 C.** The off preset sinks 588 pA from vctrl at
  ss_hot (its pull-down nfets sink 1.3 nA and its pull-ups source 0.7 nA, hand-run with one side
  removed), and the held vctrl drifts by -8.3 mV in 1 ms at code 7. Without the preset the same
  deck drifts by -0.64 mV (hand-run). Pump 1's hold isolates C1 well, and the drift is two orders
  of magnitude below the 0.5 to 1 mV/us that the plan expected for an unisolated C1. Stacked
  pull-down nfets of the same resistance, four times the area, leaked more (886 pA), so the nfets
  are left single. The drift stays far inside the 10 us row.
- **A stopped reference let vctrl climb.** With the reference stopped in lock the PFD is left
  with DN high and UP low, and without hold pump 1 and pump 2 charged vctrl from 0.940 to
  1.346 V in 3 us at tt (a hand-run copy of the hold deck below with hold low, bias running).
  The logic now holds both pumps once the reference is lost. The standby bench runs the same
  blocks as pll_core joins them (pump 1, the four pump-2 cells, loop_cap, bias_gen with pd low
  and the preset off) with hold high, from vctrl at 0.94 V. Row ref_loss_hold_drift takes code 0,
  which has a third of code 7's capacitance on vctrl. The drift is taken against the ``.ic``
  level, so a failed operating point whose fallback drops the ``.ic`` would show as a large
  drift. The figures come from ``signoff sim signoff/hoysel.toml standby --corner CORNER`` at
  0ac3175, and every other row of the bench printed the values of the README's results table.

  ========  ===================  ===================  ========  Corner    Code 0, 3 us (mV)    Code 7, 3 us (mV)    bench_cpu_min
  ========  ===================  ===================  ===============
  tt        +0.0025              +0.0009              0.27
  ss_hot    +0.121               +0.041               0.24
  ff_cold   +0.0001              0.0000               0.20
  ========  ===================  ===================  ===============

  The held vctrl only rises at every corner (it never falls below 0.94 V in the run). We take
  the cause to be each pump's off hold pfet, which has vdd less vctrl across it while DN keeps
  the source switch on, but have not run it apart.

- **Releasing the preset stepped vctrl by up to 25 mV.** The preset turns off on the edge that
  releases the divider, and at tt the middle preset at code 0 left vctrl 24.6 mV above its level
  50 to 100 ns later. The step was not charge injection. The nfet switch opened 0.43 ns before the
  pfet switch for the middle preset and 0.50 ns before it for the fast edge (gates crossing 0.45 V
  from their rails, hand-run deck of the preset at code 0), because the pfet gates carry about ten
  times the nfet gate area. Meanwhile vctrl was tied to vdd through one arm, about 86 mV/ns on C1
  at code 0. Weaker drivers on every turn-off edge made it far worse (+499 mV), because the pfet
  gates then opened last by several nanoseconds. Now only the nfet gates are pulled off slowly, by
  a 0.55 um driver for the near switch and 0.6 um long NOR pull-downs for the far one, and the
  switches open together within the corners' spread. The turn-on edges are unchanged.

  The table gives the step (released level less the level before release) from the preset bench.
  The columns before the change are hand runs of this bench's deck, on the netlists of the runs
  after it with the old switch drivers put back. The others are ``signoff sim signoff/hoysel.toml
  preset --corner CORNER`` on the tree of commit 045741e. The rows hold each step within 5 mV.

  ======================  ========  ========  ========  ========  ========  ========
  Step (mV)               Before                        After
  ----------------------  ----------------------------  ----------------------------
  Preset and code         tt        ss_hot    ff_cold   tt        ss_hot    ff_cold
  ======================  ========  ========  ========  ========  ========  ========
  Middle, code 0          +24.60    +23.12    +27.72    -0.66     -2.87     +1.95
  Middle, code 7          +8.42     +7.83     +9.52     -0.24     -1.08     +0.67
  Fast edge, code 0       +18.65    +17.51    +20.86    +1.75     -0.03     +4.09
  Fast edge, code 7       +6.20     +4.96     +7.14     +0.41     -1.05     +1.39
  Slow edge, code 0       +20.37    +19.13    +22.77    -0.70     -4.47     +1.31
  Slow edge, code 7       +7.18     +7.60     +7.84     -0.05     -0.48     +0.46
  ======================  ========  ========  ========  ========  ========  ========

  The nfets open last at ss_hot and first at ff_cold, so the steps change sign between them. The
  slow edge at code 0 and ss_hot lies 0.53 mV inside its bound. Settling is unchanged within
  0.03 cycles at tt (6.85, 10.40 and 10.50 cycles for the middle, fast and slow levels), and reads
  9.61, 13.71 and 14.26 cycles at ss_hot and 5.14, 7.79 and 7.79 at ff_cold.
- **The preset bench's operating point failed once the code-0 starts were added.** ngspice then
  fell back to a transient start and dropped every ``.ic``, so the settling counts at tt read
  8.24, 11.64 and 9.69 cycles from wrong starts, and the bench still printed them. The floating
  plates of C1 at code 0 now get a ``.nodeset``, the operating point may take 500 iterations, and
  the deck stops without figures when any start was not kept. The bench takes 0.31 to 0.48 CPU
  minutes a corner, against 0.15 before (hand run at tt).

Control logic
-------------

Figures below are from the logic bench (``benches/logic.py``) with the model's hand-made example
parameters (``tests/cases/model_parameters.json``) in place of the tt parameter file.

- **Closing from the slow window edge read as lost divider edges.** At 50 MHz the search ended on
  band 7, still too fast at the middle preset, and the recount at the slow edge passed. The loop
  then closed from that edge with the ring at about 240 MHz against 400 MHz, two closed-loop
  windows read under three quarters of the target, and the logic restarted the search over and
  over, so no lock was flagged within 600 cycles. After a passing band-7 recount the preset now
  returns to the middle for 16 cycles and the loop closes from there. The loop therefore always
  closes with the ring at or above the target, and only lost edges can read far too slow. The
  select kept for standby exit is the one the loop closed from. Cold lock at 50 MHz now takes
  432 cycles.
- **A divider that drops to half its rate gives a lock at twice the frequency.** The model's
  divider divides by 16 above its limit. In a scratch run (100 MHz, band 3, limit lowered to
  1.3 GHz, vctrl pulled to the clamp for five cycles) the ring settled at 1600 MHz with fb at
  100 MHz and the lock flag up. The logic counts fb only, so it can't see this, and the divider's
  margin over the ring's highest frequency (DR5) has to prevent it. The logic bench's divider
  case holds vctrl where the ring runs between the lowered limit and 1.4 times the target, where
  fb reads far too slow and the restart must follow.
- **The divider case held vctrl but not the ring.** With the tt parameter file
  (``tb/model_tt.json``) the case failed: no restart within 200 cycles with vctrl held at 0.778 V.
  Counting fb in a scratch copy of the case showed the ring at 1264 MHz against the 1083 MHz that
  the held level gives at rest, so fb read 24 edges in a 32-cycle window, exactly at the restart
  threshold and not under it. With fb slow the PFD holds UP for most of each cycle, and pump 2's
  kick on vbp lifts the ring by about a sixth. The case now moves the held level along the band's
  curve by the ring's measured excess, up to four rounds of three search windows, until the ring
  itself runs at 1.08 times the lowered limit. The logic then restarted 162 cycles after the hold
  began and locked again 449 cycles later. Released instead at the clamp, the ring ran at
  1528 MHz, fb read 30 edges, and the logic flagged a calibration failure at the lock time-out.
  That is why the divider's margin over the ring's highest frequency, not the restart rule, has
  to keep the divider from dropping edges.

- **After the restart the loop ran away past the lowered limit.** With the wider band bank
  (Crossings) the tt search ends on band 2, whose middle preset gives 815 MHz, and the divider
  case's limit of 1.03 times 1.15 times the target (947 MHz) sat only 16% above it. In the
  logic bench at commit a59d6f6 the case restarted as it should, but the loop then closed with
  its first feedback edge late. The model's divider gives its first rise within a ring cycle of
  its release and the next one eight cycles on, so the first UP pulse is up to a ring period
  long, and pump 2's kick lifted the ring to 1046 MHz within three cycles, over the limit. The
  divider then passed every other edge and the loop ran to the clamp (1451 MHz), where fb reads
  29 of 32 edges, so the logic flagged a calibration failure at the lock time-out (a trace of
  the case in a scratch copy of the harness). The first close of the same case had started
  with a DN pulse and locked. A limit inside the loop's own pull-in overshoot tests a divider
  the loop can never lock with, whatever the logic does, so the floor of the limit is now 1.3
  times the target, the ring is held at 1.05 times the limit, and the case checks that this is
  under 1.45 times the target, where fb still reads under three quarters. With the tt parameter
  file of that commit's model bench the case restarted 179 cycles after the hold began and
  locked again 419 cycles later.

The items below use the tt parameter file (``tb/model_tt.json``). Figures after each change are
from ``signoff sim signoff/hoysel.toml logic --corner tt`` at commit f44f446, and figures before
it from scratch runs of the same cases with the RTL of commit 2eb8f04.

- **Clearing an override written before enable closed on a band that was never searched.** With
  an override at enable the bias step leaves the search code at zero, and clearing the override
  once locked was taken as a band change onto that code. At 50 MHz, where the search gives
  band 5, the loop locked on band 6 written at enable after 166 cycles, and after the clear it
  relocked on band 0 at 1.146 V within 135 cycles, with no search. At 100 MHz the search gives
  band 0, the same code that the bias step leaves, so the loop closed on the right band by
  chance and only the missing search showed the fault. pll_ctrl now keeps a flag for a
  completed search (``search_done``), cleared whenever the code is reset. Without it and without
  an override, the closed loop runs the preset and the search, a standby exit runs the whole
  cold sequence, and a preset ends in the search instead of a close. The cases
  override_cleared_50 and override_cleared_100 now see the search and lock on bands 5 and 0,
  235 and 262 cycles after the clear.
- **An override cleared in standby or during the preset also missed the search.** Two more
  cases at 50 MHz write band 6 at enable. One clears it during a 100-cycle standby after lock,
  and before the change the exit closed on band 0 after the bias, locked 155 cycles after the
  exit. The other clears it halfway through the first preset, and the search then counted its
  first window on band 6, which the bias step had put on the ring, and locked on band 3 after
  342 cycles. The standby exit now runs the whole cold sequence when no search has completed,
  and the search sets its first trial band itself. Both cases now lock on band 5, 240 cycles
  after the exit and 244 cycles after the enable.
- **Loss of lock through the wide flags had no case.** The loss case steps the reference by 60%
  of a period, which always slips, so the rule of four wide flags in a row never fired. The
  case loss_without_slip steps the reference by 35% at 100 MHz and reads the logic's fb count
  and wide run, which no register shows. The lock dropped 6 cycles after the step with the wide
  run at its limit and exactly one fb edge in every locked cycle, the interrupt was raised,
  and the loop relocked 86 cycles after the step. In scratch runs of the case with other steps,
  20% kept the lock, 30 to 45% lost it without a slip, and 60% slipped.
- **The divider case's first stimulus passes on today's model.** The first divider case, with
  the limit at 1.03 times 1.15 times the target (947.6 MHz) and the ring held at 1.08 times
  the limit, failed at commit a59d6f6 as described above. It runs again as
  divider_drops_edges_original beside the case with the 1.3 floor. With today's tt parameter
  file the search gives band 0 at 100 MHz, and the case restarted 125 cycles after the hold
  began and locked again 385 cycles later, so it is a passing case and not a listed miss. A
  scratch run of both cases with the parameter file of commit b18e1ec (band 2 at 100 MHz)
  passed the first stimulus as well, while divider_drops_edges failed there with no restart
  and vctrl held at the clamp (0.400 V). We have not traced that failure, because that
  parameter file is no longer the bench's.
- **Listed misses.** A logic case that fails for a known reason outside the logic is kept in
  ``MISSES`` in ``benches/logic.py`` with its reason. It is run and printed every time with the
  reason and does not count in failures. One that passes or does not run counts as a failure,
  and the bench prints listed_misses. The list is empty at commit f44f446.

The items below concern a lost reference. Figures are from commit c06f7d5. The lost-reference
cases (``tb/test_reference.py``) were run alone through ``run_cases`` of ``tb/simulate.py`` with
the parameter files that ``signoff sim signoff/hoysel.toml model`` wrote at tt, ss_hot and
ff_cold for the tree this work started from (commit baff1c5, blocks on the schematic), and the
whole set through ``tb/acquire.py`` with the same files.

- **A stopped reference was never reported.** Every flop of pll_ctrl but the feedback Gray count
  runs on clk_ref, so with the reference stopped in lock STATUS kept reading locked, no interrupt
  was raised and DN stayed up while the ring ran on. The design review (Review of the
  specification's last parts) found vctrl climbing from 0.940 to 1.346 V in 3 us on transistors
  at tt, with clk_out at 249 MHz. pll_ctrl now watches the reference from the clk_fb domain. A
  three-bit Gray count of reference edges is synchronised on the falling fb edge, and a shift
  register counts the fb edges since it last moved. After 10 such edges a flag reads the locked
  bit as 0, sets REF_LOST as read, raises irq through a flop of its own when enabled, and holds
  both pumps. None of this needs a reference edge. The flag reaches the reference side as a
  request that stays up until that side acknowledges it. On the return a loss of under 511 fb
  edges closes on the held vctrl, and a longer one or one during the search runs the preset and
  the search.
- **The limit of 10 fb edges.** The divider gives at most 6.1 fb edges in a reference cycle
  (304 MHz against 50 MHz) and the synchroniser can add one, so the count reaches at most 7 while
  the reference runs. The flag then comes at most 14 fb edges after the last reference edge, or
  15 with a metastable first stage. DN pumps until the hold, so on the model vctrl climbs 45 to 64 mV before
  C1 is held (table below), and the loop closes from there. The slow_reference case runs the
  search at about 10 MHz, where its fastest trial (band 4 at the middle preset) gives 5.7 fb edges
  a reference cycle at tt and 6.7 at ff_cold. The watch stays quiet there and the case still ends
  in a calibration failure. A trial band with more than nine fb edges a reference cycle reads as
  a lost reference and restarts the search, and the fourth such loss before a count window
  finishes fails the calibration (Damping at the cold crossings).
- **A toggle can read as stopped.** We first meant to synchronise a toggle of clk_ref. With fb
  near half the reference rate, every fb edge samples the toggle at the same level, so a trial
  band near half the target would read as a lost reference. No run showed this, because it
  follows from the sampling alone. The Gray count of three bits reads as stopped only when every
  fb period holds a multiple of eight reference edges, which needs the ring below an eighth of
  the target.
- **A binary count of 511 fb edges missed the fb period.** At commit 7114ccd the watch counted
  fb edges in one saturating 9-bit counter, and ``make flow`` gave -0.89 ns at the slow corner on
  its own increment (``quiet_edges[2]``, 5.50 ns arrival against 4.61 ns required). The 10-edge
  limit is now a shift register, and the long count a 9-bit LFSR from zero, which reaches 9'h100
  after 510 edges, with its compare registered. ``make flow`` at c06f7d5 met every path (Flow).
- **The feedback side could keep its flags after the return.** The feedback side drops its
  request when it sees the acknowledge, but the reference side may hold the divider at once (the
  preset after a loss in the search, FAILED, OFF or standby), which stops clk_fb. The hold, irq and
  REF_LOST then stayed up until the divider ran again, and a write to clear REF_LOST did nothing.
  We found this while reading the design, not in a run. The reference side now resets the
  feedback side's handshake one cycle after its acknowledge while the divider is held, and
  releases that reset no later than the divider, while clk_fb is still stopped. The case with a
  loss in the search goes through this reset (the preset holds the divider for 16 cycles after the
  return), but no case stops the divider for good after a loss.

- **One lost reference was reported twice.** The driver's case that stops the reference
  (``driver_reference_lost``) failed once the watch and the driver were joined (logic bench at
  tt, commit 89b2f37 before this fix). The register bus runs on the reference, so the interrupt
  routine's clear of REF_LOST is taken on one of the first reference edges back, while the live
  flag still reads 1. The reference side learns of the loss two edges later through its
  synchroniser and set the sticky bit again, and irq rose a second time. A clear of REF_LOST
  written while the sticky bit is still 0 now takes the loss that is on its way (``loss_cleared``),
  masks the live flag in the read and in irq, and stands until the request has gone. A clear
  written with no loss in flight drops on the next edge. With it every one of the 36 cases of
  the logic bench passed at tt. ``make flow`` on that RTL gave no violation, setup slack 0.13 ns
  at slow and 1.39 ns at fast, and hold slack 0.28 ns at slow and 0.09 ns at fast (3.69 minutes
  of wall time, 5.03 CPU minutes, flow bench on the run's reports).

The four cases at each corner, all at a 100 MHz reference, are below. The vctrl rise is the
model's climb from the last reference edge to the hold.

=======  ==========  ==========  ===============  ==============  ===============  =======
Corner   Flag after  vctrl rise  200-edge loss,   600-edge loss,  Loss in search,  CPU (s)
         (fb edges)  (mV)        relock (cycles)  lock (cycles)   lock (cycles)
=======  ==========  ==========  ===============  ==============  ===============  =======
tt       14          51.2        118              295             295              12.4
ss_hot   13          64.2        161              370             369              16.4
ff_cold  14          44.9        132              334             332              10.7
=======  ==========  ==========  ===============  ==============  ===============  =======

The flag, the cleared locked bit, irq and the hold came on the same fb edge at every corner,
and vctrl did not move while held (the model holds C1 exactly). Every loss after lock kept the
band that the search had given. ``tb/acquire.py`` printed ``reference_loss_failures = 0`` at each
corner, and its other figures matched those of the model bench runs that wrote the parameter
files (cold lock 230 and 302 cycles at tt, 335 and 376 at ss_hot, 344 and 399 at ff_cold). The
four cases add the CPU seconds in the table, Icarus's build included, to each corner's model
bench. ``signoff sim signoff/hoysel.toml logic --corner tt`` passed
its 34 cases with 0 unknown outputs in the reset test (1.27 CPU minutes). With
``tests/faults/gray_count_rising_edge.patch`` applied to a copy of the tree, ``benches/logic.py``
failed 3 of its 34 cases (cold_lock_50, loss_without_slip and band_0_fast_edge).

We also ran ``benches/logic.py`` with the ss_hot and ff_cold parameter files, which CI doesn't
do. All four lost-reference cases passed. At ss_hot loss_without_slip, divider_drops_edges and
divider_drops_edges_original failed, and at ff_cold divider_drops_edges_original failed. The
same cases fail in the same way with the RTL and cases of commit baff1c5 and these parameter
files, so the watch did not cause them. We have not traced them.

Scratch copies of the RTL of commit 7114ccd showed that the cases catch the faults they are
aimed at. With a limit of 13 edges all four failed at the 16-edge check. With the long flag tied
low the long loss closed without a search, and without the restart in the search that case
failed too. With the LFSR of c06f7d5 a stop of 505 fb edges read as short and one of 520 as long.

Flow
~~~~

``make flow`` takes ``rtl/pll_ctrl.sv`` through the kit's stock OpenROAD flow on sky130hd
(``flow/run.sh`` with ``flow/config.mk`` and ``flow/pll_ctrl.sdc``), and the flow bench reads its
reports. The flow repairs and reports at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) libraries, and the SDC puts a 5% derate, early and late, on cells and nets. clk_ref is
timed at 100 MHz. clk_fb is timed at 333 MHz, because the logic must count it when the ring runs
away to the clamp floor. The divider works to 1.1 times the ring's highest reachable frequency,
2.2 GHz at ff_cold (ring_max of the model bench), which puts fb at up to 304 MHz. The Gray count
into clk_ref, the reference's Gray count into the fb watch, the loss handshake and the internal
resets into the fb flops are bounded at one fb period with ``set_max_delay
-ignore_clock_latency`` and have no hold check. The fb flags that reach irq, pump_hold and
reg_rdata without a reference edge get one fb period beyond the port's output delay, also with
no hold check. The PFD flags and rst_n are bounded
at 2 ns into their synchronisers in the same way. Port delays count from clk_ref's mean arrival
at the registers, with 3 ns of the cycle outside the block on every register input and output.

The figures below come from ``make flow`` at commit c06f7d5, with the reference watch,
followed by ``signoff sim signoff/hoysel.toml flow --corner tt``. The flow ran on 2 threads in
3.16 minutes of wall time and 4.42 CPU minutes. No signoff timing check was run on the layout,
because the logic has no configuration of kind block. Cells are counted in the final netlist,
which holds no fill or tap cells.

=====================================  ===========================
Figure                                 Value
=====================================  ===========================
Standard cells, without fill and taps  993 (169 flip-flops)
Die                                    143.28 um by 143.28 um
Cell area                              10250 um^2, 54% of the core
Routing, antenna, placement            0 violations
Setup slack, slow and fast             0.11 ns and 1.38 ns
Hold slack, slow and fast              0.36 ns and 0.11 ns
Shortest period, slow                  clk_ref 9.12 ns, clk_fb 2.81 ns
=====================================  ===========================

The worst setup path at the slow corner runs from the fb domain's loss flag (``ref_alarm``)
through the read mux to ``reg_rdata[0]``, with 0.11 ns left of its bound. In the fb domain the
Gray counter's own increment is worst (``fb_gray[0]``, 0.19 ns). fb's shortest period there is
2.81 ns (356 MHz), so a divider clocked faster than that at ss would miscount, but the ring
reaches only about 1.06 GHz at ss_hot. Before the reference watch the flow gave 847 cells (109
flip-flops) on a die of 127.04 um, setup slack 0.10 ns and hold slack 0.13 ns at the fast
corner.

The clean-clone CI at f0952dc ran ``make flow`` on the RTL with the completed-search flag. It gave
no violation, setup slack 0.16 ns at slow and 1.36 ns at fast, and hold slack 0.33 ns at slow and
0.11 ns at fast, in 3.08 minutes of wall time (benches/flow.py read on that clone's reports).

- **The count path missed the reference period by 2.3 ns.** With the flow's default adder
  mapping, yosys built the count and sum adders from the kit's full-adder cells as ripple
  chains, and the reference domain needed 12.3 ns at the slow corner after routing. Repair after
  the tree brought it only to -2.1 ns. With ``ADDER_MAP_FILE`` left empty, ABC maps the same
  adders for speed, and the path needs 9.53 ns.
- **pump_enable missed its output budget by 0.11 ns.** It leaves a falling-edge flop, so it has
  half a cycle, and with its delay counted from clk_ref's ideal edge at the port, the 0.85 ns of
  clock tree ahead of the flop came out of its 2 ns. The SDC now counts port delays from the
  clock's mean arrival at the registers (``at_mean_arrival`` of signoff's SDC helper), which is
  how the flow's post-tree step sources it again, and pump_enable keeps 3 ns outside the block.
- **The SDC's period was not seen by synthesis.** ORFS reads ABC's target from the first
  ``-period`` in the SDC, which here is a Tcl variable, so ABC ran with no delay target. It maps
  for speed all the same, and the change above closed the path without a target.
- **The search-start block cost the reference domain its margin.** Folding the two search
  starts into one block moved the reference domain's worst endpoint to ``direct``, through the
  synchronised Gray count, its decode, the feedback delta and the sequencer's next state. ``make
  flow`` on that RTL gave -0.06 ns at the slow corner. A repair margin of 0.3 ns
  (``SETUP_SLACK_MARGIN``) left it at -0.06 ns, because the path is logic depth rather than drive.
  The decoded count now has its own register, and the wide and outside flags a third
  synchroniser stage, so every feedback decision is one reference cycle later and the flags stay
  in step with the count. ``make flow`` on that tree gave 0.51 ns in the reference domain and
  0.10 ns overall (the clk_fb Gray increment), hold 0.11 ns at the fast corner and no violation,
  and ``signoff sim signoff/hoysel.toml logic --corner tt`` passed its 30 cases.

Noise estimate
--------------

The noise bench (``benches/noise.py``) estimates the free-running ring's phase noise, pump 1's
current noise in lock and the ring's frequency noise from its two bias nodes for the loop model.
ngspice has no periodic noise analysis and its devices are silent in transient, so each figure is
an estimate. The model bench runs it after the fit, at the band that the search picks for 800 MHz
and at the model's vctrl for that band.

The bias generator's noise reaches the ring through vbn and vbp together. The bias deck runs
.noise of a noiseless controlled source whose voltage is df/dvbn v(vbn) + df/dvbp v(vbp), so that
noise common to both nodes adds with its sign, and gives the frequency noise S_f in Hz^2/Hz. The
model shapes it as S_f / f^2 abs(1 - H)^2 like the ring's own noise. Both partial slopes are
measured on the loaded ring with vbn and vbp held by sources at the cycle's mean levels and each
stepped by 10 mV both ways with the other held (50 steps a cycle, 20 settled cycles). The deck
also runs .noise of v(vbn) and v(vbp) alone, and the bench prints the coherence of the two nodes
that follows from the three spectra. Pump 1's current noise into C1 stays weighted by K_v,
because a charge on C1 moves vctrl, and the bias generator carries that to both nodes.

Pump 2's four cells switch with pump 1 for about 200 ps each cycle and drive vbp. Its deck holds
every cell with both halves on and their output at vbp's mean level in lock, runs .noise of the
current into that node, and weights the result by the same duty as pump 1's (white part by the
duty, flicker part by its square). The model turns the current noise into a frequency noise
through vbp's own impedance, 1 / (gm_r + s C_vbp), and K_p, and shapes it as the bias nodes'
noise. ``signoff sim signoff/hoysel.toml model --corner tt`` on the tree of commit 5e314c6 (the
pump-2 deck's first run) gave 4.95e-25 A^2/Hz at 1 MHz against pump 1's 1.17e-25, and a jitter
share of 0.256 ps, 0.10% of the variance, against pump 1's 0.260 ps. jitter_rms moved from 7.996
to 8.000 ps, and the bias generator keeps 87.9% of the variance.

The frozen stage for the ring's own noise is stage 0 of the whole vco. The bias nodes and the
outputs of stages 2 to 4 are held by sources at the cycle's levels, and the outputs of stages 0
and 1 are fed their levels through inductors. Every cell is instanced by port name, read from the
netlist's subcircuit lines, so an extracted vco with another port order and no subcircuits of its
own serves as well as the schematic.

- **Noise analysis found no input.** The pump and vbp decks named a plain DC source as the noise
  input, and ngspice stopped the analysis with "ac input not found", so no spectrum was written.
  Every noise input now carries ``ac 1``.
- **Kick phases read late.** The first phase measure divided by the period that ends at the
  edge after the kick, which the kick itself had moved. The synthetic-kick test caught phases
  off by up to 0.005 cycle. The period is now taken from the two edges before the kick.
- **Doubled kicks compared at drifted phases.** With the twice-charged kicks placed after all
  the single kicks, their phases had drifted by up to 0.01 cycle from the singles', so the
  comparison leaned on the Fourier fit at the ISF's steep flank after the rising crossing. Each
  doubled kick now follows its single kick at the same planned phase, and the single's value is
  moved along the fit by the small phase difference between them. The rms change is then 7.2%
  of Gamma_rms between 2 fC and 4 fC kicks (``signoff sim`` at tt) and 3.3% between 1 fC and
  2 fC (hand-run estimate at the same point), so it is a small nonlinearity that halves with
  the charge. Between 1 fC and 2 fC kicks Gamma_rms moved by 0.15% and the phase noise at 1 MHz
  by 0.005 dB, so the bench kept 2 fC. The kicks were later cut to 1 fC (commit 1db1db3), so
  that no kick moves an edge by a quarter period at ss_hot, and the doubled kicks are no longer
  run (Benches), so their linearity is no longer printed.
- **Tail noise counted as independent at each output.** The first sum took the ten ring outputs
  as independent copies of the noise current into outp. The tail and the loads' shared bias
  reach both outputs of a stage together, so the frozen cell is now driven in antiphase and in
  phase by one source through noiseless mirrors, and each pattern is weighted by its own ISF,
  Gamma_p(x) - Gamma_p(x + 1/2) and Gamma_p(x) + Gamma_p(x + 1/2). In a hand-run estimate at tt
  (band 3, vctrl 0.9 V, 845 MHz) the figure at 1 MHz moved from -94.9 to -95.8 dBc/Hz and the one
  at 10 kHz from -44.8 to -51.2 dBc/Hz.
- **Band search cost more than the estimate.** Running all eight bands for 30 cycles at 100 steps
  a cycle took most of 86 CPU seconds at tt. The standalone search now finds the band by
  successive approximation, as the control logic does, with 20 cycles at 50 steps, in 30 to 43
  CPU seconds (``signoff sim`` at the three corners, on a shared machine).
- **Frozen outputs sat at their static levels.** With only its inputs held at a point of the
  cycle, the cell's outputs settled to the static response (1.80 and 0.94 V at the first point
  at tt) rather than the cycle's 1.33 and 1.33 V, because a ring output lags its inputs by a
  stage delay. The outputs of the frozen cell and of the next stage are now fed the cycle's
  levels through 1 MH inductors, which are noiseless and open at every frequency of the sweep.
  The feeds then carry the cycle's capacitive current, whose mean over the 16 points came to
  0.05% of its peak at tt, as a periodic steady state requires. In a hand-run estimate at the
  tt point the figure at 1 MHz moved from -95.73 to -95.47 dBc/Hz.
- **Hand-run decks without the project's simulator settings.** An operating-point deck run in a
  folder without ``.spiceinit`` gave one ring load (pfet_01v8_lvt, w = 5, nf = 8) 10 uA at
  Vsg = Vsd = 0.88 V, against 125 uA with ``ngbehavior=hsa``, eight times a single 0.625 um
  finger. Without that setting w = 3 with nf = 8 even stops on a fatal parameter check. Every
  deck of the noise bench writes the tool's settings into its own folder, and a hand-run deck
  must carry them too.
- **Bias noise weighted by K_p alone.** The vbp deck ran .noise of v(vbp) with vctrl as the input,
  and the model weighted all of it by K_p. The bias generator's amplifier and replica tail move
  vbn, and through the VBP buffer's vbn-biased tail vbp the other way (coherence -0.73 at 1 MHz at
  tt), and the ring speeds up with both, so their noise adds. The bias deck now gives the
  frequency noise described above. On the same runs, the old weighting gave 7.29, 10.87 and
  6.52 ps at tt, ss_hot and ff_cold, and the new one 15.00, 18.44 and 14.21 ps, with the bias
  generator's share at 95%, 92% and 97% (model bench, ``signoff sim`` at each corner, at 205758b,
  the old weighting recomputed from the run's own vbp spectrum and K_p). The partial slopes at tt
  were 2.12 GHz/V in vbn and -0.686 GHz/V in vbp. The model bench's K_p comes from a current into
  vbp with vctrl held, so vbn stays where the replica loop holds it and K_p is the slope at fixed
  vbn (0.679 GHz/V at tt). Its K_v moves both nodes through the bias generator and is not the slope
  in vbn, so the noise bench measures both slopes itself.
- **Noise estimated on another band than the loop's.** The noise ran beside the ring's gains at
  the band whose 800 MHz crossing lies nearest mid-window, while the jitter is judged on the band
  that the search picks. They differed at ss_hot (band 1 against 0) and at ff_cold (band 5 against
  4) (model bench at 6c78805). The noise now runs after the fit, at the searched band and the
  model's vctrl there, which adds about three minutes to the bench. At ss_hot the figure with the
  old weighting moved from 9.52 to 10.87 ps (runs at 6c78805 and 205758b).
- **Frozen cell built from the schematic's subcircuits.** The frozen-cell deck instanced
  delay_cell and band_slice, which an extracted vco does not hold, and every deck wired the cells
  by port order. The frozen stage is now stage 0 of the whole vco as described above, and every
  instance is wired by port name. At tt the new deck gave -95.796 dBc/Hz at 1 MHz and -51.19 dBc/Hz
  at 10 kHz, as the delay-cell deck did to 0.001 dB (noise bench under ``signoff sim`` at tt, at
  7c49f8e and 6c78805, run with a scratch bench entry that was not committed). With the
  extracted vco of the ring layout in place of the schematic, through a scratch configuration
  whose vco cell names a copy of that netlist (not committed), the bench found band 0 at
  0.926 V at tt and gave -95.52 dBc/Hz at 1 MHz, slopes of 2.14 and -0.716 GHz/V and
  7.3e3 Hz^2/Hz of bias noise at 1 MHz, on the bias generator of attempt 3 below (at b18e1ec). It
  took 9.6 CPU minutes against 3.5 on the schematic at 6c78805.

After the reweighting the row missed at every corner, with the bias generator at 91% to 97% of
the variance. A per-device .noise of the frequency-equivalent output at the tt point put 33% of
it in the replica tail, 48% in the amplifier's four nfet mirrors and 10% in the VBP buffer's tail,
three quarters of it flicker (hand-run deck, each device's spectrum weighted by 1/f^2 and a
second-order high-pass at 4.5 MHz, not kept). The replica and buffer tails keep the ring tail's
length, because an nfet_01v8 at l = 1 carries 1.3 to 2.3 times the current of one at l = 0.5 with
the same W/L over vbn = 0.6 to 0.95 V at tt (hand-run DC deck), so a longer replica would no longer
track the ring. The replica tail's area therefore grows with the replica's current, and the
buffer tail, whose current sets gm_r, is left as it was. Each candidate was checked first with
the bias deck's .noise and an AC deck of the replica loop opened at the replica tail's gate, at
the operating points of the model runs (hand-run, not kept). The three attempts below were each
run in the model bench at every corner.

.. list-table:: jitter_rms in ps, with the bias generator's share of the variance
   :header-rows: 1

   * - Bias generator
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - As it was
     - 15.00 (95%)
     - 18.44 (92%)
     - 14.21 (97%)
     - 205758b
   * - 1: replica at a whole stage (tail w = 16, nf = 16), amplifier nfet mirrors w = 4,
       l = 1, amplifier tail w = 3
     - 10.97 (91%)
     - 14.24 (86%)
     - 10.12 (93%)
     - 4b71a90
   * - 2: as 1 with every amplifier device three times wider and a 1 pF MIM capacitor on vbn
     - 9.47 (88%)
     - 12.01 (80%)
     - 8.78 (91%)
     - e447fd5
   * - 3: as 2 with the replica at 1.5 stages (tail w = 24, nf = 24)
     - 8.74 (86%)
     - 11.21 (77%)
     - 8.01 (89%)
     - b6fc862

Every run is the model bench under ``signoff sim`` at that corner and commit. The loop figures
that the damping and bandwidth rest on stayed near their first values:

.. list-table:: Model bench figures as they were and after attempt 3
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gm_r (mS)
     - 0.2332, 0.2335
     - 0.1752, 0.1751
     - 0.3412, 0.3407
   * - K_p (MHz/V)
     - 678.9, 680.4
     - 657.9, 657.4
     - 629.4, 627.3
   * - K_v (MHz/V)
     - 1766.5, 1764.7
     - 1495.0, 1489.9
     - 1744.8, 1739.0
   * - vbp pole (MHz)
     - 213.6, 197.4
     - 155.0, 144.3
     - 313.5, 291.2

The vbp pole fell by about 7% with the capacitor on vbn, and its cause was not probed. The replica
loop, opened at the replica tail's gate, had 44 MHz of unity gain at vctrl = 0.55 V at ss_hot
before the change, already under the 50 MHz aimed for. After attempt 3 it has at least 61 MHz of
unity gain and 55 degrees of phase margin at both window edges and at the operating point at tt,
ss_hot and ff_cold (hand-run AC decks at the operating points of the attempt 3 runs). The bias
generator then draws about 0.6 mA at tt (amplifier tail 141 uA, replica 395 uA, buffer 66 uA,
hand-run operating point), or 1.08 mW against the 0.9 mW that the power budget allots it.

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
- **The divider margin still counted rises.** Its ring part (band 0 at the clamp floor) and its
  source part (1.1 times ring_max) kept the first rule, and on the extracted ring at ss_hot the
  ring part counted 31 input rises in 4 output periods at 1067.3 MHz while the timed rule on the
  same run gave 8.00 to 8.01 input cycles a period (vco bench, layout of commit 8039748). Both
  parts now time every output period as the divider counts do, over 3 periods on the ring and 8
  on the source.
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

- **C1's switched-off plates leaked into vctrl after a close below the preset band.** With the
  wider band bank the search at ss_hot and 100 MHz ends on band 0, which locks at 1.006 V, 0.15 V
  above the middle preset, with all 35 switched units of C1 off. Their plates, left at vdd by the
  search, follow vctrl above vdd, and the standard pfet switches then conduct in reverse
  subthreshold back into vctrl. A hand-run deck of the cold-start sequence (vctrl forced along
  the preset, the search codes and the close) gave 1.53 uA 1 us after the close and 0.51 uA at
  the 400-cycle lock time-out, against pump 1's 7.9 uA in band 0, a standing offset of 640 ps
  there against the lock window of 135 ps, so the logic would have flagged a calibration failure.
  The model has no such path, so its cold lock at ss_hot passed. The section switches are now
  pfet_01v8_hvt at the same sizes, and the standby bench closes from code 7 to code 0 with vctrl
  moved 0.15 V up and down and prints the current the plates draw 1 us later (row close_leak).
  At ss_hot that deck gave 31.4 nA with the hvt switches and 1248 nA with the standard ones.
- **The hvt switches still leaked at ff, 1.71 V and 125 C.** ``make crossings`` at commit
  c2d6cdb (doc/crossings.md) gave close_leak 246 nA at that crossing against the row's 80 nA,
  about 130 ps of offset against pump 1's current there, at the edge of the lock window. At the
  minimum length the leakage is mostly short-channel conduction, so the switches are now 0.3 um
  long and twice as wide, for the same on resistance. The standby deck of that crossing gave
  26 nA with them, and 39 nA at 0.5 um and 3.3 times the width, where the larger junctions take
  over. ``signoff sim`` of the standby bench gave 22 nA at ss_hot and under 0.01 nA at tt and
  ff_cold. ``make crossings CROSSING_BENCHES="pfd_pump preset standby supply"`` at commit
  747e131 then reran every bench that holds loop_cap, other than the vco bench, at the four
  crossings (doc/crossings_pfd_pump_preset_standby_supply.md): every row met, with close_leak
  at most 26.1 nA and preset settling at most 10.5 cycles. The vco bench's rows do not depend
  on C1's switches and were not rerun there.

- **The searched point at ss_hot sat 0.20 V from the fast edge.** The vco bench now prints,
  at the band and vctrl nearest 800 MHz that it already searches, K_v over the frequency
  there (kv_over_f_per_v, from the same pair of runs 25 mV either side), the tails' headroom
  and clk_out's duty. The headroom (tail_vds_margin_v) is the smallest \|vds\| - vdsat of the five
  ring tails over the drift run, with vdsat read at every time point from ngspice's own output
  for the kit's BSIM4 instance (``@m...[vdsat]``), so a value below zero means a tail in triode
  for part of the cycle. The duty (duty_pct) is clk_out's share of time above vdd / 2 over whole
  periods of the same run, with out_buffer driven by the ring and loaded with 50 fF as in
  pll_core. The tails are found in the netlist by their gate on vbn, so the same code reads the
  schematic's hierarchy and the flat extraction. Three new rows hold the searched vctrl, the
  headroom and the duty at every corner: ring_point_vctrl (kv_vctrl_v, at least 0.85 V),
  ring_tail_headroom (at least 0) and ring_duty (45 to 55%). K_v/f has no row, because its aim
  is set against tt's own figure.

  On the 1.3 wider cell (Ring layout, Wider cell) the bench gave the figures below
  (``HOYSEL_BENCH_WORKERS=2 signoff sim signoff/hoysel.toml vco --corner C`` at commit 7e40dc9,
  one worker at ff_cold). The bracketed figures are the clean-clone CI at b544bd4 (README), and
  for the new figures a run of the same bench code on the tree of commit d0bbee3 at ss_hot.

  =======================  ==================  ==================  ==================
  Figure                   tt                  ss_hot              ff_cold
  =======================  ==================  ==================  ==================
  range_low (MHz)          127.1 (99.83)       131.7 (99.74)       163.2 (134.4)
  range_high (MHz)         1619 (1416)         1149 (987.4)        2477 (2155)
  band_overlap (%)         94.61 (94.2)        89.30 (88.82)       96.56 (96.1)
  ring_max (MHz)           1705.4              1235.6              2542.9
  Divider test (MHz)       1875.9              1359.1              2797.2
  ring_drift (%)           -0.0131 (-0.0116)   +0.0020 (-0.0076)   -0.0303 (+0.0131)
  Searched band, vctrl     1, 0.928 V          0, 0.857 V          5, 0.932 V
  K_v (MHz/V)              1775                1420                1718
  kv_over_f_per_v          2.228               1.782 (1.336)       2.156
  tail_vds_margin_v        0.205               0.077 (0.001)       0.267
  duty_pct                 49.09               49.02 (49.04)       49.21
  ring_mw, bias_mw         2.89, 1.24          2.40, 1.06          4.94, 2.07
  bench_cpu_min            8.54                7.03                14.86
  =======================  ==================  ==================  ==================

  Every row of the bench was met at the three corners, divider_margin and divider_counts
  included. Band 0 now reaches 800 MHz at ss_hot at 0.857 V against 0.754 V, and the tails keep
  77 mV of headroom there against 1 mV. K_v/f at ss_hot is 1.782 per volt against tt's 2.228,
  20.04% under it, which misses the aim of 20% by 0.04 points. Both points move up the window
  together as the ring gets faster, so a wider cell does not close that gap while tt stays in
  band 1. It closes once tt's searched point falls in band 2 (1.5 cell, commit f79d7ee: 1.936
  against 2.093 per volt, 7.5% under), but then the loop at tt also locks in band 2, below the
  preset, and the power passes 8 mW (Ring layout, Wider cell). The ring's power at the searched
  point at tt is 2.89 mW (5 x 321.6 uA x 1.8 V), and the power bench read 2.882 mW in lock.


C1 on the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~

With the vco simulated from its layout, band 0 reaches 1491 MHz at tt, 1065 MHz at ss_hot and
2224 MHz at ff_cold at the fast window edge, 0.66, 0.68 and 0.64 of the schematic (model bench
tuning curves). We re-derived C1 from the model bench's block measurements on the extracted ring
at each corner (``signoff sim`` of the model bench at commit 5eefa50, run with
``HOYSEL_MODEL_BLOCKS_ONLY=1`` because its noise estimate stops on the extracted ring, below).
C1 enters none of those measurements, so each candidate bank was judged on the same parameter
files: C1 at each code was moved by whole units from the measured bank, and the model's own
functions gave fN/fref and damping (``loop_numbers``), the searched band's bandwidth and peaking
(``closed_loop_transfer``, as the rows take them) and the lock and relock cycles
(``tb/acquire.py``). K_v at each code's operating point, in GHz/V:

====  ===========  ===========  ===========  ===========  ===========  ===========
Code  tt 400 MHz   tt 800 MHz   ss_hot 400   ss_hot 800   ff_cold 400  ff_cold 800
====  ===========  ===========  ===========  ===========  ===========  ===========
0     1.63         1.67         1.21         1.07         2.22         2.34
1     1.39         1.42         1.00         0.65         1.92         2.06
2     1.18         1.08         0.82                      1.65         1.76
3     1.07         0.82         0.72                      1.52         1.62
4     0.94                      0.61                      1.34         1.43
5     0.85                      0.48                      1.24         1.33
6     0.78                      0.38                      1.15         1.13
7     0.73                                                1.09         0.97
====  ===========  ===========  ===========  ===========  ===========  ===========

An empty cell is a code that misses the frequency inside the window. Pump 1 carries 5.7 to
20.8 uA at 400 MHz and 15.3 to 33.3 uA at 800 MHz over the codes at tt.

- **The old bank left the searched band under-damped at 100 MHz.** With 16 fixed units and 5 a
  code step, band 0 at tt, where the search runs at 100 MHz, had damping 0.98 and 1.49 dB of
  peaking against the 1.5 dB limit, and every band at 100 MHz at tt and ff_cold was under 1.1.
  The damping goes as the square root of C1, so 1.1 at 100 MHz asks for 21 units at code 0 and
  about 6 more a code up to code 5 at tt and ff_cold.
- **Relock and preset bound the bank from above.** The long-standby relock at ss_hot closes band
  0 from the middle preset, 0.12 V above its lock point, and took 149, 188 and 201 cycles with
  16, 21 and 23 units at code 0 (budget 200). The preset settles C1 at code 7, 11.6 cycles at the
  slow edge at ss_hot with 51 units (limit 16).
- **The bank is now 21 fixed units and 6 a code step** (21 to 63 units of 30 um by 24 um,
  0.045 mm^2 of MIM against 0.037 mm^2). The section switches grew with their sections to 32, 64
  and 128 fingers of 6 um, so the on resistance stays at 0.047, 0.066 and 0.033 of the section
  impedance at 25 MHz at tt, ss_hot and ff_cold (hand-run DC deck on each corner's models).

The table gives the band that the search picks, before and after, computed as above on the
parameter files of the model bench runs on the extracted ring at commits 5eefa50 (old bank) and
c54060f (new bank, C1 measured by the bench):

=======  ===  ====  =============  =============  =============  =============
Corner   Ref  Band  fN/fref (%)    Damping        Bandwidth (%)  Peaking (dB)
=======  ===  ====  =============  =============  =============  =============
tt       50   5     1.72 to 1.54   1.10 to 1.23   5.04 to 4.86   1.24 to 1.05
tt       100  0     1.84 to 1.61   0.98 to 1.12   5.03 to 4.77   1.49 to 1.20
ss_hot   50   2     1.66 to 1.47   1.72 to 1.93   7.51 to 7.35   0.59 to 0.48
ss_hot   100  0     1.52 to 1.33   1.45 to 1.66   5.28 to 5.13   0.73 to 0.58
ff_cold  50   7     1.79 to 1.61   1.10 to 1.22   5.44 to 5.24   1.26 to 1.06
ff_cold  100  3     1.73 to 1.54   1.02 to 1.15   4.75 to 4.55   1.42 to 1.19
=======  ===  ====  =============  =============  =============  =============

Over every reference from 50 to 100 MHz in 2 MHz steps, the band that the search picks now has
damping of at least 1.12 at tt, 1.66 at ss_hot and 1.14 at ff_cold (0.98, 1.45 and 1.02 before).
Long-standby relock takes 124, 189 and 151 cycles at tt, ss_hot and ff_cold (108, 149 and 158
before), and cold lock at most 444 cycles, at ff_cold and 50 MHz (317 before). ``signoff sim``
of the preset and standby benches at c54060f gave preset settling at most 10.5, 14.2 and
7.8 cycles at tt, ss_hot and ff_cold (8.5, 11.6 and 6.4 before, at 5eefa50) and close_leak
25.8 nA at ss_hot (22.1 nA before) and under 0.01 nA at tt and ff_cold.

The ring's layout then moved on (its slice pins on metal4), and the model bench was rerun on it at
each corner with the new bank (commit d58e029). The tuning curves moved by under 2%. In the band
that the search picks, damping reads 1.11 and 1.22 at tt (100 and 50 MHz), 1.66 and 1.95 at
ss_hot and 1.14 and 1.22 at ff_cold, bandwidth 4.76 to 5.24% outside the 50 MHz row at ss_hot
(7.39%), and peaking at most 1.22 dB. Long-standby relock takes 117, 187 and 175 cycles and cold
lock at most 387 cycles. Band 0 at tt keeps only 0.01 of margin over 1.1, and the relock at
ss_hot only 13 cycles, so neither end of the bank can move without the other row giving way.

Still open:

- Four band points at 100 MHz on the fast side of the window (vctrl 0.65 to 0.78 V), which the
  search never picks, stay under 1.1: bands 2 and 3 at tt (1.04 and 0.89) and bands 6 and 7 at
  ff_cold (1.07 and 1.02, 0.99 for band 7 on the later layout). Band 3 at tt alone would need
  60 units at code 3, a bank over the 0.06 mm^2 and a preset past its 16 cycles.
- The 50 MHz bandwidth at ss_hot stays over 6% (7.35%). At damping near 1.9 the bandwidth is set
  by the proportional path, R I_cp1 K_v / N, so C1 barely moves it: a bank of 80 fixed units and
  20 a code step still gives 6.93%. It needs a weaker proportional path at the small tail
  currents of 400 MHz.
- The model bench's noise estimate stops on the extracted ring, because its cell deck places
  ``delay_cell``, which the extracted vco does not hold, so the bench printed no model row on
  these runs. The jitter, spur and ripple rows were not computed for the new bank.

C1 on the wider ring
~~~~~~~~~~~~~~~~~~~~

On the wider cell (Ring layout, Wider cell) with the bank above (21 fixed units and 6 a code
step), the model bench at ff_cold missed relock (201 cycles, the long standby at 50 MHz) and
reference_loss (one case, the band moved from 5 to 4 after a long loss). Two causes were found
by running ``tb/acquire.py`` with a 600-cycle relock budget, in a scratch copy, on that run's
parameter files:

- **The long-standby relock at 50 MHz pulls a large gap.** It closes band 7 from the middle
  preset, where band 7 runs at 423 MHz at tt and 675 MHz at ff_cold against the 400 MHz target.
  At tt the relock grows with code 7's C1, from 155 cycles at 45 units to 231 at 77, and passes
  200 from 65 units. At ff_cold the pull-in slips cycles for about 85 reference cycles, and the
  relock moves between 140 and 265 cycles with no order in C1.
- **The search can't tell band 5 from band 4 at ff_cold.** Band 5 runs at 794 MHz at the middle
  preset, 0.75% under 800 MHz, inside the search's resolution of one count in 32 (3%). The
  divider runs through the search, so the count is 31 or 32 by its phase, and the cold search
  and the search after a long loss can pick different bands.

Both outcomes at ff_cold moved with changes far below any modelling error, so each candidate bank
was run on seven copies of ff_cold's parameter file, its tuning curves scaled by 1, 1 plus or
minus 5e-5, 1e-4 and 2e-4, and on tt's and ss_hot's. A candidate's files were made from the two
banks that the bench had measured (21 and 6, and 19 and 5): C1 at each code linear in its units,
the released preset levels linear in 1/C1 and the droop in 1/C1. Worst damping is that of the band
that the search picks over references from 50 to 100 MHz in 2 MHz steps, on the bench's files with
C1 scaled by the units. Relock is the worst long-standby relock in cycles, and a run passes when
every relock is within 200 cycles and no case of reference_loss fails:

=========  ==========  ==========  ====================  ===========================
Bank       tt relock   ss_hot      ff_cold: runs passed  Worst damping
                       relock      (relock range)        (tt, ss_hot, ff_cold)
=========  ==========  ==========  ====================  ===========================
21 and 6   197         130         1 of 7 (146 to 263)   1.136, 1.275, 1.060
21 and 5   181         121         5 of 7 (136 to 241)   1.114, 1.274, 1.000
19 and 5   176         117         3 of 7 (165 to 213)   1.071, 1.213, 0.982
23 and 5   186         127         4 of 7 (164 to 190)   1.157, 1.309, 1.017
19 and 4   160         107         2 of 7 (140 to 173)   1.048, 1.182, 0.916
21 and 4   165         112         1 of 7 (137 to 205)   1.088, 1.220, 0.935
22 and 4   167         114         6 of 7 (155 to 205)   1.100, 1.238, 0.945
23 and 4   169         116         7 of 7 (150 to 179)   1.112, 1.256, 0.954
24 and 4   172         120         6 of 7 (158 to 170)   1.123, 1.274, 0.963
17 and 4   155         103         7 of 7 (148 to 164)   1.002, 1.143, 0.896
19 and 7   209         135         1 of 7 (159 to 224)   1.114, 1.213, 1.102
=========  ==========  ==========  ====================  ===========================

The runs that passed their relocks but not reference_loss are those where the band moved between
4 and 5. At 17 fixed units the preset's kick at code 0 would pass 5 mV at ss_hot (it goes as
1/C1, and 19 units gave -4.927 mV, below).

- **First measured bank, 19 and 5.** ``signoff sim`` of the model bench at the three corners
  gave relock up to 176 cycles at tt and 117 at ss_hot, but 201 at ff_cold (the long standby at
  50 MHz), and the preset bench at ss_hot gave preset_slow_kick_code0 -4.927 mV against the
  specification's 5 mV.
- **The bank is now 23 fixed units and 4 a code step** (23 to 51 units, 0.037 mm^2 of MIM against
  0.045 mm^2). ``signoff sim`` of the model bench at the three corners on the tree of commit
  7bcf193 met every row but supply_ripple_jitter, the specification's stretch row:

  ===================  ===============  ===============  ===============
  Figure               tt               ss_hot           ff_cold
  ===================  ===============  ===============  ===============
  C1 (pF)              34.1 to 74.3     38.3 to 83.3     30.2 to 65.6
  Bandwidth 50, 100    5.298, 4.984%    5.145, 4.823%    5.505, 5.144%
  Peaking 50, 100      1.000, 0.941 dB  0.766, 0.671 dB  1.346, 1.111 dB
  Cold lock 100, 50    311, 387         234, 270         234, 376
  Relock               39 to 169        45 to 116        39 to 183
  Worst damping        1.112            1.257            0.955
  jitter_rms (ps)      7.996            7.738            7.105
  Ripple jitter (ps)   32.29            40.96            33.96
  ===================  ===============  ===============  ===============

  Lock and relock are in reference cycles. The worst damping is band 6 at 56 MHz at tt, band 3
  at 58 MHz at ss_hot and band 7 at 58 MHz at ff_cold. At ff_cold the logic picked band 5 at
  100 MHz, where the model's rule picks band 4, and kept it after the long loss.

Still open:

- Damping under 1.1 at ff_cold: band 7 from 50 to 76 MHz (0.955 at worst, at 58 MHz), band 5
  from 92 to 96 MHz (1.078 to 1.098) and band 4 at 100 MHz (1.072), each in the band that the
  model's rule picks. A bank that holds 1.1 in band 7 needs about 68 units at code 7, which takes
  tt's long-standby relock at 50 MHz past 200 cycles (209 cycles at 19 and 7).
- The relock after a long standby has about one band step to pull in, and the margin at ff_cold
  rests on seven runs of the model, not on a bound. The two fixes are a search count that does not
  depend on the divider's phase, and a faster pull-in after a long standby. Neither is built.

Ring layout
-----------

The vco cell is drawn by ``layout/vco.tcl`` (``make layout``, which writes build/layout/vco.gds)
from the kit's generated devices. The five stages sit in one row in the folded order 0 4 1 3 2,
so no ring node spans more than two stages and the last stage needs no wire back across the
row. Each stage has its tail (sixteen 1.3 um fingers) at the bottom, the input pair on the tail's
guard ring, the four load pfets above, and a metal3 line for each output and each input. Above
the stages a channel holds one metal2 track per ring node, every track as long as the longest,
stacked in phase order (outp0 to outp4, then outn0 to outn4) so that neighbouring tracks are
36 degrees apart. A grounded metal2 track lies at each edge of the stack (Edge tracks, below).
The band slices sit above the channel, one a stage and as wide as a stage,
abutted so that they share their band, vdd and vss straps. Metal3 risers at the row's ends join
the stages' rails to the slices' straps.

The generated devices keep the schematic's fingers. Magic extracts one transistor a finger
and netgen adds the widths of parallel fingers, so a tail drawn as ``w 1.3 nf 16`` matches the
schematic's w=20.8 nf=16. The load fingers are drawn 0.81 um wide against the schematic's
0.8125 um, 0.31% under, inside the 1% that LVS allows.

Band slice
~~~~~~~~~~

Each slice is 14.6 um wide, the delay cell's pitch, and 54.8 um tall. Its lower 9.75 um holds,
from the bottom, the three hold pfets in an n-well under the vdd strap, the band straps, the
three switches and the tap row under the vss strap. The switches are top-aligned, each with its
gate contact on its own strap and its hold pfet's gate line straight below it. Each hold
resistor is one straight xhigh_po segment standing on its switch's drain. Its far end comes back
down to the pfet on a metal1 line 0.51 um to its right, a node that the on pfet holds, so that
line's length costs nothing. 4C lies over the switches, turned so that its bottom-plate strip
runs along its lower edge and takes its via2 between the band straps. 2C and 1C sit above the
tap row with their strips at the slice's outer edge, where metal2 from the resistors' heads
reaches them. One metal4 spine a side then runs through the three top plates, and the outp and
outn spines lie side by side only for the 8 um from 4C down to the pins. The outn half mirrors
the outp half, and the 1C resistor (39 um) sets the slice's height.

The resistors follow the rule written beside them in blocks/band_slice.spice: R (C_mim +
C_node) puts an off section's pole at a third of the ring's lowest frequency or below at every
corner, so an off section stays within a tenth of its switched step of its off capacitance. The
kit's model gives 287, 162 and 88 kOhm at l = 39, 22 and 12 um (2000 ohm/sq over an effective
width of 0.271 um, and 112 ohm a head). A hand-run AC deck on the joined extraction (the ring
nodes driven, band code 0, each corner's models) put the 1C, 2C and 4C poles at 29.8, 28.3 and
25.4 MHz at tt, 22.4, 21.5 and 19.4 MHz at ss_hot and 40.7, 38.4 and 34.1 MHz at ff_cold,
against range_low of 99.8, 99.7 and 134.4 MHz (vco bench below). The 1C pole is the closest, at
0.30 of range_low at tt and ff_cold.

The bent slice of commit bfc9ebc and the straight one compare as follows. Area and wiring come
from ``signoff run signoff/vco.toml --only drc,lvs,pex`` on each tree (DRC clean and LVS matched
on both), band 0 from ``signoff sim signoff/vco.toml ring`` at each corner, and the CPU time
from ngspice run by hand, one after the other, on the ring bench's tt deck in its run folder
with signoff's start-up settings (one thread, ngbehavior=hsa). The straight slice's figures are
from commit c7bc9f4, whose layout and netlist are the ones committed here.

============================================  ================  ==================
Figure                                        Bent (bfc9ebc)    Straight (c7bc9f4)
============================================  ================  ==================
Slice, width by height (um)                   25.2 by 30.4      14.6 by 54.8
Stage pitch (um)                              25.2              14.6
vco.area_um2                                  7024.6            6037.6
vco.wiring_fF, every net                      701.1             614.7
Wiring on each ring node (fF)                 20.8 to 23.5      19.5 to 21.4
Wiring on the 1C, 2C, 4C switch nodes (fF)    4.5, 6.1, 9.5     5.3, 6.9, 10.6
Devices in Magic's netlist (resistors)        480 (140)         370 (30)
Devices in the joined netlist                 265               155
Wire capacitors                               1080              829
ring_reach at tt (MHz)                        1347.9            1372.2
ring_reach at ss_hot (MHz)                    939.4             958.4
ring_reach at ff_cold (MHz)                   2052.4            2085.8
Ring deck CPU at tt, Magic's netlist (s)      107.1, 105.4      46.8, 43.6
Ring deck CPU at tt, joined netlist (s)       87.8, 70.1        23.2, 23.0
============================================  ================  ==================

The CPU rows give two rounds of the four decks. The machine carried other jobs meanwhile (load
near 5 on 8 cores), and the bent deck took 77.5 s inside an earlier ``signoff sim`` at a lighter
load, so the ratios are firmer than the seconds. The ring bench on the schematic
(``--schematic``) now reads 2453.7, 1717.9 and 3709.2 MHz at tt, ss_hot and ff_cold, because the
shorter resistors carry less of the kit's capacitance.

The hold is the creep's fix, so the vco bench was rerun on the straight slice at each corner
(``HOYSEL_BENCH_WORKERS=4 signoff sim signoff/hoysel.toml vco --corner C``, tt on commit c7bc9f4,
ss_hot and ff_cold on 1be22ac, which changes comments only). Every row was met. The earlier
column is the clean-clone CI run at commit 82e1432 (README):

==============  ==================  ==================  ==================
Row             tt                  ss_hot              ff_cold
==============  ==================  ==================  ==================
range_low       99.35 / 99.83       99.34 / 99.74       133.6 / 134.4
range_high      1390 / 1415.8       967.5 / 987.4       2120 / 2155.3
band_overlap    95.04 / 94.20       90.07 / 88.82       96.73 / 96.10
ring_drift      -0.0028 / -0.0116   +0.0012 / -0.0076   +0.0271 / +0.0131
divider_margin  1 / 1               1 / 1               1 / 1
divider_counts  1 / 1               1 / 1               1 / 1
bench_cpu_min   42.2 / 13.9         35.4 / 12.0         71.3 / 26.7
==============  ==================  ==================  ==================

The gains at each band's 800 MHz point moved by under 4% at tt (band 0 1796.6 MHz/V against
1799, band 3 901 against 938 on the layout of commit 8039748). Bands 0 and 1 still reach
800 MHz at ss_hot, band 1 at 804.8 MHz (803.7 MHz before).

The model bench at tt (``HOYSEL_BENCH_WORKERS=4 signoff sim signoff/hoysel.toml model --corner
tt`` on commit 1be22ac, with build/venv first on the path) was rerun because the ring's gains
feed the loop. It was not run at ss_hot or ff_cold. Its rows against the same CI run:

====================  ==============  ==============
Row                   CI at 82e1432   Straight slice
====================  ==============  ==============
bandwidth_ref50       5.919 %         5.757 % (band 5)
bandwidth_ref100      5.727 %         5.473 % (band 0)
peaking_ref50         0.856 dB        0.888 dB
peaking_ref100        0.992 dB        1.014 dB
jitter_rms            7.683 ps        7.973 ps
reference_spur        -65.34 dBc      -65.18 dBc
supply_ripple_jitter  37.64 ps        35.7 ps
cold_lock             243 to 268      229 to 301
relock                38 to 116       38 to 149
calibration_failure   1               1
bench_cpu_min         43.3            17.7
====================  ==============  ==============

Every row that was met stays met, and supply_ripple_jitter stays the stretch miss it was. Of the
jitter, 7.34 ps comes from the bias generator (85% of the power), 3.10 ps from the ring and
0.28 ps from the pumps. Over every band at a 100 MHz reference the bandwidth spans 3.47 to
5.47% and the peaking reaches 1.43 dB. The 149-cycle relock (limit 200) is the long-standby
case in band 0 at 100 MHz, and the 301-cycle cold lock is the 100 MHz case. C1 was not derived
again, because no row that was met misses.

Wiring budget
~~~~~~~~~~~~~

The budget was set before drawing from the ring bench (``benches/ring.sp``, band 0, vctrl at
0.55 V, biased and loaded as in pll_core) run on the schematic at ss_hot with a grounded
capacitor on every ring node in place of the estimated wire loads (``signoff sim
signoff/vco.toml ring --corner ss_hot --schematic``):

==============================  =========
Added capacitance a node (fF)   MHz
==============================  =========
0                               1617
3                               1490
10                              1259
20                              1029
==============================  =========

The period grows by 17.7 ps for each fF, on about 35 fF that the devices and converters put on
each node. Band 0 keeps 800 MHz at ss_hot up to 36 fF of added capacitance a node, and the
0.55 of the schematic's speed that the review asked for (889 MHz) allows 28 fF. The floorplan
estimate was 14 fF a node: 6 fF inside the stage (drains, the diode gates and their bars, the
output and input lines), 4 fF for a track two stage pitches long, 1 fF for the jog to the slice
and 3 fF inside the slice, plus 2 fF for each tap from the cell's port to its converter
outside the cell. The ring bench carries that tap estimate as a capacitor on every port.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Two generated guard rings overlapped.** The input pair's ring was laid on the tail's so
  that they share a side, and both generated rings put contacts on it at different pitches
  (licon.2 in KLayout and Magic). The pair's ring is now drawn without contacts on that side
  (``gbc 0``), so only the tail's contacts remain.
- **Metal3 enclosure of via2 on the tracks.** A via2 drawn to the 0.3 um track height left
  0.05 um of metal3 around the cut where 0.065 um is needed (met3.4). The track vias are drawn
  0.34 um tall and the input lines end past them.
- **A stage's two outputs ran side by side.** The first channel gave each stage's outp and
  outn neighbouring tracks 0.3 um apart, and the extraction put 3.0 fF between outp0 and outn0,
  which swing in antiphase. The tracks now lie in phase order at a 0.8 um pitch. With the
  stages and tracks extracted and the band slices from the schematic, band 0 at ss_hot rose
  from 1030 to 1174 MHz (hand-run with the ring bench on that hybrid netlist, not kept).
- **Magic drew over an old cell.** A second run in the same folder loaded the vco.mag that the
  first had saved and wrote no GDS. ``make layout`` now runs Magic in an emptied
  build/layout and saves no .mag at all.
- **Metal3 too close to the MIM bottom plates.** The first slice, drawn here while the band
  slice was not ready, took each bottom plate up in metal3 beside the caps above it (capm.2b,
  capm.11). Its risers were moved to metal2 beside the caps. That slice was then replaced by
  the band slice's own drawing.
- **The band slice's coordinates were read as microns.** The slice is drawn in Magic's
  internal units (5 nm), and under the script's ``units microns`` its shapes came out 200 times
  too large, a 565 MB GDS on which extraction hung. The script switches to internal units
  around the slice and reads the slice's outline (FIXED_BBOX) and pins in microns afterwards.
- **The ring bench's window was too short at ss_hot.** Its first deck timed five periods from
  4 ns in a 10 ns run, and the extracted ring at ss_hot gave no value. It now times four periods
  from 5 ns in a 20 ns run, which still reads down to about 330 MHz.
- **A notch at the hold pfet's drain.** In the narrow slice the first jog from each hold pfet's
  drain to its hold line started 0.065 um above the contact's metal1, a notch under the 0.14 um
  spacing (m1.2). The jog is now drawn from the contact up.
- **Magic keeps a MIM plate 1.34 um from other metal3.** The first stack of capacitors left
  0.3 um between one row's metal3 and the next, which broke Magic's capm.11 (1.34 um from a capm
  to unrelated metal3, where the KLayout deck asks 0.5 um) and the 0.4 um spacing of wide metal3
  (met3.3d). Each row now starts 1.34 um above the capm below it.
- **The first narrow slice ran band 0 slower.** With all three capacitors turned strip-down
  above the switches, each side's metal4 spine ran 26 um up the middle of the slice, 1.1 um from
  the other side's, and outp0 to outn0 read 2.17 fF against 0.51 fF on the bent slice. The 1C
  riser also ran 0.2 um beside its own hold line (1.06 fF on the switch node). Band 0 at tt fell
  to 1322.6 MHz against 1347.9 MHz. Spines 0.3 um wide and 1.76 um apart, with the riser moved
  to the head's far side, gave 1348.3 MHz. With 4C moved over the switches and one spine through
  the three top plates, outp0 to outn0 reads 1.07 fF and band 0 1372.2 MHz.

Extracted ring
~~~~~~~~~~~~~~

``signoff run signoff/vco.toml -j 2`` on the layout of commit 8039748 passed drc, lvs, pex, the
ring_reach row and the layout fault, and printed vco.area_um2 = 7024.6 and
vco.wiring_fF = 701.1 (all nets). The extracted netlist holds 480 devices (one a finger and one
a resistor segment) and 1080 capacitors, against 125 devices in the schematic. Summed over
every capacitor on it, each ring node carries 20.8 to 23.5 fF, well above the 14 fF estimate.
On outp0, 5.1 fF goes to vdd, 4.0 fF of it inside the load pfets (the stages extracted alone),
and 5.1 fF couples the MIM top plates to their own bottom plates outside the capm (2.8, 1.4 and
0.9 fF for 4C, 2C and 1C), which band 0 sees in series with the off switches. The ring bench
gave:

=======  =================  =================  =====
Corner   Schematic (MHz)    Extracted (MHz)    Ratio
=======  =================  =================  =====
tt       2324               1356               0.583
ss_hot   1617               948                0.586
ff_cold  3566               2076               0.582
=======  =================  =================  =====

The schematic column is ``signoff sim signoff/vco.toml ring --schematic`` at each corner with
the wire loads already removed from the vco. Band 0 at ss_hot keeps 18% over 800 MHz, inside the
0.55 that the budget allowed. One ring transient of that deck at ss_hot took 17.2 s of CPU on
the schematic and 61.5 s on the extracted netlist (ngspice run by hand on the run folder's deck
with signoff's start-up file).

The vco bench on the extracted ring (``signoff sim signoff/hoysel.toml vco --corner C -j 2``,
layout of commit 8039748) gave these band edges (MHz) and gains (MHz/V, at each band's 800 MHz
point inside the window and at its 400 MHz point; a dash where the band misses the point):

====  ======================  =================  ======================  =================
Band  tt fast / slow          tt K_v 800 / 400   ss_hot fast / slow      ss_hot K_v 800 / 400
====  ======================  =================  ======================  =================
0     1403.9 / 265.9          1799 / 1612        981.7 / 282.1           1043 / 1227
1     1181.6 / 217.8          1515 / 1414        803.7 / 225.1           804 / 1033
2     1015.4 / 182.8          1202 / 1249        680.5 / 187.0           - / 884
3     893.4 / 158.9           938 / 1125         589.0 / 160.2           - / 761
4     774.2 / 134.2           - / 1000           509.8 / 136.1           - / 602
5     701.6 / 121.0           - / 915            456.9 / 121.5           - / 490
6     637.0 / 108.5           - / 841            412.6 / 108.6           - / 456
7     587.9 / 100.0           - / 771            377.7 / 99.3            - / -
====  ======================  =================  ======================  =================

At tt every row of the bench was met. At ss_hot range_high (981.7 MHz), range_low, band_overlap
(90.1%), ring_drift (+0.002%) and divider_counts were met. divider_margin read 0: the divider
on the ring at ring_max (1067.3 MHz) counted 31 input rises in 4 output periods, while the
timed rule on the same run gave 8.00 to 8.01 input cycles a period and the source at 1174.1 MHz
divided cleanly. This was the count window's coincidence noted under the open ring, and the
margin is now timed (Open ring, divider and C1 bank). Against the schematic, only bands 0 and 1 now reach 800 MHz at
ss_hot (codes 0 to 4 before) and bands 0 to 3 at tt, and K_v at each band's 800 MHz point has
moved, so C1's codes must be derived again from these gains.

- **The drawn ring ran the benches three to four times slower.** Magic extracts the generated
  transistors finger by finger, 310 MOSFETs where the schematic has 95 devices, and the vco
  bench took 39.5 CPU minutes at tt against 11.0 on the schematic (Benches). The benches of
  ``signoff/hoysel.toml`` now simulate Magic's own extraction with each group of parallel
  fingers (same gate, bulk, model, length, width and the same source and drain pair in either
  order) written as one instance of one finger with m the finger count and the junction areas
  and perimeters averaged (``hoysel/fingers.py``, run by ``make extracted`` after ``signoff
  extract``, and given to signoff through the vco's ``extracted`` key). Every capacitor,
  resistor and net is kept, and 480 devices become 265. The ring bench at tt took 62.9 s of CPU
  with the joined netlist and ran the ring at 1342.0 MHz in band 0. On the same layout the
  analog configuration, which simulates Magic's netlist unchanged, gave 1347.9, 939.4 and
  2052.4 MHz at tt, ss_hot and ff_cold against 1342.0, 934.9 and 2044.4 MHz joined, 0.4 to
  0.5% lower joined (``signoff run`` of ``signoff/vco.toml`` and of a scratch copy with the
  ``extracted`` key, --only lvs,pex,spec, both passing lvs). A first version that wrote the
  fingers as one nf device with summed junctions moved the three corners by -0.4, +1.9 and
  -2.2%, so the joined form keeps m.
- **Joining the hold resistors' segments was tried and dropped.** Writing each chain of
  xhigh_po segments as one resistor took 110 nodes out and ran the ring bench three times
  faster, but the segments' capacitance then sat on an end node. Half on each end slowed band 0
  at tt by 4.5% (1282.1 MHz), and all of it on the hold end by 2.1% (1313.7 MHz), because the
  resistor field couples to the ring nodes and the middle of a chain follows them. The segments
  stayed as Magic drew them, and the slice was later redrawn with one straight segment a
  resistor (Ring layout, Band slice).
- **The vco bench ran past its 50 minutes at ff_cold.** On the extracted ring its pilot, sweep
  and pair batches took about 20 minutes and its check batch another 25 on four ngspice
  processes, and the bench was stopped before it printed a figure. The ring bench above still
  gives band 0 at ff_cold. The vco bench's rows at ff_cold stay in ``signoff/pending``.
- **The supply step moved the extracted ring by -1.47% at ss_hot.** The clean-clone CI run at
  commit 3564e5f read supply_step at -0.481% (tt), -1.471% (ss_hot) and -0.411% (ff_cold),
  and ``signoff sim`` of the supply bench at ss_hot at commit b36beb0 gave -1.4711% again, in
  band 0 with vctrl at 0.7306 V. The extracted ring reaches 800 MHz at ss_hot only in band 0,
  0.18 V from the fast window edge. Hand-run decks (the bench's cells at ss_hot, band 0, vctrl
  held by a source at vdd - 0.9794 V, the converters on the ring and an ideal vdd) split the
  step into its parts:

  ==========================================================  ==========  ==========
  Case                                                        Ring (MHz)  Change (%)
  ==========================================================  ==========  ==========
  vdd 1.71 V                                                  801.67
  vdd 1.66 V                                                  789.91      -1.467
  Ring and converters at 1.66 V, vbn and vdd - vbp held       790.51      -1.392
  vdd 1.71 V, vbn moved as bias_gen moves it (+1.8 mV)        802.91      +0.156
  vdd 1.71 V, vbp moved as bias_gen moves it (+2.0 mV)        800.26      -0.175
  Ring without converters, 1.71 V to 1.66 V, biases held      822.42      -1.412
  ==========================================================  ==========  ==========

  The bench's -1.471% against -1.467% here leaves under 0.01% to the 0.5 Ohm source, bias_gen's
  loop moves the ring by -0.02% in all, and the converters change it by 0.02 points. The ring
  carries the step itself. With vbn and vdd - vbp held, the five tails' current fell by 1.74%
  (1.467 to 1.442 mA) and the swing on outp0 by 0.55%, which leaves about 0.2% to the junction
  capacitances. Each tail node swings between 0.29 and 0.50 V (0.41 V on average) at 1.71 V and
  follows the ring's common mode down, so the tails spend much of the cycle in triode and lose
  current as vdd falls. The replica tail sits at 0.51 V, in saturation, and the replica loop
  raises vbn by only 1.8 mV, where the ring would need about 16 mV (0.085% a mV). Further from
  the edge the same deck gives -0.65% at vctrl 0.85 V (tail nodes at 0.50 V on average), and the
  schematic ring, which locked band 1 at 0.922 V, read -0.518% (Benches).

  The lever in bias_gen is the replica pair. A narrower pair drops the replica tail into the
  ring tails' headroom, so the amplifier makes up the lost current on vbn. Three widths were
  tried, each a hand-run copy of the supply bench deck with only that device changed, except
  where noted. The w = 6 row is the CI run. The loop gain is the opened replica loop (hand-run
  AC deck, broken at the replica tail's gate, with the ring and converters on vbn) at
  vctrl = 0.55 V.

  =========  ===============  ========  ========  ==============================
  Pair (um)  ss_hot (%)       tt (%)    ff_cold   Loop gain at 0.55 V (dB),
                                        (%)       ss_hot / tt / ff_cold
  =========  ===============  ========  ========  ==============================
  6          -1.471           -0.481    -0.411    29.0 / 34.0 / 36.1
  4.5        -1.296
  4          -1.147           -0.439    -0.375    17.5 / 24.4 / 25.2
  3.5        -0.837                               5.2 / 17.0 / 8.0
  3.25       -0.541           -0.404    -0.332    -3.5 / 8.1 / -7.1
  =========  ===============  ========  ========  ==============================

  1. **w = 3.25.** ``signoff sim`` of the supply bench at ss_hot gave -0.5409% (vctrl 0.7486 V),
     and the hand-run decks -0.404% at tt and -0.332% at ff_cold. At vctrl = 0.55 V the replica
     tail sits at 0.15 V, the loop has no gain at ss_hot and ff_cold, and rep_out stays 52 mV
     above vctrl at ss_hot, so vbn runs to 1.39 V. ``signoff sim`` of the vco bench at ss_hot
     (HOYSEL_BENCH_WORKERS=2, 20.7 CPU minutes) met every row, with range_high at 1084.1 MHz
     against 967.9 MHz in the CI run. But K_v at band 0's 800 MHz point rose from 1004 to
     1346 MHz/V, damping fell from 1.78 to 1.54 and fN/fref rose from 1.29% to 1.49%, and the
     400 MHz gains of bands 4, 5 and 6 rose from 586, 462 and 415 to 743, 795 and 772 MHz/V,
     because the fast end of every band is now set by a replica out of regulation. The bias
     generator drew 1.458 mW against 1.521 mW and the ring 2.506 against 2.500 mW. The loop
     bandwidth and peaking rows would move with these gains, and bandwidth_ref50 at ss_hot
     already misses. This trades the failure recorded under Ring and bias generator (replica
     tail in triode at 0.55 V) for the supply row, so it was not kept.
  2. **w = 3.5.** -0.837% at ss_hot, inside the limit by 0.36 points, with 5.2 dB of loop gain
     left at the fast edge at ss_hot. Dropped for the same reason.
  3. **w = 4.** -1.147%, -0.439% and -0.375%, inside the limit at ss_hot by only 0.05 points and
     over the 1% aimed for, with 17.5 dB at the fast edge at ss_hot, below the 21 dB recorded
     as a failure. Dropped.

  A section of the replica pair that a pfet switches in near the fast edge, sensing
  vdd - vctrl, would keep the loop there. On a hand-run DC deck a pfet_01v8 (w = 1, l = 1) into
  about 570 kOhm lifted its node to half of vdd at vdd - vctrl near 0.97 V at ss_hot, 1.12 V at
  tt and 1.22 V at ff_cold. At ss_hot that is the lock point itself (0.98 V), and the spread
  is wider than the gap from there to the edge (1.16 V), so it was not built.
  bias_gen keeps its w = 6 pair and supply_step at ss_hot stays in ``signoff/pending``. The row
  needs headroom in the ring's tails at ss_hot, either a faster band 0 on the drawn ring, so
  that ss_hot locks further from the fast edge, or tails and pairs sized for more headroom.
  Both change the drawn ring. Two such sizes were read on hand-run copies of the bench deck at
  ss_hot with the extracted netlist edited, the layout unchanged. Ring pairs at w = 6, with the
  replica and buffer pairs scaled with them, gave -1.139% (vctrl 0.721 V, band 0 at 635.3 MHz
  at the preset against 652.4 MHz). Tails at l = 0.35 in the ring, the replica, the buffer and
  the converters gave -1.101% (vctrl 0.730 V). Both together gave -0.867% (vctrl 0.719 V,
  628.7 MHz at the preset). The shorter tails also move flicker noise and the match to the
  pump's unit tail, so none of these was drawn.

- **Joined fingers moved junctions between nets.** hoysel/fingers.py averaged ad and as over the
  fingers of a group, whose drain and source alternate, so a finger drawn the other way round put
  its drain junction on the group's source net. On the ring that moved junction area from vdd onto
  each ring output. The ring deck of the drawn ring's configuration (band 0 at the fast window edge)
  at ss_hot gave 953.84 MHz on the joined netlist against 958.44 MHz on Magic's extraction
  (-0.48%). Each finger's junctions now stay on the net they touch: the joined device's drain area
  and perimeter are the mean of those on its drain net, whichever side of a finger that net is.
  The new fingers bench runs that deck on both netlists, and row finger_orientation holds the
  difference within 0.1%. ``signoff sim signoff/hoysel.toml fingers`` gave 0% at tt (1372.2 MHz),
  ss_hot (958.44 MHz) and ff_cold (2085.8 MHz), with 30 and 17 CPU seconds for the two decks at
  ss_hot.

Wider cell
~~~~~~~~~~

On the drawn ring of commit d0bbee3 band 0 reached 800 MHz at ss_hot only at vctrl 0.750 V,
0.20 V from the fast window edge, where the tails fall into triode as vdd drops (supply_step,
Extracted ring above) and K_v/f was 1.40 per volt against 2.25 at tt (model bench, clean-clone
CI at b544bd4). The cell is now 1.3 times as wide at the same current density. The tail has
sixteen 1.3 um fingers (w = 20.8), each input pair device w = 5.2 and each load eight 0.81 um
fingers (w = 6.5 in the schematic, drawn 0.31% under). The bias generator is unchanged. Every
device of its replica half-buffer is now 15/13 of the ring's, so vbn and vbp set the same
densities as before, and a stage draws 1.3 times its current at a given vctrl. A pump's 1 um
finger now carries about a 21st of a stage's tail where it carried a sixteenth.

The wiring that the extraction puts on a ring node splits as below (outn0, an inner track, on
the joined extraction of commit d0bbee3, every capacitor summed by the net at its other end).
Only the load pfets' and the pair's own wiring grows with the cell. The rest stays, and so do the
converters' input gates and the off bank's junctions, which sit in the device models and not in
this list.

=======================================================  ====
Other end                                                fF
=======================================================  ====
vdd (4.0 fF of it inside the load pfets)                 4.32
vss                                                      3.25
Other ring nodes                                         7.00
Band slice switch nodes (MIM plates outside the capm)    5.28
Tail node                                                0.79
vbn and vbp                                              0.53
Band straps                                              0.10
Total                                                    21.33
=======================================================  ====

The width was chosen on the ring bench's deck (``benches/ring.sp``, band 0, biased and loaded as
in pll_core), run by hand in the folders of ``signoff sim signoff/vco.toml ring --corner C`` with
vctrl moved and the joined extraction of commit d0bbee3 edited: w of every tail, pair and load
scaled, junction areas and perimeters with it, the wiring unchanged. Band 0 (MHz):

=====  ==============================  ====================================
Scale  ss_hot at 0.75 / 0.85 / 0.90 V  tt at 0.90 / 0.95 / 1.00 / 1.05 V
=====  ==============================  ====================================
1      776.4 / 659.5 / 598.2           839.1 / 751.5 / 664.9 / 579.9
1.25   913.8 / 782.6 / 712.2           978.4 / 877.7 / 777.6 / 679.2
1.5    1024.2 / 882.1 / 805.0          1087.3 / 976.9 / 867.0 / 758.4
=====  ==============================  ====================================

A 1.25 wider cell puts 800 MHz at ss_hot near 0.84 V on this deck, with no margin for the
drawn cell's own wiring. K_v/f at a given vctrl does not rise with the width (1.63 and 1.49 per
volt from 0.75 to 0.85 V at ss_hot for 1 and 1.5), so it rises only as the point moves up the
window. The 1.5 wider cell, run through the vco bench at ss_hot as an edited netlist, put band
0's 800 MHz point at 0.917 V with K_v/f at 2.00 per volt. It was drawn first and took tt past
the power limit, and so did 1.4 (below), so the cell is drawn at 1.3.

Drawn, the stage grows 1.9 um taller and keeps its 14.6 um pitch, so the tracks and slices keep
their lengths. ``layout/vco.tcl`` now derives every height in the stage from the drawn finger
widths (tail_w, pair_w and load_w), which gave the same extraction as the hand-placed 1.5 cell
before the width was changed. The extraction puts 1.0 to 1.2 fF more on each inner node than on
commit d0bbee3 (2.3 fF on the edge nodes, with their grounded tracks), most of it inside the
load pfets (vdd) and on the pair's drains (tail node). ``signoff run signoff/vco.toml --only
drc,lvs,pex`` passed drc and lvs at each width, and vco.area_um2 rose from 6037.6 to 6304.0 um2
at 1.3. ``signoff run signoff/vco.toml -j 1`` at commit 7e40dc9 ended SIGNOFF PASS (drc, lvs, pex,
the ring deck and the layout fault, 97 s), with ring_reach at 1114.6 MHz at ss_hot against
958.4 MHz before.

The searched point at ss_hot now lies at 0.857 V (Open ring, divider and C1 bank). The supply
bench there (``signoff sim signoff/hoysel.toml supply --corner ss_hot``, commit 7e40dc9) closed
band 0 at 0.858 V and read supply_step at -0.765% against -1.308% in the clean-clone CI, inside
the specification's 1.2%. At tt it closed band 1 at 0.928 V and read -0.483% (CI -0.464%), and at
ff_cold band 4 at 0.972 V and -0.389% (CI -0.410%).

- **The 1.5 wider cell took tt past 8 mW.** On the drawn 1.5 cell (commit f79d7ee) the power
  bench at tt (``HOYSEL_BENCH_WORKERS=1 signoff sim signoff/hoysel.toml power --corner tt``)
  closed the loop in band 2 at 0.896 V and read 7.251 mW for the analog core, 3.785 mW of it in
  the ring and 1.379 mW in the bias generator, against 5.143 and 2.075 mW in the clean-clone CI.
  With the logic's 1.007 mW that is 8.26 mW against the specification's 8 mW. The bench then
  stopped, because no routed gate netlist was built in this tree, so the logic figure is the
  CI's. The search takes the slowest band still at or above 800 MHz at the middle preset and
  then the nearer of it and the next slower band, so the lock at tt stays within about half a
  band step of the preset and the ring's current there grows with the width. Below the preset
  the bias generator and the converters draw more as well.
- **The 1.4 wider cell locked lower.** On the drawn 1.4 cell (commit f97655a) the same bench
  closed in band 2 at 0.875 V and read 7.427 mW for the analog core (ring 3.767 mW, bias
  generator 1.482 mW, converters 0.777 mW), 8.43 mW with the logic. At 1.3 (commit 7e40dc9) the
  search closes in band 1 at 0.929 V, and the analog core reads 6.064 mW (ring 2.882 mW, bias
  generator 1.229 mW, converters 0.681 mW, output 0.586 mW, divider 0.301 mW, pumps 0.339 mW),
  7.07 mW with the logic. The pick between band 1 and band 2 rests on their distances from
  800 MHz at the preset. The bench's search decks at 1.3 read 852.4 and 720.7 MHz, so band 1
  is the nearer by 27 MHz, and a ring about 1.7% faster at tt would lock in band 2 near 0.87 V
  and draw about 1.3 mW more.
- **signoff refused the edited netlist.** The first vco bench run on the scaled extraction
  stopped before any deck with "not an extraction of this cell", because the schematic still
  held the narrow devices. The schematic was widened before the study's bench run.
- **The layout fault's patch stopped applying.** Its context held the pair's gate contact, which
  moved up with the taller pair. The patch was made again from the current script with the same
  via2 left out, and ``git apply --check`` passes on it.

Edge tracks
~~~~~~~~~~~

In the channel outp0 and outn4 lay at the edges of the stack with one neighbour each, so their
summed capacitance was the lowest (outp0 19.52 fF against 21.33 fF on outn0, the other side of
the stage that drives out_buffer). A grounded metal2 track now lies one pitch outside each edge
track, along its whole length. Each runs from the vss riser, where it takes its via2, to the end
of the track it guards, so that it crosses no more output and input lines than it must. The
table gives each node's sum on the joined extraction of commit d0bbee3 and of the drawn 1.3
cell, and beside it a phase-weighted load, in which a capacitor to another ring node counts
1 - cos of the two nodes' phase difference (0.19 for a neighbour 36 degrees away, 2 for the
stage's other output).

======  =================  =================  ==========================
Node    Sum, d0bbee3 (fF)  Sum, now (fF)      Weighted, d0bbee3 / now
======  =================  =================  ==========================
outp0   19.52              21.84              21.12 / 23.53
outp1   20.87              22.00              20.78 / 22.14
outp2   21.37              22.41              20.42 / 21.64
outp3   21.20              22.29              20.96 / 22.20
outp4   21.13              22.32              20.88 / 22.05
outn0   21.33              22.54              20.84 / 22.01
outn1   21.38              22.48              21.15 / 22.36
outn2   21.14              22.24              20.46 / 21.69
outn3   21.39              22.47              21.41 / 22.65
outn4   20.78              23.10              21.55 / 24.08
======  =================  =================  ==========================

The sums now lie within 1.26 fF (5.8%) where they spread over 1.87 fF, and outp0 and outn0
within 3.1% where they differed by 9%. The weighted load tells another story. A grounded
neighbour loads a track fully, where a neighbour 36 degrees away loads it by a fifth of its
coupling, so the edge tracks now carry about 1.5 fF more than the inner ones (outp0 6.9% over
outn0). On the 1.5 cell without the grounded tracks the weighted loads lay within 1.05 fF
(22.34 to 23.39 fF, outp0 1.2% over outn0). clk_out's duty did not move either way. Hand-run
copies of the ring bench's deck on the 1.5 cell with clk_out written out (40 ns, duty over whole
periods from 10 ns, grounded tracks then as long as the channel) read 48.99% without and 49.00%
with them at ss_hot and 0.90 V, and 49.03% and 49.04% at tt and 1.00 V, and the grounded tracks
cost 0.65% of band 0's speed there. The grounded tracks stay, because they give every track the
same neighbours and guard the edge tracks against whatever is routed beside the cell. A track
carrying the next phase at each edge (outn4 below outp0, outp0 above outn4) would even out the
weighted load instead, at the cost of a second track on those two nodes, and was not tried.

Loop on the model
-----------------

- **The bandwidth spread 2:1 over the bands that reach the target.** The first model bench run
  at tt printed the bandwidth of every band that reaches 800 MHz inside the window under the
  row's name: 5.65% in band 0 down to 2.83% in band 7, with 1.68 dB of peaking in band 7
  (``signoff sim`` of the model bench at tt). A band that reaches the target only near a window
  edge runs at gains far from its middle, and pll_ctrl's search never picks it, because it keeps
  the slowest band still at or above the target at the middle preset. The rows now judge the
  band that the search picks (``searched_band`` in ``hoysel/figures.py``, the same rule as the
  logic), and every other band's bandwidth, peaking, fN/fref and damping are printed under names
  of their own with the spread over them.
- **Relock after a long standby took 228 cycles at ss_hot.** The model bench gave relock_cycles
  over 200 at ss_hot, and a run of ``tb/acquire.py`` with a wider budget on that run's parameters
  gave 228 with the preset started together with the bias (the logic as first written started it
  after the bias start, and was not measured past the budget). The loop closes from
  the middle preset 56 mV below the locked vctrl of band 1, and at ss_hot the loop's integral
  time constant R C1 is about 50 reference cycles (damping 1.74), so the phase error takes some
  170 cycles to stay inside the 135 ps lock window. Two changes followed.
  The logic now closes directly on the held vctrl after a standby shorter than 511 cycles, whose
  drift the standby bench bounds, which gives 51 to 96 cycles. The long standby still presets.
  C1 was then cut to 0.8 of its size (same 2.3:1 step, unit 30 um by 24 um), which the model
  gave as 192 cycles at ss_hot with peaking at most 1.29 dB at ff_cold on that run's parameters.
- **Relock after a long standby still missed at ss_hot, by 3 cycles.** With the bank at 0.8 and
  the model refitted, the model bench at ss_hot printed relock_cycles 201, the figure it prints for
  a failed case, and a run of the case with a 400-cycle budget on that run's parameters gave 203.
  Lock waited for 32 quiet cycles after the phase error settled inside the window. A loop 5% off
  frequency leaves the window within a cycle or two, and the loop's own settling is about three
  reference cycles a time constant, so 24 quiet cycles (240 ns at 100 MHz) still reject a false
  lock. With 24 the same run gave 195 cycles, and every logic case passed at tt.
- **A bank that holds fN/fref over the codes made relock worse.** The bank of 19 fixed units and
  2 a code step that follows I_cp1 K_v at tt (above) puts 10% more C1 on code 1, the band that
  ss_hot picks at 100 MHz, and 11% less on code 7, the band that ff_cold picks. On the model with
  the measured parameters of each corner, long-standby relock at ss_hot rose to 247 cycles and
  the peaking in band 7 at ff_cold to 1.42 dB once the bank was scaled to 0.8 for relock. The
  judged figures favour the steeper 2.3:1 bank, so it was kept, scaled to 0.8.
- **The model overshoots the start more than the transistors.** In the loop bench at tt (the
  clean-clone ``make lock`` run at commit 6a4dec8) both trajectories start from the same band,
  level and first feedback edge. The transistors settle from 495 ps through -46 ps at cycle 18,
  and the model from 557 ps through -101 ps. Both tails then decay with about the same time
  constant, so before the 200 ps step at cycle 50 the model still reads -44 ps against -5 ps.
  That offset alone is 20% of the small step, and the step_error_pct of 19.64% and 20.16% is
  mostly this tail. The model's integral path is too strong against its proportional kick after
  a pulse of about 500 ps, or its first pulse is already too long by the 62 ps at the start.
  Neither is probed yet.
- **The vco bench timed out at ff_cold in CI.** The clean-clone ``bash .ci/run`` at commit
  33b8d9a stopped the vco bench at ff_cold after its 25 minutes, so every vco row had no value
  there and the run failed. Alone the bench takes 14 to 29 CPU minutes a corner, and its last
  stage (each band's divider points, the gains at every operating point and the 1 us drift run)
  took 15 minutes of wall time at tt beside the model and loop benches. Its limit was raised
  to 40 minutes, and to 50 after the rerun, where the bench took 33 minutes at ff_cold. The
  first run took 46.5 minutes of wall time and 293 CPU minutes in all, and the rerun at 38de060,
  with the vco bench finishing at every corner, passed in 48.4 minutes and 327 CPU minutes,
  over the 45-minute bound. The spec check ran for 38 minutes and the faults for 10.
  The loop benches only start once the sampled pfd_pump and buffer runs ahead of them are under
  way (13 minutes in) and then need 24 minutes, and the fault on the VBP buffer reruns the model
  bench at three corners, two at a time. The loop bench repeats the block measurements of the
  model bench at the same corner, about a quarter of its CPU time, and that is the first cut to
  make.
- **The loop bench measured more than its model needs.** The phase-step model uses the tuning
  curves, the gains, the vbp curves and pole, the pumps, C1 and the PFD's reset delay, but the
  loop bench also ran the divider, standby, supply, preset and PFD flag decks. It now fits its
  model from those blocks alone, and its parameter file has no acquisition fields, so the model
  refuses a preset, a hold or a supply waveform there and its divider never drops an edge. Its
  level fit runs the two levels side by side. One ``signoff sim`` of the loop bench at tt on an
  otherwise quiet machine took 14.4 minutes of wall time and 30.7 CPU minutes, with the same
  hold_phase_ps (27.311 ps) and step_error_pct (19.64 and 20.16%) as CI at commit 38de060. The
  vco bench runs its last stage four at a time instead of two, and the noise estimate runs the
  quiet and the kicked ring of its impulse sensitivity side by side (72 s each at tt). The model
  bench at tt then took 3.2 minutes of wall time and 10 CPU minutes, with the same figures as
  in that CI run.
- **Two runs side by side rewrote one init file.** In the clean-clone ``bash .ci/run`` at
  commit f46a19d the loop bench at tt failed in its level fit. Both level decks wrote the
  folder's ``.spiceinit`` as they started, one ngspice read it while the other had emptied it,
  ran without the kit's compatibility mode and found no ring edge. The loop bench now writes
  the file whole by a rename and only when it differs. Its band search also times bands 2, 4
  and 6 side by side, so that the search needs one more band. The fit alone at tt then took
  96 s and gave band 3 at 0.9321 V as before. That CI run took 45.3 minutes of wall time and
  307 CPU minutes, without the tt loop's two decks, so the bound of 45 minutes still needs a
  larger cut.
- **A band timed ahead of the search was too slow to time.** The next clean-clone CI run (commit
  386bcda) failed the loop bench at ss_hot, because band 6 at the middle preset runs below
  the 20 ns window's reach there, and the search never reads band 6 at ss_hot. A band timed
  ahead now keeps its failure until the search asks for it.
  The clean-clone CI run at commit f36d358 then passed (SIGNOFF OPEN, exit 0) in 39.4 minutes
  of wall time and 279 CPU minutes on 8 cores. The spec check took 31.6 minutes, with the loop
  benches starting 11 minutes in, and the faults 7.2 minutes.
- **The loop bench's search failed on a band too slow to time.** With the wider band bank
  (Crossings) band 4 at ss_hot runs near 425 MHz at the middle preset, too slow for nine ring
  rises in the 20 ns window, and the search reads band 4 first, so ``signoff sim`` of the loop
  bench at ss_hot stopped in its band search. A band without nine rises in the window runs below
  500 MHz, so it now reads as below the target. The search fails only where that bound leaves the
  choice open (the band it stops on is untimed, or an untimed next band might be nearer the
  target), and the bench prints such a band under ``band4_preset_below_mhz``.
- **CI ran 45 seconds over its bound after the wider band bank.** The clean-clone ``bash
  .ci/run`` at commit 747e131 passed (SIGNOFF OPEN, exit 0, 41 of 45 spec items and the rest
  pending, faults 3 of 3) in 45.8 minutes of wall time and 323 CPU minutes, against 39.4 and 279
  at commit f36d358. The spec check took 36.5 minutes and the faults 8.5. Each transistor loop
  deck now takes 1.07 to 1.15 s of simulator time a nanosecond against 0.88 to 0.92 before
  (17.7 minutes a deck at tt against 14.2), and the vco bench's runs took 15% longer in all. The
  cause is not probed. One difference is that the loop decks now run in band 2 at tt, where two
  of C1's three sections float on their hvt switches, against one in band 3 before. No cut is
  made yet. The next clean-clone run, at commit 6f85f61 (a change to the loop bench's reading
  of untimed bands only), passed in 41.0 minutes of wall time and 291 CPU minutes with the
  spec check at 32.8 minutes, so the bound is met there, with little margin. The loop decks are the critical path, so
  the first candidates are the loop bench's 10 ps maximum step and the length of its runs.
- **A weaker proportional path trades the 50 MHz bandwidth for peaking.** With the parameter
  files of the clean-clone CI run at commit 38de060, the model was rerun with pump 2's currents
  scaled to 0.875 (three and a half cells). At ff_cold the 50 MHz bandwidth fell from 6.57% to
  5.83%, inside the 6% limit, but the 100 MHz peaking rose from 1.30 to 1.57 dB, over 1.5 dB,
  and at tt the 100 MHz bandwidth fell from 4.58% to 4.13%. Restoring the damping would take
  about 1.3 times C1, and the long-standby relock at ss_hot, already 195 of 200 cycles, would
  then run past its budget (an estimate from the relock's slow tail, not run). The cause is the ring, not the loop filter: at ff_cold a 400 MHz output sits near band
  7's slow window edge, where K_p over the output frequency is highest, so the 50 MHz loop runs
  1.42 times the 100 MHz bandwidth there against 1.15 times at tt. A bank that reaches 400 MHz
  nearer band 7's middle would fix this row and the range miss at ff, 1.71 V and 125 C together.
- **The model's K_v was 7 to 8% low.** K_v came from differences between tuning points 0.23 V
  apart, which gave 1.63 GHz/V at the tt 800 MHz point and 1.38 GHz/V at ss_hot, where the
  gain deck measures 1.77 and 1.50 GHz/V (loop bench runs at tt and ss_hot at commits 641e7fd
  and f32610a). The monotone cubic through the logarithm of the frequency (Loop model) gives
  1.80 and 1.51 GHz/V. With the cubic, the model on ``tb/model_tt.json`` gives 4.95% and 0.96 dB
  at 100 MHz against 4.54% and 1.10 dB, and 5.35% and 1.00 dB at 50 MHz against 4.93% and
  1.13 dB (``model_figures`` run by hand on the committed file, not a model bench run), so the
  bandwidth rows move up by about 0.4 points at every corner and the ff_cold 50 MHz bandwidth,
  already over its 6%, is to be read again at the next run. The model bench's parameter file
  does not carry the pumps' measured charges yet, so its acquisition figures still take the
  pumps' DC currents over each pulse.
- **The divider bench is gone.** Its fixed count window could straddle an fb edge (see the
  divider notes), and no row used it. The vco bench's divider_counts row drives the divider from
  the ring with each period timed, and the crossings run uses the vco bench for the divider.
- **The ten transistor cycles could not tell a loop from a drift.** The ten cycles started with
  the reference 80 ps after the feedback edge and passed when the last phase error was smaller
  than the first and had moved towards zero. An open ring 0.1% slow with the PFD held off moves
  the error by 10 ps a cycle, from -80 to +10 ps over the ten cycles, and passed the same check.
  The bench now runs two decks side by side after one open-loop check at the fit's level. The
  late start places the reference 80 ps before the feedback edge, so the first error is about
  +80 ps, and the early start places it 80 ps after, for about -80 ps. The verdict
  (``in_lock_verdict`` in ``benches/loop.py``) passes a start when:

  * its trajectory holds exactly ten finite phase errors, each within half a reference period
  * its first error lies on the start's own side of zero by at least 40 ps
  * its last error is at most half of its first in magnitude

  With the first error on its own side, the last condition means that the error moved towards
  zero and swung past it by at most half the start. Both starts must pass, and every divider
  period of both decks must hold eight ring cycles, or the bench exits non-zero. Whatever the
  ring does without the loop shifts both trajectories alike, and no shift common to both brings
  +80 and -80 ps each within 40 ps of zero. A twin with the PFD held in reset would measure
  that shift, but the closed run would then have to beat it by a margin of our choosing, so we
  kept the two starts.
- **An open ring on frequency passed the first two-start rule.** The rule first asked only that
  each start's last error be smaller in magnitude than its first. Both tt decks were rerun by
  hand with the PFD held in reset (rst_n low, on the netlist and fit of the tt run below). The
  ring at the fit's level is within a few parts in a million of 800 MHz, so each trajectory
  wandered by at most 0.6 ps, from 79.8 to 79.4 ps and from -80.0 to -79.9 ps, and both passed.
  The two decks differ in their reference timing, so their numerical wander differs too. The
  rule now asks for at most half of the start, which the measured loop meets with margin (at
  most 19% of its start left at any corner) and no open ring can meet from both sides. This run
  took 10.75 CPU minutes and 6.3 minutes of wall time.

  ``tests/test_loop_bench.py`` feeds the verdict the trajectories of an open ring 0.1% slow and
  0.1% fast from both starts, the measured tt trajectories with the PFD held in reset, and 200
  random shifts common to both starts (all fail), a loop that corrects from both starts with and
  without a drift of 3 ps a cycle (pass), exactly half of the start left (pass) and 55% either
  side of zero or 110% (fail), one start corrected and the other not (fail), the two starts
  swapped or a start of 24 ps (fail), and trajectories that are short, long, not finite, in
  picoseconds, two-dimensional or not numbers, or a start missing (fail). A test also holds the
  late start's reference before the feedback edge.

  Both starts corrected at every corner, with eight ring cycles in each of the nine divider
  periods of every deck. At tt the ten cycles are ``in_lock_run`` called by hand on the netlist
  and fit of ``signoff sim signoff/hoysel.toml loop --corner tt`` run on the tree of commit
  bfc9ebc with the bench's simulator count taken from ``HOYSEL_BENCH_WORKERS`` (its own single
  start gave -79.14 to 15.00 ps), with the ten-cycle code of commit 7857699. At ss_hot and ff_cold they are the bench's own, from ``signoff sim`` of the loop bench
  at commit 7857699. The rule of half the start came after these runs and was applied to their
  stored trajectories, and all three pass it. Every run used two simulators at once
  (``HOYSEL_BENCH_WORKERS=2``).

  ================================  ==============  ==============  ==============
  Figure                            tt              ss_hot          ff_cold
  ================================  ==============  ==============  ==============
  Band, level (V)                   0, 0.9235       0, 0.7331       3, 0.9504
  Late start: first, last (ps)      79.59, 9.27     80.31, 9.45     79.55, -2.52
  Late start: largest (ps)          79.59           80.31           79.55
  Early start: first, last (ps)     -79.14, 15.00   -79.06, 12.53   -79.32, 2.96
  Early start: largest (ps)         79.14           79.06           79.32
  Ten cycles, CPU minutes           13.88           12.57           16.06
  Bench CPU minutes                 30.14           36.91           46.65
  Bench wall minutes                16.9            20.2            25.4
  ================================  ==============  ==============  ==============

  The ten cycles' CPU minutes cover the open-loop check and both decks (7.8 minutes of wall time
  at tt by hand). The tt bench figures are those of the run at bfc9ebc with one start, and the
  second deck adds about 7 CPU minutes to it. Half the sum of the two trajectories is what the
  decks share, a drift of the ring at the fit's level and the release, and half their difference
  is the loop's own correction. At the tenth cycle the shared part is +12.1, +11.0 and +0.2 ps at
  tt, ss_hot and ff_cold, and the correction has fallen from about 79.5 ps to between -1.5 and
  -2.9 ps at every corner. The settling figures of these runs (hold_phase_ps 51.265, 35.609 and
  50.617 ps, model_agreement at most 6.19, 3.29 and 3.92%) are those of the table in Transistor
  loop.

Crossings
---------

``make crossings`` ran every block's shortest bench at four crossings of the specification's
ranges, outside CI (doc/crossings.md, the run at commit e626c9d). Two rows missed.

- **Band 7 can't reach 400 MHz at ff, 1.71 V and 125 C.** At the slow window edge (vctrl at
  vdd - 0.55 V) the symmetric loads have little overdrive, so the ring's lowest frequency follows
  \|Vtp\|, which is lowest when hot. Band 7 bottoms out at 503.9 MHz there against 15.98 MHz at
  ss_cold and the specification's 400 MHz, so a 50 MHz reference can't be locked at that
  crossing. The CI corners missed it because ff_cold holds the ff devices cold, where they are
  slowest at the slow edge. The slow edge stays where the pumps keep their compliance, so the
  bank was widened instead. Every section of the band slice now has 1.5 times its capacitance
  (1C about 13 fF), with switches 1.25 times wider and hold resistors shortened for the same
  time constant, and C1 steps 5 units a code instead of 3, so that each code's C1 matches the
  ring load of the band with the same capacitance in the old bank. Hand-run open-ring decks (not kept) at
  the crossing gave band 7 at the slow edge 504 MHz with the old bank, 372 MHz at a scale of
  1.5 and 354 MHz at 1.6, but at 1.6 band 1 at ss_hot and band 2 at tt fell below 800 MHz at
  the middle preset, which would have left both on a band far above the target. With the
  scale of 1.5, ``signoff sim`` of the vco bench (at commit a59d6f6) gave band 7 at 372.4 MHz at the crossing and
  met every vco row at tt, ss_hot and ff_cold, with band 0 at ss_hot reaching 1570 MHz (1584
  before). On the model bench at each corner the 50 MHz bandwidth at ff_cold fell from 6.57%
  to 5.58%, because 400 MHz now lies nearer band 7's middle there, and every other model row
  stayed met: bandwidth 4.83 to 5.58%, peaking at most 1.23 dB, jitter 6.2 to 9.5 ps and
  long-standby relock at most 101 cycles (170 before). Band 1 at ss_hot now sits within 1% of
  800 MHz at the middle preset (808.5 MHz timed by the loop bench, whose search picks band 1),
  and the model, which reads it from a five-point tuning curve, picks band 0 at 100 MHz.
- **The supply bench holds vctrl at 0.9 V at every corner.** At ss_cold band 3 runs at 346 MHz
  at the middle preset, so the ring at 0.9 V is far too slow for the deck's 40 edges before the
  step, and the measure found nothing. The deck now finds each corner's 800 MHz point (Benches),
  and the supply crossings table (Crossings: supply) has a value at every crossing.
- **The first run stopped short.** With two vco runs in flight for each of eight simultaneous
  bench runs, ff_passives_high hit the 25-minute limit, and the vco bench at ss_cold gave up on
  band 7 at the slow edge, which runs near 16 MHz there, after halving its frequency guess only
  twice. The crossings now run four benches at a time and the vco bench retries five times.

Damping at the cold crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench, which holds the bandwidth and peaking rows, ran only at tt, ss_hot and ff_cold,
and the crossings took the block benches alone. ``make crossings-model`` now runs it at the cold
crossings of the typical and slow transistors at both supply ends (Crossings: model, the run at
commit 2cf9661). At 50 MHz three of the four miss the peaking row:

=============  ===  ====  =========  =======  =========  =============  ============
Crossing       Ref  Band  vctrl (V)  Damping  fN/fref    Bandwidth (%)  Peaking (dB)
=============  ===  ====  =========  =======  =========  =============  ============
ss_cold        50   0     0.880      0.632    1.93%      4.56           2.39
ss_cold        100  0     0.683      1.428    1.56%      5.27           0.82
ss_cold_high   50   2     0.959      0.743    1.97%      5.03           1.92
ss_cold_high   100  0     0.874      1.083    1.63%      4.39           1.27
tt_cold_low    50   4     0.860      0.821    1.84%      4.78           1.70
tt_cold_low    100  0     0.841      1.008    1.66%      4.52           1.34
tt_cold_high   50   7     0.951      0.912    1.81%      5.39           1.38
tt_cold_high   100  1     0.962      1.000    1.68%      5.36           1.20
=============  ===  ====  =========  =======  =========  =============  ============

The band is the one that the search picks. Bandwidth held at every point, and jitter, spur, lock,
relock and reference loss held at the four crossings. Two other rows missed:

- **The slow-reference case ended without a calibration failure** at ss_cold, ss_cold_high and
  tt_cold_high. The case picks a reference just under band 7's slowest frequency, which at these
  crossings is 1.17 to 5.54 MHz, far below the specified range. The run ended with STATUS
  reading calibrating and IRQ reading REF_LOST. A trace of the case alone, run by hand on the
  logic of commit 07a2828 around the ss_cold parameter file, showed the cause. The first trial,
  band 4 at the middle preset, gives fb 24 edges a reference cycle there (27 at ss_cold_high and 12 at tt_cold_high, against 5.5 at tt), so the
  reference watch flagged a loss two cycles into every count window. A loss during the preset,
  the search or the recount restarted the search with no limit, so the search ran 62 times in
  the case's 1200 cycles and never reached the recount that fails. Now a calibration that loses
  the reference four times without finishing a count window fails, with REF_LOST set as well
  as the calibration failure. The logic case ``reference_far_below`` runs this at tt, with the
  reference at a twelfth of the first trial's fb rate, and it fails on the logic before the
  change. ``make crossings-model`` at commit d1f8ace ended the slow-reference case in a
  calibration failure at all four crossings, 84 to 216 cycles after the enable. Every other
  figure of that run equals the run at 2cf9661.
- **supply_ripple_jitter**, the specification's stretch row, reads up to 126.13 ps at ss_cold.

The bench could not run there at first. Its searches were sized on the CI corners:

- **The ring pilots stopped too soon.** At ss_cold the ring at the slow window edge (1.16 V) runs
  near 30 MHz and takes over 100 ns to build its swing from the start. The pilot's stop doubled
  only twice, to 77 ns, and the bench found no frequency there. Pilots now get six tries. A
  hand-run deck of band 0 at that point for 2 us showed the ring running.
- **The wide flag rose past the last offset.** At ss_cold the PFD's wide flag first rises between
  2 and 3 ns, beyond the bench's 2 ns. A side that no offset raises now runs 2.5, 3 and 4 ns.
- **Pump 1's zero-charge offset lay outside the ripple deck's offsets.** At ss_cold it lies near
  100 ps, the edge of the deck's plus or minus 100 ps. A seed whose charge keeps its sign there
  now runs again over plus or minus 400 ps.
- **The first zero-charge estimate left pump 1 moving in lock.** At ss_cold the charge bends
  between the deck's offsets, so the three-point zero of seed 4 left -0.069 fC a cycle in its
  lock run, 6% of its swing against the bench's 5%. A finer five-point grid around the estimate
  did not help, because the first cycle of a deck carries its start and the charge then changed
  sign twice within 40 ps. A seed whose lock run still moves now steps its offset by the lock
  run's own residual over its offset run's slope, up to three times. In the run above seeds 4
  and 6 held after one step and seed 10 after two.
- **Mismatch samples of the model bench stop on its own preset check.** The first crossings run
  passed ``--samples 2``. Both sample runs at ss_cold and one at ss_cold_high stopped because
  the preset's held level before release differed from the level that the preset deck measured
  (0.8493 against 0.8562 V at ss_cold); the other sample runs were stopped unfinished. That each
  deck draws its own mismatch is a guess, not traced. The bench's rows take nominal figures, so
  ``make crossings-model`` runs no samples. The check was not changed.

At tt, ss_hot and ff_cold none of the four searches acts, so the CI figures do not move.

**Cause.** Pump 2 acts on vbp alone, so the proportional path carries K_p, the share of the ring's
gain that vbp holds, while pump 1 acts through K_v. At the 14 points that the search picks (seven
corners, both references) damping over K_p/K_v stays between 2.97 and 3.66, while K_p/K_v moves
from 0.207 to 0.482. K_p/K_v falls with the loads' overdrive: the band that reaches 400 MHz at a
cold crossing locks where vdd - vctrl is small against the cold threshold (ss_cold band 0 at
0.880 V on 1.71 V), and there the tail current carries most of the gain. pll_ctrl's search can't
move that point. At ss_cold only band 0 reaches 400 MHz near the window's middle.

Each attempt below was judged as the C1 banks were (C1 on the extracted ring): on the parameter
files of the model bench at each corner (``signoff sim`` with ``HOYSEL_MODEL_BLOCKS_ONLY=1`` at
tt, ss_hot and ff_cold on the circuits of commit 8078189, and the four crossings of the run
above), with pump 2's currents and charges and C1 scaled, through the model's own
``closed_loop_transfer`` and, for lock and relock, ``tb/acquire.py``.

1. **One scale for every band.** Pump 2 at 1 to 1.5 times and C1 at 0.85 to 1.5 times, over the
   14 points. The best, pump 2 at 1.125 and C1 at 1.5 times, gives bandwidth 4.41 to 5.71% and
   peaking at most 1.50 dB (ss_cold at 50 MHz), with no margin. C1 at 1.5 times alone leaves
   1.79 dB there. With C1 at 1.5 times and pump 2 at 1 or 1.125 times, the long-standby relock
   at 50 MHz reads 201 cycles at tt and at ff_cold against the specification's 200 (169 and 183
   on the same files unscaled), and the preset's settling, which goes as C1, would take about 17
   cycles at ss_hot against its 16 (11.51 in CI).
2. **A scale for each band code.** Band 4 at 50 MHz is picked at tt_cold_low (damping 0.82) and
   at ss_hot (1.39, bandwidth 5.15%), and band 0 at ss_cold at 50 MHz (0.63) and at 100 MHz
   (1.43). For band 0, pump 2 at 1.25 and C1 at 1.5 times meets 50 MHz (1.28 dB) but puts
   100 MHz at 6.06%, and pump 2 at 1.125 with C1 at 1.8 times meets both judged points (1.31 dB,
   4.24% and 5.48%). That needs C1 sections decoded for single codes and a pump 2 cell switched
   by the code, and it leaves the bands between them under-damped: at ss_cold bands 1 to 3 at
   50 MHz read 1.97, 1.75 and 1.48 dB, and a reference between 50 and 100 MHz picks them. It
   was not built.
3. **Pump 2 into vbn.** A current into vbn, the bias amplifier's output, moves the ring as a
   step of vctrl does, through both vbn and, by the VBP buffer, vbp. Hand-run decks of the
   loaded ring with the bias generator and the pumps (not kept), on each corner's model bench
   header, gave the frequency for 1 uA drawn from vbp or put into vbn at each searched point, over a
   5 mV step of vctrl, as an equivalent resistance on vctrl:

   =============  ===  ====  ===========  ===========  =====
   Corner         Ref  Band  vbp (kOhm)   vbn (kOhm)   Ratio
   =============  ===  ====  ===========  ===========  =====
   tt             50   7     1.6          1.0          0.62
   tt             100  1     1.6          1.0          0.62
   ss_hot         50   4     2.5          1.3          0.52
   ss_hot         100  0     2.5          1.3          0.50
   ff_cold        50   7     1.3          1.0          0.80
   ff_cold        100  4     1.1          0.7          0.68
   tt_cold_low    50   4     1.3          1.1          0.85
   tt_cold_low    100  0     1.4          1.0          0.72
   tt_cold_high   50   7     1.1          0.8          0.72
   tt_cold_high   100  1     1.2          0.8          0.68
   ss_cold_high   50   2     1.2          1.1          0.87
   ss_cold_high   100  0     1.4          0.8          0.59
   ss_cold        50   0     1.6          1.8          1.12
   ss_cold        100  0     1.9          0.9          0.46
   =============  ===  ====  ===========  ===========  =====

   The ratio rises where damping falls, so four cells into vbn would give damping of 0.64 to
   0.77 at these points against 0.63 to 1.50 now. But fN/fref spreads from 1.24% (ss_hot,
   100 MHz) to 1.97% (ss_cold_high, 50 MHz), and with even damping the bandwidth follows it. Scaling each
   point's model bandwidth by the continuous second-order loop's change gives 3.88 to 6.21% for
   six cells into vbn.
   A split, three cells into vbp and two into vbn, fits the same estimate only with C1 at 1.45
   to 1.6 times (damping 1.00 to 1.90, bandwidth 4.26 to 5.73%), where the relock of attempt 1
   already read 201 cycles. It also needs a second kick node in the loop model and the bench
   runs that measure it (the bias amplifier's current against vbn, the node's capacitance and
   the ring's gain from vbn at each band point). It was not built.
4. **A current law for each pump.** The first three attempts show that the spread follows K_p/K_v
   at the operating point, so we asked which law of each pump's current against K_p/K_v would
   hold every point. The model bench's parameter files of the seven corners were run through
   ``closed_loop_transfer`` at the searched band of both references, with pump 1 (currents,
   charges and rest current) at 0.5 to 1.5 times and pump 2 at 0.7 to 1.9 times, 1260 runs in
   all. Laws of the form pump 1 at (K_p/K_v / 0.352)^a and pump 2 at c (K_p/K_v / 0.352)^-b,
   with 0.352 the tt point at 50 MHz, were then read off that grid by interpolation in log
   scale:

   - Pump 2 alone (a = 0) misses at best (b 0.6, c 0.95): 1.67 dB at ss_cold and 6.11% at
     ff_cold, both at 50 MHz.
   - Both pumps (a 1.1, b 0.3, c 1.0) hold every point, bandwidth 4.39 to 5.62% and peaking at
     most 1.27 dB. Pump 1 then falls to 0.56 times at ss_cold and to 0.72 times at ff_cold, both
     at 50 MHz, and rises to 1.41 times at ss_cold at 100 MHz.

   ``tb/acquire.py``'s lock and relock cases were run on each corner's file scaled uniformly by
   that law's figures at each reference. The long-standby relock found no lock within 200 cycles
   at ff_cold at 50 MHz (pump 1 at 0.72 times) and at tt_cold_low at 100 MHz (0.89 times). Every
   other case held. At ff_cold at 50 MHz this relock isn't monotonic in the pumps: it reads 183
   cycles as built, 155 with pump 2 at 1.1 times, 179 with pump 1 at 0.9 times, 199 at 0.85
   times, and finds no lock with pump 1 at 0.9 and pump 2 at 1.1 times. With pump 1 held at
   0.97 times or more at ff_cold's 50 MHz point, the best law (pump 1 at 1.2 (K_p/K_v /
   0.352)^0.7, pump 2 at (K_p/K_v / 0.352)^-0.4) misses, at 1.55 dB at ss_cold and 6.04% at
   ff_cold, both at 50 MHz.

   We then looked for a device that gives pump 1 such a law. In DC decks on the seven corners'
   model headers, with the drain held at vctrl, a pfet_01v8 or pfet_01v8_hvt at vctrl (l of 0.35
   and 1 um) against the ring's pfet_01v8_lvt, normalized at the tt point at 50 MHz, carried
   0.01 to 0.05 times at the cold 50 MHz points and 5.4 to 9.9 times at ss_hot, against the
   wanted 0.56 to 1.41. The threshold step is far too steep. Nothing was built.

The peaking row at the cold crossings stays open in ``signoff/pending`` (cold_damping) with the
built design's figures above.

Power
-----

The power bench (``benches/power.py``) runs two decks at tt. The analog deck is the loop
bench's ten-cycle deck with the extracted ring, started in lock at the fitted band and level
with the reference on the feedback edge and clk_out loaded with 50 fF. The bench rewrites each
instance of pll_core onto a supply node of its own share, each fed by its own 1.8 V source, and
averages every share's current over eight whole reference cycles from the second reference
edge after the PFD's release. It fails unless clk_out rises exactly 64 times in those cycles.
The logic deck runs the routed gate netlist of pll_ctrl (974 cells, 172 of them flops, as the
power bench counted them in the CI run at 8bd8df1) on the kit's standard-cell transistors, with
every input driven through a kit buffer on a supply of its own. The lock sequence runs first in
Icarus on the kit's cell Verilog models: the reset is released, a band override is written with enable low and then with enable set, clk_fb runs in
phase with clk_ref, and the status register is read. The lock flag rises at edge 56. At a
quarter cycle before edge 61, with clk_ref low, Icarus prints the status byte and every flop's
Q. The transistor deck starts there. Each flop's holding latch is set with ``.ic`` (the slave
of a posedge flop, the master of a negedge one), so the operating point is the locked state,
and the deck runs the inputs on from that time. The logic's current is averaged over the eight
whole cycles from the deck's first reference edge. The bench fails unless the deck has exactly
nine edges and every bit of the status byte holds its Icarus value (0xA3, locked) from the first
to the last of them.

The deck runs with KLU, ``bypass=1``, gear at reltol 1e-3 and a maximum step of 1 ns, with the
20 ps print step kept. Before this change the deck ran the whole sequence from reset at a fixed
20 ps step.

- **The logic deck was far too slow.** On a gate netlist of pll_ctrl from yosys alone (593
  cells, synthesised outside the repository) ngspice reached 10.8 ns of the 805 ns deck in 100
  CPU seconds, about two CPU hours for the deck. We measured the flow's routed netlist on short
  decks from reset (table below). At 20 ps the step never grows, so 55 ns take 2800 points at
  about 0.15 CPU seconds each. Letting the step grow to 1 ns and bypassing devices whose
  terminals did not move cut the transient about tenfold, and ngspice then spends about 110
  CPU seconds of every run on expanding the kit's transistor subcircuits. The whole sequence
  from reset (67 cycles) with these options still took 14 to 15 CPU minutes. A cycle in lock
  costs about 40 CPU seconds (from the deck started in lock), and the cycles before it about 6
  each (the rest of the whole deck's time). Both take about 75 time points a cycle, so a point
  in lock costs more, most likely because more of the logic switches and bypass skips fewer
  devices. The fix is the start in lock from Icarus, which leaves eight cycles of transistor
  simulation after the fixed expansion.
- **The bench could not read the routed netlist.** Its parser rejected every vector port, and
  the flow's netlist declares ``band``, ``reg_addr``, ``reg_rdata``, ``reg_wdata`` and
  ``vctrl_preset`` as vectors, so the bench had never run on it. Each vector port is now split
  into single bits, most significant first, as the subcircuit's ports.
- **The enable write read as a lock flag.** The run of the whole sequence from reset
  (``signoff sim signoff/hoysel.toml power --corner tt`` on commit fcacdf5 with the bus-port fix,
  the options above and 67 cycles) failed with the lock flag rising twice. Bit 0 of the read
  data showed ctrl's enable bit for the half cycle between the enable write and the switch of
  reg_addr to the status register. The deck now starts with the status register read, and the
  check covers the whole status byte.
- **A coarser print step alone was slower.** ``.tran 0.1n`` (maximum step 100 ps) without
  KLU or bypass had not finished the five-cycle deck after 20 CPU minutes and was stopped. We
  did not find out why. The explicit maximum step with the 20 ps print step kept did pay off.

Five-cycle deck from reset (55 ns, reset release and both register writes), run from a script
outside the repository with the kit's ``sky130.lib.spice`` at tt in place of the sign-off header.
The average is over the four whole cycles of the deck, and each run is compared with the first:

=========================================  =========  =========  ==========
Options                                    CPU (s)    Avg (mW)   Difference
=========================================  =========  =========  ==========
Sparse, gear, 20 ps step                   537        0.5251     reference
KLU, gear, 20 ps step                      419        0.5251     0.0%
KLU, bypass, gear, 1 ns step (the bench)   151        0.5224     -0.5%
KLU, bypass, gear, 2.5 ns step             155        0.5215     -0.7%
KLU, bypass, gear reltol 2e-3, 1 ns step   153        0.5262     +0.2%
KLU, bypass, trap, 1 ns step               151        0.5379     +2.4%
=========================================  =========  =========  ==========

Over the last two of those cycles the bench's options moved the average by -1.3%. On three-cycle
decks ngspice's own accounting gave 267 CPU seconds of transient at 20 ps (1800 points), 57 at
1 ns (199 points) and 24 with bypass added, and 103 seconds of subcircuit and parameter
expansion in each. Trap was no faster than gear with bypass and moved the average by more
than 2%, so the bench keeps gear.

To check the start in lock we compared each cycle of a deck started from Icarus's state (run
from a script with that run's sign-off header) with the same cycle of the whole sequence from
reset in the failed run above. Over the six cycles that both decks hold (those starting at edges
61 to 66) the two agree within 2.3% in every cycle and within 0.2% on average. The logic's
power changes from cycle to cycle in lock by 0.58 to 0.84 mW, with the counters' state.

- **The power bench stopped on a flop it did not know.** With the reference watch the flow maps
  div_rst_n's flop to sky130_fd_sc_hd__dfrtp_2, and the logic deck, which starts every flop from
  Icarus's state through the nodes that hold it, had no entry for that cell (clean-clone CI at
  a0797ba, power gave no value). The cell has dfrtp_1's latch nodes with a wider
  output stage, so it takes the same entry. ``signoff sim signoff/hoysel.toml power --corner tt``
  then gave 6.195 mW in total, 1.007 mW of it the logic (1011 cells, 170 flops), and the logic
  deck took 18.4 CPU minutes against 5.57 before the watch, 22.4 for the bench.

- **The logic deck spent most of its time on the operating point.** With the watch's flops the
  deck took 18 to 20 CPU minutes and its 7.2 GB set the CI run's peak memory. Hand runs of the
  deck of the clean-clone CI run at a5ca856 split that time. ngspice took about 2.7 CPU minutes
  to read the netlist, because it copies the kit's binned models into every transistor
  subcircuit (400 flops of 28 transistors alone took 41 s and 6.2 GB, 200 took 10.5 s). The
  operating point with the flops held by ``.ic`` took most of the rest, in dynamic gmin
  stepping. A 2 ns deck was still in it after 5 CPU minutes and was stopped. ``.nodeset`` on
  every net, from its level in Icarus, did not help: that deck was still in its operating point
  after 11 CPU minutes and was stopped. The deck now starts without an operating point
  (``uic``). Every net starts at its level in Icarus, every flop's holding latch at its state,
  and the cells' inner nodes charge from 0 V in the first nanosecond. On the same deck this took
  3.3 CPU minutes with Icarus. The average was 1.0073 mW against 1.0066 mW from the operating
  point, and each cycle agreed within 0.4%. The status byte held 0xA3. The bench now also fails
  unless every flop's Q node holds its Icarus state from 1.5 ns to the first edge, so a start
  that upset a flop can't pass.

The figures below come from ``signoff sim signoff/hoysel.toml power --corner tt`` on commit
1847573, which ended with exit 0:

=====================================  ===========  =======
Share                                  Budget (mW)  tt (mW)
=====================================  ===========  =======
Ring                                   2.5          2.075
Bias generator                         0.9          1.192
Pumps                                  0.3          0.329
PFD                                    0.1          0.042
Divider path (d2s and tspc_div8)       0.5          0.297
Load converters (three d2s)            no line      0.669
Output buffer                          0.6          0.581
loop_cap and preset                    no line      0.003
Logic                                  0.3          0.681
Total                                  8 (limit)    5.869
=====================================  ===========  =======

The bench took 14.83 CPU minutes (analog decks 7.11, logic deck 7.70 with Icarus) and 7.8
minutes of wall time with two simulators. The analog decks took 5.54 CPU minutes in the failed
run above and 7.43 in the next, so their share moves with the machine's load and the whole
bench is only just under 15 CPU minutes. That next run, on the tree before commit 1847573 with
one more cycle before the average, gave 0.671 mW for the logic, 8.53 CPU minutes for the logic
deck and 15.97 for the bench.

The total meets the specification's 8 mW with 2.1 mW to spare. Three shares miss their budget.
The bias generator runs 0.29 mW over, the three converters that only balance the ring's load
draw 0.67 mW that the budget has no line for, and the logic draws more than twice its 0.3 mW.
Most of the logic's power does not come from its state changes. In the five-cycle deck, before
enable, where only the reset synchroniser and one register write change state, it already drew
0.52 mW, so the clock tree and the flops' clock pins most likely set most of it. The power row
is met at tt only, and no other corner was run.
