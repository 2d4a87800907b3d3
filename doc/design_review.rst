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
A second reading of the plan added cases R12 and R13. A review of the first
circuit and of the changed plan added R14 to R25, and R26 reviews a change
made during design. A review of the drawn core and the model, and of the
plan for the on-chip VTUNE search, added R27 to R33, and a review of the
calibration hardware added R34 to R37, and a review of the VTUNE generator
plan added R38 to R42. R43 comes from a run at the hot, low-supply
crossings. Every finding below was fixed in the plan or in the
circuit without easing any requirement, except R27, R29 and R36, which
section 4 lists as open. The last column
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
       hot, low-supply part at 0.99 V (R12). With the long channel of R14
       (W = 6.5 um, L = 0.8 um) every locked corner tunes between 0.63 V and
       0.65 V on the extracted core, so the steepness that the case feared
       does not occur.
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
     - tran bench with gleqa_ctrl through d_cosim checks each symbol;
       Icarus reset test (logic bench)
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
     - Resistors widened from 1.8 um to 2.4 um, and later set to 6.5 um by
       0.8 um (R14), so that tt tunes near 0.64 V and ss, 85 C, 1.08 V, wcs
       tunes at 0.86 V, 0.22 V below VDD. The same point is the corner
       slow_hot_low of the crossings configuration.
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
     - signoff run of the core configuration (DRC, LVS, extraction, core
       row); every row of the whole circuit on the extracted core
   * - R14
     - The circuit tuned at small signal loses phase accuracy as the carrier
       grows. The tran sequence at band centre gave 1.0, 1.9 and 3.8 deg at
       tt for -20, -15 and -10 dBm incident, and 5.6 deg at slow_cold at
       -10 dBm. The error sits between the symbol pairs and is already
       present at SELP - SELN.
     - serious
     - The README states the carrier range, -30 dBm to -12 dBm. The tuned
       resistors were changed to a long channel with a bridging capacitor,
       so that the phase budget holds up to the top of that range (design
       note 1.7).
     - make level on the schematic and on the extracted core; row
       phase_step_top_level in CI
   * - R15
     - The sign-off loop of the Makefile skipped configurations named
       dev_*, so such a file would never run in CI.
     - minor
     - The exclusion was removed. Every configuration in signoff/ except the
       included limits file runs.
     - the CI log lists every configuration it runs
   * - R16
     - A model transition time taken from 90 deg steps alone understates EVM
       and the spectrum, because PRBS-9 data also steps by 180 deg.
     - moderate
     - The model bench measures 90 deg and 180 deg steps at each corner.
     - model bench, transition time of every ordered symbol step at each
       corner
   * - R17
     - The mismatch run reported phase only, which the symmetric selector and
       the trim make nearly immune. Mismatch moves the untrimmed amplitude
       balance instead.
     - minor
     - The results give the worst amplitude imbalance of the mismatch run
       beside its phase.
     - trim bench of each of the 30 samples in CI; worst amplitude
       imbalance in the README results
   * - R18
     - The level run covered only band centre in 5 dB steps, so the top of
       the range at the low band edge, where the drift and the band edge
       were expected to add, was never run, nor the part with the least
       resistor overdrive.
     - serious
     - The level run covers -12 dBm, the centre and both edges of each band,
       and ff, -40 C, bcs. A CI row holds the top of the range.
     - make level; row phase_step_top_level
   * - R19
     - A series rppd part of the branch resistor moves with the capacitors at
       the passive corners, raising VTUNE at ss, 85 C, 1.08 V, wcs towards
       VDD, and its middle node adds capacitance that unbalances the pairs.
     - serious
     - A short run found the terminal quantity that drives the drift before
       a remedy was chosen (design note 1.7). VTUNE stays at least 135 mV
       below VDD at every corner and crossing.
     - design note 1.7; trim at every corner and crossing; amplitude row
   * - R20
     - A PRBS-9 generator reset to zero stays at zero and passes every row,
       and one bit on both pins sends only two symbols.
     - serious
     - Reset to all ones, two bits a clock, a bench with an independent
       model that counts symbols and transitions, and an EVM measurement
       that fails a record with a symbol missing.
     - logic bench (bit by bit against its own PRBS-9, symbol and
       transition counts); EVM test of a record with a symbol missing;
       planted logic fault
   * - R21
     - A model whose phase does not move with carrier level cannot agree
       with the transistors at the top of the range.
     - serious
     - The model takes the phase of each symbol pair against level from
       stepped-amplitude transients, and agreement is taken at the nominal
       level and at the top of the range.
     - model bench, phase_agree_deg at -20 dBm and -12 dBm in both bands
   * - R22
     - The network has only two-fold symmetry, so a rotationally symmetric
       placement balances within a pair and leaves the pair sums free. One
       fF to ground on one pair costs about 0.05 dB, one fF to the opposite
       bus about 0.1 dB.
     - moderate
     - The balance is written as equalities of extracted capacitances and
       printed from the extracted netlist. Bottom plates run in the
       channels.
     - core bench on the extracted core prints the sums; amplitude row on
       the extracted core
   * - R23
     - If the top cell still instantiated polyphase and selector, the
       extracted core would never be simulated.
     - moderate
     - The top cell instantiates core, and every configuration that
       simulates the top cell gives core its layout key.
     - netlist column of each row in the sign-off report
   * - R24
     - The select lines pass through an all-high or all-low state for an
       inverter delay at 180 deg steps, so one transition time describes
       neither kind.
     - moderate
     - The model measures the transition for +90, -90 and both 180 deg
       steps.
     - model bench, one time constant for each of the 12 ordered steps
   * - R25
     - Minor cases: EVM normalisation (power, not least squares), the CI
       budget of about 20 minutes once every fault reruns its rows, and the
       selector comment, which named the SEL side as the shared diffusion
       where the kit gives terminal d, the PH side, the middle diffusion.
     - minor
     - The plan names a power normalisation. The selector comment says that
       the PH side sits on the middle diffusion, and the layout draws it so.
     - EVM tests (17.43% for a 10 deg rotation); LVS of the core; CI
       duration in the README
   * - R26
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
   * - R27
     - VTUNE held at its 27 C value fails over temperature. At tt the trim
       bench tunes the high band at 0.561 V at -40 C, 0.641 V at 27 C and
       0.751 V at 85 C, and at the same value from 1.08 V to 1.32 V. Held at
       0.641 V, the step error is 17.8 deg at -40 C and 14.3 deg at 85 C.
       The three locked corners hide it, because process and temperature
       move VTUNE in opposite directions there.
     - serious
     - An on-chip search of VTUNE (calibration states, detector, DAC),
       repeated after a temperature change. The datasheet states the drift
       per degree and the interval for a new search. The untuned figure is
       printed with the reason it is small at the locked corners.
     - make temperature; cal bench; the search logic, its model and the
       search on transistors are open (section 4)
   * - R28
     - Carrier rejection set by the single-ended path. An AC run of the four
       static symbols gave 33.5 dB at fast_hot, 2.44 GHz, so the model's
       33.6 dB was the circuit's common mode, not a model error.
     - moderate
     - The balun's CS device is built from NB units like the CG device, so
       the two gains track over the corners (design note 5.1). What is left
       comes from the SEL coupling of the drawn core (design note 5.2).
     - model carrier rejection stretch row at every corner; AC carrier
       rejection printed by the trim bench
   * - R29
     - The detector cannot resolve the null against a comparator offset.
       One millivolt of VTUNE moves the normalised four-state difference by
       about 0.3 %, tens of microvolts at the detector, against millivolts
       of comparator offset.
     - serious
     - The state difference is formed before any gain, by a pair whose
       output currents are chopped by DSIGN into two integrators, so the
       pair's offset and the reference cancel over equal + and - time; a
       latch clocked by DSTROBE decides.
     - cal bench wrong decisions at every corner; cal make target with
       mismatch samples
   * - R30
     - An 8-bit DAC with a 2 mV step misses both range and resolution: the
       fast, cold part with bcs passives tunes near 0.48 V, and the steepest
       slope asks for 1 mV.
     - serious
     - A 10-bit DAC scaled by IREF and rppd with a step of 0.39 mV at tt, a
       range of 0.386 V to 0.789 V at tt that covers every corner and
       crossing, a feedback buffer, 2 pF on VTUNE and an enable.
     - dac deck at every corner in CI and at the crossings in make
       crossings
   * - R31
     - The search budget was written in millivolts at one slope. The null of
       the four states lies 7.6 to 12.8 mV above the trim optimum (1.5 to
       1.75 deg), nearly constant in degrees, so a fixed code correction
       leaves up to 0.9 deg at -40 C.
     - serious
     - Cancelled in the phase domain: a DSIGN-switched capacitive divider at
       the detector input weights the + states by a fixed capacitor ratio,
       which moves the null by a fixed angle whatever the slope.
     - AC null residual printed by the cal bench at every corner and at tt,
       -40 and 85 C
   * - R32
     - Whole searches on transistors do not fit in CI, at 3.5 to 4
       core-minutes a simulated microsecond.
     - serious
     - CI holds one decision each at the optimum's code and three codes
       either side, steeper band, -20 dBm, every corner, three runs at once.
       The matrix is the cal make target; the whole search is the next
       step's make target and model run.
     - CI duration in the README; cal bench; cal make target
   * - R33
     - Minor and moderate cases: a square-law detector loses 10 dB of
       difference for 5 dB of carrier; a reset that cleared DACEN would
       leave VTUNE floating; every bench drove VTUNE from an ideal source.
     - moderate
     - The cal make target runs -30 and -12 dBm. DACEN is a pin strap that
       no logic drives. The tran, level_top and power benches run with the
       DAC at the code nearest their trim optimum, and VTUNE carries 2 pF
       on chip.
     - tran, level_top and power rows with DACEN = 1
   * - R34
     - The DAC's reference oscillates near 42 MHz. Its regulated cascode
       (XMrg, XMrefc, VCN) is a local loop whose margin nothing showed, and
       its rectified swing pulls VTUNE down by 0.7 to 57 mV over the corners,
       20 mV at tt in the decisions. DC sweeps, the buffer's AC margin and a
       start-up ramp at 5 ns steps cannot see it.
     - serious
     - The DAC is replaced by the replica-referred VTUNE generator, whose one
       loop (the replica, a two-stage Miller amplifier and VTUNE) has no
       local loop inside it. Its loop gain is taken by two injections at
       three codes at every corner, and a 10 uA, 1 ns kick into VTUNE in a
       transient at 20 ps steps must return within 1 LSB.
     - dac rows dac_phase_margin, dac_dc_gain and the kick row of the
       dac_kick deck at every corner; the tran, level_top and power rows with
       the generator driving VTUNE; the cal decisions
   * - R35
     - A code found by the search holds the step error within 2.5 deg for
       about 5 C, because VTUNE follows temperature at +1.51 mV/C and the
       DAC's output follows IREF and rppd.
     - serious
     - VTUNE is referred to a replica of one network resistor, held at
       R_A x 64 / (1050 + code), so the code trims a resistance ratio and
       VTUNE follows the network's threshold and mobility. R_A mixes rppd
       with a tenth of rhigh, whose temperature coefficients cancel.
     - held_step_err row at tt (CI), make temperature at every process
       corner, three crossings and ten mismatch samples
   * - R36
     - CI took 38 to 40 minutes and 248 core-minutes on 8 cores, past the
       30 minutes aimed at, and past the 120-minute limit on two cores.
     - moderate
     - The VTUNE search takes half the grid and starts from nodesets, the
       whole-circuit transients integrate by the trapezoidal rule at 1/25 of
       a cycle, the p1db lead-in is 50 ns. Every row, corner, sample and
       fault is kept. Design notes 2.6 to 2.8 and 4.6.
     - CI duration and core-minutes in the README, with the processor time
       of every bench run
   * - R37
     - A stray copy of the trim bench was committed, design note 5.14 named
       the release of DRESET as the cause of the fall of VTUNE, and RFOUT
       carries the calibration states while CAL is high.
     - minor
     - The copy is removed and note 5.14 names the DAC's oscillation. The
       RFOUT level with CAL high is stated in the datasheet, section 9.2.
     - file list of the tree; design note 5.14; a decision transient of
       the cal bench
   * - R38
     - A single-stage amplifier with its PMOS pair at V_D cannot reach the
       top of the VTUNE range (about 0.88 V at ss, 85 C, 1.08 V), and an
       output that follows VDD puts about 2.4 mV on the input over the
       supply range.
     - serious
     - Two stages: a PMOS pair with its wells on VDD, an NMOS mirror load,
       and an NMOS common-source output with a cascode on NB and a PMOS load
       mirrored from IREF, Miller-compensated; the VTUNE pin joins through
       19 kohm of rppd.
     - dac rows dac_dc_gain, dac_supply_step and dac_phase_margin at every
       corner; the dac deck at the crossings (make crossings)
   * - R39
     - A replica held at V_D copies its large-signal V/I, not the network's
       resistance at VDS = 0, and misplaces VTUNE by (V_D/2)(1/m - 1) over
       temperature.
     - serious
     - The replica's gate is lifted V_D/2 above VTUNE by half the reference
       current through a copy of R_A, and V_D is about 35 mV.
     - held_step_err row at tt; make temperature
   * - R40
     - A binary 10-bit array of weak-inversion units has a DNL sigma near
       4 LSB at the MSB.
     - serious
     - Units of 0.3 um x 10 um in strong inversion, about 0.6 % sigma; the
       upper five bits switch 31 thermometer segments of 32 units, the lower
       five are binary, so a segment boundary compares 32 units with 31.
     - dac_dnl row over ten fixed-seed mismatch samples at tt
   * - R41
     - A ratio span of 1.5 to 1 misses the passive corners with the
       mismatch.
     - serious
     - I_R runs from 1050 to 2073 units, a span of 1.97 to 1.
     - dac deck range at every corner; make temperature codes at the
       corners, crossings and mismatch samples
   * - R42
     - The replica's mismatch grows at -40 C, the loop gain through the
       replica changes about fourfold over the corners, and the ratio must
       not follow VDD.
     - moderate
     - The held-code run includes the mismatch samples; the margin and the
       kick are taken at both code ends and mid-range; every unit source's
       drain sits at V_D.
     - make temperature; dac rows; dac_settle deck
   * - R43
     - At 1.08 V and 85 C the pair has no VDS margin, so P1dB falls below
       -8 dBm at 2.44 GHz.
     - minor
     - The unused drainp load is 100 ohm.
     - p1db_hot_low row, both symbols and carriers


