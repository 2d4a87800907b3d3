.. ---------------------------------------------------------------------------
.. datasheet.rst   Gleqa QPSK transmit modulator datasheet
.. ---------------------------------------------------------------------------

=============================================
Gleqa direct-digital QPSK transmit modulator
=============================================

1. Description
==============

Gleqa is a direct-digital QPSK transmit modulator for IHP SG13G2. The I and Q
data bits select one of four phases of an incoming carrier, with no DAC and no
mixer, and the modulated carrier is delivered into 50 ohm. Two carrier bands
are served, 1.70 GHz to 1.76 GHz and 2.40 GHz to 2.48 GHz, chosen by the BAND
pin, at 28 Msym/s (56 Mb/s).

The carrier enters a common-gate/common-source active balun, whose two source
followers drive one RC polyphase network with the four outputs PH0 to PH270.
The network resistors are NMOS devices in triode (W = 6.5 um, L = 0.8 um, each
bridged by 10 fF) with their gates on the VTUNE trim pin, and BAND switches a
cap_cmim bank into the network for the low band. An eight-NMOS selector
connects SELP and SELN to opposite phases, so symbol 180 is symbol 0 with the
pair exchanged and symbol 270 is symbol 90 exchanged. VTUNE sets the one free
quantity, the phase between symbols 0 and 90. Two followers buffer SELP and
SELN into a differential pair, a second gain stage and a 50 ohm output
follower. The symbol logic ``gleqa_ctrl`` registers I and Q on the symbol clock
and also holds a PRBS-9 generator and a square-wave test mode.

.. code-block:: text

            IREF --> bias: replica diodes and mirrors, rppd feeds to every current-setting gate
                                                  VTUNE   BAND
                                                    |       |
    RFIN -||- CG-CS balun -||- SF -||- RC polyphase network --> PH0..PH270 --> 8-NMOS selector --> SELP/SELN
                          -||- SF -||-  (NMOS R, cap_cmim C + bank)                  ^
                                                                                     |
    clk, mode, i_data, q_data --> gleqa_ctrl --> I, Q --> gatedrv (2-to-4 decode) ---+

    SELP/SELN -||- SF -||- diff pair --||- CS gain stage -||- SF -||- RFOUT (50 ohm)

A calibration mode lets a search find VTUNE on the part (section 9). With CAL
high the gate drivers close two adjacent phases onto each SEL node, the
detector ``caldet`` on the amplifier output compares the four calibration
states, and the VTUNE generator ``tunedac`` sets VTUNE from a 10-bit code
while DACEN is high. The generator holds a replica of one network resistor
at a resistance set by rppd and a current ratio, so a code found at one
temperature holds over temperature.

The polyphase network, the selector and the phase wires between them form the
drawn cell ``core`` (section 8). The bias, balun, gatedrv, diffamp and outdrv
blocks are schematics with junction areas and estimated wire loads, and so are caldet
and tunedac. In the
tables below, "extracted core" marks a transistor figure of the whole circuit
with the core extracted with its capacitance and the other blocks as
schematics, and "model" marks a figure of the real-number model (section 6).

2. Pins
=======

2.1 Analog top cell
-------------------

The top cell ``gleqa`` (spice/gleqa.spice) has the pins below.

=========  =========  ==========================================================
Pin        Direction  Function
=========  =========  ==========================================================
VDD, VSS   supply     1.08 V to 1.32 V
RFIN       input      carrier, matched to 50 ohm, DC-blocked on chip
RFOUT      output     modulated carrier into 50 ohm, DC-blocked on chip
I, Q       input      symbol bits, CMOS levels, one symbol each 35.7 ns
BAND       input      0 selects 1.70 GHz to 1.76 GHz, 1 selects 2.40 GHz to 2.48 GHz
VTUNE      input      trim voltage, 0 to VDD, reaching the gates of the network
                      resistors through 19 kohm; a monitor of the generator's
                      output through the same resistor while DACEN is high
IREF       input      50 uA sunk by the bias block, from a source on VDD
CAL        input      1 selects the calibration states (section 9.1), 0 the symbols
DACEN      input      strap: 1, the generator drives VTUNE; 0, it is off
CODE0..9   input      generator code, CODE9 the most significant bit
DSIGN      input      1 in the A and C states, 0 in the B and D states
DRESET     input      1 shorts the detector's integrators before a decision
DSTROBE    input      a rising edge latches the decision onto CMP
CMP        output     1 when the A and C states are the stronger (VTUNE too low)
=========  =========  ==========================================================

The symbol map is Gray coded, and the output advances by 90 deg from row to
row.

===  ===  =====  =====  ===========
I    Q    SELP   SELN   Phase (deg)
===  ===  =====  =====  ===========
1    0    PH0    PH180  0
1    1    PH90   PH270  90
0    1    PH180  PH0    180
0    0    PH270  PH90   270
===  ===  =====  =====  ===========

