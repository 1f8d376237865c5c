.. ---------------------------------------------------------------------------
.. bias_study.rst: bias types of sh_ota over the corners
.. ---------------------------------------------------------------------------

===============================
Bias of sh_ota over the corners
===============================

1 Chosen bias
=============

The bias chosen for sh_ota, and now drawn in it, is a VGS/R reference whose
sensing device runs in weak inversion (type wide). A follower holds the
gate-source voltage of a wide nfet_01v8 across a res_xhigh_po_0p35
resistor, and a PMOS mirror returns the resistor current to the sensing
device. The VGS of a device in weak inversion falls with temperature at
about the rate the kit declares for res_xhigh_po, so with the resistor
coefficient the current moves by 10% or less over temperature at a process
corner. Its output current spreads 1.38 times over the five corners with
the coefficient, against 2.80 times for the constant-gm cell it replaced,
and it starts within 10 us of a supply ramp at slow_cold.

The cell has the ports of the bias it replaced (vdd, vss, nb, pb, bp2,
bn2), contains the cascode bias of the constant-gm cell unchanged, and sets
nb and pb at the current densities of xmb1 and xmb4 in that cell, so the
tail, folding sources and cascode branches keep their mirror ratios. Its
devices are listed below (W and L in um, resistor lengths as drawn at tt).

.. list-table::
   :header-rows: 1

   * - Instance
     - Nets (d g s b, or the two ends and the body)
     - Device
     - Size
     - Use
   * - xmv1
     - vv nv vss vss
     - nfet_01v8
     - 40/1, nf 4
     - senses the resistor voltage
   * - xmv2
     - pv vv nv vss
     - nfet_01v8
     - 10/1
     - follower onto the resistor
   * - xmv3, xmv4
     - vv pv vdd vdd, pv pv vdd vdd
     - pfet_01v8
     - 80/0.5, nf 8 each
     - mirror of the resistor current
   * - xrv
     - nv vss vss
     - res_xhigh_po_0p35
     - l 216
     - sets the current
   * - xcv
     - vss vv vss vss
     - nfet_01v8
     - 20/20
     - gate capacitor, dominant pole of the loop
   * - xsv1a, xsv1b
     - sva nv vdd vdd, svt nv sva vdd
     - pfet_01v8
     - 1/20 each
     - start-up pull-up
   * - xsv2
     - svt nv vss vss
     - nfet_01v8
     - 160/1, nf 16
     - start-up sense
   * - xsv3
     - vdd svt vv vss
     - nfet_01v8
     - 1/1
     - start-up, lifts vv
   * - xo2
     - nb pv vdd vdd
     - pfet_01v8
     - 40/0.5, nf 4
     - output, half the core current
   * - xon, xpn
     - nb nb vss vss, pb nb vss vss
     - nfet_01v8
     - 4/16 each
     - nb diode and the branch to pb
   * - xpp1, xpp2
     - pb pb ppx vdd, ppx pb vdd vdd
     - pfet_01v8
     - 20/20 each, in series
     - pb diode
   * - xsp1a, xsp1b, xsp2, xsp3
     - on bn2 and pb
     - pfet_01v8, nfet_01v8
     - 1/20, 1/20, 4/8, 1/1
     - pb start-up, pulls pb low until bn2 rises
   * - xrp, xmp5, xmn5, xmp6, xmn6, xrn
     - as drawn
     - as drawn
     - as drawn
     - cascode bias

The mirror xmv3, xmv4 is wide and short because its diode, xmv2 and the VGS
of xmv1 share 1.71 V at slow_cold. Without xcv the loop oscillates between
start-up and cut-off in a supply ramp. The pb branch carries about 0.14 uA
into the gates of the two folding sources (140/20 each, about 45 pF), which
took about 150 us to charge after a 10 us ramp at slow_cold, so a second
start-up pulls pb low until xmp6 lifts bn2. The netlist is ``swegm/templates/bias_wide.spice``.

In sh_ota the wide cell is drawn with xrv as three segments of 72 um in
series (xrva, xrvb, xrvc) and with the pb diode named xppa, xppb. The study
ran the cell with one resistor of 216 um. The four extra heads and the
substrate term of the two upper segments lower R by 0.034% at tt, and the
tail of sh_ota lies 0.037% above that of the study's copy with the wide
cell (ngspice at tt, ``tests/test_bias_study.py``, 2026-12-25).

2 Bias types
============

Four cells were run, each a subcircuit of kit devices with the ports above
and the cascode bias of sh_ota (``swegm/templates/bias_*.spice``).

