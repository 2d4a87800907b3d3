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
A second reading later added cases R12 and R13. Every finding below was fixed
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
     - Tuning overdrive at slow_cold too small when tt needs 0.7 V.
     - moderate
     - Resistor width set from the kit's triode characteristic at five
       corners (see R12).
     - vtune_lo_v and vtune_hi_v printed by the trim bench at every corner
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
     - Resistors widened from 1.8 um to 2.4 um so that tt tunes near 0.71 V
       and ss, 85 C, 1.08 V, wcs tunes near 0.84 V. The same point is a corner
       of the crossings configuration.
     - trim bench at the crossing slow_hot_low (signoff/crossings.toml)
   * - R13
     - Extracting the polyphase network and the selector as two cells leaves
       the crossing PH0 to PH270 wires out of both extractions, and 8 fF of
       wire imbalance adds about 0.37 dB of amplitude imbalance.
     - serious
     - The drawn core is one cell holding the network, the selector and the
       routed phase wires, extracted as one netlist.
     - not built: the layout is on the pending list
