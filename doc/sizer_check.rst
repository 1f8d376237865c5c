.. ---------------------------------------------------------------------------
.. sizer_check.rst: sizer figures of sh_ota against ngspice
.. ---------------------------------------------------------------------------

===================================
Sizer figures of sh_ota and ngspice
===================================

1 Scope
=======

``python -m swegm size --ota design/sh_ota/drawn.toml`` takes sh_ota as
drawn, with its VGS/R bias of the wide type, sizes one bank around it and
writes every figure it predicts into ``design/sample_hold/sizes.toml``. Each
predicted figure of the OTA and of the bank was compared with an ngspice run
of the schematic at tt and at the figure's worst corner by the pytest
modules ``tests/test_compare_ota.py``, ``tests/test_compare_gain.py``,
``tests/test_compare_tracking.py``, ``tests/test_compare_settling.py`` and
``tests/test_loop_bench.py``, each run on 2026-12-25 with
``python -m pytest -q -rxXf`` and the module's path. Every figure in this
report comes from those runs. Every run uses the committed netlist
``design/sh_ota/sh_ota.spice``, which ``python -m swegm views`` writes from
the same sizes, with the kit's models at each corner. The one exception is
the review's settling deck of section 5, which is also run on
``tests/fixtures/sh_ota_cgm.spice``, sh_ota with its former constant-gm
bias. A comparison that misses its tolerance is a failing test listed in the
pending list with its figures.

2 Device operating points
=========================

The tests compare ID and gm within 10% and gds within 25% of the sizer's
value, for every device the sizer gives an operating point, which is every
device but the start-up devices and the gate capacitor xcv. The largest
deviations, sizer against ngspice, are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - ID
     - gm
     - gds
   * - VGS/R core (xmv1 to xmv4)
     - +0.1%
     - +0.1%
     - -0.1%
   * - Bias outputs (xo2, the nb diode xon, xpn, the pb diode xppa, xppb)
     - +0.3%
     - +3.3% (xppb, slow_hot)
     - +6.1% (xpn, tt)
   * - Cascode bias (xmp5, xmn5, xmp6, xmn6)
     - +0.3%
     - +1.4%
     - +5.5% (xmn5, tt)
   * - Tail xmt
     - -1.2% (slow_hot)
     - +0.8%
     - +5.7% (fast_cold)
   * - Input pair xm1, xm2
     - -1.2% (slow_hot)
     - -1.1% (slow_hot)
     - +1.5%
   * - Folding sources xmf1, xmf2
     - +1.4%
     - +1.0%
     - +5.3% (tt)
   * - Cascodes xmc1, xmc2, xmnc1, xmnc2
     - +3.8% (slow_hot)
     - +3.5% (slow_hot)
     - +2.8%
   * - Mirror, upper devices xmm1a, xmm2a
     - +3.8% (slow_hot)
     - +1.0%
     - +23.6% (tt), +12.3% (fast_hot)
   * - Mirror, lower devices xmm1b, xmm2b
     - +3.8% (slow_hot)
     - +0.9%
     - -3.9%

The deviation is given against the ngspice figure. The upper mirror
devices sit on the lower devices, which work in triode with 41 mV across
them at tt, and the sizer looks the upper device up at the source voltage
its series model gives. The gds miss was not traced further. Against the
sizer's own figure it is 19% at tt, inside the test's tolerance.

In ngspice the start-up pull-ups xsv1a, xsv1b and xsp1a, xsp1b carry a
standing current through the senses xsv2 and xsp2 once the bias runs. It is
given in section 3.

3 Figures of the OTA
====================

The figures of sh_ota alone are compared in the table below. The gain is
read by the ota bench at three output levels, and the offset sigma from 200
Monte Carlo copies with a fixed seed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
     - tt, sizer / ngspice
     - Worst corner, sizer / ngspice
   * - Supply current of sh_ota and its bias
     - 10%
     - 5.04 / 5.13 uA
     - 6.96 / 7.02 uA (fast_cold)
   * - Slew current, min(I_tail, 2 I_fold - I_tail)
     - 10%
     - 1.66 / 1.59 uA
     - 1.25 / 1.18 uA (slow_hot)
   * - DC gain at vout 0.4 V
     - 1.5 dB
     - 74.7 / 74.6 dB
     - 64.3 / 63.1 dB (fast_hot)
   * - DC gain at vout 0.9 V
     - 1.5 dB
     - 77.1 / 77.3 dB
     - 67.4 / 66.6 dB (fast_hot)
   * - DC gain at vout 1.4 V
     - 1.5 dB
     - 73.6 / 73.5 dB
     - 63.5 / 63.6 dB (slow_hot)
   * - Input offset sigma
     - 15%
     - 0.289 / 0.272 mV
     - 0.293 / 0.270 mV (slow_cold)

