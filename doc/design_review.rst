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
plan added the cases of section 3. This page records, for each finding, the
failing case, its severity, the fix, the run that covers it and whether that
run is built. "Built" means that the fix is in a drawn cell and a bench or
test of the project measures it. The OTA figures quoted here are those of
the committed sh_ota schematic, run on 2026-12-25 with
``signoff sim signoff/sample_hold.toml ota --schematic`` (gain and offset),
``tests/test_ota_bias.py`` (branch and supply currents) and the tests named
in each row.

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
     - Hold bench with vcm printed at ticks 12 and 31. Not yet built.
   * - R2
     - Folding sources weaker than the tail slew with 2 I_fold - I_tail, so
       a quarter tail settled faster than the intact OTA.
     - Blocks settling.
     - Each folding source carries at least the tail current. In sh_ota the
       folding source carries 1.77 uA against a 1.64 uA tail at tt, 1.19
       against 1.13 uA at slow_cold and 2.53 against 2.31 uA at fast_hot.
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
       is 65.7 dB (slow_hot, vout 1.4 V) and the input-referred offset
       sigma is 0.275 mV over 40 samples.
     - Built, ota_gain and ota_offset_mc. hold_error_mc not yet built.
   * - L2
     - Counting only the input pair in the hold-phase noise gave a noise
       factor too low, and the total reached 160 uV at fast_hot with 2 pF.
     - Blocks noise.
     - CH and CH' of 4 pF, with every OTA device in the noise budget.
     - Noise bench at fast_hot. Not yet built.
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
       the areas of L1. sh_ota meets 67 dB at every corner except
       slow_hot at vout 1.4 V, where it gives 65.7 dB.
     - ota_gain built. hold_error_mc not yet built.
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
       every corner. The drawn bias gives 0.276 uA per reference branch at
       tt, and the OTA with its bias draws 4.70 uA at tt and 6.78 uA at
       fast_hot.
     - OTA current measured in the schematic. supply_current and settling
       not yet built.
   * - B4
     - 80 runs with about 3500 us of transient would take 65 minutes on 2
       cores.
     - Risks the CI limit.
     - The phase clock comes from an XSPICE digital source, and CI is sized
       for 8 cores.
     - CI time is measured at each landing.

3 Second review
===============

The cases below were found by reading the plan. Each was checked with the
shortest run that shows it, using the drawn sh_ota where the case depends on
the OTA. The blocks that they concern are not drawn yet, so the rule is
recorded here and the case stays on the pending list until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - What was found
     - Rule for the part
     - Status
   * - 1
     - After a 1 V input step, x must return from about 0.49 V above vcm
       into 7 pF within the ten ticks before Seq closes. sh_ota in unity
       gain with 7 pF was still 184 mV away after 1.56 us at tt and 277 mV
       at slow_cold (``tests/test_review_cases.py``).
     - The phi1 reset of x and vout must finish before Seq closes at every
       corner, with a 1 V step budgeted at slow_cold, without the vcm
       disturbance of R1.
     - Held. Not yet built, listed as v0.2:phi1_reset.
   * - 2
     - A near-Nyquist input drives about 1.2 uA through CH, which Seq hands
       to vcm. The divider cannot absorb it within 0.1 mV.
     - The vcm budget includes the tracking current of the input, and vcm
       gets decoupling sized for it.
     - Held on reading. Not yet built, listed as v0.2:vcm_tracking.
   * - 3
     - With the phases held at DC in phi2, x and y have no DC path, so the
       operating point of a .noise run can leave vout at a rail.
     - The noise bench sets its operating point with a servo that is open
       at noise frequencies, and fails unless vout sits at its held level.
     - Held on reading. Not yet built, listed as v0.2:noise_servo.
   * - 4
     - No bench powered the block up from 0 V. The ota_startup bench, run
       on the first sizing of sh_ota, found the reference still near zero
       current 20 us after a 10 us ramp at every corner, because the
       start-up fed nb while the large gate node of the folding sources
       moved slowly.
     - Every bias must reach its operating point within 20 us of a supply
       ramp, and the block's hold error must be within 2 mV after a stated
       time from power-up.
     - Fixed in sh_ota, whose start-up now pulls pb low. The tail current
       20 us after the ramp is at least 1.11 uA (slow_cold) for 10 us and
       100 us ramps. The block-level bench is not yet built, listed as
       v0.2:startup_hold.
   * - 5
     - The aperture is read from phi1a's own edge, so a late phi1a moves
       the edge and the sampling instant together and the row cannot catch
       it.
     - The aperture bench measures the sampling instant from the scheduled
       instant, 11 ticks after phi1 rises, with the 20 ns limit kept.
     - Held on reading. Not yet built, listed as v0.2:aperture_reference.

4 Found while drawing sh_ota
============================

The hold loop of sh_ota (CH of 4 pF from out to inn, 1.2 pF at out) has a
phase margin of 30.8 degrees at 790 kHz at tt and 24.6 degrees at slow_cold,
against the 60 degrees planned for the own phase-margin row. The folding
nodes carry about 1.5 pF each, because the 2800 um2 folding sources work at
0.14 V of drain headroom, and the mirror gate node carries the gates of all
four mirror devices. Both poles sit near the crossing. Making either node
smaller raises the offset, and more headroom for the folding sources costs
the gain at 1.4 V. The case is kept as the failing tests
``tests/test_ota_stability.py::test_hold_loop_phase_margin``, listed in the
pending list, until the hold loop is designed.
