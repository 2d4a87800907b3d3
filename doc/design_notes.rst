.. ---------------------------------------------------------------------------
.. design_notes.rst   Gleqa design failures, causes and fixes
.. ---------------------------------------------------------------------------

=====================
Gleqa design notes
=====================

1. Circuit
==========

Every failure below was met in simulation of the schematic, with estimated
wire loads up to note 1.6, mostly with ``signoff sim signoff/gleqa.toml BENCH --corner tt``
and with development decks that are not kept. Each note gives the case, its
cause and the fix that is now in the circuit.

1.1 Network resistor width
--------------------------

The first resistor width, 3.2 um, came from a hand estimate of the triode
resistance. The kit's device has a lower resistance than the estimate, so tt
tuned well below the intended VTUNE. At 1.8 um tt tuned near the planned
0.85 V, but ss transistors at 85 C and 1.08 V with wcs capacitors then needed
0.99 V, within 0.1 V of the supply. The width is now 2.4 um, with L = 0.2 um.
An AC bench of the network and selector alone then gave 0.71 V at tt,
0.78 V at slow_cold and 0.84 V at ss, 85 C, 1.08 V with wcs capacitors. The
whole circuit gives 0.77 V at slow_cold and 0.84 V at that crossing, and
near the slow_cold optimum the tuning error moves by 2.4 deg for 10 mV, close
to the 2.0 deg at tt.

1.2 Mirror fingers
------------------

The first output sink and pair tail were drawn with 8 um fingers against the
2 um finger of the IREF diode. The output stage drew 10.2 mA instead of
8 mA. The narrow-width effect of the kit's device makes a 2 um finger carry
less current per micron than an 8 um one. Every sink, tail and replica is now
made of 2 um fingers at L = 0.3 um, and the output stage draws 8.1 mA.

1.3 Gain and compression
------------------------

The first chain, without a second gain stage, gave -4.6 dB of gain at tt in
the high band and an output P1dB of -8.4 dBm at 2.44 GHz, which misses the
specification's -8 dBm. The p1db bench showed the CG device swinging 1.3
times its bias at compression, so the input compressed first (input P1dB
-3.8 dBm). The stages lost more than their budgets: about 3 dB in each group
of followers from body effect and load, 4.9 dB in the loaded network instead
of 3.3 dB, and the pair gave only 8 dB from one input node at 2.44 GHz because of the pole at
its drain. A second gain stage was added inside the diffamp, a 3 mA CS device
whose gate bias is the balun's CS replica, with a 150 ohm rppd load. The pair
tail was raised from 4 mA to 6 mA with 167 ohm loads, and its couplers from
2 pF to 4 pF. Gain at tt is now 4.6 dB in the high band and 7.9 dB in the low
band, and P1dB is -2.6 dBm at both carriers. Power at tt rose from 29 mW to
35.9 mW.

1.4 Shared NB line
------------------

After 1.3, symbol 180 differed from the negative of symbol 0 by 2.8 deg and
0.3 dB, although the selector makes them exact negatives by construction. The
transient step error at tt was 3.3 deg. A passive load in place of the
diffamp made the symbols exact, and the balun follower output itself changed
phase by 4 deg between the two symbols. The cause was the shared NB gate line
of the current sinks. The drain swing of the output sink and the diffamp
sinks reached NB through their gate-drain capacitance, about 27 dB below the
input, and modulated the balun sinks with a phase that follows the symbol.
Each of balun, diffamp and outdrv now takes NB through its own 2 kohm rppd
and 2 pF to 3 pF of cap_cmim. NB ripple fell by 35 dB, symbol 180 is now
within 0.13 deg of the negative of symbol 0, and the AC step error at tt fell
from 2.5 deg to 1.15 deg.

1.5 Balun phase balance
-----------------------

The CS drain of the balun led the inverse of the CG drain by 4 deg across
both bands. A 60 fF cap_cmim on the CS drain brings the two within 1 deg and
lowers the common mode at SELP and SELN by 10 dB. This was not the cause of
the symbol asymmetry of 1.4, and it is kept for the margin it gives against
the pair's common-mode gain.

1.6 Coupling time constants
---------------------------

The first diffamp returned the pair gates through 7.8 kohm behind 4 pF, a
31 ns time constant, and the output follower gate had 20 ns. The returns are
now 3.9 kohm and 7.8 kohm, 16 ns each, below the 20 ns that the lead-in of
the transient assumes.

1.7 Phase drift with carrier level
----------------------------------

The circuit tuned by the small-signal AC search lost phase accuracy as the
carrier grew: the tran sequence at band centre gave 1.0, 1.9 and 3.8 deg at
tt for -20, -15 and -10 dBm incident, and the error sat between the symbol
pairs, already at SELP - SELN. A short ngspice run outside the benches (not
kept) drove the network and the selector alone from 20 ohm at 2.44 GHz, with
50 fF on SELP and SELN, and took the phase of PH90 against PH0 at an input
amplitude of 10 mV and at larger ones. With the landed resistors (W = 2.4 um,
L = 0.2 um) that phase moved by 2.7, 4.0 and 6.4 deg at 90, 113 and 160 mV at
tt, and by 3.8, 5.4 and 8.8 deg at slow_cold.

