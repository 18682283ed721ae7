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
  transistor loop ran at 3.5 s per simulated ns against 1.7 s without them. The VBP buffer is now
  a quarter replica (gm_r 0.22 mS at tt from the vco bench), so four pump cells give the same
  resistor. The vbp pole moved to 215 MHz (AC run at tt with the ring and four pump cells on
  vbp), still over forty times the loop bandwidth, and the buffer's supply current fell by three
  quarters.

Phase detector and pumps
------------------------

- **PFD hung with q near 1.1 V.** Strong cross-coupled output inverters fought the flip-flop
  through the always-on pass gate. Weak ties (0.42/0.42) fixed it.
- **Lock pulses of 575 and 756 ps.** Two long-channel reset delay inverters and a slow NOR set
  edge made them wide, and one shared reference driver loaded by the wide path made them unequal.
  The delay inverters were removed, the reset gates resized, and matching tap inverters added.
- **Complement skew of -24 ps on the falling edge.** The pass gate was faster than the split
  inverter's pull-up. The split pfet was widened and the pass gate narrowed.
- **Flip-flops half set at the operating point.** A 20 ns dn pulse in the first 50 MHz cycle
  gave -106 ps at ss_hot. The benches hold rst_n low for the first nanosecond.
- **Static phase error moved with the simulator tolerance** (37.6 ps at the default reltol, 25.4 ps
  at 1e-4, 27.4 ps at 1e-5). The pfd_pump deck sets reltol = 1e-4.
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
  path, which gave 52.2% at tt. The output nfet mirrors its diode at 1.17 to 1, which centres it.
- **Duty spread of 2 to 2.6% under mismatch.** The worst of 10 samples reached 54.88% at tt and
  45.92% at ss_hot. Turning mismatch off group by group showed the converter's mirrors setting most
  of it, through the slow node between mirror and inverter. Larger mirrors made that node too slow
  and a symmetric converter moved the spread to the loads, so out_buffer now carries its own copy
  of the converter with a duty loop: the output and its complement are averaged by a kit poly
  resistor and a MIM capacitor, and a small pair on the averages trims the converter's loads.
  The worst sample is now 47.68% (ss_hot).
- **Kit resistor overflow during gmin stepping.** A w = 0.35 l = 5.5 xhigh_po filter resistor
  stopped one ff_cold sample with an overflow. The w = 0.69 l = 11 resistor runs every sample.
