Loop model
==========

The loop model (``hoysel/model.py``) steps the loop edge by edge from the block figures of one
corner, which ``hoysel/parameters.py`` defines. Its figures of merit are in
``hoysel/figures.py`` and its plots in ``hoysel/plots.py``. Every figure it gives is a model
figure.

Equations
---------

- PFD: a rising reference edge sets up and a rising feedback edge sets dn. Once both are set
  they clear ``pfd_reset_s`` after the later one. The decision's phase error is feedback minus
  reference, and wide and outside follow it at the end of that pulse.
- Pump 1: C1 dvctrl/dt = -up I1,up(vctrl) + dn I1,dn(vctrl) + I1,rest(vctrl), with
  C1 = ``c1_f[band]``. At the end of each PFD pulse, C1 also takes the measured charge of that
  decision less the charge of the DC currents over the same pulses (below).
- Pump 2 and the vbp node: C_vbp dv/dt = -I_bias(vctrl, v) - up I2,up(vctrl) + dn I2,dn(vctrl),
  where v = vbp - vctrl and I_bias is ``vbp_current_a``. vbp takes its measured charge of each
  decision as C1 does.
- Ring: f = (f_band(vctrl) - K_p (g(v) - g(v_rest))) (1 + ``supply_per_v`` dvdd(t)), where
  K_v = -df_band/dvctrl, K_p = r_band(f_band(vctrl)) K_v and v_rest is the offset at which
  I_bias is zero. r_band is the band's K_p/K_v from ``kp_over_kv`` (below). g is the offset that the ring answers to (below), and g(v) = v without the
  kick fields.
- Divider: rising at the ring's first rising edge after release, then every 8 ring cycles,
  high for 4. Above ``divider_max_hz`` it counts every other ring edge.
- vctrl stays at or above ``clamp_v``. A preset pulls vctrl to its level with the time constant
  that brings it from 0.35 V to within 5 mV in ``preset_settle_s``. In standby (hold with the
  ring off) vctrl drifts at ``droop_v_per_s`` towards ``droop_rest_v``.
- Preset release: when the select returns to off, vctrl steps by the released level less the
  preset's level. ``preset_release_v`` holds the released levels at codes 0 and 7, and the step
  for the band is interpolated between them linearly in 1/C1. A change from one preset to another
  leaves no step, because the new preset drives vctrl at once.

The ring's tuning curves are monotone cubics through the logarithm of the frequency, and K_v is
their slope. The other tables are linear in vctrl. The bias current is a monotone cubic in the
offset, so that the node's conductance gm_r is continuous through rest.

K_p/K_v is measured for each band where it reaches 400 MHz and 800 MHz inside the control
window. ``kp_over_kv`` holds one row a band and one column for each frequency of
``kp_over_kv_hz``, with null where the band misses that frequency. The model joins a band's
measured points linearly in frequency and holds the ratio flat beyond them, so a band with one
point takes that ratio at every level. A band that reaches neither frequency inside the window
can't close the loop at either reference, and it takes the row of the nearest band that does
(the faster on a tie). Such a band is the slowest one at ss_hot, which misses 400 MHz at the
fast window edge, where the next faster band measures near the same vctrl. The ratio is read at
the ring's frequency, so the model's own 400 and 800 MHz points take the measured ratios
exactly, although its cubic puts them a few millivolts from the bench's crossings.

The pumps do not deliver their DC currents times the pulse widths. Their switches inject
charge and their outputs take time to settle at each edge. At tt the charge of an aligned
decision is +0.17 fC from pump 1 and +0.63 fC from pump 2, where the DC currents over the
223 ps reset pulse give -0.41 and -1.65 fC (``signoff sim`` of the loop bench at tt at commit
641e7fd). The block measurements therefore drive the PFD through bench inverters with aligned
reference and feedback edges and with the feedback 50 ps early and late, with pump 1 held at
each vctrl point through a meter and pump 2's four cells through another at the rest level of
vbp, so the PFD drives its five cells as in the core. The charge in a 4 ns window around the
third pulse, less the current between pulses over that window, is ``pump1_charge_c`` and
``pump2_charge_c`` against ``pump_charge_error_s``, and pump 1's current between pulses is
``pump1_rest_a``. The model adds the difference from the DC currents' charge at each decision,
held at its value at 50 ps beyond that range. Pump 1's part sets the standing phase offset,
and pump 2's moves vbp's mean by about 1 mV at tt, 0.08% of the ring's frequency. Pump 2's
current between pulses is not modelled. Without these fields the pumps carry their DC
currents only.

The preset's switches leave a charge on C1 as they open, from their own channels and from the
time that one rail's switch stays on after the other's has opened. The step is therefore a
charge over C1, and interpolation in 1/C1 puts a band between codes 0 and 7 where that charge
puts it. The model bench releases each preset from its level at both codes through the bench's
select drivers and takes the mean of vctrl from 50 to 100 ns after the release edge. A settled
preset is then released exactly onto the measured level, and an unsettled one moves by the same
step from where it stands.

