.. ---------------------------------------------------------------------------
.. design_notes.rst   Gleqa design failures, causes and fixes
.. ---------------------------------------------------------------------------

=====================
Gleqa design notes
=====================

1. Circuit
==========

Every failure below was met in simulation of the schematic with estimated
wire loads, mostly with ``signoff sim signoff/gleqa.toml BENCH --corner tt``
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
