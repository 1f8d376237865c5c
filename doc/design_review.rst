.. ---------------------------------------------------------------------------
.. design_review.rst: review findings of the plan and their status
.. ---------------------------------------------------------------------------

=====================================
Design review of the sample-and-hold
=====================================

1 Scope
=======

The plan of the sample-and-hold went through a design review before any
design work, and each finding was fixed in the plan. A second review of the
plan added the cases of section 3, and it replaced the single bank by two
banks that take turns. A third and a fourth review of the two-bank plan,
with behavioural and transistor-level probes, gave the findings of sections
4 and 5. The review of the sh_ota landing, in section 6, found faults in the
project's own checks and measurements. This page records, for each finding,
the failing case, its severity, the fix, the run that covers it and whether
that run is built. "Built" means that the fix is in a drawn cell and a bench
or test of the project measures it. The OTA figures quoted here are those of
the committed sh_ota schematic, run on 2026-12-26 with
``signoff sim signoff/sample_hold.toml ota --schematic`` (gain and offset)
and the deck of ``tests/test_ota_bias.py`` (branch currents), and on
2026-12-25 with the tests named in each row.

2 First review
==============

The findings of the first review are listed below. Ids follow the review,
where R marks ordinary operation, L limits and mode changes, and B budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - With Seq closed through all of phi1, S2, Seq and S2' tie vout to
       vcm, the divider supplies the tracking charge and vcm moves by about
       100 mV, so the hold error reached about 50 mV.
     - Blocks hold_error, hold_error_mc and sfdr.
     - Seq closes one tick before the sampling instant, and vcm must stay
       within 0.1 mV from the sampling instant to the end of phi2.
     - Superseded by the two-bank plan, which has no vcm and resets x and
       y to vr (S1, T1, P1). Hold bench with vr printed. Not yet built.
   * - R2
     - Folding sources weaker than the tail slew with 2 I_fold - I_tail, so
       a quarter tail settled faster than the intact OTA.
     - Blocks settling.
     - Each folding source carries at least the tail current. In sh_ota the
       folding source carries 1.80 uA against a 1.63 uA tail at tt, 1.31
       against 1.25 uA at slow_hot and 2.52 against 2.15 uA at fast_cold.
     - Fix built in sh_ota. The settle bench at slow_cold and the
       tail_quarter fault are not yet built.
   * - R3
     - In phi2 the OTA restores its offset across x and y against the charge
       on CH, so the offset reaches vout times 1 + Cin/CH.
     - Blocks hold_error_mc.
     - The offset budget is output-referred, with CH and CH' of 4 pF.
     - hold_error_mc and a sizer test of the 1/beta factor. Not yet built.
       The input-referred offset of sh_ota is measured by ota_offset_mc.
   * - R4
     - Seq stays closed after S2 opens and carries CH dvin/dt, so its
       resistance near vcm shapes the sample and SFDR fell to 50 dB.
     - Blocks sfdr at slow_cold.
     - Seq opens a few ns after phi1a from a delay cell in the block, with
       low resistance at slow_cold. The aperture row holds the sampling
       instant within 20 ns.
     - fft bench at slow_cold and aperture bench. Not yet built.
   * - R5
     - The boosted gate of S1 reaches vin + VDD, about 3.1 V above the
       grounded bulk, so a 1.95 V limit on every terminal pair cannot hold.
     - Minor, but a clamp would cost sfdr.
     - The limit covers gate-source, gate-drain, drain-source and each
       junction, and the gate-to-bulk voltage is recorded apart.
     - bootstrap_stress row. Not yet built.
   * - L1
     - A folding source with 0.155 V of headroom runs near gm/ID 16.6, so
       its pair adds 0.70 mV of sigma and the offset reached 2.2 mV at 3
       sigma, while lower gm/ID cut the gain at 1.4 V to 56 dB.
     - Blocks hold_error_mc.
     - Folding sources of about 3000 um2 and the NMOS mirror inside the
       offset budget. In sh_ota each folding source is 140/20 (2800 um2)
       and each mirror side is two 16/20 devices in series. The worst gain
       is 63.1 dB (fast_hot, vout 0.4 V) and the input-referred offset
       sigma is 0.287 mV over 40 samples.
     - Built, ota_gain and ota_offset_mc. hold_error_mc not yet built.
   * - L2
     - Counting only the input pair in the hold-phase noise gave a noise
       factor too low, and the total reached 160 uV at fast_hot with 2 pF.
     - Blocks noise.
     - CH and CH' of 4 pF, with every OTA device in the noise budget.
     - Noise bench at fast_hot, not yet built. The row already fails,
       because the hold-phase noise of sh_ota alone is 198 uV at tt in the
       two-bank deck of ``test_noise_hold``.
   * - L3
     - The mechanism of R4 seen with a ramp gave about +10 mV and -17 mV of
       error at 0.3 V/us, so HD2 near -49 dBc.
     - Blocks sfdr.
     - As R4. The ramp case becomes the aperture bench.
     - Aperture and fft benches. Not yet built.
   * - L4
     - In the lecture's order a phi1a moved to tick 14 left Seq opening at
       tick 13, so CH stored the offset and the planted fault could not be
       caught.
     - Blocks the phi1a_late fault.
     - Seq's opening is derived inside the block from phi1a, and
       phi1a_late_aperture catches the moved sampling instant.
     - Both fault entries. Not yet built.
   * - L5
     - A DAC follower at 0.4 V needs its NMOS tail node below ground at
       slow_cold, and a complementary pair leaves a dead band, so about 77
       codes would be wrong.
     - Blocks INL and DNL of release 0.3.
     - The DAC buffer keeps its OTA inputs at vcm, and the 0.3 plan is
       given a second review before its limits are locked.
     - Release 0.3 review and rows. Not yet built.
   * - B1
     - With folding sources near W/L 4 the feedback factor fell to 1/1.74
       and the offset budget summed to 2.17 mV before the factor of R3.
     - Blocks hold_error_mc.
     - CH of 4 pF, Av of at least 2300 (67 dB) at the output extremes, and
       the areas of L1. sh_ota meets 67 dB at tt and the cold corners, and
       gives as little as 63.6 dB at slow_hot (vout 1.4 V) and 63.1 dB at
       fast_hot (vout 0.4 V).
     - ota_gain built, met at the five corners and failing at one crossing
       (v0.2:crossings). hold_error_mc not yet built.
   * - B2
     - The charge Seq traps between x and y gave 101 uV at 85 C with
       1.78 pF, and with the hold-phase term the total was 153 uV.
     - Blocks noise.
     - CH of 4 pF, and the sampled term is measured with S2 open and Seq
       closed.
     - Noise bench and its trnoise cross-check. Not yet built.
   * - B3
     - A bias that follows UT/R with a resistor of no temperature
       coefficient runs at 0.67 of its typical current at slow_cold and
       1.41 times at fast_hot.
     - Risks supply_current.
     - Supply current is budgeted at fast_hot, and settling is checked at
       every corner. The kit declares a coefficient for the body of
       res_xhigh_po (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C),
       which ngspice drops, so the passives record reads it from the kit
       and the sizer applies it by hand beside the ngspice figures. The
       constant-gm bias first drawn spread 2.80 times over the corners with
       the coefficient. The study Bias of sh_ota over the corners chose a
       VGS/R reference of a wide device, which spreads 1.38 times with the
       coefficient, and it is now the bias of sh_ota. The OTA with its bias
       draws 5.13 uA at tt and 7.02 uA at fast_cold after extraction, and
       the sizer gives 8.05 uA for the block at fast_cold (6.90 uA with the
       coefficient) and 5001 ns of settling at slow_hot (4355 ns with it).
     - The coefficient is built in the passives record and the sizer,
       tests/test_passives.py and tests/test_sizing.py. The bias of the
       extracted sh_ota is run with scaled resistor lengths at every corner
       by tests/test_extracted_bias.py. supply_current and settling are not
       yet built.
   * - B4
     - 80 runs with about 3500 us of transient would take 65 minutes on 2
       cores.
     - Risks the CI limit.
     - The phase clock comes from an XSPICE digital source, and CI is sized
       for 8 cores.
     - CI time is measured at each landing.