2.2 Symbol logic
----------------

The logic ``gleqa_ctrl`` (rtl/gleqa_ctrl.sv) is synthesisable SystemVerilog on
the symbol clock. Its outputs drive the I and Q pins of ``gleqa``.

==============  =========  ====================================================
Port            Direction  Function
==============  =========  ====================================================
clk             input      symbol clock, 28 MHz
rst_n           input      asynchronous reset, active low
mode[1:0]       input      source of the symbols, see the next table
i_data, q_data  input      data bits, sampled on the rising edge of clk
i_sym, q_sym    output     registered symbol bits to the I and Q pins
==============  =========  ====================================================

The mode input selects the source of the symbols as below.

====  ===========  ===========================================================
mode  Name         Output
====  ===========  ===========================================================
0     data         i_data and q_data, registered together on one edge
1     PRBS-9       even bits of one x^9 + x^5 + 1 stream on I, odd bits on Q
2     square wave  I and Q follow one square wave, so symbols 90 and 270 alternate
3     data         as mode 0
====  ===========  ===========================================================

The generator advances two bits a clock, so one 56 Mb/s PRBS-9 stream is sent
at 28 Msym/s. Over one period of 511 symbols, symbols 0, 90 and 180 are sent
128 times and symbol 270 127 times, and every one of the 16 ordered symbol
pairs occurs. Reset sets the generator to all ones, because an all-zero state
would never leave, and sets i_sym and q_sym to 0 (symbol 270).

3. Operating conditions
=======================

The part is specified over the conditions below. The specification sets no
carrier input level, so the range is the project's own statement. Inside it
the level runs of section 4.5, made on the circuit before the balun change,
kept the phase step error at most 2.14 deg at every corner and frequency, and
on this circuit the level_top row gives at most 2.35 deg at -12 dBm at the
band edges (section 4.1).

===================================  ==========  ==========  ==========  ======
Parameter                            Min         Nominal     Max         Unit
===================================  ==========  ==========  ==========  ======
Supply VDD                           1.08        1.2         1.32        V
Temperature                          -40         27          85          C
Carrier frequency, BAND = 0          1.70                    1.76        GHz
Carrier frequency, BAND = 1          2.40                    2.48        GHz
Carrier level incident at RFIN       -30         -20         -12         dBm
Source and load impedance                        50                      ohm
IREF                                             50                      uA
Symbol rate                                      28                      Msym/s
VTUNE, DACEN = 0, found by search    0                       VDD         V
===================================  ==========  ==========  ==========  ======

The simulation corners are listed below. The mismatch run is 30 fixed-seed
samples at tt, each tuned by its own VTUNE search.

====================  =======  ==========  =======  ======  ======================
Corner                Process  Passives    VDD (V)  T (C)   Used by
====================  =======  ==========  =======  ======  ======================
tt                    tt       typical     1.2      27      every bench
slow_cold             ss       wcs         1.08     -40     every bench but power
fast_hot              ff       bcs         1.32     85      every bench but power
slow_hot_low          ss       wcs         1.08     85      make crossings, make plots
fast_hot_low          ff       bcs         1.08     85      make crossings, make plots
slow_fast_passives    ss       bcs         1.2      27      make crossings, make plots
fast_slow_passives    ff       wcs         1.2      27      make crossings, make plots
fast_cold             ff       bcs         1.32     -40     make level
====================  =======  ==========  =======  ======  ======================

4. Electrical characteristics
=============================

4.1 Figures at the locked corners
---------------------------------

The table gives the figures printed by ``signoff run signoff/gleqa.toml``
in the CI run of ``.ci/run`` on a clean clone on 2026-12-24 (started at
23:39 UTC), all from the extracted core. Phase figures are taken after the
VTUNE search of each band and are the worst of the three frequencies of each
band and of both bands. The limits are the specification's, except the
-12 dBm row, which is the project's own row on the carrier range. A blank
cell was not run. The detector is off in every row, and the VTUNE generator
drives VTUNE at the code nearest the trim optimum in the power and transient
rows.

=============================================  ============  ============  ============  ============  =========
Parameter                                      Limit         tt            slow_cold     fast_hot      Bench
=============================================  ============  ============  ============  ============  =========
Phase step error after tuning (deg)            at most 5     1.20          1.23          1.22          trim
Phase step error untuned, VTUNE 0.64 V (deg)   printed       1.75          3.13          2.67          trim
Symbol phase error after tuning (deg)          printed       0.72          0.72          0.70          trim
Amplitude imbalance after tuning (dB)          at most 1     0.25          0.40          0.26          trim
Gain, RFIN incident to RFOUT (dB)              at least -10  3.52          6.15          0.67          trim
AC carrier rejection, square-wave (dB)         printed       43.2          43.4          43.2          trim
Output P1dB at 1.73 GHz (dBm)                  at least -8   -2.88         -3.58         -2.19         p1db
Output P1dB at 2.44 GHz (dBm)                  at least -8   -3.51         -4.31         -3.00         p1db
S11 over both bands (dB)                       at most -7    -11.5         -11.3         -11.5         s11
Power, worse band, generator on (mW)           at most 40    36.6                                      power
Transient step error at -20 dBm (deg)          at most 5     0.47          0.64          0.67          tran
Transient amplitude spread at -20 dBm (dB)     printed       0.25          0.38          0.26          tran
Transient step error at -12 dBm (deg)          at most 5     1.67          2.40          1.80          level_top
=============================================  ============  ============  ============  ============  =========

