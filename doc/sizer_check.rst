.. ---------------------------------------------------------------------------
.. sizer_check.rst: sizer figures of sh_ota against ngspice
.. ---------------------------------------------------------------------------

===================================
Sizer figures of sh_ota and ngspice
===================================

1 Scope
=======

``python -m swegm size --ota design/sh_ota/drawn.toml`` takes sh_ota as
drawn, sizes one bank around it and writes every figure it predicts into
``design/sample_hold/sizes.toml``. Each predicted figure of the OTA and of
the bank was compared with an ngspice run of the schematic at tt and at the
figure's worst corner, on 2026-12-25, by the pytest modules
``tests/test_compare_ota.py``, ``tests/test_compare_tracking.py``,
``tests/test_compare_settling.py`` and ``tests/test_loop_bench.py``. Every
run uses the committed netlist ``design/sh_ota/sh_ota.spice``, which
``python -m swegm views`` writes from the same sizes, with the kit's models
at each corner. A comparison that misses its tolerance is a failing test
listed in the pending list with its figures.

2 Device operating points
=========================

The tests compare ID and gm within 10% and gds within 25% of the sizer's
value, for every device that carries current once the bias runs. The
start-up devices carry none and have no operating point. The largest
deviations, sizer against ngspice, are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - ID
     - gm
     - gds
   * - Beta multiplier and cascode bias (xmb1 to xmb4, xmp5, xmn5, xmp6, xmn6)
     - -1.7%
     - -1.8%
     - +4.7% (xmb1, xmn5 at fast_cold)
   * - Tail xmt
     - -2.6% (slow_cold)
     - -1.7%
     - +6.0% (fast_cold)
   * - Input pair xm1, xm2
     - -2.1%
     - -3.7% (slow_hot)
     - -1.9%
   * - Folding sources xmf1, xmf2
     - +0.5%
     - +0.2%
     - +10.9% (tt)
   * - Cascodes xmc1, xmc2, xmnc1, xmnc2
     - +3.3% (slow_cold)
     - +3.2%
     - +2.5%
   * - Mirror, upper devices xmm1a, xmm2a
     - +3.4%
     - +1.6%
     - +29.3% (tt), +23.1% (fast_hot)
   * - Mirror, lower devices xmm1b, xmm2b
     - +3.4%
     - +0.2%
     - -3.8%

The deviation is given against the ngspice figure. The upper mirror
devices sit on the lower devices, which work in triode with less than
50 mV across them, and the sizer looks the upper device up at the source
voltage its series model gives. The gds miss was not traced further.
Against the sizer's own figure it is 23% at tt, inside the test's
tolerance.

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
     - 4.65 / 4.70 uA
     - 6.63 / 6.78 uA (fast_hot)
   * - Slew current, min(I_tail, 2 I_fold - I_tail)
     - 10%
     - 1.64 / 1.60 uA
     - 1.13 / 1.11 uA (slow_cold)
   * - DC gain at vout 0.4 V
     - 1.5 dB
     - 74.5 / 74.9 dB
     - 68.8 / 69.1 dB (fast_hot)
   * - DC gain at vout 0.9 V
     - 1.5 dB
     - 76.9 / 77.6 dB
     - 74.3 / 75.2 dB (fast_hot)
   * - DC gain at vout 1.4 V
     - 1.5 dB
     - 73.6 / 74.0 dB
     - 65.5 / 65.7 dB (slow_hot)
   * - Input offset sigma
     - 15%
     - 0.288 / 0.280 mV
     - 0.293 / 0.285 mV (slow_hot)

Every figure of the OTA alone is met within its tolerance.