3 Second review
===============

The cases below were found by reading the plan, and the review lists them as
S1 to S5. Each was checked with the shortest run that shows it, using the
drawn sh_ota where the case depends on the OTA. The first two showed that a
single bank cannot work, so the plan now has two banks that take turns. The
blocks that the cases concern are not drawn yet, so each stays on the
pending list until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - What was found
     - Answer of the two-bank plan
     - Status
   * - S1
     - After a 1 V input step, x must return from about 0.49 V above vcm
       into 7 pF within the ten ticks before Seq closes. sh_ota in unity
       gain with 7 pF was still 184 mV away after 1.56 us at tt and 277 mV
       at slow_cold.
     - The tracking bank's x and y are reset to vr through S2 and S2',
       never through the OTA.
     - Kept as the listed miss
       ``tests/test_review_cases.py::test_phi1_reset_before_seq_closes``,
       which shows why the single bank was dropped. The hold bench with
       1 V level steps is not yet built (v0.2:phi1_reset).
   * - S2
     - A near-Nyquist input drives about 1.2 uA through CH, which Seq hands
       to vcm. The divider cannot absorb it within 0.1 mV.
     - There is no mid-supply reference. The level of vr drops out of the
       held sample, and vr is driven by a class-AB follower (P1).
     - Held on reading. fft and hold benches not yet built
       (v0.2:vcm_tracking, v0.2:reset_level).
   * - S3
     - With the phases held at DC in phi2, x and y have no DC path, so the
       operating point of a .noise run can leave vout at a rail.
     - A noiseless DC servo holds vout at its level, and the noise bench
       fails unless vout sits there.
     - Held on reading. Not yet built (v0.2:noise_servo).
   * - S4
     - No bench powered the block up from 0 V. The ota_startup bench, run
       on the first sizing of sh_ota, found the reference still near zero
       current 20 us after a 10 us ramp at every corner, because the
       start-up fed nb while the large gate node of the folding sources
       moved slowly.
     - A startup bench on the whole block ramps the supply in 10 us and
       100 us and judges the first sample taken 20 us after the ramp.
     - Fixed in sh_ota, whose start-up now pulls pb low. The tail current
       20 us after the ramp is at least 1.11 uA (slow_cold) for 10 us and
       100 us ramps. The block-level bench is not yet built
       (v0.2:startup_hold).
   * - S5
     - The aperture is read from phi1a's own edge, so a late phi1a moves
       the edge and the sampling instant together and the row cannot catch
       it.
     - The aperture is measured from the scheduled instant, tick 28 of the
       tracking period.
     - Held on reading. Not yet built (v0.2:aperture_reference).

