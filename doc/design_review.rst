Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the
specification, the plan and the limits. Each finding came with a failing case worked by hand or
with a small loop model, and each changed the plan. A second reading of the plan gave five more
cases (S1 to S5), taken along with the first landing of the transistor loop.

A run named below exists in this repository. A key in the last column is a row of
``signoff/pending`` that stands until its part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Sized by the continuous formula at fN = 1.8% of fref, the sampled loop measures 6.2% bandwidth, over the 6% limit at tt.
     - Size on the sampled loop, fN near 1.4% of fref at damping 1.4, set from the edge-by-edge model before C1 is frozen.
     - ``model`` (bandwidth fit with a known-answer test), rows ``hoysel:spec:bandwidth_ref50`` and ``hoysel:spec:bandwidth_ref100``
   * - DR2
     - high
     - The band search judged at a fixed preset declares a calibration failure at ss_hot with 100 MHz although band 0 reaches 800 MHz at the window edge.
     - A fourth window counts the final code, and an end code is counted again at its window edge before failure.
     - ``logic`` (cocotb cases at band 0 and band 7), ``preset`` bench rows preset_fast_level and preset_slow_level at every corner
   * - DR3
     - high
     - At a fixed vctrl the ring moves 2.5 to 3.6:1 between ss_hot and ff_cold, so a 3.3:1 span can't cover 400 to 800 MHz at both.
     - About 3:1 a band and 2.3:1 across the bank, every band printed at the preset and both window edges.
     - ``vco`` bench rows range_low, range_high, band_overlap at every corner
   * - DR4
     - high
     - A windowed count within one declares lock on a loop 5% off frequency.
     - Lock is no slip and no wide flag for 24 cycles (32 in the plan), and the PFD has a wide output.
     - ``pfd`` bench (wide flag for a late and an early feedback edge), ``logic``
   * - DR5
     - high
     - After the first proportional kick at ss_hot the ring runs faster than the divider can count, and the loop runs away for good.
     - The divider works to 1.1 times the ring's highest reachable frequency, vctrl is clamped near the window floor, and two slow windows restart from the preset.
     - ``divider`` bench (div_max_mhz) against ``vco`` bench ring_max_mhz at every corner, clamp in ``loop_cap``, ``logic``
   * - DR6
     - high
     - In standby pump 1's diode load pulls C1 towards vdd, and relock takes 238 to 590 cycles.
     - pump_hold opens pump 1 and cuts its paths, and standby exit closes the loop on the held vctrl.
     - ``charge_pump`` hold input, ``standby`` bench rows standby_drift_code7 and standby_drift_code0 at every corner, row ``hoysel:spec:relock``
   * - DR7
     - medium
     - Standby written during the band search skips the search on exit and closes on a trial code.
     - The search is skipped on exit only after a completed calibration.
     - ``logic`` (standby during each search step)
   * - DR8
     - high
     - A pump whose load sources current all the time balances only by matching, 2.5% off gives 500 ps at 50 MHz.
     - Both halves switched, idle current steered into a dummy node held at vctrl.
     - ``pfd_pump`` bench, static_phase_error at 50 and 100 MHz with 10 mismatch samples at every corner, rest current printed
   * - DR9
     - medium
     - Pump loads gated by vbp load vbp and feed each kick back into C1, damping falls to 0.92.
     - Both pumps bias their loads from vctrl.
     - ``charge_pump`` (source gate at vctrl), ``loop`` bench, row ``hoysel:spec:model_agreement``
   * - DR10
     - high
     - C1 tracks only the switched part of C_B, so the fixed capacitance of an extracted ring lowers damping to 0.90 at ff_cold.
     - Nominal damping 1.4, C1 re-derived per code from K_v of the extracted vco.
     - ``loop_cap`` bank, ``vco_layout``, rows ``hoysel:spec:peaking_ref50`` and ``hoysel:spec:peaking_ref100``
   * - DR11
     - medium
     - K_p of 1.5 GHz/V contradicts the band slope, and a 1 pF ripple capacitor puts the vbp pole at 13 to 16 MHz.
     - K_p, K_v, gm_r and C_vbp are measured, no ripple capacitor is added.
     - ``vco`` bench (kv_mhz_per_v), ``model`` bench (kp_mhz_per_v, gmr_ms, vbp_cap_ff)
   * - DR12
     - medium
     - 2.5 mV of 100 MHz ripple on vbp at K_p = 1.5 GHz/V gives -34.5 dBc, not -38.
     - The 100 MHz fundamental on vbp is budgeted at 1.2 mV.
     - ``model`` bench spur_ripple_uv (the vbp fundamental of a transistor deck of the loop in lock, worst of 10 mismatch samples), spur known-answer test, row ``hoysel:spec:reference_spur``
   * - DR13
     - medium
     - The loop bench repeating a six-minute fit before its deck takes 18 minutes a corner, close to the tool's default time-out.
     - The loop bench runs only its short band search, its minutes are set explicitly.
     - ``loop`` bench (deck_minutes printed), README results table
   * - DR14
     - medium
     - -86 dBc/Hz at 1 MHz gives 8.1 ps of VCO jitter, not the 6 ps budgeted.
     - The VCO share needs -90 dBc/Hz at 1 MHz.
     - ``model`` (jitter by source), row ``hoysel:spec:jitter_rms``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - With C1 returned to vss, a 50 mV supply step acts on the loads as a 50 mV control step and moves the ring by about 65 MHz.
     - C1 is returned to vdd through PMOS section switches, so vctrl follows a supply step.
     - ``loop_cap`` (bottom plates to vdd), ``supply`` bench row supply_step, with vctrl held by loop_cap and the pumps at rest, at every corner
   * - S2
     - high
     - The Gray count of fb is sampled on clk_ref just where it changes in lock, so jitter reads a false slip.
     - The Gray counter advances on the falling edge of clk_fb, half a cycle from the sampling edge in lock, and a logic case puts jitter on both sides of zero phase error.
     - ``logic``
   * - S3
     - high
     - A feedback edge that leads by more than 1 ns is never flagged, because the reset has cleared both outputs before the sample.
     - Each of up and dn has an RC watch node that trips only on a pulse longer than about 1 ns, each is sampled by its own flip-flop at the edge that ends the pulse, and wide is the OR of both, so an early feedback edge is flagged as well as a late one.
     - ``pfd`` bench rows wide_late, wide_early and wide_quiet_in_lock at every corner
   * - S4
     - high
     - A long standby at 125 C lets vctrl leave the window, and the logic can't see it.
     - The logic times the standby. One of 511 reference cycles or more presets vctrl to the level used at the last calibration before the loop closes, and the model's long-standby case discharges C1 fully. A shorter one closes on the held vctrl, whose drift over 10 us the standby bench bounds at 10 mV at every corner (511 cycles are 10.2 us at 50 MHz).
     - ``logic`` bench relock cases (100 and 600 cycles of standby), ``preset`` and ``standby`` bench rows, ``model`` bench relock_cycles after a short and a long standby at every corner
   * - S5
     - high
     - A one-bit preset can't select either window edge, and no block or bench covers the preset divider.
     - A preset block with a two-bit select (off, middle, fast edge, slow edge), benched into loop_cap at code 7 at each corner.
     - ``preset`` bench rows preset_middle_settling, preset_fast_settling, preset_slow_settling and the three level rows at every corner