The power bench gives 36.6 mW in both bands at tt with the generator on at
code 457. The transient rows come from the symbols 0, 90, 180, 270 and 0 at
28 Msym/s at band centre. In this run ``gleqa_ctrl`` drove the I and Q pins
of the tran bench through ngspice's d_cosim bridge in Icarus Verilog, with
reset from t = 0 and data changing half a clock away from the sampling edge.
The level_top bench drives the pins from plain sources with the same edges.
Each phase is taken against the incident carrier and checked against the
symbol expected in its window. The -12 dBm row runs the same sequence at the
low and high edge of each band. The transients integrate by the
trapezoidal rule at 1/25 of a carrier cycle, and the P1dB rows at 1/20
(design notes, notes 2.6 and 2.7). The AC carrier
rejection is 20 log10 of the ratio of symbols 90 and 270 taken apart to taken
together, less the 3.92 dB of the first sideband of square-wave data, so that
it reads like the model's row. The gain at fast_hot, 0.67 dB, is low because
the long resistor channels cost about 2 dB (Gleqa design notes, note 1.7).
S11 is simulated with the extracted core in place of the core schematic that
the specification's S11 row names, and with the estimated wire loads of the
other blocks.

The core alone, in ``signoff run signoff/core.toml`` on 2026-12-24 (driven
through the source impedance of the balun followers and loaded by the SEL
followers), has a phase step error of 1.23, 1.21 and 1.25 deg and an
amplitude imbalance of 0.26, 0.40 and 0.27 dB at tt, slow_cold and fast_hot,
from its extraction.

4.2 Tuning
----------

VTUNE is found for each part and band by a recorded sweep. The trim bench
evaluates the tuning error (the circular mean of the four step errors less
90 deg) on every second point of a coarse grid of 17 points from 0 V to VDD,
then at the grid point that splits the bracket, and then closes on its zero
to within 1 mV, two points a run. The bracket must lie inside the full grid
and not in its first or last interval. The table below gives each band separately, with the
step error at the fixed VTUNE of 0.64 V (the tt band-centre value) beside the
tuned one. It is generated by doc/plots.py from the trim runs of
``make plots`` at the locked corners and the four crossings, all on the
extracted core. At the locked corners these runs print the same figures as
the run of section 4.1.

.. include:: trim_table.rst

VTUNE stays between 0.62 V and 0.87 V at every corner and crossing, at least
0.21 V below VDD. The largest untuned error is at ss, 85 C, 1.08 V with wcs
passives, where 0.64 V leaves the network far from its tuned point.

.. figure:: figures/vtune_corners.png

   Tuned VTUNE at the locked corners and the crossings, with VDD and the
   margin of two coarse steps (135 mV) below it. Trim runs of make plots,
   signoff/gleqa.toml and signoff/crossings.toml, 2026-12-24, extracted
   core.

.. figure:: figures/vtune_sweep.png

   VTUNE points of the trim bench's search in the low band, every second
   point of the coarse grid and the points that close on the zero. Trim runs
   of make plots, signoff/gleqa.toml and signoff/crossings.toml, 2026-12-24,
   extracted core.

4.3 Input match
---------------

.. figure:: figures/s11.png

   S11 at RFIN from 1.5 GHz to 2.7 GHz with BAND = 0 and BAND = 1 at tt,
   slow_cold and fast_hot, both bands shaded. s11_sweep runs of make plots,
   signoff/gleqa.toml, 2026-12-24, extracted core. Their worst values in
   the bands equal those of the s11 bench in section 4.1.

4.4 Compression and symbols
---------------------------

.. figure:: figures/p1db.png

   Output power against incident power, symbol 0, carrier stepped by 1 dB
   at 2.44 GHz. p1db runs of make plots, signoff/gleqa.toml, 2026-12-24,
   extracted core.

The hot, low-supply crossings leave the least headroom in the amplifier. The
table below gives the output P1dB there for symbols 0 and 90 in each band,
with VTUNE at each band's trim (0.854 V and 0.864 V at ss, 0.646 V and
0.652 V at ff). It comes from the p1db_hot_low row of ``signoff run
signoff/crossings.toml`` in the CI run of section 4.1, on the extracted
core.