To find the terminal quantity that drives the drift, the gates of the four
resistors were then held by an ideal source at VTUNE plus the mean of their
drain and source, so that the common mode of the resistor no longer moved
Vgs. The drift at tt fell only from 4.0 to 3.0 deg at 113 mV. The drain-source
swing itself drives it (the lateral field of a short channel), and it is
worst at the cold corner. Feeding each gate from VTUNE through its own rppd,
tried in an earlier run of the same kind, gave no gain, because the gate
capacitance then also bridges the resistor.

The fix is a long channel: W = 6.5 um, L = 0.8 um, sized so that tt tunes
near 0.64 V and ss, 85 C, 1.08 V, wcs near 0.86 V. Its gate, 62 fF, makes the
resistor a distributed RC line whose admittance lags by about omega R Cg / 6,
which cost 1.2 dB of amplitude between the symbol pairs. A 10 fF cap_cmim
across each resistor, about Cg / 6, cancels that lag; both terms scale with
omega R, so the cancellation holds in both bands and at every corner. In the
same run the new network moves by 0.15, 0.35 and 0.89 deg at 90, 113 and
160 mV at tt, and by 0.46, 0.86 and 1.89 deg at slow_cold.

make level on the schematic then gave a worst phase step error, over the
six frequencies and the four corners, of 1.86 deg at -12 dBm and 2.20 deg at
-10 dBm, against the plan's 2.5 deg, and 5.14 deg at -5 dBm (fast_cold,
2.40 GHz). The carrier range is stated as -30 dBm to -12 dBm. The long
channel costs gain. The worst-band gain of the trim bench on the extracted
core is 2.5 dB at tt and 0.2 dB at fast_hot, against 4.6 dB and 2.6 dB for
the landed circuit on its schematic.

1.8 Pair headroom at low supply
------------------------------

At ss and ff, 85 C, 1.08 V, the output P1dB at 2.44 GHz was -8.07 and
-7.97 dBm with symbol 90 (p1db runs of signoff/crossings.toml, extracted
core), against -8 dBm. Both pair devices sat at the edge of saturation, 4 and
13 mV above Vdsat on small signal, because the 0.5 V drop of the 167 ohm loads
and the tail at 0.33 V left them 0.24 V of VDS. At the compression point
their drains swung about 0.1 V below Vdsat, and the pair took 0.58 dB of the
1 dB gain drop. A development run of the same deck with the loads lifted
0.12 V above VDD moved the output P1dB to -6.0 dBm, so the cause is headroom
and not the current steering of the tail.

Only drainn drives the gain stage, so the fix lowers the drainp load alone,
from 167 ohm to 100 ohm. XMpp then keeps 0.19 V above Vdsat on small signal
and stays saturated through compression, so it no longer bends the current
that the tail steers into XMpn. The gain at 2.44 GHz rose by 1.25 dB at ss,
85 C, 1.08 V and by 0.8 dB at tt, and the output P1dB at the two crossings is
now at least -6.26 dBm at both carriers and symbols. A reference run at
ss, 85 C, 1.08 V, 2.44 GHz, symbol 90, with 20 ns steps and trapezoidal steps
at 1/50 of a cycle gave -5.95 dBm against the bench's -5.88 dBm. In the same
development runs, a pair 1.5 and 2 times wider at the same current lost
0.3 and 0.9 dB of gain to the drain capacitance and gained only 11 mV of
headroom, because the tail rose with the lower overdrive. Both loads at
140 ohm gave -6.6 dBm.

The change also moved the detector's null in the cal bench, from -4.6,
+41.5 and -21.7 LSB to -0.9, +39.0 and -12.1 LSB at tt, slow_cold and
fast_hot, and the decisions at tt are now right. The level at AMPOUT, which
the detector senses, rose with the gain.

2. Benches and measurement
==========================

2.1 Tuning error at low VTUNE
-----------------------------

The first VTUNE search stopped with the error changing sign more than once.
Below the threshold the resistors are open, symbol 90 lands on symbol 0, and
the plain mean of the four signed step errors jumped by 90 deg there. The
four terms are now averaged as angles, which runs continuously from -90 deg
with the resistors open to +90 deg with them shorted.

2.2 Transient time step
-----------------------

With at most 1/20 of a carrier cycle a step, the 90 deg and 270 deg symbols
in the transient came out 1.9 deg short of the AC result. The error did not
change with the carrier level, and it fell to 0.9 deg at 1/50 of a cycle, so
it is the integration error of the gear method. The tran bench now uses 1/50,
and extrapolation of the two runs leaves about 0.2 deg of integration error.

2.3 Deck and record faults
--------------------------

The p1db deck first set its stop time in the control section with braces,
which ngspice does not evaluate there, and defined its own fcar over the one
that signoff sets. It now uses a .tran card and writes the carrier frequency
into its record. The tran bench first ended exactly at the end of the last
symbol window, which then lay just outside the record, and it now runs one
nanosecond longer.