.. list-table::
   :header-rows: 1

   * - Type
     - Reference
     - Start-up
   * - cgm
     - the constant-gm cell that biased sh_ota before the wide cell (xmb1 to xmb4, xrb 38 um), kept as drawn in ``swegm/templates/bias_cgm.spice``
     - as drawn, pulls pb low
   * - vgsr
     - VGS/R with the sensing device at the size of xmb1 (4/8), so nb is its gate, xrv 268 um
     - lifts the follower's gate, and a second one pulls pb low
   * - sum
     - a constant-gm core and a VGS/R core of type wide, each mirrored at half its current into one nb diode, xrg 70.5 um and xrv 402 um
     - one for each core and one for pb
   * - wide
     - the VGS/R core of sum alone, xrv 216 um
     - as in section 1

The resistor lengths set each type's tail current at tt within 1% of the
constant-gm cell's, in ngspice runs of the cell at tt. The start-up of the
constant-gm cell latched the vgsr cell at slow_cold and fast_hot, with no
tail current and 12 to 21 uA in the bias, because pulling pb low holds the
drain of the follower below its source.

3 Testbench
===========

Each cell replaces the bias devices of a copy of sh_ota, with the rest of
the OTA as drawn. The copy is built from ``design/sh_ota/sh_ota.spice`` by
the runner, which cuts out the wide cell now drawn there, its cascode bias
included. The devices left are those the constant-gm cell biased when the
study was first run. Both inputs sit at 1.25 V and a controlled source
holds out at the voltage of o1, as in the operating testbench of sh_ota.
The output current is the drain current of the tail xmt, read by a 0 V
source in its drain, and is the same quantity for every type. The bias
takes its supply through a 0 V source of its own, whose current is the bias
current below.

Every type is run at the five corners of the specification in two views.
In the ngspice view the resistors are drawn as listed. In the coefficient
view each res_xhigh_po length is replaced by the length that gives in
ngspice the resistance the kit declares at the corner's resistor level and
temperature (``Passives.scaled_length``). The figures are read as follows.

- Spread, the largest output current over the smallest of the five corners.
- gm/ID and gm of the pair device xm1 at slow_cold and fast_hot.
- Start-up, at slow_cold with the supply ramped from 0 V in 10 us and in
  100 us, nodes discharged. The tail is sampled 1, 2, 5, 10, 20, 50, 100 and
  200 us after the ramp, and the time given is the first sample from which
  every later sample lies within 5% of the operating current at slow_cold.
  A cell that never gets there fails.
- Supply sensitivity, the change of the output current from 1.71 to 1.89 V
  at tt process and 27 C over the current at 1.80 V, in %/V.
- Mismatch, the standard deviation over the mean of the output currents of
  100 copies at tt with the kit's mismatch models (seed 1), in the ngspice
  view.

The figures come from ``python -m swegm.bias_study``, run on 2026-12-25
(68 ngspice runs, four at a time, 42 s), which writes one folder a run
under ``build/bias_study``. It was run again on 2026-12-25 after the wide
cell had replaced the bias of sh_ota, with the constant-gm cell read from
its own netlist, and every figure of section 4 came out the same to its
last printed digit. The decks of that run differ from the first ones in
comment lines only.

4 Results
=========

The output currents in uA and their spreads as ngspice simulates the kit
are given below.

.. list-table::
   :header-rows: 1

   * - Type
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - Spread
   * - cgm
     - 1.665
     - 1.716
     - 1.161
     - 2.332
     - 1.573
     - 2.01 (fast_hot over slow_cold)
   * - vgsr
     - 1.673
     - 1.432
     - 1.496
     - 1.908
     - 1.980
     - 1.38 (fast_cold over slow_hot)
   * - sum
     - 1.680
     - 1.493
     - 1.442
     - 1.992
     - 1.914
     - 1.38 (fast_hot over slow_cold)
   * - wide
     - 1.660
     - 1.268
     - 1.674
     - 1.656
     - 2.185
     - 1.72 (fast_cold over slow_hot)

The same currents with the resistor lengths scaled to the kit's
coefficient are given below.

.. list-table::
   :header-rows: 1

   * - Type
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - Spread
   * - cgm
     - 1.674
     - 2.035
     - 0.971
     - 2.715
     - 1.335
     - 2.80 (fast_hot over slow_cold)
   * - vgsr
     - 1.682
     - 1.703
     - 1.254
     - 2.222
     - 1.687
     - 1.77 (fast_hot over slow_cold)
   * - sum
     - 1.689
     - 1.772
     - 1.210
     - 2.315
     - 1.632
     - 1.91 (fast_hot over slow_cold)
   * - wide
     - 1.669
     - 1.515
     - 1.405
     - 1.935
     - 1.863
     - 1.38 (fast_hot over slow_cold)