4 Third review
==============

The third review ran behavioural probes of the two-bank sampler (ideal
switches of 1 to 5 kohm, 4 pF capacitors, an OTA of 22 uS and gain 2300)
and put the drawn sh_ota into the same loop.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - T1
     - The tracking bank's y follows vr, so every movement of a 1 Mohm vr
       passed through CH' into a 1.8 Mohm vcm that the holding bank's b
       shared. The hold error reached 44.1 mV, and vout drifted 22.6 mV
       from tick 13 to tick 31.
     - Blocks hold_error, hold_error_mc and settling.
     - The b plates of both banks sit on vss, and there is no mid-supply
       reference. With b on vss the same probe gave 0.42 mV.
     - Hold bench printing vr, and the probe kept as a test case. Not yet
       built (v0.2:probe_b_on_vss).
   * - T2
     - sh_ota in the two-bank loop settled a 0.5 V step to 1 mV in 3.94 us
       at tt and 4.68 us at slow_cold, with 42 to 50 mV of overshoot.
     - Blocks settling, and leaves the tail_quarter fault without a catch.
     - sh_ota is re-sized for 60 degrees with S3 and S4 in the loop at
       slow_cold.
     - Loop bench with the phase_margin row, built, and the settle bench,
       not yet built. The drawn sh_ota misses the row at every corner
       (section 7).
   * - T3
     - At power-up a 1.8 Mohm vcm with 9 pF settled with a 16 us time
       constant, so the first sample 20 us after a 10 us ramp was 37 mV
       wrong.
     - Blocks the startup bench.
     - No mid-supply reference. With b on vss the probe's first sample was
       within 0.2 mV.
     - Startup bench. Not yet built (v0.2:startup_hold).
   * - T4
     - With Seq gated by phieq and a delayed phi1a, a phi1a moved to tick
       30 made Seq open together with S2 and S2', not after them.
     - Minor, since the aperture entry still catches the move.
     - Seq's gate is the delayed phi1a alone, and phieq is dropped.
     - The phi1a_late entries. Not yet built.