2.4 Pair sums in the low band
-----------------------------

An early extraction of the drawn core gave 0.55 dB of amplitude imbalance at
SELP - SELN in the low band at tt, against 0.07 dB on the schematic, while the
three pair sums that the layout is drawn to (Gleqa architecture, section 6),
to ground, to the opposite bus and to its bank nets, differed by at most 2.4
fF. Those sums describe the high band, in which the bank nets follow their
bus. In the low band each bank switch ties its bank net to its phase node, so
a capacitor between the two halves of one pair (PH0 or BK0 against PH180 or
BK180) loads that pair alone. With the eight such couplings taken out of the
extracted netlist, the low-band imbalance fell to 0.20 dB. With only the two
between phase nodes taken out, it stayed at 0.52 dB. In that extraction the
coupling within the pairs, bank nets included, was 9.4 fF for PH0 and PH180
against 14.6 fF for PH90 and PH270. The core bench now also prints the
coupling within each pair and the low-band sums (cap_lo_*), in which each bank
net counts as part of its phase node.

2.5 Bias deck left behind by the core cell
------------------------------------------

When the top cell went over to the core cell, the bias deck still
instantiated polyphase and selector by name. No row reads the bias deck, so
signoff run never simulates it, and the first make crossings after the change
stopped with "unknown subckt ... polyphase". The deck now instantiates core.

2.6 Integration method of the transients
-----------------------------------------

Note 2.2 put about 0.2 deg of gear integration error into the step error at
1/50 of a carrier cycle. Runs of the model bench's tran sequence at tt, low
band, VTUNE from a source, gave 0.540 deg with gear at 1/50, 0.319 deg at
1/100, 0.704 deg at 1/40, and 0.319 deg with trapezoidal steps at 1/50, so
gear at a given step matches the trapezoidal rule at twice that step.
Trapezoidal steps at 1/25 gave 0.544 deg,
and at tt in the high band, slow_cold in the low band and fast_hot in the
high band they gave 0.003 to 0.004 deg more step error and 0.01 dB more gain
than gear at 1/50, with half the time points. The tran, level, model and cal
benches now integrate so. A decision of the cal bench at tt moved its
integrator difference by 0.16 mV, a sixth of an LSB, at both codes tried,
with the same decisions. The step error keeps about 0.2 deg of integration
error, which makes it larger than the converged value.

2.7 P1dB from gear steps
------------------------

The p1db deck stepped at 1/20 of a cycle with gear, and at tt, 2.44 GHz, it
gave an output P1dB of -3.54 dBm. Gear at 1/50 gave -4.41 dBm and
trapezoidal steps at 1/40 gave -4.40 dBm, so the deck read 0.9 dB high.
Gear's damping lowered the small-signal gain (2.47 dB against 2.92 dB) more
than the compressed gain. The deck now uses trapezoidal steps at 1/20,
-4.30 dBm, 0.1 dB from the converged value, at the same number of points. A
lead-in of 50 ns gave the same P1dB as 100 ns to 0.001 dB and is kept. Fewer
cycles a step were tried and rejected, because 8 and 12 cycles moved the
P1dB by 0.24 and 0.08 dB.

2.8 Operating points of the VTUNE search
----------------------------------------