======================================  ======  ==============  ==============
Corner                                  Symbol  1.73 GHz (dBm)  2.44 GHz (dBm)
======================================  ======  ==============  ==============
slow_hot_low (ss, wcs, 1.08 V, 85 C)    0       -4.87           -5.94
slow_hot_low                            90      -4.94           -5.88
fast_hot_low (ff, bcs, 1.08 V, 85 C)    0       -5.17           -6.26
fast_hot_low                            90      -5.24           -6.23
======================================  ======  ==============  ==============

The deck steps the carrier by 1 dB every 16 cycles and integrates by the
trapezoidal rule at 1/20 of a cycle. At slow_hot_low, 2.44 GHz, symbol 90, a
run with 20 ns steps at 1/50 of a cycle gave -5.95 dBm, 0.07 dB below the
deck's figure (design notes, note 1.8).

.. figure:: figures/constellation.png

   The four symbols of the tran bench at tt in each band, each against the
   first symbol, with the pins driven by the logic. tran run of make plots,
   signoff/gleqa.toml, 2026-12-24, extracted core. It prints the same
   figures as the tran run of section 4.1.

4.5 Carrier level
-----------------

``make level`` runs the tran sequence at seven levels, at the low edge,
centre and high edge of each band, at tt, slow_cold, fast_hot and fast_cold,
each corner tuned by its own search. The table gives the worst phase step
error over the six frequencies and the four corners at each level, from two
make level runs on 2026-12-23, one on the schematic and one on the extracted
core. Both were made before the tran bench took its data from the logic,
with the I and Q pins driven from PWL sources through 100 ohm, and before
the balun change, the calibration hardware and the 100 ohm drainp load of
the amplifier, so they describe the earlier circuit.

====================  ==============================  ==============================
Incident level (dBm)  Schematic, worst step (deg)     Extracted core, worst step (deg)
====================  ==============================  ==============================
-30                   1.87 (slow_cold, 2.48 GHz)      2.08 (fast_hot, 1.76 GHz)
-25                   1.86 (slow_cold, 2.48 GHz)      2.08 (fast_hot, 1.76 GHz)
-20                   1.83 (slow_cold, 2.48 GHz)      2.09 (fast_hot, 1.76 GHz)
-15                   1.83 (fast_hot, 1.76 GHz)       2.11 (fast_hot, 1.76 GHz)
-12                   1.86 (fast_hot, 1.76 GHz)       2.14 (fast_hot, 1.76 GHz)
-10                   2.20 (slow_cold, 1.76 GHz)      2.32 (fast_cold, 2.40 GHz)
-5                    5.14 (fast_cold, 2.40 GHz)      5.90 (fast_cold, 2.40 GHz)
====================  ==============================  ==============================

The step error stays below 2.5 deg from -30 dBm to -10 dBm on both netlists.
At -5 dBm, above the stated range, fast_cold reaches 5.90 deg, past the
specification's 5 deg. The full tables are doc/level_table_schematic.rst and
doc/level_table_extracted.rst, generated by doc/level.py.

.. figure:: figures/level_extracted.png

   Worst phase step error of the tran sequence against carrier level. make
   level run, signoff/gleqa.toml and signoff/crossings.toml, 2026-12-23,
   extracted core.

4.6 Temperature
---------------

The tuned VTUNE follows temperature at about +1.5 mV/C and not supply, and
the VTUNE generator follows it with a held code (section 9.3). ``make
temperature`` tunes each band at -40 C, 27 C and 85 C, finds the generator
code whose VTUNE in the whole circuit lies nearest the 27 C optimum, holds
it, and takes the AC figures of the four static symbols at the three
temperatures with the generator driving VTUNE. It ran on 2026-12-24, before
the 100 ohm drainp load of the amplifier, on the extracted core at tt, slow_cold, fast_hot, the crossings fast_hot_low,
slow_fast_passives and fast_slow_passives, and ten fixed-seed mismatch
samples at tt (the samples rerun after a fix to the reading of ngspice's
output, design notes, note 6.12). The held code keeps
the step error at most 1.72 deg from -40 C to 85 C at every point of the
run, against the design's 2.5 deg budget, where the held VTUNE of the DAC
gave 17.8 deg at -40 C. At tt it adds at most 0.27 deg at -40 C and
0.14 deg at 85 C to the tuned figure of the same band. The project row held_step_err holds the tt
figure in CI. The tuned VTUNE in the table is the trim pin's, which sits
above the network's gates by the generator's off leakage times 19 kohm,
up to 5 mV at 85 C with ff devices (section 9.3), so the differences at
fast_hot and the ff crossings read that much low. The table below is
generated by doc/temperature.py from that run.

.. include:: temperature_table.rst

The untuned row of section 4.1 uses the fixed 0.64 V at each locked corner.
It is small there only because process and temperature move VTUNE in
opposite directions at slow_cold and fast_hot.