The pair's gm/ID and gm follow from the tail current. They are listed
below, ngspice view first and coefficient view after the slash.

.. list-table::
   :header-rows: 1

   * - Type
     - gm/ID, slow_cold
     - gm/ID, fast_hot
     - gm, slow_cold (uS)
     - gm, fast_hot (uS)
   * - cgm
     - 32.1 / 32.5
     - 21.7 / 21.5
     - 18.6 / 15.8
     - 25.3 / 29.2
   * - vgsr
     - 31.6 / 32.0
     - 21.9 / 21.7
     - 23.7 / 20.0
     - 20.8 / 24.1
   * - sum
     - 31.7 / 32.0
     - 21.8 / 21.7
     - 22.9 / 19.4
     - 21.7 / 25.1
   * - wide
     - 31.4 / 31.8
     - 22.0 / 21.8
     - 26.3 / 22.3
     - 18.2 / 21.1

The bias's own current, start-up, supply sensitivity and mismatch are
given below. Bias currents and start-up times are in the same two views.
The supply sensitivity agrees between the views within 0.01 %/V.

.. list-table::
   :header-rows: 1

   * - Type
     - Bias current, tt (uA)
     - Bias current, fast_hot (uA)
     - Start-up after 10 us ramp
     - Start-up after 100 us ramp
     - Supply sensitivity (%/V)
     - Mismatch sigma
   * - cgm
     - 1.16 / 1.16
     - 1.72 / 1.97
     - 50 us / 50 us
     - 20 us / 20 us
     - 12.0
     - 2.37%
   * - vgsr
     - 1.48 / 1.49
     - 1.86 / 2.12
     - 10 us / 10 us
     - 2 us / 2 us
     - 16.3
     - 3.10%
   * - sum
     - 1.64 / 1.64
     - 2.28 / 2.54
     - 100 us / 10 us
     - 1 us / 1 us
     - 13.8
     - 2.35%
   * - wide
     - 1.52 / 1.53
     - 1.78 / 2.00
     - 10 us / 10 us
     - 1 us / 1 us
     - 13.2
     - 3.46%

After the 10 us ramp the constant-gm cell drives the tail to about 20 uA
for a few microseconds, because its start-up pulls pb low, and it is within
5% only after 50 us. After the same ramp in the ngspice view the sum cell's
tail stays about 13% low from 5 to 50 us and is within 5% at 100 us, which
was not traced further.

5 Shares of the sum cell
========================

The runner reads the currents of the sum cell's two output devices (xo1
for the PTAT core, xo2 for the VGS/R core) at the five corners, scales each
to its own tt value and finds the PTAT share w, in steps of 0.01, for which
w p + (1 - w) v spreads least. In the coefficient view the least spread,
1.36, lies at w = 0, because the VGS/R core rises slightly with temperature
once the resistor follows the coefficient and the PTAT core rises more, so
every PTAT share adds spread. In the ngspice view the least spread, also
1.36, lies at w = 0.47, near the equal shares (w = 0.50) of the cell as run.
The sum at its least-spread share in the coefficient view is therefore the
VGS/R core alone, which is the type wide.

6 Choice
========

Type wide is chosen because it has the least spread with the coefficient
(1.38), which is the view that holds on silicon, and start-up, supply
sensitivity and mismatch do not rule it out.

- It starts within 10 us of a 10 us ramp and within 1 us of a 100 us ramp
  at slow_cold, in both views.
- Its supply sensitivity of 13.2 %/V lies between those of cgm (12.0) and
  sum (13.8).
- Its mismatch sigma of 3.46% is the largest of the four, from the short
  PMOS mirror that returns the resistor current. Even at 3 sigma above its
  fast_hot current (1.935 uA times 1.104, 2.14 uA) it stays below the
  constant-gm cell's 2.715 uA, and at 3 sigma below its slow_cold current
  (1.26 uA) it stays above the constant-gm cell's 0.971 uA.

Against the constant-gm cell with the coefficient, the tail at fast_hot
drops from 2.715 to 1.935 uA and at slow_cold rises from 0.971 to 1.405 uA.
Its costs are 0.36 uA more bias current at tt (1.53 against 1.16 uA), a
spread of 1.72 in the ngspice view (fast_cold over slow_hot, against 2.01
for the constant-gm cell), 216 um of res_xhigh_po_0p35 in place of 38 um
and a 400 um2 gate capacitor.