Review of the first transistor loop
-----------------------------------

The first landing of the transistor loop was read for faults between the parts, and its loop
runs were read cycle by cycle at each corner. Figures of the failing cases marked as estimates
were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR1
     - high
     - Pump 2 carries the VBP buffer's whole bias current, so a DN pulse longer than about 0.7 ns cuts the buffer's loads off and an UP pulse compresses the kick. A small-signal gm_r can't see it, and the 100 MHz bandwidth was estimated at 3.3 to 4.9%.
     - The model takes pump 2's kick from the large-signal vbp curve over both signs and the pump's whole current, and the ring's answer to vbp from single pump 2 pulses of 0.2 to 2 ns timed on the ring, because the ring's frequency is far from linear in vbp past about 0.1 V.
     - ``model`` bench rows bandwidth_ref50, bandwidth_ref100, peaking_ref50, peaking_ref100 at every corner, ``loop`` bench step_error_pct for a step inside and one outside pump 2's linear range
   * - LR2
     - high
     - The only phase check in lock was wide, which fires above 0.73 to 1.4 ns, so lock could be flagged with 170 to 650 ps of error left (estimate).
     - The PFD has a lock-window flag (outside), and lock needs it quiet for 24 cycles.
     - ``pfd`` bench rows on the window, ``logic`` cases, ``model`` cold_lock and relock with the false-lock rule
   * - LR3
     - medium
     - The open ring crept by 0.456% over 900 ns at ss_hot with vctrl, vbp and vbn still, which stretched the loop's slow tail and moved the search's counts.
     - Every off band-slice switch node has a defined level.
     - ``vco`` bench row ring_drift at every corner, the ``loop`` bench's vctrl trajectory
   * - LR4
     - medium
     - The divider bench counted a runt on fb at 800 MHz and ss_hot with vctrl at vdd/2.
     - Probing found clean edges; the 9 against 8 was the divider bench counting over a fixed window that an fb edge could straddle. The divider is now checked on the ring at each band's 800 and 400 MHz points and at the clamp floor, each output period timed in input cycles, and the old divider bench is gone.
     - ``vco`` bench row divider_counts at every corner
   * - LR5
     - medium
     - The PFD's flags go stale when fb stops, and releasing the PFD while ref is high drops that edge and starts with a DN of up to a period.
     - The PFD reset is released on a falling reference edge, the divider in step with the reference, and wide is ignored for two feedback edges after a divider reset or standby.
     - ``logic`` cases, the ``loop`` bench's start
   * - LR6
     - medium
     - C1 stepped 2.29:1 while the ring's band capacitance stepped about 2.7:1, so fN/fref and damping moved with the band.
     - The bank is re-derived from K_v measured at every code.
     - ``model`` bench fN/fref and damping for every band, bandwidth and peaking rows for every band that reaches the target
   * - LR7
     - medium
     - An extracted ring at 0.45 of the schematic's speed would miss 800 MHz in band 0 at ss_hot.
     - The ring's wiring capacitance is budgeted before it is drawn.
     - the ring's wiring budget (design notes, Ring layout), ``signoff/vco.toml`` row ring_reach on the extracted ring at every corner, and range_high of the ``vco`` bench on the extracted ring. Closed: band 0 at ss_hot keeps 18% over 800 MHz at 0.59 of the schematic's speed.
   * - LR8
     - low
     - The results table stood twice, filled by hand, and each command bench ran ngspice its own way.
     - One table made by ``doc/results_table.py`` from the run's values, and one ngspice runner (``hoysel/spice.py``) for the command benches.
     - the README's table and its generator
   * - LR9
     - low
     - Hand-run figures in the design notes predated the split into matching fingers.
     - Rerun or dropped.
     - ``doc/design_notes.rst``