Every figure of the OTA alone is met within its tolerance.

The sizer's supply current of sh_ota is the sum of its branches and leaves
out the start-up pull-ups, which the block's supply current budgets at
0.1 uA. The operating runs give the pull-ups' current in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - xsv1a, xsv1b
     - xsp1a, xsp1b
     - sh_ota, sizer / ngspice
   * - tt
     - 0.133 uA
     - 0.007 uA
     - 5.04 / 5.13 uA
   * - fast_cold
     - 0.117 uA
     - 0.001 uA
     - 6.96 / 7.02 uA
   * - fast_hot
     - 0.314 uA
     - 0.085 uA
     - 4.97 / 5.33 uA

fast_hot is not a case of the supply test, and there the sizer is 6.8%
below ngspice.

The sizer takes the gain error of the hold steps from the OTA's input
difference delta(V), the integral of dv/Av(v) from its balance point.
``tests/test_compare_gain.py`` compares the balance point and delta(V) at
five levels with a DC transfer of sh_ota, within 20%, at tt and at
fast_hot, the worst corner of the gain error. The results are given in the
table below (sizer / ngspice, delta in uV).

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance point
     - 0.4 V
     - 0.65 V
     - 0.9 V
     - 1.15 V
     - 1.4 V
   * - tt
     - 0.6707 / 0.6691 V
     - -41.8 / -38.5
     - -2.94 / -2.50
     - 32.1 / 29.7
     - 67.7 / 62.2
     - 109.8 / 101.2
   * - fast_hot
     - 0.6329 / 0.6318 V
     - -117.7 / -124.3
     - 7.70 / 8.67
     - 116.1 / 121.9
     - 222.1 / 230.6
     - 333.8 / 344.3

At tt the sizer is 8 to 9% high at every level but 0.65 V, which lies
19 mV below the balance point and is 17% high. At fast_hot it is 3 to 5%
low, and 11% low at 0.65 V, 18 mV above the balance point. Every level is
met at both corners. The formula of the step error, F delta(V) +
(Cgg/CH)(delta(V) - delta(Vprev)), agrees within 2% with a two-bank
simulation of ideal switches and a linear OTA with 6.4 pF on each input
over the nine steps of the hold bench.

4 Figures of the bank and the hold loop
=======================================

The bank's figures are compared in the table below. The loop bench
``benches/loop.spice`` measures the margin and the crossing at vout 0.9 V
with CH, the parasitics of x and a, S3 and S4 as sized and the 1.2 pF load.
The ngspice figure of tau_amp is 1/(2 pi f) at the crossing of the loop gain
extrapolated from 10 kHz with a single pole. The settling decks are the two
banks with the sized kit switches, and the noise decks integrate from
10 kHz to 10 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
     - tt, sizer / ngspice
     - Worst corner, sizer / ngspice
     - Result
   * - Phase margin of the hold loop
     - 5 degrees
     - 56.0 / 45.6 degrees
     - 53.2 / 44.4 degrees (fast_hot)
     - Missed
   * - Crossing frequency
     - 15%
     - 473 / 393 kHz
     - 314 / 257 kHz (slow_hot)
     - Missed
   * - tau_amp, (CL Cin + Cin CH + CH CL)/(gm CH)
     - 15%
     - 203 / 269 ns
     - 304 / 406 ns (slow_hot)
     - Missed
   * - tau_sample of the lecture, (Ron1 + 1/gm) CH
     - 20%
     - 141 / 675 ns
     - 217 / 1052 ns (slow_hot)
     - Missed
   * - Tracking time constant of the bank
     - 20%
     - 3.60 / 3.73 ns
     - 4.81 / 4.69 ns (slow_cold)
     - Met
   * - Settling of a 0.5 V step to 1 mV
     - 20%
     - 3192 / 4322 ns
     - 5001 / 6667 ns (slow_hot)
     - Missed
   * - Sampled noise, the charge trapped by Seq
     - 20%
     - 55.1 / 52.0 uV
     - 60.2 / 57.0 uV (slow_hot)
     - Met
   * - Hold-phase noise
     - 20%
     - 99.4 / 198 uV
     - 109 / 220 uV (slow_hot)
     - Missed

