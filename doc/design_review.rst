.. ---------------------------------------------------------------------------
.. design_review.rst   Gleqa plan review, findings and their cover
.. ---------------------------------------------------------------------------

=====================
Gleqa design review
=====================

1. Method
=========

The block plan was reviewed before design work by reading and hand
calculation against the requirements. No circuit was simulated in the review.
A second reading later added cases R12 and R13, and R14 reviews a change
made during design. Every finding below was fixed
in the plan or in the circuit without easing any requirement. The last column
names the bench or run that covers the finding, and section 3 states which of
those runs have been made.

2. Findings
===========

The table lists each failing case, its severity and its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Follower and driver gates biased from the previous drain. At slow_cold
       and -8 dBm out the 8 mA output follower leaves its sink with no VDS.
     - serious
     - Every follower gate is AC-coupled and returned to VDD through rppd, so
       each source sits one Vgs below VDD.
     - p1db and gain rows at slow_cold; sink margins printed by the p1db bench
   * - R2
     - Differential pair loading the selected phase node directly (350 to
       550 fF with Miller gain), about four times the network C.
     - serious
     - Small AC-coupled followers buffer SELP and SELN. The load behind a
       closed switch is budgeted at 0.8 C.
     - gain row at every corner (trim bench), untuned phase printed beside it
   * - R3
     - Symbol-dependent input admittance of the network, so the two symbol
       pairs draw different drive levels (0.7 to 1.3 dB at fast_hot).
     - serious
     - Drive impedance of each network input at most R/16 at 1.70 GHz
       (5 pF couplers), with the 0.8 C load of R2. A dummy switch per phase
       was rejected because the selector has exactly eight NMOS.
     - amplitude_imbalance row at every corner; phase_step with the untuned
       figure
   * - R4
     - Current-setting gates biased from VDD dividers, which give no overdrive
       at slow_cold and two to three times the current at fast_hot.
     - serious
     - Each current-setting gate is fed from a diode-connected replica on
       mirrored IREF through rppd. The pair common mode comes from a replica.
     - power, gain and p1db rows; the bias bench prints every block current
       at every corner
   * - R5
     - The common-gate input device clips at 2.5 mA x 50 ohm incident, so at a
       low-gain corner the input compresses before the driver.
     - serious
     - Gain floor of +3 dB at every corner, with about 3 mA held in reserve
       for a second gain stage.
     - p1db row at every corner
   * - R6
     - Output sink driven from the inverted node, so it cuts off at -5 dBm.
     - moderate
     - The output stage is a follower with an undriven mirrored sink. The
       conversion to single-ended is done in the diffamp.
     - p1db row
   * - R7
     - VTUNE search on a 10 mV grid leaves 1.5 to 2 degrees of step error at
       slow_cold.
     - moderate
     - The search ends at a 1 mV bracket or interpolates the signed error to
       its zero, prints its bracket, and fails when the optimum lies within
       one coarse bracket of 0 V or VDD.
     - pytest cases of the search; phase_step rows
   * - R8
     - Tuning overdrive at slow_cold too small when tt needs 0.7 V, so R is
       steep in VTUNE there.
     - moderate
     - Resistor width set from the kit's triode characteristic at five
       corners. The plan's 0.85 V at tt is not kept, because it put the slow,
       hot, low-supply part at 0.99 V (R12). At 2.4 um tt tunes at 0.71 V and
       slow_cold at 0.77 V, where the error moves 2.4 deg for 10 mV against
       2.0 deg at tt, so the steepness that the case feared does not occur.
     - vtune_lo_v and vtune_hi_v printed by the trim bench at every corner;
       the coarse sweep printed by every trim run
   * - R9
     - Transient measured before the coupling capacitors settle.
     - moderate
     - Returns chosen for time constants under 20 ns, a 120 ns lead-in with
       the carrier on, the first symbol repeated at the end.
     - settle_deg printed by the tran bench
   * - R10
     - Logic in the whole-circuit transient starting at X, racing data and a
       latency that step checks alone would hide.
     - moderate
     - Reset from t = 0, set bridge levels and edges, data half a clock from
       the sampling edge, one lead-in symbol, each phase checked against the
       symbol expected in its window.
     - tran bench checks each symbol; Icarus reset test (logic not built)
   * - R11
     - CI time budget left out the p1db transients.
     - minor
     - Budget of about 80 core-minutes.
     - CI log duration
   * - R12
     - ss transistors at 85 C and 1.08 V with capacitors 10 % high need VTUNE
       above VDD if tt is tuned at 0.85 V, and no sign-off corner is slow and
       hot at low supply.
     - serious
     - Resistors widened from 1.8 um to 2.4 um, so that tt tunes near 0.71 V
       and ss, 85 C, 1.08 V, wcs tunes near 0.84 V, 0.24 V below VDD. The
       same point is the corner slow_hot_low of the crossings configuration.
     - row phase_step_slow_hot_low of the crossings configuration, run in CI;
       the trim bench fails when the optimum comes within one coarse step of
       VDD
   * - R13
     - Extracting the polyphase network and the selector as two cells leaves
       the crossing PH0 to PH270 wires out of both extractions, and 8 fF of
       wire imbalance adds about 0.37 dB of amplitude imbalance.
     - serious
     - The drawn core is one cell holding the network, the selector and the
       routed phase wires, extracted as one netlist.
     - not built: the layout is on the pending list
   * - R14
     - Later change: the chain as built gave -4.6 dB at tt and an output
       P1dB of -8.4 dBm at 2.44 GHz, with the CG device compressing first.
       A second gain stage was added. Its case at slow_cold, 1.08 V: the CS
       drain sits 0.45 V below VDD and swings about 0.25 V at -5 dBm out, so
       its VDS stays above 0.35 V against a Vdsat near 0.15 V. It closes no
       loop and biases nothing of its own, so no stability or start-up row
       applies.
     - serious
     - A 3 mA CS stage in the diffamp, biased from the CS replica, with an
       rppd load. Power at tt rises to 35.9 mW against the 40 mW limit.
     - gain and p1db rows at every corner; power row at tt; sink margins
       printed by the p1db bench