Review of the wider band bank
-----------------------------

The band bank was widened to reach 400 MHz at ff, 1.71 V and 125 C (see the design notes,
Crossings). The change was read against the specification and the plan by a reviewer who had
not made it, with small decks of the reviewer's own at ss_hot, ff_cold and that crossing.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - WB1
     - high
     - At ss_hot and 100 MHz the search ends on band 0, which locks 0.15 V above the middle preset with every switched unit of C1 off. The floating plates rise above vdd and leak back through the standard pfet switches, 1.5 uA 1 us after the close, a standing offset beyond the lock window until the lock time-out.
     - Section switches of pfet_01v8_hvt at twice the minimum length, which leak about fifty times less at ss_hot, and ten times less again at ff, 1.71 V and 125 C than at the minimum length.
     - ``standby`` bench row close_leak at every corner
   * - WB2
     - low
     - C1 steps 2.54:1 over the bands that reach 800 MHz at tt, against 1.75:1 for the product of pump current and K_v. A band override can put the loop at a point with under 4% bandwidth (3.16% in band 4 at tt and 800 MHz).
     - None. The bands that the search picks meet every bandwidth and peaking row at every corner, and the rows judge those bands only.
     - ``model`` bench figures of every band


Review of the calibrating loop
------------------------------

The landing of the control logic, the preset, the loop model and the corners was read by a
reviewer who had not made it. The clean-clone CI run was repeated on the same commit with the
same figures, the project's measurement code was run against known answers of the reviewer's
own (every answer within 0.3%), and one per-device noise deck of vbp and cocotb cases at tt were
run on the committed parameters. No extracted layout existed then.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR1
     - high
     - jitter_rms weighted the whole noise on vbp by K_p. At tt 54% of that noise comes from the amplifier and the replica tail, which move vbn and vbp together as a vctrl change would, so the ring answers with K_v. Reweighted, the total is 13.7 ps against 12 ps, where 7.3 ps was printed.
     - Each source is weighted by the ring's response to it, through .noise of a frequency-equivalent output built from both bias nodes with the slopes measured at the operating point.
     - ``model`` bench jitter_rms with each source's share (vco, pump, bias) and both slopes at every corner; known-answer tests of a source common to vbn and vbp (``tests/test_bias_noise.py``). The reweighted figure missed 12 ps at every corner on the old bias generator (15.0 ps at tt), and three recorded attempts on the bias generator's device area (design notes, Noise estimate) brought it under.
   * - CR2
     - high
     - model_agreement was the peak difference over the step, while its row defines the RMS difference over the transistors' RMS response (57.0% at tt for the 200 ps step by that definition). The model locked near -27 ps where the transistors settle near +14 ps, and its acquisition departed by up to 210 ps at ss_hot.
     - The row's figure is printed under its name and compares the responses to the step alone. Pump 1's charge per aligned cycle comes from a transient deck driven by the PFD's own pulses.
     - ``loop`` bench at every corner: step_error_pct by the row's definition for both steps against a twin run without the step, step_peak_pct beside it, and acquisition_rms_ps over cycles 0 to 49; the pumps' charge per aligned cycle from a deck driven by the PFD's own pulses (design notes, Loop on the model).
   * - CR3
     - medium
     - A band override written before enable and then cleared closes the loop on band 0, which was never searched.
     - A flag for a completed search, so clearing the override without one runs the preset and the search.
     - ``logic`` cases override_cleared_50 and override_cleared_100 (override at enable, lock, clear, then the search and lock on the searched band), override_cleared_in_standby and override_cleared_in_preset (design notes, Control logic)
   * - CR4
     - medium
     - Loss of lock by four wide flags in a row is never exercised, because the loss case steps the reference by 60%, which always slips.
     - A case whose reference step loses lock without a slip, asserting the interrupt.
     - ``logic`` case loss_without_slip (a 35% reference step, the interrupt raised with the wide run at its limit and no slip counted)
   * - CR5
     - medium
     - spur_dbc takes the model's own vbp ripple (0.10 mV at tt), while its row names the pump bench's control ripple (0.29 to 1.41 mV at the crossings).
     - The model bench takes the ripple from a transistor pump deck at the corner, worst mismatch sample.
     - ``model`` bench: spur_dbc from the worst of ten mismatch samples of a transistor deck of the loop in lock, with spur_model_dbc beside it (design notes, Loop model)
   * - CR6
     - medium
     - The divider-drop case was changed so that it passes. With the original limit (1.03 times the highest searched trial) the loop's own close transient crosses it and calibration fails.
     - The original stimulus stays as a listed miss with its reason, beside the changed case.
     - ``logic`` case divider_drops_edges_original beside divider_drops_edges. With the tt parameter file of the bench it passes, so it is not a listed miss (design notes, Control logic).
   * - CR7
     - medium
     - CI took 56.3 minutes of wall time and 396 CPU minutes on one machine, against 41.0 and 291 on another, and the extracted ring slows every bench that holds the vco.
     - Each bench prints its CPU minutes a corner, work that no row needs is cut, and CI stays under 45 minutes on 8 cores with the extracted ring.
     - bench_cpu_min printed by every bench at every corner, the CPU table in the design notes (Benches), and the CI run's wall time and CPU minutes in the README. The ring's extraction is simulated with each transistor's fingers joined. The loop bench runs the settling run on a ring model fitted at the corner and ten transistor cycles from lock, as the specification allows above 30 minutes a corner, and the two configurations run side by side. CI's wall time is in the README.
   * - CR8
     - low
     - The shared ngspice runner of LR8 was not done, and the model bench's block measurements were one class of 816 lines.
     - One runner in ``hoysel/`` for every command bench, the block measurements one function group a block.
     - Every command bench (vco, model with its noise stage, loop, power) starts ngspice through ``hoysel.spice.run``, which writes the deck and the log, checks the exit status, error lines and output files and counts CPU seconds (``tests/test_spice.py``). The block measurements are one module a block in ``benches/blocks/``.