3. Runs
=======

The runs below were made on the extracted core with the long-channel network
of R14, and on the schematics of the blocks that are not drawn. The rows
marked CI come from the clean-clone CI run of 2026-12-24 (23:39 UTC) on the
circuit with the balun of R28, the calibration hardware, the VTUNE generator
and the drainp load of R43; the others were made on earlier circuits and
were not repeated. The table gives each run and what it
showed.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Run
     - Corners
     - Result
   * - trim bench (CI)
     - tt, slow_cold, fast_hot
     - phase step 1.20, 1.23 and 1.22 deg after tuning, amplitude imbalance
       at most 0.40 dB, gain at least 0.67 dB; VTUNE 0.63 V to 0.65 V; AC
       carrier rejection 43.2 to 43.4 dB (R2, R3, R7, R8, R28)
   * - trim bench, 30 fixed-seed mismatch samples (CI)
     - tt
     - worst symbol phase error 0.84 deg (R17)
   * - p1db bench at 1.73 GHz and 2.44 GHz (CI)
     - tt, slow_cold, fast_hot
     - op1db at least -4.31 dBm, with trapezoidal steps at 1/20 of a cycle
       (R1, R5, R6, R26)
   * - p1db bench, symbols 0 and 90, both carriers, VTUNE at the band
       trims (CI)
     - slow_hot_low, fast_hot_low
     - op1db at least -6.26 dBm (R43)
   * - tran bench at -20 dBm, data pins driven by gleqa_ctrl through
       d_cosim, generator on (CI)
     - tt, slow_cold, fast_hot
     - step error at most 0.67 deg (R10, R33)
   * - level_top bench at -12 dBm, both edges of each band, generator on
       (CI)
     - tt, slow_cold, fast_hot
     - step error at most 2.40 deg (R18, R33)
   * - s11 and power decks (CI)
     - tt, slow_cold, fast_hot; power at tt
     - S11 at most -11.3 dB, power 36.6 mW with the generator on (R33)
   * - model bench (CI)
     - tt, slow_cold, fast_hot
     - agreement with the transistors at most 0.28 deg, EVM at most 1.92%,
       carrier rejection at least 41.4 dB against the stretch row's 40 dB
       (R21, R28)
   * - cal bench (CI)
     - tt, slow_cold, fast_hot
     - null of the bare states 1.51 to 1.72 deg from the trim optimum, 0.31
       to 0.40 deg with the weighted detector input; decisions right at tt,
       one wrong at slow_cold and fast_hot, where the detector's null lies
       39.0 LSB above and 12.1 LSB below the optimum (R29, R31, open)
   * - dac, dac_kick and dac_start decks (CI)
     - tt, slow_cold, fast_hot
     - step 0.145 to 0.448 mV, largest step at most 0.64 mV, DNL above
       -0.51 LSB over ten mismatch samples, output change at most 0.67 LSB
       from 1.08 V to 1.32 V, phase margin at least 63.8 deg, amplifier gain
       at least 68.4 dB, kick at most 0.0001 LSB; error after a supply ramp
       0.64 and 0.53 LSB at tt and slow_cold and 3.59 LSB at fast_hot (R34,
       R38 to R42; start-up open)
   * - dac deck at the crossings, on the DAC before the generator (during
       design)
     - slow_hot_low, fast_hot_low, fast_cold
     - the tuned VTUNE lies inside the range at each, output change at most
       0.87 LSB (R30)
   * - make temperature, VTUNE from a source (before the generator)
     - tt at -40 C to 85 C
     - VTUNE moves by +1.51 mV/C; held at its 27 C value, 17.8 deg at -40 C
       and 14.3 deg at 85 C; within 2.5 deg for 5.4 C (R27)
   * - make temperature, generator code held (before the drainp load of
       R43)
     - tt, slow_cold, fast_hot, three crossings, ten samples at tt
     - step error at -40 and 85 C at most 1.72 deg with the code found at
       27 C (R35)
   * - planted faults diffamp_gain_stage_width, ctrl_wrong_tap,
       tunedac_bit_swap and tunedac_segment_weight (CI)
     - gleqa configuration
     - each caught: model gain row, logic bench, and the generator's
       largest-step row for both generator faults
   * - make level, seven levels, six frequencies
     - tt, slow_cold, fast_hot, fast_cold
     - on the schematic, worst step error 1.86 deg at -12 dBm and 5.14 deg at
       -5 dBm; on the extracted core, 2.14 deg at -12 dBm and 5.90 deg at -5 dBm (R14,
       R18)
   * - make crossings (trim and bias)
     - slow_hot_low, fast_hot_low, ss with bcs passives, ff with wcs passives
     - phase step at most 1.54 deg, VTUNE from 0.62 V to 0.863 V (R12, R19);
       gain -2.4 dB at ff, 85 C, 1.08 V
   * - network and selector alone, stepped level (not kept)
     - tt, slow_cold
     - drift driven by the drain-source swing, not the common mode (R19,
       design note 1.7)
   * - signoff run of the core configuration
     - tt, slow_cold, fast_hot
     - DRC clean, LVS matched, core phase step at most 1.25 deg, pair sums
       within 0.03 fF (R13, R22, R23, R25)
   * - planted faults core_unit_wrong_node and selector_gate_slip
     - the core configuration, in CI
     - both caught by LVS
   * - logic bench and reset test (Icarus)
     - none
     - 0 failures over 671 checked symbols, 128, 128, 128 and 127 symbols
       and all 16 transitions in one PRBS-9 period, 0 unknown output bits
       after reset (R10, R20)
   * - pytest of the logic bench with planted generator bugs
     - none
     - reset to zero, one bit on both pins, an x^4 tap and an output left
       out of reset each fail the bench (R20)
   * - EVM and carrier rejection tests
     - none
     - a 10 deg rotation gives 17.43% without and 0% with carrier-phase
       correction, a record with a symbol missing fails (R20, R25)
   * - flow of gleqa_ctrl
     - the flow's slow and fast Liberty corners, 5% derate
     - setup slack 27.63 ns, hold slack 0.18 ns, no routing violations
   * - DAC alone with the bias block at code 634, kicked by 10 uA for 1 ns,
       20 ps steps (during design)
     - tt
     - VTUNE 22.5 mV below its value before the kick, 26 mV of ripple and
       275 mV peak to peak on VCN, 0.8 to 1 us after the kick (R34)
   * - tran sequence of the model bench with gear at 1/40, 1/50 and 1/100 of
       a cycle and trapezoidal steps at 1/25 and 1/50 (during design)
     - tt both bands, slow_cold low band, fast_hot high band
     - trapezoidal steps at 1/25 within 0.004 deg of gear at 1/50 in every
       case; about 0.22 deg of integration error in both (R36)
   * - clean-clone CI run (CI)
     - every configuration
     - 35 min 34 s and 255.6 core-minutes on 8 cores, over the 30 minutes
       and 160 core-minutes that CI must keep (R36; pending)

The duration of the last full CI run is given in the README.

4. Open
=======

R27 is fixed in hardware only. The binary search of the generator code in
the symbol logic, the model's detector and its whole search at every corner,
band, level and mismatch sample, and the search make target on transistors
are not built. R29 is not met. The generator holds VTUNE through each
decision (R34), and the decisions are right at tt, but one of the three is
wrong at slow_cold and at fast_hot, because the detector's null moves with
the corner (datasheet, section 9.2). The generator's start-up at fast_hot,
code 1023, misses its row. Both stand in signoff/pending with three
attempts each. The CI run's duration and processor time, over their budget,
stand there too (R36). The RFOUT level with CAL high of R37 is stated but
not muted.