5. Mismatch
===========

The mismatch run draws 30 fixed-seed samples at tt, and each sample is tuned
by its own search. In the run of section 4.1 the worst symbol phase error
after tuning is 0.84 deg (sample 16) against the specification's 6 deg, on
the extracted core. The detector's decisions have not been judged on
mismatch samples (section 9.2).

6. Model
========

The real-number model (model/gleqa_model.sv) computes
y(t) = G A(k) cos(wt + phi(k)) in SystemVerilog real arithmetic and runs in
Icarus Verilog. Its parameters come from block simulations that the model
bench makes at the same corner on the same netlists: the gain and phase of
each symbol in each band after the VTUNE search, the compression and the phase
of each symbol pair against carrier level from stepped-amplitude transients of
symbols 0 and 90 from -30 dBm to 0 dBm, and one first-order time constant for
each of the 12 ordered symbol pairs from a transient that steps through all of
them. A time constant is measured from the data edge at the pins, so it
includes the delay of the gate drivers. The bench writes the parameters to
model_params.json in its run folder.

The bench then runs the model on the tran sequence at band centre at -20 dBm
and -12 dBm, and compares its symbol phase errors with those of a transistor
transient of the same sequence, whose data pins are driven from PWL sources
rather than from the logic. It also runs one PRBS-9 period at 56 Mb/s at
both levels for EVM and spectrum, and square-wave data at -20 dBm for
carrier rejection. EVM is taken after a power normalisation and the best
common phase. The table gives the figures of the model bench in the run of
section 4.1.

=============================================  ============  ============  ============  ============
Figure                                         Limit         tt            slow_cold     fast_hot
=============================================  ============  ============  ============  ============
Agreement with the transistors (deg)           at most 1.5   0.22          0.28          0.19
Model phase step error, tran sequence (deg)    at most 5     0.45          1.04          0.30
Model gain, tran sequence (dB)                 at least -10  3.44          5.78          0.74
Model amplitude spread, tran sequence (dB)     printed       0.24          0.37          0.28
EVM, PRBS-9 at 56 Mb/s, worse level (%)        at most 5     1.17          1.92          1.36
Carrier rejection, square wave (dB)            at least 40   41.4          43.3          42.7
Transition time constant, +90 deg step (ns)    printed       0.55          0.80          0.46
Transition time constant, -90 deg step (ns)    printed       0.50          0.63          0.43
Transition time constant, 180 deg step (ns)    printed       0.55          0.66          0.47
=============================================  ============  ============  ============  ============

Agreement is the largest difference of symbol phase error between model and
transistors over the symbols, both bands and both levels. The EVM and
carrier rejection rows are the specification's stretch rows, which are
printed and gate nothing. Both are met at every corner. The square wave
alternates symbols 90 and 270, so the carrier left over is set by how far
those two symbols are from antiphase. The balun's common mode, which set it
at the hot and cold corners, was removed (Gleqa design notes, note 5.1). The model
step and model gain rows are the project's own rows, with the
specification's limits for the transistors. The model gain row is held at
fast_hot, where the gain is lowest; the other corners are printed. Each time constant is the
largest of its kind over both bands.

.. figure:: figures/spectrum.png

   Output spectrum of the model near the carrier for one PRBS-9 period at
   -20 dBm incident, tt, both bands, 55 kHz bins. Model bench in the run
   of section 4.1 (signoff run signoff/gleqa.toml, 2026-12-24), with block
   data from the extracted core.

7. Logic
========

The logic bench (rtl/tb/) drives ``gleqa_ctrl`` into the model in Icarus
Verilog, compares every output bit with an independent model of the
polynomial and seed, and counts symbols and transitions. The reset test fails
on any unknown output after reset. The flow runs the stock OpenROAD flow of
the PDK on ``gleqa_ctrl`` through one script (flow/flow.py), and the design is
timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
with a 5% derate and input and output delays of 20% of the clock period. The
table gives the figures of the run of section 4.1.

=============================================  ============  ==========  =========
Figure                                         Limit         Result      Bench
=============================================  ============  ==========  =========
Failed checks                                  at most 0     0           logic
Symbols checked                                at least 511  671         logic
Unknown output bits after reset                at most 0     0           logic
Worst setup slack, slow and fast (ns)          at least 0    27.63       flow
Worst hold slack, slow and fast (ns)           at least 0    0.18        flow
Violations after detailed routing              at most 0     0           flow
=============================================  ============  ==========  =========

The slow corner sets the setup slack (27.63 ns, against 28.21 ns at the
fast corner) and the fast corner the hold slack (0.18 ns, against 0.44 ns at
the slow corner). The routed block holds 45 standard cells besides fill
(989 um2, 12 of them flip-flops) on a die of 150 um x 150 um, from the
reports of a run of flow/flow.py on this tree on 2026-12-23 that gave the
same slacks.