Review of the drawn ring
------------------------

The landing of the drawn ring was read by a reviewer who had not made it: the blocks, the
layout script, the benches and the notes. Ring transients were run on Magic's netlist and on
the joined one, the joined extraction was counted by device and capacitor, and the ring bench's
deck was run at tt on the joined netlist and on a copy with each hold-resistor chain merged.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RR1
     - high
     - CI took 85 to 104 minutes on the landings and 90 minutes and 569 CPU minutes in the README's run, against a landing's 120-minute bound, with the load at 16 to 18 on 8 cores. 140 of the 265 devices of the joined extraction are segments of the 30 bent hold resistors, each the kit's nonlinear resistor. Merging each chain cut a ring transient from 99 to 38 CPU seconds but moved band 0 by 4.6%, so only a new drawing can win that time.
     - Each hold resistor is one straight segment, the slices and the ring's tracks are redrawn, the simulators running at once are bounded by the machine's core count, and runs that no row reads are cut.
     - ``signoff/vco.toml`` (drc, lvs, ring_reach), ``vco`` bench row ring_drift at every corner, the ring bench's CPU time before and after (design notes, Ring layout), and the CI run's wall time and CPU minutes in the README
   * - RR2
     - high
     - At ss_hot only band 0 reaches 800 MHz, 0.18 V from the fast edge, where K_v/f is 1.34 per volt against 2.05 to 2.13 elsewhere and the ring's tails are in triode. This gives supply_step -1.47% and the 104 ps ripple jitter.
     - Win back ring speed at ss_hot (less fixed capacitance on each node, or a wider tail and pair at the same current density), so that 800 MHz falls at 0.85 V or more in band 0.
     - The cell is 1.3 times as wide at the same current density (design notes, Ring layout, Wider cell). ``vco`` bench rows ring_point_vctrl (band 0 at ss_hot at 0.857 V) and ring_tail_headroom at every corner, with K_v/f printed, and the rows supply_step and bandwidth_ref50 at ss_hot, met in the clean-clone CI (-0.764% and 5.145%). K_v/f at ss_hot is 20.04% under tt's against the aim of 20%, ``ring_speed_ss_hot`` in ``signoff/pending`` with its three recorded attempts.
   * - RR3
     - high
     - K_p/K_v is measured at one point (the band nearest 800 MHz) and applied to every band and level in the model, so the 50 MHz bandwidth at ss_hot (8.75%) and the pending row's reason rest on an unmeasured ratio.
     - Measure K_p and K_v at each band's own 400 and 800 MHz points, carry the ratio per band, and add a settling run at a 50 MHz reference.
     - The model bench measures K_p and K_v at each band's 400 and 800 MHz points and the parameter file carries the table (``kp_over_kv``), with tests of its reader and of the model's interpolation; the bandwidth, peaking and damping at both references come from it, and C1 is refitted on it (design notes, C1 on the wider ring). The settling run at a 50 MHz reference is not built, ``gains_every_band`` in ``signoff/pending``.
   * - RR4
     - medium
     - The ten transistor cycles always started at -80 ps and passed when the error shrank towards zero, which an open ring 0.1% slow with the PFD held off also does. model_agreement compares the model with a settling run whose ring is built from the model's own curves, and the bias generator's lag from vctrl to vbn is on neither side.
     - The ten cycles start once at +80 ps and once at -80 ps and must correct with the right sign from both.
     - ``loop`` bench at every corner, and a test that feeds the check a drifting open ring's trajectory, which must fail (``tests/test_loop_bench.py``). The settling run's ring model reads its control from vbn through the bias generator's static map at the corner, and vbp as before, with a known-answer test of a ring that follows vbn and not vctrl (design notes, The ring model read vctrl); ``make lock`` at tt, ss_hot and ff_cold is recorded in the design notes.
   * - RR5
     - medium
     - The ring's edge tracks have fewer neighbours, so outp0 carries 20.76 fF and outn0 22.87 fF, and the stage that drives out_buffer is 9% unequal. The duty_cycle row drives out_buffer from a pulse source and never sees it.
     - Every ring track gets the same neighbours, and clk_out's duty cycle is checked on the drawn ring at every corner.
     - A grounded metal2 track at each edge of the channel (``layout/vco.tcl``), and the ``vco`` bench row ring_duty, clk_out's duty cycle on the drawn ring at every corner.
   * - RR6
     - low
     - Joining fingers averages ad and as over fingers whose drain and source alternate, so the ring bench at ss_hot reads 0.48% slower than on Magic's netlist.
     - Keep each finger's orientation when joining.
     - ``fingers`` bench, row ``finger_orientation`` at every corner (the ring deck on Magic's netlist and on the joined one, within 0.1%); unit test of alternating fingers
   * - RR7
     - low
     - Pump 2's current noise into vbp is left out of the jitter estimate, although above about 1 MHz it can equal pump 1's share.
     - Add pump 2's noise, weighted by its own transfer, to jitter_rms.
     - The noise bench's pump-2 deck (all four cells on, output at vbp's level) and the model's shaping through vbp's impedance and K_p; ``model`` bench prints jitter_pump2_ps and its share at every corner, with tests of the shaping (``tests/test_figures.py``) and the phase-noise plot.