The same probe put the factor by which the offset reaches vout near
1 + Cx/CH (1.075 with 0.3 pF on x), because inn and inp keep the previous
hold's offset across the swap. The budget takes 1.1 until the hold bench
measures it.

5 Fourth review
===============

The fourth review replaced the ideal switches of the two-bank probe with kit
devices (CMOS gates of 5/0.15 um a device, nfet switches for S1' and S3', and
S1 driven from an ideal bootstrap source) and kept the behavioural OTA, at tt
and slow_cold. The hold error stayed within 0.45 mV, and the swap added at
most 0.022 mV.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - P1
     - A 1 Mohm divider let vr wander from 0.89 to 1.21 V at tick 28 with
       the signal, and the CMOS gates at slow_cold change from 61 to
       10 kohm between 1.0 and 1.1 V, so the tracking delay followed the
       signal. SFDR was about 25 dB at slow_cold, while vr held at 1.25 V
       through 20 kohm gave H2 of -73.8 dBc.
     - Blocks sfdr at slow_cold.
     - vr near 1.25 V from a class-AB follower that settles within 10 mV
       by the sampling instant after a 1 V step.
     - fft bench at slow_cold and hold bench printing vr. Not yet built
       (v0.2:reset_level).
   * - P2
     - The sample was taken 32 to 81 ns before tick 28 at slow_cold, and a
       row with only a maximum passes any negative delay.
     - Blocks aperture.
     - The aperture row holds the delay within 20 ns on either side.
     - The own row aperture has a minimum of -20 ns and a maximum of
       20 ns. The aperture bench is not yet built.
   * - P3
     - At 0.05 V/us one millivolt of static error reads as 20 ns, so one
       ramp read -23 and +19 ns on the two banks with 0.96 mV of static
       error.
     - Makes the aperture row judge offset.
     - A rising and a falling ramp through the same level, and their mean.
     - Aperture bench and its tests. Not yet built
       (v0.2:aperture_reference).
   * - P4
     - A bank steps from its last held value to its sample two periods
       later, so the first level order gave no bank more than 0.5 V, and a
       vr too weak for 1 V would pass.
     - Hides P1 and the common-mode range.
     - A level order with +1 V and -1 V steps for each bank, and the
       extremes of vr printed.
     - Hold bench. Not yet built.

With phi1a falling with phi1 the hold error was 1.44 mV at tt and 1.29 mV at
slow_cold, inside 2 mV, while the aperture moved by 235 to 324 ns, so
phi1a_late_aperture is the entry that catches that fault.

6 Review of the sh_ota landing
==============================