8. Layout
=========

The core is one drawn cell, ``core`` (201.6 um x 99.6 um, 20079 um2), that
holds the polyphase network, the selector and the phase wires between them.
layout/core.py draws it with klayout.db from the PDK's SG13_dev PCells. The 28
branch and bank capacitor units sit in one 6 x 6 common-centroid array with 8
inner dummies and a ring of dummies tied to VSS, and their bottom plates run
in the channels between the units. The two symbol pairs have no trim of their
amplitude, so the layout balances the capacitance sums of each pair (Gleqa
architecture, section 6), which the core bench prints from the extraction.
The table gives those sums from the run of ``signoff run signoff/core.toml``
on 2026-12-23, pair 0 being PH0 with PH180.

======================================  ==============  ===============  =========
Sum (fF)                                Pair 0          Pair 90          Diff
======================================  ==============  ===============  =========
to VSS                                  28.261          28.271           -0.011
to the opposite bus                     1.549           1.549            0.000
to the opposite bank nets               2.091           2.064            0.028
within the pair                         2.214           2.218            -0.004
low band, to VSS                        46.932          46.921           0.011
low band, to the opposite bus           1.769           1.765            0.005
low band, within the pair               6.708           6.735            -0.027
======================================  ==============  ===============  =========

The same run reports no DRC violation from the PDK's KLayout deck, an LVS
match of 56 devices and 11 ports, and 370 fF of extracted wiring. The logic
is placed and routed by the flow on its own die (section 7). The other
analog blocks are not drawn.

.. figure:: figures/core_layout.png

   The drawn core, generated by layout/picture.py from build/layout/core.gds.

9. Calibration hardware
=======================

The calibration hardware lets a search find VTUNE on the part, at the
temperature where it runs. It consists of the calibration states of the gate
drivers, the detector ``caldet`` on the amplifier output and the VTUNE
generator ``tunedac``. The search itself, a binary search of the generator
code in the symbol logic, is not built yet (section 10).

9.1 Calibration states
----------------------

With CAL high, each (I, Q) closes two adjacent phases onto each SEL node, as
the table shows.

===  ===  ============  ============  =====  =========  =====
I    Q    SELP          SELN          State  Phase      DSIGN
===  ===  ============  ============  =====  =========  =====
1    0    PH0, PH90     PH180, PH270  A      45 deg     1
1    1    PH90, PH180   PH270, PH0    B      135 deg    0
0    1    PH180, PH270  PH0, PH90     C      225 deg    1
0    0    PH270, PH0    PH90, PH180   D      315 deg    0
===  ===  ============  ============  =====  =========  =====

Every phase node has the same source impedance, so SELP - SELN is
proportional to V0 + V90 in state A and to V90 - V0 in state B, and
PA - PB = 4 abs(V0) abs(V90) cos(phi), which is zero when the phase phi between
the two symbol pairs is 90 deg, whatever their amplitude ratio. States C and
D are A and B inverted. Summing A with C and B with D cancels the common mode
that reaches the output, and the four states pass through one amplifier and
one detector, so the detector's gain and offset cancel. CMP is 1 when
PA + PC exceeds PB + PD, which means VTUNE is too low.

9.2 Detector
------------

The detector senses the amplifier output (AMPOUT) through a 60 fF
coupling capacitor and is off, leakage only, while CAL is low. A
capacitive divider at its input, switched by DSIGN at the grounded plates of
two unequal shunt capacitors, attenuates the A and C states by a fixed
capacitor ratio. That weight moves the null of the four states by a fixed
angle, whatever the slope of the tuning at the corner, and cancels the
offset of 1.5 to 1.75 deg that the null of the bare states shows against the
trim optimum. A weak-inversion NMOS detector turns the carrier into a DC
level, a sampled reference removes its quiescent part, and a differential
pair converts the difference into currents. DSIGN crosses the pair's output
currents over into two 2 pF integrators, so the pair's offset and the
reference cancel over equal + and - time, and each chopper phase closes
about 7 ns after a state edge, which keeps the settling after each edge out
of the sum. DRESET shorts the integrators before a decision, and a rising
edge on DSTROBE fires a latch whose result CMP holds until the next strobe.

One decision takes two rounds of the four states with DRESET high, so the
AC-coupled chain and the detector settle, then four rounds of A, B, C and D,
one 35.7 ns symbol period each, and the strobe in the last state: 24 periods,
0.86 us. The cal bench decides at the generator code nearest the trim
optimum of the steeper band and three codes either side, at -20 dBm.