Review of the last parts
------------------------

The landings of the flow, the power row and the driver were read by a reviewer who had not made
them: the RTL, the SDC, the driver, the cocotb harness and its cases, the power, loop, ripple, PFD
and buffer benches and the netlists. Short decks and cocotb cases were run at the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FR1
     - high
     - A lost reference is never reported. Every flop of pll_ctrl but the feedback count runs on clk_ref, so with the reference stopped in lock STATUS stays locked, no interrupt is raised, DN stays high and vctrl climbs from 0.940 to 1.346 V in 3 us, and clk_out falls to 249 MHz.
     - A watch in the clk_fb domain (a Gray count of reference edges, and the fb edges since it last moved). After 10 quiet fb edges the locked bit reads 0, REF_LOST (IRQ bit 2) and irq rise and both pumps hold. A handshake tells the reference side on its return, which closes on the held vctrl after a short loss and runs the preset and the search after a long one or a loss in the search. A clear written before the reference side has learned of the loss takes it, so one loss is reported once. The driver's interrupt routine services REF_LOST.
     - ``model`` bench row ``reference_loss`` at every corner (``tb/test_reference.py``: stopped in lock, back after 200 and after 600 fb edges, stopped in the search), ``logic`` case ``driver_reference_lost``, ``standby`` bench row ``ref_loss_hold_drift`` at every corner (vctrl held within 10 mV over 3 us on transistors), ``flow`` rows with the new crossings in the SDC (design notes, Control logic and Flow)
   * - FR2
     - high
     - Nothing joins pll_ctrl to pll_core, and the join that the datasheet described powered the core down while it ran: pll_ctrl drove pll_enable, high while the bias runs, into a pin that is an active-high power-down, and the other names differ.
     - pll_ctrl drives ``pd`` from a flop (high in reset, OFF, STANDBY and FAILED). The top cell ``hoysel`` (``blocks/hoysel.spice``) joins pll_ctrl to pll_core with every name mapped, and the datasheet describes that cell.
     - ``tests/test_top.py`` (every pll_ctrl output on a core pin or a top port, with its polarity from the RTL in Icarus, and swapped joins that must fail), ``top`` bench rows at tt in CI (the top from reset and enable through BIAS and PRESET into the first search count, the logic through d_cosim), ``make top`` from enable to lock on transistors (design notes, Top cell)
   * - FR3
     - medium
     - Releasing the preset stepped vctrl by up to 24.6 mV at tt (middle preset, code 0), about 44 MHz in band 0, while the model closed from the preset's on-level, and relock was printed at 100 MHz alone.
     - The step came from the nfet switch opening about 0.5 ns before the pfet switch, not from charge injection. Only the nfet gates are now pulled off slowly, which left steps under 5 mV. The model closes from the released level that the model bench measures at the corner.
     - ``preset`` bench rows under PRESET RELEASE (released level and step at codes 0 and 7, middle and both edges, every corner), ``model`` bench cold_lock and relock at 50 and 100 MHz at every corner, each figure named by its case and reference (design notes, Preset and standby)
   * - FR4
     - medium
     - The spur's zero-charge offset was the root of a quadratic through three points, which rounding moves anywhere in the bracket when the charge is nearly linear, and its unit test failed with the machine's OpenBLAS core setting absent.
     - The zero is found by bisection of the three-point curve between the measured signs, with no root of fitted coefficients.
     - ``tests/test_model_bench.py`` (straight curves a few ulps off, both slopes, the zero across the bracket, a curved known answer, garbled inputs), ``make unit`` run once with OPENBLAS_CORETYPE and OPENBLAS_L2_SIZE unset
   * - FR5
     - low
     - The design notes and a comment said that bias_gen held a second state at tt under mismatch seed 8, which came from a failed operating point whose fallback dropped the ``.ic`` on vctrl. The driver's interrupt routine waited for relock inside the routine and reported a failure raised during that wait twice.
     - Both texts now say what was run. The interrupt routine records and returns, and ``hoysel_check_events`` waits for relock in the caller and returns a failure once.
     - ``logic`` case ``driver_failure_during_relock`` (Bring-up driver)

Review at the cold crossings
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - XR1
     - high
     - ss, 1.71 V, -40 C, 50 MHz: band 0 damps at 0.63, peaking 2.39 dB.
     - Open: pump 2 acts on vbp alone (design notes, Damping at the cold crossings).
     - ``make crossings-model``, ``cold_damping``
   * - XR2
     - medium
     - At three cold crossings a reference far below range restarted the search endlessly, never failing; the datasheet kept saying so after the fix.
     - A fourth loss without a finished window fails calibration; sentence deleted.
     - ``reference_far_below``, ``make crossings-model``