7 Model of the chosen cell
==========================

The sizer models the wide cell as the fixed point I = VGS(I)/R, with the
VGS of xmv1 looked up at the current xmv3 returns to it and at the drain
voltage where xmv2 holds it. The output xo2, the nb diode xon and the tail
xmt are looked up in the tables at their own drain voltages. R is xrv as
ngspice simulates it, or with the kit's coefficient in the coefficient view.
The model's figures (``python -m swegm bias-model``) and those of the runs
of section 4 are given below, currents in uA and slopes in nA/K from the
cold to the hot corner of one process (``tests/test_compare_bias.py``,
2026-12-25).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, ngspice view
     - ngspice
     - Model, coefficient view
     - ngspice
   * - tt
     - 1.661
     - 1.660
     - 1.670
     - 1.669
   * - slow_cold
     - 1.648
     - 1.674
     - 1.382
     - 1.405
   * - fast_hot
     - 1.675
     - 1.656
     - 1.957
     - 1.935
   * - Slope, ss
     - -3.16
     - -3.25
     - 0.93
     - 0.88
   * - Slope, ff
     - -4.36
     - -4.23
     - 0.50
     - 0.58
   * - Spread
     - 1.77
     - 1.72
     - 1.42
     - 1.38

Every figure lies within 10% of ngspice apart from the ff slope with the
coefficient, which is 12% low and is listed as a failing test. That slope
moves the current by only 3.7% over 125 K, so an error of 1.6% in each
current makes the miss. A slope is held to 10% of the ngspice value, or to
10% of the larger of the two slopes where it moves the current by less
than 10% over its span.

8 The wide cell in sh_ota
=========================

The wide cell is the bias of sh_ota, with the signal path as first drawn.
It differs from the cell of the study in three places. The resistor is
drawn as three segments of 72 um in series (xrva, xrvb, xrvc), which moves
the tail by 0.04% at tt. The pb diode is named xppa and xppb. The pb
start-up pull-down xsp3 is 0.5/20 in place of 1/1, because the 1/1 device
pulled pb about 0.2 V below its level before bn2 turned it off, and the
folding sources and the mirror then took some tens of microseconds to
recover. After extraction the own row ota_startup read 0.729 uA at
slow_hot 20 us after the 10 us ramp with the 1/1 device, against its
minimum of 0.8 uA, and reads 1.151 uA with the 0.5/20 device.

The figures of sh_ota after extraction (parasitics R and C) are given
below, from ``signoff run signoff/sample_hold.toml`` on 2026-12-25. Gain
and margin are given at vout 0.4, 0.9 and 1.4 V, the offset is that of the
nominal cell, the current is the supply current of the OTA and its bias in
unity gain, and the start-up is the tail 20 us after the 10 us and the
100 us supply ramps.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Phase margin (degrees)
     - Crossing (kHz)
     - Offset (mV)
     - Current (uA)
     - Start-up (uA)
   * - tt
     - 74.5, 77.2, 73.4
     - 45.3, 45.3, 45.2
     - 373, 372, 372
     - -0.029
     - 5.13
     - 1.528, 1.559
   * - slow_hot
     - 67.0, 70.0, 63.3
     - 45.3, 45.0, 45.1
     - 242, 242, 241
     - -0.069
     - 3.81
     - 1.169, 1.151
   * - slow_cold
     - 84.7, 86.2, 76.0
     - 47.5, 46.9, 47.7
     - 459, 460, 455
     - -0.003
     - 5.06
     - 2.607, 1.560
   * - fast_hot
     - 63.5, 67.0, 65.9
     - 44.5, 44.2, 43.9
     - 298, 298, 299
     - -0.142
     - 5.33
     - 1.369, 1.527
   * - fast_cold
     - 82.9, 85.2, 82.2
     - 46.9, 46.9, 46.8
     - 587, 587, 587
     - -0.008
     - 7.02
     - 2.095, 2.098

Over 40 mismatch samples at tt the offset is -0.037 mV at the mean and
0.292 mV sigma, so mean - 3 sigma is -0.914 mV, outside the 0.83 mV of the
own row ota_offset_mc. Section 9 gives the offset against the bias.