On the generator, VTUNE stays at its code's value through the decision
(within 0.02 mV over the rounds at tt), and the same deck with VTUNE from a
source gives the same integrator values within 0.05 to 0.5 mV. The
decisions are right at tt and wrong at one outer code at slow_cold and
fast_hot, because the detector's null moves with the corner. In the cal
bench of the CI run of section 4.1, the integrator difference crosses zero
0.9 LSB below the trim optimum at tt, 39.0 LSB above it at slow_cold
(+64.7 mV at the optimum, about +1.2 deg) and 12.1 LSB below it at fast_hot
(about -0.6 deg). Three LSB of the generator are only 0.1 deg, so the
decisions at three codes either side see that shift. The AC null of the
weighted states stays within 0.41 deg of the optimum at every corner, so the
shift comes from the detector's large-signal law, which the fixed
capacitive weight at its input does not follow over process and carrier
level. The row stands open with its attempts (section 10).

``make cal`` ran on 2026-12-24 on an earlier sizing of the generator's
output stage (37 uA, 2.5 pF), with the same replica and reference. At tt
the null lies 4.3 LSB above the optimum at -40 C and 8.7 LSB below it at
85 C, and over the ten fixed-seed mismatch samples between 29 LSB below and
76 LSB above it, with one wrong decision in every run. Its level matrix
(both bands at -30, -20 and -12 dBm) gave no result. The rounds per
decision (4) are therefore not set by the rule of section 8 of the
architecture yet.

While CAL is high, RFOUT carries the calibration states. At -20 dBm
incident in the low band at tt, each state leaves RFOUT 2.0 dB below the
normal symbol output (-15.6 to -15.9 dBm against -13.6 dBm). The output is
not muted, because the detector's null has not been shown unmoved by a mute.

9.3 VTUNE generator
-------------------

The generator refers VTUNE to a replica of the network's resistor. Four
network units (W 6.5 um, L 0.8 um, two in series, two such strings in
parallel) carry I_R = (1050 + code) I_u from PMOS unit sources of 32 nA, and
a two-stage amplifier drives VTUNE until the replica's drain sits at
V_D = 64 I_u R_A, about 35 mV. The replica then holds

    R = R_A x 64 / (1050 + code)

which is free of IREF, of the threshold and of the mobility, so VTUNE follows
the network over process and temperature and only the ratio is trimmed. A
higher code gives a lower resistance and a higher VTUNE. The replica's gate
is lifted V_D/2 above VTUNE by half the reference current through a copy of
R_A, so the replica copies the network's resistance at VDS = 0. R_A mixes
rppd with a tenth of rhigh, whose temperature coefficients cancel to about
-110 ppm/C. The network's gates and 2 pF of cap_cmim sit on the loop's own
node, and the VTUNE pin joins it through 19 kohm of rppd, so a probe's
capacitance stays out of the loop. With DACEN low every current is off and
the pin drives the network through the same resistor.

The upper five code bits switch 31 thermometer segments of 32 units and the
lower five bits switch binary groups of 1 to 16 units, so the step at a
segment boundary compares one segment with 31 units. The comparison of the
upper bits with each segment's index is made by the 80 NMOS current switches
themselves, with no decoder. Every unit is a 0.3 um x 10 um PMOS finger in
strong inversion, and every unit drain sits at V_D, so the ratio does not
follow VDD.

The loop gain is taken by two injections at the loop probe between the
replica's drain and the amplifier's input gate (Middlebrook's double
injection), because a voltage injection alone reads high above about
20 MHz, where the input gate's capacitance stops being small against the
replica. The table gives the generator's figures at the locked corners from
the run of section 4.1 (schematic of the generator and the bias block). The
DNL row takes the worst of ten fixed-seed mismatch samples at tt.

=================================================  ============  ========  =========  ========
Figure                                             Limit         tt        slow_cold  fast_hot
=================================================  ============  ========  =========  ========
Code 0 / code 1023 (V)                             printed       0.531     0.520      0.586
                                                                 / 0.789   / 0.668    / 1.045
Mean step (mV)                                     at most 1     0.252     0.145      0.448
Largest step (mV)                                  at most 1     0.273     0.151      0.640
DNL, most negative (LSB)                           above -1      -0.046    -0.019     -0.162
DNL, worst of ten mismatch samples (LSB)           above -1      -0.511
Change at code 512, VDD 1.08 to 1.32 V (LSB)       at most 1     0.06      0.03       0.67
Loop phase margin, worst of codes 0, 512, 1023     at least 60   71.4      63.8       77.4
(deg)
Amplifier DC gain, worst code (dB)                 at least 60   73.6      74.4       68.4
Kick, 10 uA for 1 ns, shift after 2 us (LSB)       at most 1     0.0000    0.0000     0.0001
Error 2 us after a supply ramp (LSB)               at most 1     0.64      0.53       3.59
Power (mW)                                         printed       0.208     0.176      0.243
Leakage into the pin, DACEN low (nA)               printed       11.9      0.09       300
=================================================  ============  ========  =========  ========