The ring does not answer to vbp with one gain. With vbp forced against vctrl at the tt 800 MHz
point, its frequency falls by 46 MHz from rest to +0.1 V and then rises again, to 884 MHz at
+0.3 V (hand-run deck on the netlist of the clean-clone CI run at commit 38de060). Under a
pulse it also lags vbp, so a static curve alone misses the kick of a long pulse. The model bench
therefore measures the delay of the ring's edges after single pump 2 pulses (``kick_pulse_s``,
``kick_delay_s``, with vctrl held and pump 1 resting), and the model builds g from them. g is
the offset itself within 10 mV of rest and piecewise linear beyond. Its point at each pulse's
peak offset in the model's own vbp node is set so that the model gives that pulse's measured
delay. The points are solved outwards from rest, once for each parameter set, and g is held
flat beyond the peak of the longest pulse of each sign (2 ns dn and 1 ns up).

Integration
-----------

While a pump is on, or vbp is more than 1 mV from rest, the model takes steps of 10 ps (25 ps
after the pulse), each exact for a bias current that is linear inside it. Near rest with both
pumps off, vbp decays exponentially with C_vbp/gm_r and the ring's phase and the next divider
edge are solved in closed form. Under a preset or a supply waveform the model takes 50 ps
steps. A divider edge that falls inside a step ends the step there, so every edge time is
exact to the step's interpolation. The ring's phase in a step takes the linear part of g
exactly and the rest by Simpson's rule over the start, middle and end of the step.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Method
   * - Bandwidth and peaking
     - A 2 ps phase step of the reference edges in lock. The difference between the feedback
       edges of the stepped run and of a copy run on without the step is the step response,
       and its transform gives H at 24 frequencies from 0.5% to 25% of fref. The -3 dB point is
       interpolated in log frequency and dB.
   * - fN/fref and damping
     - Continuous-time estimates with R = K_p I2 / (gm_r K_v I1), at the band's operating vctrl
       for N times fref.
   * - Reference spur
     - The amplitude A of vbp's fundamental at fref in lock at 800 MHz, through
       20 log10(K_p A / (2 fref)). The row takes A from the model bench's transistor deck
       (the worst of ten mismatch samples), and spur_model_dbc takes it from the model's own
       vbp offset over 10 whole periods.
   * - Supply ripple
     - A 50 mV peak-to-peak, 1 MHz square wave on the supply in lock at 800 MHz. The ring's
       periods are compared edge by edge with a copy under a flat supply.
   * - Integrated jitter
     - An estimate from device noise and simulated sensitivities, integrated from 10 kHz to
       50 MHz. The ring's phase noise is shaped by abs(1 - H)^2, pump 1's current noise by
       (2 pi K_v / (s^2 C1))^2 abs(1 - H)^2 and the ring's frequency noise from vbn and vbp
       together, S_f in Hz^2/Hz, by abs(1 - H)^2 / f^2.

We check the step transfer against a sinusoidal phase modulation of the reference at three
frequencies, and against a linear per-cycle loop with the same gains (within 5% in bandwidth
and 0.2 dB in peaking at the example parameters).

Comparison with the transistor loop
-----------------------------------

The loop bench runs the corner's whole core twice from the same band, start level and
closing sequence, for 80 reference cycles each. In the stepped run the reference is delayed by
200 ps from cycle 40 and by a further 1.5 ns from cycle 60, and its twin runs without a step.
The model runs both from the same reference edges, with its band's tuning curve scaled to the
frequency that the bench's level fit timed near the start level, and with its ring's phase set
so that its first feedback edge after the PFD's release falls on the transistors' own.

The bench measures only the blocks that this comparison reads. The tuning curve is timed for
the fitted band alone, once the fit has picked it, and the gains and pump 2 kicks are taken at
that band's 800 MHz point.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Method
   * - ``step_error_pct`` (model_agreement)
     - Each step response is the stepped run's phase error less the twin's, over the 20 cycles
       from that step. The RMS difference of the model's and the transistors' responses over
       the RMS of the transistors', one figure for each step, the 200 ps step first. The small
       step's response has not died by cycle 60 (about +23 ps at tt), so it lies in the large
       step's window, in the model's response and the transistors' alike.
   * - ``step_peak_pct``
     - The largest difference of the two responses as a share of the step.
   * - ``acquisition_rms_ps``
     - The RMS difference of the model's and the transistors' phase errors over cycles 0 to 49
       of the run without a step.

``benches/loop.py --replay RUN_FOLDER`` repeats the comparison on a run's waveforms, fit and
parameter file, and prints its figures with the prefix ``replay_``.

Example parameters
------------------

``tests/cases/model_parameters.json`` is a hand-made test input written by
``tests/cases/make_model_parameters.py``. Its curves are simple shapes scaled to the order of
the tt figures (K_v 1.8 GHz/V and K_p 0.65 GHz/V at 800 MHz, 13.4 uA a pump cell, four cells
in pump 2, gm_r 0.22 mS, a 215 MHz vbp pole, C1 from 29 to 67 pF). K_p/K_v is 0.36 at 800 MHz
and a chosen 0.30 at 400 MHz. Its figures are not results of the design. ``model_figures`` gives the whole set for one parameter file in about 10 CPU
seconds, and ``figure_lines`` names them for a bench. Every band that reaches the output inside
the window is judged, with the lowest and highest bandwidth and the highest peaking printed
under the row's name.