The sizer takes the gain error of the hold steps from the OTA's input
difference delta(V), the integral of dv/Av(v) from its balance point.
``tests/test_compare_gain.py`` compares the balance point and delta(V) at
five levels with a DC transfer of sh_ota, within 20%, in the table below
(sizer / ngspice, delta in uV).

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
     - 0.6674 / 0.6660 V
     - -42.6 / -36.7
     - -2.56 / -2.02
     - 33.5 / 28.9
     - 70.1 / 60.1
     - 112.8 / 97.0
   * - fast_hot
     - 0.6668 / 0.6643 V
     - -65.8 / -56.6
     - -3.45 / -2.52
     - 45.8 / 39.6
     - 93.8 / 80.3
     - 146.0 / 124.6

The sizer is 16 to 17% high at every level but 0.65 V, which lies 15 mV
from the balance point and misses by 27% (tt) and 37% (fast_hot). Both
misses are listed. At slow_hot, which is not a test case, the sizer is 25
to 44% high, because its gain there is about 2 dB below ngspice's in the
middle of the range. The formula of the step error, F delta(V) +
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
     - 56.0 / 45.4 degrees
     - 49.4 / 41.4 degrees (slow_cold)
     - Missed
   * - Crossing frequency
     - 15%
     - 463 / 392 kHz
     - 395 / 333 kHz (slow_cold)
     - Missed
   * - tau_amp, (CL Cin + Cin CH + CH CL)/(gm CH)
     - 15%
     - 206 / 268 ns
     - 241 / 315 ns (slow_cold)
     - Missed
   * - tau_sample of the lecture, (Ron1 + 1/gm) CH
     - 20%
     - 143 / 679 ns
     - 166 / 723 ns (slow_hot)
     - Missed
   * - Tracking time constant of the bank
     - 20%
     - 3.60 / 3.73 ns
     - 4.81 / 4.69 ns (slow_cold)
     - Met
   * - Settling of a 0.5 V step to 1 mV
     - 20%
     - 3254 / 4346 ns
     - 4702 / 5306 ns (slow_cold)
     - Missed at tt
   * - Sampled noise, the charge trapped by Seq
     - 20%
     - 55.1 / 52.0 uV
     - 60.2 / 57.0 uV (slow_hot)
     - Met
   * - Hold-phase noise
     - 20%
     - 99.1 / 203 uV
     - 109 / 217 uV (slow_hot)
     - Missed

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
2 kohm switches). The quoted figures are those of the third review, and the
deck figures are the project's own runs of the same conditions.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizer
     - Deck
     - Quoted
   * - Phase margin at tt
     - 55.6 degrees
     - 41.8 degrees
     - 41.8 degrees
   * - Phase margin at slow_cold
     - 50.4 degrees
     - 37.9 degrees
     - 37.9 degrees
   * - Crossing at tt
     - 510 kHz
     - 462 kHz
     - 462 kHz
   * - Crossing at slow_cold
     - 433 kHz
     - 389 kHz
     - 389 kHz
   * - Settling at tt
     - 3310 ns
     - 4159 ns
     - 3940 ns
   * - Settling at slow_cold
     - 4537 ns
     - 5070 ns
     - 4680 ns

The crossing agrees within 11% and the settling at slow_cold within 11%,
but the margin is 12 to 13 degrees high and the settling at tt 20% short.

6 What the model leaves out
===========================

The misses of sections 4 and 5 share their causes, which were found by
probing the nodes of the loop bench.

- The input pair's drain transcapacitance (-0.84 pF against a gm of
  21.4 uS) gives a right-half-plane zero near 4 MHz, which is not in the
  tables.
- The inner node of the stacked mirror and its transcapacitance add lag,
  so the mirror path is 89 degrees late at the crossing against the model's
  59 degrees.
- In phase, the folding-node pole acts near 1.05 MHz, not at the model's
  1.67 MHz.
- tau_sample of the lecture takes CH alone, while x also carries the
  OTA's gate, the load and its output, and sh_ota rings in unity gain.
- The hold-phase noise counts the signal-path devices only. The bias
  devices (the bp2 sink xmn5, the tail, xmp6 and xmb1) carry about 40% of
  the noise power, and the loop peaks near its crossing.

Taking the bias nodes as AC grounds made no difference in ngspice, so the
bias network's poles are not a cause.