Against the constant-gm cell the crossing at slow_cold rises from 310 to
460 kHz and the worst margin moves from 41.2 degrees at slow_cold to 43.9
degrees at fast_hot. The gain at the hot corners falls, to 63.3 dB at
slow_hot and vout 1.4 V (65.4 dB before) and 63.5 dB at fast_hot and
vout 0.4 V. The sizer predicts the same trend (64.3 dB at fast_hot and
0.4 V, 63.5 dB at slow_hot and 1.4 V), and its gain error of the hold
steps rises from 0.35 to 0.76 mV at fast_hot, so the hold-error total of
sh_ota as drawn is 2.05 mV against 1.95. The cascode bias resistors xrp and
xrn were sized for a current that rose with temperature, and their drops
now fall at the hot corners. That this is the cause of the lost gain was
not traced.

The sizer's tail and OTA currents of sh_ota as drawn are given below in
both views (``python -m swegm size --ota design/sh_ota/drawn.toml``,
2026-12-25), in uA. The extracted cell run in both views is compared with
them by ``tests/test_extracted_bias.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail, ngspice view
     - Tail, coefficient view
     - OTA, ngspice view
     - OTA, coefficient view
   * - tt
     - 1.661
     - 1.670
     - 5.04
     - 5.07
   * - slow_hot
     - 1.254
     - 1.498
     - 3.69
     - 4.43
   * - slow_cold
     - 1.648
     - 1.382
     - 5.09
     - 4.24
   * - fast_hot
     - 1.675
     - 1.957
     - 4.97
     - 5.84
   * - fast_cold
     - 2.220
     - 1.894
     - 6.96
     - 5.91

The extracted cell agrees with these currents within 0.1% in both views at
every corner, for the tail, the two branches of the core and the nb diode
(``tests/test_extracted_bias.py``, 2026-12-25). The schematic agrees within
1.7% for the tail, because it draws xmt as one device of six fingers, which
the kit's ss and ff models put up to 1.8% away from the six devices of one
finger that the layout extracts to. The start-up of the extracted cell in
both views is given below, as the tail in uA 20 us after the 10 us and the
100 us ramps, against the 0.8 uA of ota_startup.

.. list-table::
   :header-rows: 1

   * - Corner
     - As extracted
     - Coefficient view
   * - tt
     - 1.528, 1.559
     - 1.521, 1.568
   * - slow_hot
     - 1.169, 1.151
     - 1.688, 1.474
   * - slow_cold
     - 2.607, 1.560
     - 2.527, 1.246
   * - fast_hot
     - 1.369, 1.527
     - 1.642, 1.841
   * - fast_cold
     - 2.095, 2.098
     - 1.793, 1.844

With the 1/1 pull-down of the study the coefficient view read 0.965 and
0.711 uA at slow_cold and 0.516 and 1.702 uA at fast_hot. No figure of
sh_ota as drawn misses its budget only with the coefficient.

9 Offset against the bias
=========================

The offset of sh_ota is set by its signal path, which this change left as
drawn. The sizer gives an input-referred sigma of 0.289 mV at tt, so 3
sigma is 0.87 mV, above the 0.83 mV of ota_offset_mc. The bias can lower
the sigma only by lowering the folding current against the tail, which
lowers the gm of the folding sources and of the mirror. Three such changes
were evaluated by the sizer (``python -m swegm size --ota`` on copies of
``design/sh_ota/drawn.toml``, 2026-12-25) and are given below, with the
least margin of the folding current over the tail over the five corners.

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma at tt (mV)
     - Folding current less tail, least (uA)
   * - As drawn
     - 0.289
     - 0.074
   * - pb diode 22/20 in place of 20/20
     - 0.275
     - -0.043
   * - pb diode 24/20
     - 0.264
     - -0.165
   * - nb diode xon 3.6/16 in place of 4/16
     - 0.273
     - -0.046

Every change that brings the sigma toward 0.27 mV starves the folding
sources at some corner, so ota_offset_mc is out of reach with the signal
path as drawn and is listed as unmet until the OTA is re-sized. A run of
300 samples of the extracted cell (``signoff sim signoff/sample_hold.toml ota
--corner tt --samples 300``, 2026-12-25) gives a sigma of 0.305 mV, and
-0.94 and +0.89 mV at mean - 3 sigma and mean + 3 sigma.

10 Not covered
==============

The study of sections 2 to 6 ran on the schematic only, with sh_ota's
other devices as drawn. It did not run the sf and fs corners or the
crossings of the swegm architecture (section 2.3), noise, layout or area,
and start-up only at slow_cold. The mismatch figures are from the ngspice
view at tt. The figures of section 8 after extraction are as ngspice
simulates the kit, apart from those of the extracted bias test. The
three-segment resistor of sh_ota was compared with the study's cell at tt
only. The re-size of the OTA around the chosen bias is a later step.