The transfer bends, because VTUNE grows with the replica's overdrive and the
overdrive with the current, so the INL against an end-point line is large
and carries no meaning for the search, which needs monotonic steps alone.
At fast_hot the top codes give a VTUNE near 1.05 V, far above the codes the
search uses there (near 150), and above what the output can reach at
1.08 V, so the supply step is judged at code 512, and codes 0 and 1023 are
printed. The kick of 10 uA for 1 ns (about 4 mV on VTUNE) returns to within
0.001 LSB of the level before it at every corner, with no ring left. After
a 1 us supply ramp the error 2 us later is within 1 LSB at every corner and
code except fast_hot, code 1023, where the loop's unity gain is lowest
(0.43 MHz) and VTUNE settles with a 0.35 us time constant (section 10).
With DACEN low the output stage's NMOS leaks up to 0.3 uA at fast_hot, so
the network's gates sit up to 5.3 mV below the trim pin there, 0.2 mV at tt.
The trim search finds its optimum on the pin, so this offset is part of the
pin voltage it reports. The settling to half an LSB after a full-scale code
step took 1.2 to 3.8 us and after a one-LSB step 20 to 320 ns in the
dac_settle deck run during design on the earlier output stage (37 uA,
2.5 pF Miller capacitor), whose loop was slower than the present one. The
search's wait must cover it.

9.4 Search interval and time
----------------------------

A code found by the search holds the step error within 2.5 deg from -40 C
to 85 C at every process corner, passive crossing and mismatch sample of
``make temperature`` (section 4.6), so a temperature change within the
specified range does not call for a new search. The search must be repeated
after a band change, since each band has its own code.

A binary search of the ten code bits needs ten decisions of 0.86 us each,
plus the generator's settling before each decision, up to 3.8 us after the
first, full-scale step at fast_hot. This is an estimate. The search logic is
not built, so no whole search has been simulated.

10. Verification scope
======================

The planted faults below are patches that ``signoff run`` applies to a copy
of the project, each caught by the check named in the last column. The first
two were caught by ``signoff run signoff/core.toml`` and the last four by
``signoff run signoff/gleqa.toml``, both in the CI run of section 4.1.

=========================  ===================================================  ==========================
Fault                      Slip                                                 Caught by
=========================  ===================================================  ==========================
core_unit_wrong_node       a PH90 capacitor unit tapped onto PH180 in the       LVS of the core
                           layout script
selector_gate_slip         a SELN switch gated from the wrong select line       LVS of the core
ctrl_wrong_tap             the odd PRBS-9 feedback bit taken from the wrong     logic bench
                           tap
diffamp_gain_stage_width   the second gain stage device at a tenth of its       model gain row
                           width
tunedac_bit_swap           the 8-unit and 16-unit sources of the generator      largest-step row
                           drawn the other way round
tunedac_segment_weight     one thermometer segment of the generator drawn       largest-step row
                           with 64 units instead of 32
=========================  ===================================================  ==========================

The items below were not run or are not covered.

- The antenna rules of the PDK's deck are not run on the core, and its
  density rules run only on cells marked for them, which the core is not.
- make level was not run on mismatch samples. The carrier range rests on the
  four corners of section 4.5 at nominal devices.
- No noise was simulated. ngspice devices are silent in transient, and no
  .noise estimate of the output noise has been made.
- At the crossings the trim bench ran in make plots on this circuit, the
  p1db bench runs in CI at the two hot, low-supply crossings (section 4.4),
  and the dac deck ran at three crossings during design. The bias runs of
  make crossings belong to the circuit before the balun change and the
  calibration hardware. tran, s11, power, cal and the model were not run
  there.
- make level was not rerun after the balun change, the calibration
  hardware and the 100 ohm drainp load of the amplifier, so the tables of
  section 4.5 describe the earlier circuit.
- Power is simulated at tt only, where the specification sets it.
- The model was run at the three locked corners only, not at the crossings
  or on mismatch samples.
- The routed logic netlist was not simulated, and the flow's own LVS step was
  not run. The logic is not placed beside the analog blocks, and no layout of
  the whole top cell exists.
- The detector's decisions fail their row at slow_cold and fast_hot,
  because the detector's null moves with the corner by more than three of
  the generator's LSB (section 9.2). Three attempts are recorded in
  signoff/pending. The search logic, the model's search and the search on
  transistors are not built, so no whole search has been simulated.
- The rounds per decision are not set from the mismatch run of make cal.
- The generator's start-up row fails at fast_hot, code 1023 (3.6 LSB 2 us
  after the supply ramp), with three attempts in signoff/pending.
- The generator's one loop is shown by its loop gain at three codes at each
  locked corner and by a kick at 20 ps steps. The detector closes no loop.
  No start-up run was made of the detector, which biases nothing of its own.
- The supply step of the generator was judged on nominal devices only. In
  a design run on ten mismatch samples it reached 2.6 LSB (0.65 mV) on the
  samples with the largest amplifier offset.
- Pads, bond wires and ESD devices are not part of the design or its benches.