Every operating point of the whole circuit failed Newton from zero, where
the PSP models returned nan within a few iterations, and was found by gmin
stepping in about 270 iterations, so the trim bench took 79 s at tt for its
88 operating points a band. The search now starts each band with one
operating point that writes nodesets (ngspice's wrnodev), from which every
later point converges in about 25 iterations to the same solution within
2 ppm. It also simulates every second point of the 17-point grid in one run,
then the grid point that splits the bracket with the first estimate, then
two points a run on either side of the false-position estimate. The bracket
check on the full grid is unchanged. The trim bench now takes 18 s at tt, 32
s at slow_cold and 18 s at fast_hot, with every figure the same to 0.0001
deg. The cal bench's null scan starts from its own nodesets.

2.9 Logic image in a folder with capitals
-----------------------------------------

A clean-clone CI run in a folder named with capital letters failed the
function rows at every corner. ngspice folds the sim_args string of the
d_cosim model to lower case, so vvp could not open the Icarus image, and the
bridge reported no ports. The deck now names the image from the run folder,
in which ngspice runs, and a test runs the logic in a folder named with
capitals.

2.10 Crossing runs under a locked corner in the processor-time table
--------------------------------------------------------------------

doc/cputime.py matched each run folder to the longest of the three locked
corner names, so the p1db runs at fast_hot_low, whose folders carry the
carrier and symbol after the corner's name, were counted under fast_hot.
The table now matches against every corner of the sign-off configurations
and puts those outside its columns under other, with a test of both orders.

3. Layout
=========

Every failure below was met on the drawn core (layout/core.py) with
``signoff run signoff/core.toml --only drc,lvs,pex`` and ``signoff extract
signoff/core.toml core``. LVS was run on a copy of the project whose
polyphase and selector schematics had their estimated wire loads removed,
because LVS refuses a schematic that still holds them ("the schematic holds
ideal elements"). Each note gives the case, its cause and the fix that is now
in the script.

3.1 Shielded lanes
------------------

The first array ran every bottom-plate lane between VSS shields 0.3 um away,
and the collector lines between VSS lines. The extraction gave 69 fF from each
phase node to VSS and 27 fF on SELP and SELN, against the schematic's
estimates of 8 fF and 6 fF, because sidewall capacitance at that spacing
dominates. The shields are gone, the lanes of a channel sit 1.2 um apart, and
the bank lanes run on Metal2 under the Metal4 phase lanes. Each phase node now
has 14 fF to VSS and 28 fF in all, and SELP and SELN have 3.4 fF to VSS and
9.7 fF in all.

3.2 Substrate ties
------------------

Two ptap1 PCells that overlapped at a corner merged their contacts into shapes
that the kit's deck reads as contact bars (CntB.a, CntB.b, CntB.b2, CntB.h1).
Where the mirrored ptap1 columns met at y = 0, their Metal1 left a notch under
0.18 um (M1.b). The ties now abut and are joined on Metal1.

3.3 Lane beyond its collector line
----------------------------------

A bank lane in an outer channel ended beyond the end of its collector line.
Its via pad was left alone (M3.d), and the bank net split in two, which LVS
reported as extra cap_cmim devices and unmatched NETP and NETN nets. Bank lanes
that were first moved to Metal3 crossed the other bank's collector line on the
same metal and shorted BK0 to BK180. The bank lanes run on Metal2, and every
collector line reaches all of its lanes.

3.4 Floating dummy ring
-----------------------

After one edit, the tie from the dummy ring to the substrate ties fell out of
the mirrored group. DRC and LVS still passed, since LVS drops a dummy whose two
plates are shorted whatever net they sit on, but each phase node lost 1.5 fF
to VSS in the extraction. The tie is back in the group of four mirrors, and
the extracted VSS totals were compared after every later change.

3.5 Pair sums
-------------

Equal lane lengths alone left the sums of the Gleqa architecture, section 6,
up to 0.6 fF apart, and the low-band sums, in which each bank net counts as
part of its phase node, 2.1 fF apart to ground. The bank pairs break the
mirror that maps the 0 pair onto the 90 pair, and the tuned resistors of 90
and 270, with their bridging capacitors, couple their phase node to the
opposite bus through their own strips and plate edges. The bridging
capacitor's top plate, which first left over its own bottom plate on
TopMetal1, now leaves on TopMetal2, which took 0.13 fF off that coupling.
Four matching lengths in the script were then set from a few extractions: the
lower end of the short BK0 lane (BK0_FROM), the lower end of the PH0 lane in
channel 2 (PH0_FROM), a Metal5 finger of the top NETP and NETN quadrants over
the 180 and 0 lanes (FINGER) and a Metal3 branch of the 90 and 270 banks under
those lanes (CROSS_PIECE). They hold for RES_W = 6.5 um, RES_L = 0.8 um and
the 2.53 um bridge, and must be set again when those sizes change.

The extracted sums (fF) are listed below, pair 0 being PH0 with PH180.

======================================  ========  =========  ======
Sum                                     pair 0    pair 90    diff
======================================  ========  =========  ======
to VSS                                  28.261    28.271     -0.011
to the opposite bus                     1.549     1.549      0.000
to the opposite bank nets               2.091     2.064      0.028
within the pair                         2.214     2.218      -0.004
low band, to VSS                        46.932    46.921     0.011
low band, to the opposite bus           1.769     1.765      0.005
low band, within the pair               6.708     6.735      -0.027
======================================  ========  =========  ======

3.6 Resistor bodies in the extraction
-------------------------------------

The extraction gives each rppd body a node of its own, which signoff ties to
ground through 1e15 ohm (Rfloat). For a bank return the node has 5.4 fF to
VSS. The kit's Magic extraction rules say that resistor types should be kept
out of the parasitic extraction. The node carries no signal and is left as it
is.

4. Logic and model
==================

4.1 Transition windows on a shared edge
---------------------------------------

The first model bench run at tt stopped when it measured the transition
times. The settled window of one symbol ended at the data edge of the next,
computed once as an edge plus a symbol time and once as the next edge, and
the two sums differed in the last bit, so the window seemed to cross the
edge. Every window now ends at the next edge itself.

4.2 Logic record shorter than its stimulus
------------------------------------------

The model's PRBS-9 run stops just after one full period, while the logic
runs a few symbols more. The bench required a change for every expected
symbol and reported the run as ended early. It now requires the changes of
the first 511 symbols only, and still checks every change that the record
holds against the bench's own PRBS-9 stream.

4.3 Logic outputs through d_cosim
---------------------------------

With a 1 ps delay on the logic outputs, ngspice stepped back behind Icarus at
every output change and d_cosim reported a time reversal, printed as an error
line while ngspice still exited with 0. The outputs now follow the clock by
100 ps, and the tran bench fails on any d_cosim error in its log. Passing the
compiled design by a relative name also failed silently (vvp found no image
and the logic had no ports), so the bench passes its absolute path. With
the image deleted, the test of that case hung: vvp under d_cosim waited
for ever instead of failing. The bench now checks that the image exists
before it starts ngspice.

4.4 Flow die size
-----------------

A 140 um die left a core of 99.8 um by 94.5 um after snapping to the rows,
under the 100 um that the kit's power ring needs. The die is now 150 um on a
side, which gives a core of 109.4 um by 105.8 um.

4.5 CI over its budget
----------------------

The first clean-clone CI run with the model, the logic and the flow took
38 min 18 s. The level_top bench ran its four transients one after another,
each with the logic co-simulated, and was last to finish, and the model
fault reran the whole model bench at three corners after the rows. The
level_top bench now runs its four transients at once from plain sources with
the same edges, the model bench uses shorter lead-ins and steps (its
repeated first symbol still settles within 0.016 deg), and the model's own
gain row, which the model fault fails, is held at fast_hot, where the gain
is lowest. The next two runs took 25 min 29 s and 24 min 38 s. The same first run also ended in
SIGNOFF FAIL on a pending entry for the missed carrier rejection stretch
row, because a stretch row fails nothing. The row is printed instead.

4.6 CI past its processor budget
--------------------------------

The clean-clone CI run with the calibration hardware took 38 min 9 s on 8
cores, against 30 minutes, and the design review measured 248
core-minutes. Single
benches at tt showed where it went: cal 17.8 core-minutes, model 15.3,
level_top 12.1, tran 7.0, p1db 3.9, power 2.7 and the trim search 1.3,
repeated in every whole-circuit bench and in 30 mismatch samples. Notes 2.6
to 2.8 give the cuts. Three other cuts were tried and not taken. A
lead-in of 30 ns in place of 120 ns moved the level_top step error at tt,
1.76 GHz, by 0.016 deg with VTUNE from a source, but by -0.6 deg with the
DAC driving VTUNE, because the DAC's oscillation (note 5.14) had less time to
grow. The shorter record would hide that fault, so the lead-ins stay until
the DAC is replaced. A relative tolerance of 1e-3 in place of 1e-4 gave the
same figures at only 5% less processor time. The power deck with
trapezoidal steps of 40 ps gave the same power but ran longer than at
20 ps, because the step control then took over, so it is unchanged. The
clean-clone CI runs of 2026-12-24 with the cuts took 19 min 56 s and
20 min 26 s, and 139.1 and 140.8 core-minutes, on 8 cores.

5. Calibration hardware
=======================

The notes below come from ``signoff sim`` runs of single benches at single
corners while the calibration hardware was designed, and from scratch decks
that are not kept.

5.1 Carrier rejection set by the balun
--------------------------------------

The model's square-wave carrier rejection was 38.4, 37.9 and 33.6 dB at tt,
slow_cold and fast_hot. AC runs of the four static symbols on the extracted
core, with the output fitted against SELP, SELN and a constant, split the
carrier into three terms. The balun's output common mode was 36 dB below its
difference at tt but only 24 to 26 dB below at slow_cold and fast_hot,
because its CS device, a short-channel replica of the VCS line, and its CG
device, made of long NB units, moved apart over the corners (the output
ratio moved +0.8 dB at slow_cold and -1.2 dB at fast_hot). The diff amp
rejects common mode by only 18 to 19 dB from SEL to RFOUT, so that common
mode set the carrier at the hot and cold corners. The CS device is now made
of 53 NB units at the CG current density with its gate fed from the sink
line, both drain loads are 110 ohm, and a 20 fF capacitor on the CG drain
replaces the 60 fF trim on the CS drain. The balun's common mode is now 41 to
51 dB below its difference at every corner, and the model's carrier
rejection is above 40 dB at every corner.

5.2 Carrier from the core's SEL coupling
----------------------------------------

With the balun's common mode removed in a scratch deck, the AC carrier
rejection still stopped near 45 dB as a plain ratio of difference to sum,
while the schematic core gave 59 to 63 dB. In the extracted core, SELP
couples 1.05 fF to PH0 and PH270 and 0.56 fF to PH90 and PH180, and SELN the
mirror. That adds one fixed vector to SELP - SELN in every symbol, which is
carrier. It holds the AC carrier rejection near 43 dB in the square-wave
meaning (47 dB as a plain ratio), short of the 45 dB aimed at. It is not
repaired here, because the core is drawn. Crossing SELP and SELN halfway
along the phase wires, so that each bus sees the four phase wires equally,
would remove it.

5.3 VTUNE moved by the carrier
------------------------------

With the DAC driving VTUNE at code 569 in the power bench (-10 dBm at
2.44 GHz), the mean of VTUNE sits 2.2 mV above the DAC's own operating point
at that code. It is taken to be the RF that the four resistor gates couple back
onto VTUNE, rectified at the buffer output; the path was not traced further.
A square-law shift would be about a tenth of that at the nominal -20 dBm,
which was not measured. The search finds the code with the carrier on, so
such a shift is part of what it tunes out.

5.4 DAC output against VDD
--------------------------

The first DAC moved its output by 439 uV at code 1023 (1.0 LSB) between
1.08 V and 1.32 V at tt, and by 1.77 mV (3.6 LSB) at ss, 85 C, 1.08 V with
wcs passives, against 1 LSB. Internal nodes printed at both supplies showed
four causes that add up. The start-up current of the reference's regulated
cascode and DIBL in its gain device moved the reference VDS by 0.57 mV. The
mirror legs into the amplifier reference and the unit line sat behind 1 um
cascodes while the reference drain followed VDD. The input pair's wells on
VDD moved its tail by 33 mV. At the top code the uncascoded output load lost
current at 1.08 V, and the low-gain first stage turned that into offset. The
start-up now sits under the cascode, the gain device and the PMOS cascodes
are longer, the pair's wells go on its tail, the first-stage loads, the
output device and its load are resized, and the range at tt now ends at
0.79 V instead of 0.84 V. The step is now at most 0.88 LSB at ss, 85 C,
1.08 V and at most 0.37 LSB at the other corners and crossings that were
run.

5.5 DAC leakage when off
------------------------

With DACEN low the first DAC still drew 106 nA from VTUNE at tt. The code
sinks had their gates pulled to VSS, but their switches were still closed by
the code pins, and the output device leaked 9.5 nA. An enable switch in series
with each code switch and a source switch under the output device bring it
to 5.3 nA at tt. At ff, 85 C the short switches and the off sinks still leak
about 480 nA, which the trim pin's source supplies.

5.6 Detector integrators rising to VDD
--------------------------------------

In the first detector the integrators rose about 0.4 V in 150 ns and clipped
near VDD. The pair's tail unit sat in triode under a 0.6 V detector level,
so the PMOS loads on VP delivered about 20% more current than the tail took.
The detector's drop is now 0.3 V, the load gates come from a replica of the
tail and both pair devices, and DRESET resets the integrators to that
replica's node. The common mode now holds at 0.73 V to 0.74 V.

5.7 Floating attenuator plate
-----------------------------

With the idle shunt capacitor of the sign-switched attenuator left floating,
the difference of the A and C states against the B and D states at the
detector output grew from 2 mV to 8 mV over 500 ns, and stayed constant with
DSIGN held. The floating plate returned charge to the detector gate at every
toggle, and the weak-inversion detector amplifies gate DC about ninefold.
Each shunt now returns to the bypassed bias line of the detector, and the
idle one is shorted to the gate, so a toggle moves no DC charge.

5.8 Sign-correlated offset of the decision
------------------------------------------

The first detector decided 1 at the optimum and at three codes either side,
with an integrator difference of +93 mV against 2.6 mV for every 2 mV of
VTUNE. Runs that saved the detector's gate, reference and pair drains showed
a DC step at the detector gate at every state edge. The attenuator's switches
toggle with DSIGN, their charge kicked the gate, the gate recovered only
through its 50 kohm bias resistor in about 5 ns, and the weak-inversion
detector amplifies gate DC, so the kicks added up to tens of LSB with the
sign of the state. With DSIGN held still the gate moved by at most 5 mV.
The gate bias is now 5 kohm, and the chopper phases close only about 7 ns
into each state, with the pair's outputs parked on the load replica until
then. Both delays start on the rising edge of equal RC lines, so the + and -
states integrate for the same time.

5.9 Comparator held by its output latch
---------------------------------------

With the blanking in place the decision was still 1 at every code, with the
positive integrator 12 mV below the negative one. The NAND output latch
loaded the comparator's two outputs according to its own state, so the
comparator held its last decision. The latch now hangs on inverters.

5.10 Attenuator switches at slow_cold
-------------------------------------

The attenuator's NMOS switches had their source on the detector's bias line,
about 0.5 V, and did not turn on at 1.08 V and -40 C, so the null kept its
whole offset of 1.6 to 1.7 deg there. The shunts are now switched at their
grounded plates, where the switches have the full supply as drive, and the
idle shunt floats. The detector's law is steeper than square at -20 dBm, so
its decision null moves about 1.26 times as far as the AC weight at its
gate. The shunt ratio is set between the two, which leaves an AC residual of
0.27 to 0.41 deg at the locked corners.

5.11 False operating points in the dac deck
-------------------------------------------

At slow_cold 293 of the codes read 0.978 V. The deck kept a 1 kH inductor and
a 1 F capacitor at the buffer input for its loop-gain step, and when gmin and
source stepping failed, ngspice's transient fallback stopped with 20 mV still
across the inductor, which no DC solution can have. A supply ramp at the same
code settles to the right value, so the circuit has no second state there.
The deck now sweeps the codes as continuous DC sweeps up and down, shrinks the
loop-break parts outside the margin step, and fails when a record shows
voltage across the loop break, when the two sweeps disagree, or when a code
leaves the line through neighbours that agree with each other.

5.12 Slow start-up of the DAC reference
---------------------------------------

The weak always-on start device (0.15 um by 80 um) took about 5 us to start
the reference at slow_cold. It is replaced by a PMOS that pulls the cascode
gate up until a 1/64 copy of the reference current overcomes a small sink,
and then turns itself off. A 1 us supply ramp now settles within 0.04 LSB by
3 us at tt, slow_cold and fast_hot.

5.13 Operating points of the blocks that are off
------------------------------------------------

With caldet and tunedac in the top cell, every operating point at slow_cold
went through gmin and source stepping and took 5.2 s against 1.3 s without
them, so a trim search there took minutes. The stacked nodes of the two
blocks float on leakage when they are off, and at -40 C that leakage is too
small to fix them. A 1 Tohm shunt on every node (the rshunt option in the
configurations) brings the operating point to 1.4 s. It draws 1 pA per volt,
far below the leakage of the devices.

5.14 VTUNE pulled by the DAC's own oscillation
-----------------------------------------------

In the CI run every decision said that VTUNE was too low, with the
integrators at +59 to +64 mV at the optimum's code, although the detector
had decided right at tt during design. A rerun of the tt decision deck that
saved VTUNE showed VTUNE, driven by the DAC, rising by 9 mV in the lead-in
and then falling to 20 mV below the code's value, so the detector decided on
a VTUNE about 50 codes low. The same deck with VTUNE held by a source at the
voltages of the three codes gave integrator differences of +2.33, -0.53 and
-3.40 mV and decided right at all three. A copy of the deck with the DAC's
output capacitor raised from 2 pF to 20 pF gave the same fall (23 mV).

This note first took the start of the fall at the release of DRESET for its
cause and looked for a DC path into the DAC's buffer. That was wrong. The
design review (finding 34) reran the decision deck with DRESET held high,
with CAL low, and with no carrier and static data, and every run gave the
same fall. The cause is the DAC's reference. Its regulated cascode (XMrg,
XMrefc, gate VCN) is a local loop with no margin, and it oscillates near
42 MHz. The oscillation grows out of the operating point within about
400 ns and pulls VTUNE down by its rectified swing. The DC sweeps of the dac
deck, the buffer's AC margin and the start-up ramp at 5 ns steps cannot see
it. A transient of the DAC alone with the bias block at code 634 and 0.25 pF
on VTUNE, kicked by 10 uA for 1 ns at 20 ps steps, was run here at tt. It
never returned: 0.8 us after the kick VTUNE averaged 0.6135 V against
0.6360 V before it, with 26 mV of ripple and 275 mV peak to peak on VCN. The
review found the same ring at slow_cold and fast_hot. The DAC is replaced
by the replica-referred VTUNE generator, and the decisions row stands open
until then.

6. VTUNE generator
==================

The failures below were met while the replica-referred VTUNE generator
replaced the DAC, in development decks of the generator alone with the bias
block (not kept) and with ``signoff sim signoff/gleqa.toml BENCH --corner tt``.

6.1 Decoder cost in every transient
-----------------------------------

A static CMOS decoder of the five upper code bits into 31 thermometer lines
needs about 220 transistors. A 60 ns whole-circuit transient of the tran
bench took 11.9 s, and 25.1 s with 240 extra static transistors in the
netlist, because every device is evaluated at every time point whether it
switches or not. The comparison of the upper bits with each segment's index
is therefore made by the current switches themselves (80 NMOS switches gated
by CODE5 to CODE9, no decoder). The generator has 147 transistors against
the DAC's 72, and the same transient now takes 17.0 s against 14.6 s.

6.2 Folded first stage with resistor folds
------------------------------------------

The first amplifier folded the PMOS pair into rppd sinks with NMOS cascodes.
The diode side of the PMOS load sat at 0.72 V and the output side at 0.34 V,
so the cascodes saw drain voltages 0.37 V apart, and their DIBL moved the
fold nodes 13 mV apart. The fold resistors turned that into 1 uA of pair
current, an 11 mV systematic offset against a V_D of 80 mV, which would
drift with the pair's gm over temperature. The amplifier is now a plain
two-stage one, with an NMOS mirror load and an output device at the load's
current density, so that X2 sits at XA.

6.3 Input pair in triode at fast_hot
------------------------------------

With the pair's wells on its sources, TAIL sat only 0.32 V above the gates at
fast_hot, and the drains at the load's VGS left the pair 71 to 79 mV of VDS
against 148 mV of saturation voltage. The offset rose to 1.4 and 2.2 mV at
the two code ends. The wells are now on VDD, whose body effect lifts TAIL by
about 0.1 V. At ff, 85 C and 1.08 V the pair was still 7 mV short of
saturation and VTUNE moved by 0.6 mV from 1.08 V to 1.32 V, so the pair is
now half as wide, in moderate inversion, and the loads 1.5 times as wide.
The pair keeps 55 mV of VDS to spare there.

6.4 Second pole from the output device
--------------------------------------

The first output device was 8 um long, for a low offset. Its gate added about
2.3 pF to X2, which put the second pole near 5 MHz, and the loop had -10 deg
of margin at slow_cold, code 0, where the replica's feedback factor is
highest (0.45). The output device is now 4 um long at 37 uA, and the lift
resistor is bypassed by 1.5 pF. With a 2 pF Miller capacitor the margin by
voltage injection was still 57 deg at the fast_cold crossing, code 0. The
Miller capacitor is now 2.5 pF, and the margin by voltage injection is 72 to
88 deg at the three locked corners and at least 73 deg at the five crossings,
at every code whose VTUNE the output can reach.

6.5 DC gain at fast_hot
-----------------------

The two stages gave 60.1 dB at fast_hot, code 0, limited by the output
conductance of the 2 um pair and of the 4 um output device. A cascode with
its gate on NB, which needs no bias of its own, raised it to 71 dB there.
With the later changes of notes 6.3 and 6.4 the amplifier's DC gain is at
least 68 dB at the three locked corners at every code, by voltage injection
in development decks.

6.6 V_D across the corners
--------------------------

The first unit line came from an NB copy 4 um long, against the NB unit's
0.3 um, so its share of IREF moved with the corner. V_D was 45, 58 and 36 mV
at tt, slow_cold and fast_hot, and the replica's feedback factor spread with
it. A copy built of NB units feeds a 390-unit diode (note 6.9), and V_D is
now 36, 39 and 33 mV.

6.7 Held-code drift from the rppd reference
-------------------------------------------

With R_A and the lift resistor in plain rppd, a code held from 27 C left
VTUNE 4.0 mV high at -40 C and 8.4 mV low at 85 C at tt, against the VTUNE
at which one network device keeps its 27 C resistance. About half of that is
rppd's +160 ppm/C, the rest the replica's own small drift against the
network. An rhigh tail of about a tenth of the resistance brings the mix to
-107 ppm/C at tt, -134 at slow_cold and -73 at fast_hot, and the held-code
VTUNE is now within 1.6 mV of the constant-resistance VTUNE from -40 to 85 C
at tt, ss and ff.

6.8 Nearest code on a bent transfer
-----------------------------------

The benches found the code nearest the trim optimum from a straight line
through the two end codes and the codes either side of its guess. The
generator's transfer bends, and the tran bench at tt took code 427
(0.6330 V) for an optimum of 0.6363 V, about 13 codes away. The search now
moves its guess by the local slope until the three codes straddle the
optimum.

6.9 Supply step of the unit current
-----------------------------------

The unit line first came from one quarter-width NB finger, 0.3 um long. Its
drain follows VDD, and its output conductance moved I_u, and with it V_D, by
9.6 % from 1.08 V to 1.32 V. The current ratio held, but V_D and the lift
moved, and VTUNE at tt moved by 0.08 to 0.4 mV from code 0 to code 1023,
up to 1.6 LSB. Both NB copies are now stacks of four NB units, as in the
DAC's reference leg before. VTUNE now moves by at most 0.13 mV (0.5 LSB) at
tt and slow_cold, and by 0.3 mV (0.7 LSB) at fast_hot, code 0, at every code
whose VTUNE the output reaches at 1.08 V.

6.10 Lead-in of the whole-circuit transients
--------------------------------------------

The tran and level_top benches kept a 120 ns lead-in while the DAC
oscillated, because a shorter record hid the oscillation (note 4.6). With
the generator, whose kick returns at every corner, the tran bench at tt gave
0.5054 deg with a 30 ns lead-in against 0.5053 deg with 120 ns, in 195 s of
processor time against 271 s. Both benches now run one symbol of lead-in.
The step error of the tran bench at tt fell from 1.00 deg with the DAC to
0.51 deg with the generator, and that of level_top from 2.36 to 1.76 deg,
because the DAC's oscillation had moved the last symbols.

6.11 First points of the dac deck
---------------------------------

In the first clean-clone CI run with the generator, the dac deck failed at
slow_cold: its operating point at code 512, found from nothing, lay 1.06 LSB
(0.15 mV) from the code sweep, which an operating point of the same code in
a fresh deck matched to the microvolt. A tighter relative tolerance
(1e-6) gave the same 1.07 LSB. The supply sweeps now start 10 mV on the far
side of the corner's own supply and drop their first point, and the next
point agrees with the code sweep. The operating points of the AC runs are
still found from nothing, so their check against the code sweep allows
2 LSB, which moves no margin or gain figure. In the same run the processor
time was over the CI budget, so the bit-swap fault is caught by the
largest-step row at the three corners instead of the DNL row on ten
mismatch samples, and the start-up deck steps at 100 ps instead of 50 ps.

6.12 Notes on stderr inside printed results
-------------------------------------------

The first ``make temperature`` run failed on mismatch sample 2: a line that
the deck echoed with a generator code and its VTUNE was split in two by
ngspice's note on gmin stepping, which went to the same log from stderr, so
the bench found no result for that code and stopped, as it must. The
benches' ngspice runs now write stderr to a file of its own (NAME.err),
which is still searched for errors, and the mismatch part of the run was
repeated.