The settling figure of ngspice is the slower of the two steps. At tt the
step down settles in 4297 ns and the step up in 4322 ns, and at slow_hot in
6576 and 6667 ns. sh_ota's own settling runs hold for 31 us after the swap,
because at slow_hot vout still moved by more than 0.1 mV over the last 2 us
of an 11 us hold, which the deck reports as an error.

The block's supply current adds the budgeted current of the vr follower,
the logic and the start-up to the OTA's own, and only the OTA's share is
simulated. The gain error, the hold error, the residue, the slew rate, the
slewing share and the tracking time are computed from the figures above and
are not compared on their own.

5 Drawn sh_ota in the review's conditions
=========================================

The sizer was also run on the drawn sizes in the conditions of the first
injection deck (CH of 4 pF from out to inn, 0.3 pF on inn, no switches) and
of the third review's two-bank probe (CH of 4 pF, 0.3 pF on x and a, ideal
2 kohm switches). The results are compared in the table below. The deck
figures are the project's own runs of the same conditions on sh_ota with its
wide bias. The quoted figures are those of the third review, which were
taken on sh_ota with its former constant-gm bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizer
     - Deck
     - Quoted, former bias
   * - Phase margin at tt
     - 55.6 degrees
     - 42.0 degrees
     - 41.8 degrees
   * - Phase margin at slow_cold
     - 59.0 degrees
     - 44.7 degrees
     - 37.9 degrees
   * - Crossing at tt
     - 520 kHz
     - 463 kHz
     - 462 kHz
   * - Crossing at slow_cold
     - 627 kHz
     - 577 kHz
     - 389 kHz
   * - Settling at tt
     - 3248 ns
     - 4140 ns
     - 3940 ns
   * - Settling at slow_cold
     - 2578 ns
     - 3273 ns
     - 4680 ns

The crossing agrees within 12% (tt) and 9% (slow_cold), but the margin is
14 degrees high at both corners and the settling 21% short at both. The
sizer's settling lies 18% (tt) and 45% (slow_cold) below the quoted
figures, which describe another bias, so that comparison fails as well.

The review's settling deck run on the former sh_ota gives 4159 ns at tt
and 5070 ns at slow_cold, within 6% and 9% of the quoted figures. The
injection deck was not run on the former sh_ota by these tests.

6 What the model leaves out
===========================

Over sections 4 and 5 the sizer's margin is 9 to 14 degrees high, its
crossing 9 to 22% high, and its tau_amp and settling 21 to 26% short. These
misses were traced on sh_ota with its former constant-gm bias by probing the
nodes of the loop bench, with the signal path drawn as it is now. The
probing of the signal path was not repeated with the wide bias, so the
causes below are those found then.

- The input pair's drain transcapacitance gives a right-half-plane zero
  near 4 MHz, which is not in the tables.
- The inner node of the stacked mirror and its transcapacitance add lag at
  the crossing that the model does not hold.
- In phase, the folding-node pole acts lower than the model places it.

nb, pb, bp2 and bn2 were also taken as AC grounds, with 1 F on each in a
copy of the netlist, and run through the loop bench at tt, fast_hot and
slow_hot outside the tests on 2026-12-25. Neither the margin nor the
crossing moved by more than a small fraction of its tolerance, so the poles
of the wide bias are not a cause.

tau_sample of the lecture takes CH alone, while x also carries the OTA's
gate, the load and its output. The deck's figure is 4.8 times the sizer's
at tt and 4.9 times at slow_hot. Ringing of sh_ota in unity gain was found
with the former bias and was not re-checked.

The hold-phase noise of the sizer counts the pair, the folding sources and
the mirror only, and ngspice gives twice its figure at tt and at slow_hot.
The noise deck prints only the total at vout, so the shares of the bias
devices, the tail and the cascodes were not read in these runs.