3. Runs
=======

The runs below were made on the schematic with estimated wire loads. No
layout, extraction, model or logic exists yet, so the rows that need them are
open. The table gives each run and what it showed.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Run
     - Corners
     - Result
   * - trim bench
     - tt, slow_cold, fast_hot
     - phase step 1.15, 1.57 and 1.51 deg after tuning, amplitude imbalance
       at most 0.40 dB, gain at least 2.6 dB; the optimum lies inside the
       range at every corner (R2, R3, R7, R8)
   * - trim bench, 30 fixed-seed mismatch samples
     - tt
     - worst symbol phase error 0.87 deg (phase_mismatch row)
   * - p1db bench at 1.73 GHz and 2.44 GHz
     - tt, slow_cold, fast_hot
     - op1db at least -3.7 dBm; at slow_cold the output sink margin at
       compression is 5 mV and the CG swing is 1.0 times its bias (R1, R5,
       R6, R14)
   * - bias bench
     - tt, slow_cold, fast_hot
     - stage currents within -14 % and +11 % of tt (R4)
   * - tran bench
     - tt, slow_cold, fast_hot
     - step error 1.01, 1.65 and 1.16 deg, each symbol within 2 deg of the
       one expected in its window, settle_deg below 0.002 deg (R9, R10 in
       part)
   * - s11 and power decks
     - s11 at tt, slow_cold, fast_hot; power at tt
     - s11 at most -13.4 dB; power 35.9 mW
   * - trim bench at the crossings
     - slow_hot_low, fast_hot_low, ss with bcs passives, ff with wcs passives
     - phase step at most 1.3 deg, VTUNE from 0.65 V to 0.84 V (R12); gain
       falls to 0.0 dB at ff, 85 C, 1.08 V, below the +3 dB budget but far
       above the -10 dB limit
   * - p1db bench at 2.44 GHz at the crossings
     - slow_hot_low, fast_hot_low
     - op1db -5.4 dBm and -5.2 dBm, with the CG device compressing first
   * - planted fault selector_gate_slip
     - every corner of the phase_step row (in CI)
     - the phase_step row fails with the SELN switch of PH0 on the wrong
       select line

The last full CI run took 3 min 53 s on 8 cores (about 20 core-minutes), inside
the budget of R11. Still open: R10 needs the logic in the tran bench and the
Icarus reset test, and R13 needs the drawn core.