The review of the sh_ota landing ran the project's tests, changed benches,
decks and the layout writer one at a time, and measured the hold loop by two
other methods. It found the six faults below in the project's own checks
and measurements. Each is repaired, and the case that shows it is kept as a
test that failed before the repair.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - Failing case
     - Repair
     - Covered by, status
   * - O1
     - The margin deck broke the loop at the bottom plate of CH, so the
       load of CH was missing from out. A one-pole model (gm 1 uS,
       1 Gohm, 4 pF on each input) crosses at gm beta / (2 pi C) =
       24.9 kHz, and the deck reported 66.3 kHz, which put the margin of
       sh_ota about 10 degrees low.
     - The loop is broken at inn by voltage and current injection (Tian's
       method), so every load stays in place.
     - ``test_margin_deck_on_one_pole_model`` in
       ``tests/test_ota_stability.py``, crossing within 2% of the
       closed-form figure. Built.
   * - O2
     - A listed failing test was marked as an expected failure of any
       kind, so with an empty PDK_ROOT the listed tests still reported
       XFAIL and no simulation ran.
     - A listed test may fail only by its assertion. Any other error fails
       the run.
     - ``test_listed_crash_fails`` in ``tests/test_pending.py``. Built.
   * - O3
     - Every end dummy could be removed from the layout writer, or the
       p-tap ring left out, and the tests still passed. The LVS compare
       drops a dummy tied to a rail, so it could not see either.
     - Every matched row of sh_ota has a dummy at both ends, tied to its
       rail, and the writer checks that it does. A KLayout check run by
       ``make layout`` finds the p-tap and n-tap rings closed on tap, li
       and met1 on the GDS. The writer's own latch-up check repeated the
       kit's tap-distance rules, which DRC holds, and is removed.
     - ``tests/test_layout.py`` and ``tests/test_guard_ring.py``. Built.
   * - O4
     - The startup model switched its current on at once, so the slow-ramp
       read instant could move from 120 us to 101 us unseen.
     - The model's tail comes on 15 us after the supply passes 1.5 V and
       then grows by 0.1 uA a microsecond, so each read instant is pinned
       within 0.1 us. The row's reason states that the figure is read while
       the bias is still settling.
     - ``test_startup_bench_reads_tail_current`` in
       ``tests/test_benches.py``. Built.
   * - O5
     - The branch test took the smaller folding current, and taking the
       larger passed too, because the two agree within 0.02%.
     - The comparison is ``swegm.measure.fold_excess``, tested with
       unequal currents in both orders and with a folding current of 0.99
       times the tail. The tail is compared with the reference current
       times the mirror ratio of the device sizes, now the cascode bias
       sink xmn5 of equal length (6 x 0.277 uA = 1.66 uA against 1.63 uA).
     - ``tests/test_ota_bias.py``. Built.
   * - O6
     - The netlist load check ran ngspice without the kit's
       HSPICE-compatible settings and read 4.88 uA, where every bench reads
       4.70 uA.
     - The load check runs through ``swegm.loadcheck`` with the models and
       settings of ``swegm.spice``.
     - ``test_make_agrees_with_the_benches`` in
       ``tests/test_loadcheck.py``. Built.

7 Found while drawing sh_ota
============================

The hold loop of sh_ota (CH of 4 pF from out to inn, 1.2 pF at out) has the
phase margins below against the 60 degrees planned for the own
phase-margin row. They were measured on 2026-12-25 by Tian's injection at
inn, with the deck of ``tests/test_ota_stability.py``, on the committed
schematic with the wide VGS/R bias. With the constant-gm bias first drawn
the extracted netlist read 35.8 to 42.9 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
   * - tt
     - 40.6 degrees at 495 kHz
   * - slow_hot
     - 40.5 degrees at 320 kHz
   * - slow_cold
     - 43.4 degrees at 616 kHz
   * - fast_hot
     - 39.6 degrees at 394 kHz
   * - fast_cold
     - 42.6 degrees at 785 kHz

The folding nodes carry about 1.5 pF each, because the 2800 um2 folding
sources work at 0.14 V of drain headroom, and the mirror gate node carries
the gates of all four mirror devices. Both poles sit near the crossing.
Making either node smaller raises the offset, and more headroom for the
folding sources costs the gain at 1.4 V. The case is kept as the failing
test ``tests/test_ota_stability.py::test_hold_loop_phase_margin``, listed in
the pending list, until sh_ota is re-sized for the hold loop.

The loop bench of the phase_margin row puts sh_ota into the bank as sized
(CH of 3 pF, 0.3 pF on x, 0.2 pF on a, S3 and S4 of kit devices) with the
1.2 pF load, and reads the margin by Tian's injection at vout 0.4, 0.9 and
1.4 V. The figures below are those of the extracted sh_ota in
``signoff run signoff/sample_hold.toml`` on 2026-12-25, with the worst
level at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin and crossing, worst level
     - Margin over the three levels
   * - tt
     - 45.2 degrees at 372 kHz (1.4 V)
     - 45.2 to 45.3 degrees
   * - slow_hot
     - 45.0 degrees at 242 kHz (0.9 V)
     - 45.0 to 45.3 degrees
   * - slow_cold
     - 46.9 degrees at 460 kHz (0.9 V)
     - 46.9 to 47.7 degrees
   * - fast_hot
     - 43.9 degrees at 299 kHz (1.4 V)
     - 43.9 to 44.5 degrees
   * - fast_cold
     - 46.8 degrees at 587 kHz (1.4 V)
     - 46.8 to 46.9 degrees

The crossing lies lower than in the injection deck above, because the
smaller CH of the sized bank lowers the feedback factor, and the margin is
3 to 5 degrees higher. The row still misses 60 degrees at every corner.
