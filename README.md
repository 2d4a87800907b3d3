# Gleqa

Gleqa is a direct-digital QPSK transmit modulator for IHP SG13G2, made for a
wireless microcontroller platform. The I and Q data bits select one of four
phases of the carrier, with no DAC and no mixer. It runs on one supply of
1.08 V to 1.32 V from -40 C to 85 C and serves two carrier bands,
1.70 GHz to 1.76 GHz and 2.40 GHz to 2.48 GHz, chosen by the BAND pin.

The carrier enters a common-gate/common-source active balun, whose two source
followers drive one RC polyphase network. The network resistors are NMOS
devices in triode with their gates on the VTUNE trim pin, and BAND switches a
cap_cmim bank into the network for the low band. An eight-NMOS selector
connects SELP and SELN to opposite phases of the network, so symbol 180 is
exactly symbol 0 with the pair exchanged. Buffered by two followers, SELP and
SELN drive a differential pair, a second gain stage and a 50 ohm output
follower.

A calibration mode finds VTUNE on chip. With CAL high the gate drivers close
two adjacent phases onto each SEL node, the detector caldet on the amplifier
output compares the four calibration states, and a binary search steps the
code of the VTUNE generator tunedac. The generator holds a replica of one
network resistor at a resistance set by rppd and a current ratio that the
code trims, so a code found at one temperature holds over temperature. The
search is not yet part of the symbol logic, so the CODE pins and the
detector controls are driven from outside. With DACEN low the generator is
off and VTUNE is the trim pin of the specification.

```
        IREF --> bias: replica diodes and mirrors, rppd feeds to every current-setting gate

  CODE, DACEN --> tunedac (replica loop) --+-- 19k -- VTUNE pin
                                           |
                                           VTN (network gates)  BAND
                                           |                     |
RFIN -||- CG-CS balun -||- SF -||- RC polyphase network --> PH0..PH270 --> 8-NMOS selector --> SELP/SELN
                      -||- SF -||-  (NMOS R, cap_cmim C + bank)                  ^
                                                 I, Q, CAL --> gatedrv (decode) --+

SELP/SELN -||- SF -||- diff pair --||- CS gain stage --+-||- SF -||- RFOUT (50 ohm)
                                                       |
                                   DSIGN, DRESET, DSTROBE --> caldet --> CMP
```

## 1. Results

The datasheet, doc/datasheet.rst, gives the pins, operating conditions and
every figure by corner and band, with its plots. Every transistor figure
below comes from the drawn core extracted with its capacitance (`core`, the
polyphase network, the selector and the phase wires between them) and from
the schematics of the blocks that are not drawn (bias, balun, gatedrv,
diffamp, outdrv, caldet, tunedac). The model figures come from the
real-number model, whose parameters the model bench takes from those same
netlists at each corner. Every figure was printed by `signoff run
signoff/gleqa.toml` in the CI run of `.ci/run` on a clean clone of this
tree with an empty HOME on 2026-12-24 (started 23:39 UTC). The limits are
the specification's, except the rows marked as the project's own. The
detector is off (CAL low) in every row but the decisions. The tran,
level_top and power rows run with the VTUNE generator driving VTUNE at the
code nearest their own trim optimum, and the other rows drive VTUNE from the
bench with the generator off.

| Figure | Limit | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Phase step error after tuning, worst band (deg) | at most 5 | 1.20 | 1.23 | 1.22 | trim | extracted core |
| Phase step error untuned, VTUNE 0.64 V (deg) | printed | 1.75 | 3.13 | 2.67 | trim | extracted core |
| Symbol phase error after tuning (deg) | printed | 0.72 | 0.72 | 0.70 | trim | extracted core |
| Amplitude imbalance after tuning (dB) | at most 1 | 0.25 | 0.40 | 0.26 | trim | extracted core |
| Gain, carrier to 50 ohm, worst band (dB) | at least -10 | 3.52 | 6.15 | 0.67 | trim | extracted core |
| VTUNE, low band / high band (V) | 0 to VDD | 0.636 / 0.641 | 0.631 / 0.635 | 0.646 / 0.652 | trim | extracted core |
| AC carrier rejection, symbols 90 and 270, square-wave meaning (dB) | printed | 43.2 | 43.4 | 43.2 | trim | extracted core |
| Output P1dB at 1.73 GHz / 2.44 GHz (dBm) | at least -8 | -2.88 / -3.51 | -3.58 / -4.31 | -2.19 / -3.00 | p1db | extracted core |
| S11 over both bands (dB) | at most -7 | -11.5 | -11.3 | -11.5 | s11 | extracted core |
| Power, worst band, generator on (mW) | at most 40 | 36.6 | | | power | extracted core |
| Four-symbol transient at -20 dBm, generator on, worst step error (deg) | at most 5 | 0.47 | 0.64 | 0.67 | tran | extracted core |
| Four-symbol transient at -20 dBm, amplitude spread (dB) | printed | 0.25 | 0.38 | 0.26 | tran | extracted core |
| Four-symbol transient at -12 dBm, band edges, generator on, worst step error (deg) | at most 5 (project row) | 1.67 | 2.40 | 1.80 | level_top | extracted core |
| Model against transistors, symbol phase error (deg) | at most 1.5 | 0.22 | 0.28 | 0.19 | model | model and extracted core |
| Model phase step error, tran sequence at -20 and -12 dBm (deg) | at most 5 (project row) | 0.45 | 1.04 | 0.30 | model | model |
| Model gain, tran sequence at -20 and -12 dBm (dB) | at least -10 (project row, fast_hot) | 3.44 | 5.78 | 0.74 | model | model |
| EVM, PRBS-9 at 56 Mb/s, worse of -20 and -12 dBm (%) | at most 5 (stretch) | 1.17 | 1.92 | 1.36 | model | model |
| Carrier rejection, square-wave data (dB) | at least 40 (stretch) | 41.4 | 43.3 | 42.7 | model | model |
| Wrong detector decisions, optimum code and 3 LSB either side (pending) | at most 0 (project row) | 0 | 1 | 1 | cal | extracted core |
| Null of the four states against the trim optimum, bare / weighted (deg) | printed | 1.59 / 0.31 | 1.72 / 0.40 | 1.51 / 0.31 | cal | extracted core |
| Generator mean step / largest step (mV) | largest at most 1 (project row) | 0.252 / 0.273 | 0.145 / 0.151 | 0.448 / 0.640 | dac | schematic |
| Generator DNL, worst of ten mismatch samples at tt (LSB) | above -1 (project row) | -0.51 | | | dac | schematic |
| Generator output change, VDD 1.08 V to 1.32 V, code 512 (LSB) | at most 1 (project row) | 0.06 | 0.03 | 0.67 | dac | schematic |
| Generator loop phase margin, worst of three codes (deg) | at least 60 (project row) | 71.4 | 63.8 | 77.4 | dac | schematic |
| Generator amplifier DC gain (dB) | at least 60 (project row) | 73.6 | 74.4 | 68.4 | dac | schematic |
| Generator kick, shift 2 us after 10 uA for 1 ns (LSB) | at most 1 (project row) | 0.0000 | 0.0000 | 0.0001 | dac_kick | schematic |
| Generator error 2 us after a 1 us supply ramp (LSB) | at most 1 (project row) | 0.64 | 0.53 | 3.59 (pending) | dac_start | schematic |
| Held-code step error at -40 / 85 C, code found at 27 C (deg) | at most 2.5 (project row, tt) | 1.53 | | | temperature | extracted core |
| Logic bench, failed checks / symbols checked | 0 / at least 511 | 0 / 671 | | | logic | Icarus |
| Unknown output bits after reset | 0 | 0 | | | logic | Icarus |
| Worst setup / hold slack, slow and fast, 5% derate (ns) | at least 0 | 27.63 / 0.18 | | | flow | routed logic |
| Violations after detailed routing | 0 | 0 | | | flow | routed logic |

In that run the symbol logic drove the I and Q pins of the tran bench
through ngspice's d_cosim bridge. The level_top bench drives them from plain
sources with the same edges, because it studies the carrier level alone.
Both stretch rows are met. The logic and flow rows have no corner of their
own. The logic bench runs in Icarus Verilog, and the flow times the routed
logic at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

The detector's decisions miss their row at one outer code at slow_cold and
fast_hot.
The VTUNE generator holds VTUNE through each decision (the same deck with
VTUNE from a source gives the same integrator values), so the DAC's
oscillation, the cause before, is gone. What is left is the detector's own
null, which moves with the corner by more than three of the generator's
finer LSB (0.1 deg): in the cal bench it lies 0.9 LSB below the trim optimum
at tt, 39.0 LSB above it at slow_cold and 12.1 LSB below it at fast_hot
(datasheet, section 9.2). The row stands in signoff/pending with three
attempts, and so does the generator's start-up row at fast_hot, code 1023,
where VTUNE (1.05 V, far above the codes used there) is 3.6 LSB from its
value 2 us after the supply ramp.

The mismatch run of 30 fixed-seed samples at tt, each tuned by its own
search, gives a worst symbol phase error of 0.84 deg (sample 16) against the
specification's 6 deg. The corners are tt (1.2 V, 27 C), slow_cold (ss, wcs
passives, 1.08 V, -40 C) and fast_hot (ff, bcs passives, 1.32 V, 85 C).

The balun's CS device is now built from NB units like the CG device, so the
two gains track over the corners and the common mode that set the carrier
rejection is gone (doc/design_notes.rst, note 5.1). The AC carrier rejection
stops near 43 dB in the square-wave meaning, short of the 45 dB aimed at,
because of the SEL coupling in the drawn core (note 5.2). The gain at
fast_hot, 0.67 dB, is below the plan's budget of +3 dB but far above the
specification's -10 dB; the long resistor channels cost about 2 dB (note
1.7) and the detector's input about 0.2 dB.

The tuned VTUNE follows temperature at about +1.5 mV/C, and the VTUNE
generator follows it with a held code. With the code found at 27 C the step
error stays at most 1.72 deg from -40 C to 85 C at every process corner,
three crossings and ten mismatch samples (`make temperature`, 2026-12-24,
extracted core, doc/temperature_table.rst, run before the 100 ohm drainp
load of the amplifier, which moved the held_step_err row at tt from 1.54 to
1.53 deg), where a held VTUNE gave 17.8 deg
at -40 C. The untuned row above uses 0.64 V at each locked corner, and is
small there only because process and temperature move VTUNE in opposite
directions at slow_cold and fast_hot.

At the corner crossings outside the locked corners (ss and ff at 85 C and
1.08 V with their own passives, ss with bcs and ff with wcs passives, each at
1.2 V, 27 C), the trim runs of `make plots` on 2026-12-24 on this circuit
give a phase step error after tuning of at most 1.23 deg, VTUNE from 0.620 V
to 0.864 V (0.22 V below VDD at ss, 85 C, 1.08 V), and a gain of -1.4 dB at
ff, 85 C, 1.08 V (doc/trim_table.rst). At the two hot, low-supply crossings
the output P1dB is at least -4.87 dBm at 1.73 GHz and -6.26 dBm at 2.44 GHz
for symbols 0 and 90, with VTUNE at each band's trim (row p1db_hot_low of
signoff/crossings.toml in the CI run above, extracted core; datasheet,
section 4.4). The bias runs of `make crossings` were last made before the
calibration hardware and the balun change. The generator's loop gain, gain and supply step ran at five crossings in
development decks during design (design notes, note 6.4); the dac deck was
not run at the crossings.

The core alone (`signoff run signoff/core.toml`, driven through the source
impedance of the balun followers and loaded by the SEL followers) has a
phase step error of 1.23, 1.21 and 1.25 deg and an amplitude imbalance of
0.26, 0.40 and 0.27 dB at tt, slow_cold and fast_hot, from its extraction.

### 1.1 Carrier range

The stated carrier input range is -30 dBm to -12 dBm incident, with the
nominal level -20 dBm, at which the tran bench runs. `make level` runs the
tran sequence at seven levels, at the low edge, centre and high edge of each
band, at tt, slow_cold, fast_hot and fast_cold (ff, bcs passives, 1.32 V,
-40 C), each corner tuned by its own search. The table gives the worst phase
step error over the six frequencies and the four corners at each level, from
two make level runs on 2026-12-23, one on the schematic and one on the
extracted core. Both were made before the tran bench took its data from the
logic, with the I and Q pins driven from PWL sources through 100 ohm, and
before the balun change, the calibration hardware and the 100 ohm drainp
load of the amplifier, so they describe the earlier circuit. make level was not rerun; the level_top
row in CI holds the top of the range on this circuit at the band edges.

| Incident level (dBm) | Schematic, worst step error (deg) | Extracted core, worst step error (deg) |
|---|---|---|
| -30 | 1.87 (slow_cold, 2.48 GHz) | 2.08 (fast_hot, 1.76 GHz) |
| -25 | 1.86 (slow_cold, 2.48 GHz) | 2.08 (fast_hot, 1.76 GHz) |
| -20 | 1.83 (slow_cold, 2.48 GHz) | 2.09 (fast_hot, 1.76 GHz) |
| -15 | 1.83 (fast_hot, 1.76 GHz) | 2.11 (fast_hot, 1.76 GHz) |
| -12 | 1.86 (fast_hot, 1.76 GHz) | 2.14 (fast_hot, 1.76 GHz) |
| -10 | 2.20 (slow_cold, 1.76 GHz) | 2.32 (fast_cold, 2.40 GHz) |
| -5 | 5.14 (fast_cold, 2.40 GHz) | 5.90 (fast_cold, 2.40 GHz) |

The plan's 2.5 deg holds from -30 dBm to -10 dBm at every corner and
frequency on both netlists. At -5 dBm, above the stated range, fast_cold
reaches 5.90 deg at 2.40 GHz on the extracted core, past the specification's
5 deg.

The full tables, with the frequency, symbol error, amplitude spread and gain
of each worst case, are doc/level_table_schematic.rst and
doc/level_table_extracted.rst, each generated by doc/level.py from the make
level run that it names.

![Phase step error against carrier level](doc/figures/level_extracted.png)

### 1.2 Plots

The plots below are generated by doc/plots.py from the runs that `make
plots` made on the extracted core on 2026-12-24, on the circuit and benches of
section 1, except the spectrum, which it reads from the model bench of the CI
run of section 1. They are the tuned VTUNE at each corner and crossing, the
stepped-amplitude p1db run at 2.44 GHz, and the PRBS-9 spectrum of the model
at tt. The datasheet holds
these and the others (S11, the VTUNE sweep and the transient symbols).

![Tuned VTUNE at each corner](doc/figures/vtune_corners.png)
![Compression at 2.44 GHz](doc/figures/p1db.png)
![Model spectrum at tt](doc/figures/spectrum.png)

In the CI run behind section 1, `signoff run` ended in SIGNOFF PASS on
signoff/core.toml and signoff/crossings.toml, and in SIGNOFF OPEN on
signoff/gleqa.toml, where the failing rows, the detector's decisions at
slow_cold and fast_hot and the generator's start-up at fast_hot, are on the
pending list. Every other row and both stretch rows were met, and the six
planted faults (three in circuits, two of them the generator's, two in the
layout of the core and one in the logic) were caught. signoff/pending also
holds the parts of the search not built yet and the CI budget.

## 2. Use

The main job is the four-symbol transient at 28 Msym/s in each band at tt,
in which the symbol logic drives the I and Q pins through d_cosim. It tunes
VTUNE in each band, then prints the phase and gain of each symbol against
the carrier and the phase step error:

    make tran

The tests are the measurement unit tests followed by `signoff run` on every
configuration in `signoff/`. CI runs them through `.ci/run`:

    make test

The other targets are listed below. The last two need matplotlib.

| Target | Runs |
|---|---|
| `make pytest` | the unit tests alone |
| `make trim` | the VTUNE search alone at tt |
| `make layout` | the core script, into build/layout/core.gds |
| `make crossings` | trim, bias and dac once at the corner crossings, outside CI |
| `make level` | the tran sequence against carrier level, then its table and plot (about an hour on six cores) |
| `make temperature` | the trim search at -40, 27 and 85 C at tt, then the AC figures with the 27 C VTUNE held from -40 C to 85 C, and doc/temperature_table.rst |
| `make cal` | detector decisions at tt in both bands at -30, -20 and -12 dBm, at -40 and 85 C, and on ten mismatch samples |
| `make plots` | trim, p1db, tran and s11_sweep runs for the datasheet, then doc/plots.py (`PLOT_CORES` sets the cores, 3 by default) |

One bench alone runs with `signoff sim signoff/gleqa.toml BENCH --corner
tt --samples 0`, for example the model bench (`model`), the logic bench
(`logic`) or the flow (`flow`). The logic and flow benches take no corner.

The project needs these tools:

- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS
  is a sign-off. SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with NumPy and pytest, which `.ci/run` installs.
- KLayout's Python module in `$PYTHON_EXE`, with the kit's SG13_dev PCells,
  for the layout script, and Magic and Netgen for the extraction and LVS
  that signoff runs.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model, the logic bench and
  the reset test, and ngspice's Icarus bridge (`ivlng`) for d_cosim in the
  tran bench.
- The OpenROAD flow scripts at `$FLOW_HOME`, with the platform `ihp-sg13g2`,
  OpenROAD and Yosys with its built-in `read_slang`, for the flow of the
  logic.

## 3. Pins

The top cell `gleqa` (spice/gleqa.spice) has these pins. The pins of the
symbol logic `gleqa_ctrl` are in the datasheet, section 2.2.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| RFIN | input | carrier, matched to 50 ohm, DC-blocked on chip |
| RFOUT | output | modulated carrier into 50 ohm, DC-blocked on chip |
| I, Q | input | data bits, CMOS levels, one symbol each 35.7 ns at 28 Msym/s |
| BAND | input | 0 selects 1.70 GHz to 1.76 GHz, 1 selects 2.40 GHz to 2.48 GHz |
| VTUNE | input or monitor | with DACEN = 0 the trim pin, 0 to VDD, reaching the gates of the network resistors through 19 kohm; with DACEN = 1 driven by the generator, a monitor through the same 19 kohm |
| IREF | input | 50 uA sunk by the bias block, from a source on VDD |
| CAL | input | 1 selects the calibration states, 0 the symbols |
| DACEN | input | strap: 1, the generator drives VTUNE; 0, the generator is off |
| CODE0 to CODE9 | input | generator code, CODE9 the most significant bit; a higher code gives a lower network resistance and a higher VTUNE |
| DSIGN | input | 1 in the A and C states, 0 in the B and D states |
| DRESET | input | 1 shorts the detector's integrators before a decision |
| DSTROBE | input | a rising edge latches the decision onto CMP |
| CMP | output | 1 when the A and C states are the stronger, so VTUNE is too low |

The symbol map is Gray coded, and the output advances by 90 deg from row to
row.

| I | Q | SELP | SELN | Phase |
|---|---|---|---|---|
| 1 | 0 | PH0 | PH180 | 0 |
| 1 | 1 | PH90 | PH270 | 90 |
| 0 | 1 | PH180 | PH0 | 180 |
| 0 | 0 | PH270 | PH90 | 270 |

With CAL high, each (I, Q) closes two adjacent phases onto each SEL node.

| I | Q | SELP | SELN | State | Phase | DSIGN |
|---|---|---|---|---|---|---|
| 1 | 0 | PH0, PH90 | PH180, PH270 | A | 45 | 1 |
| 1 | 1 | PH90, PH180 | PH270, PH0 | B | 135 | 0 |
| 0 | 1 | PH180, PH270 | PH0, PH90 | C | 225 | 1 |
| 0 | 0 | PH270, PH0 | PH90, PH180 | D | 315 | 0 |

## 4. Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block (caldet, the detector, and tunedac, the VTUNE generator, among them), the core cell, and the top cell gleqa |
| rtl/ | the symbol logic gleqa_ctrl, and in rtl/tb/ its self-checking bench and reset test |
| model/ | the real-number model gleqa_model and its harness |
| layout/ | the layout script of the core and the generator of its picture |
| flow/ | the stock-flow configuration, constraints and script of the logic |
| benches/ | ngspice decks (p1db, s11, s11_sweep, power, bias, dac, dac_settle, dac_start) and the trim, tran, level, core, model, logic, temperature, cal and caldet commands; benches/calibration.toml, the configuration of the mismatch decisions of make cal |
| meas/ | measurement code: DFT phase, symbol figures and AC carrier rejection, S11, P1dB, VTUNE search, capacitance sums, EVM, spectrum and carrier rejection, transition time, flow reports, VTUNE drift, detector decisions, processor time of bench runs |
| tests/ | pytest cases of meas/ and the benches, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, level, VTUNE and temperature tables, plots and their generators, and doc/cputime.py, the processor-time table of a sign-off run |

## 5. CI

`.ci/run` checks that ngspice, signoff, make, Python, Magic, Netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD, patch, the flow scripts at
`$FLOW_HOME`, ngspice's d_cosim bridge for Icarus, the kit and KLayout's
Python module are present, installs NumPy and pytest, and runs `make test`,
which draws the core before sign-off. It then prints the processor time of
the tests, which the shell sums over every process that they ran. Its last
full run, on a clean clone with CI=true and an empty HOME on 8 cores on
2026-12-24 (started 23:39 UTC), passed (exit 0) in 35 min 34 s and used
255.6 core-minutes (user 250 min 26 s, system 5 min 9 s). Two earlier
clean-clone runs of the same figures that evening took 36 min 10 s and
31 min 51 s. That is over the
30 minutes and 160 core-minutes that CI must keep, and the overrun stands in
signoff/pending. It ended with SIGNOFF PASS for `signoff/core.toml` and
`signoff/crossings.toml`, and SIGNOFF OPEN for `signoff/gleqa.toml`, whose
failing rows (the decisions at slow_cold and fast_hot and the generator's
start-up at fast_hot) are on the pending list; all four planted faults of
gleqa were caught.

The table gives the core-minutes of every bench run of that CI run by
corner, largest first. It is printed by doc/cputime.py from the run's
folders under build/signoff. A command bench prints the processor time of
itself and of its ngspice runs as its last line. A deck is timed by its
logs, as the wall time of its single ngspice run and post script, which
reads high under the load of the run. DRC, LVS, extraction and the LVS
faults of the core, under a minute in all, are not in the table. The
crossings' p1db runs are the eight of the p1db_hot_low row.

| Configuration | Bench | Fault | Runs | tt | slow_cold | fast_hot | tt samples | other | Total |
|---|---|---|---|---|---|---|---|---|---|
| gleqa | cal |  | 3 | 16.3 | 17.4 | 16.2 |  |  | 49.9 |
| gleqa | model |  | 3 | 14.3 | 15.6 | 14.2 |  |  | 44.2 |
| gleqa | dac |  | 13 | 2.7 | 3.6 | 2.5 | 28.4 |  | 37.2 |
| gleqa | level_top |  | 3 | 7.9 | 9.8 | 8.1 |  |  | 25.7 |
| gleqa | trim |  | 33 | 0.5 | 1.0 | 0.5 | 15.3 |  | 17.4 |
| gleqa | tran |  | 3 | 5.3 | 6.1 | 5.4 |  |  | 16.8 |
| crossings | p1db |  | 8 |  |  |  |  | 16.0 | 16.0 |
| gleqa | p1db |  | 6 | 4.5 | 5.0 | 4.3 |  |  | 13.8 |
| gleqa | model | diffamp_gain_stage_width | 1 |  |  | 12.8 |  |  | 12.8 |
| gleqa | dac_kick |  | 3 | 3.2 | 3.3 | 3.1 |  |  | 9.6 |
| gleqa | dac_start |  | 3 | 3.1 | 3.1 | 2.6 |  |  | 8.7 |
| gleqa | power |  | 1 | 8.0 |  |  |  |  | 8.0 |
| gleqa | dac | tunedac_segment_weight | 3 | 1.4 | 2.3 | 1.3 |  |  | 5.0 |
| gleqa | dac | tunedac_bit_swap | 3 | 1.5 | 1.9 | 1.3 |  |  | 4.6 |
| gleqa | temperature |  | 1 | 2.3 |  |  |  |  | 2.3 |
| gleqa | flow |  | 1 | 1.1 |  |  |  |  | 1.1 |
| crossings | trim |  | 1 |  |  |  |  | 0.5 | 0.5 |
| core | core |  | 3 | 0.1 | 0.1 | 0.1 |  |  | 0.4 |
| gleqa | s11 |  | 3 | 0.1 | 0.0 | 0.1 |  |  | 0.2 |
| gleqa | logic | ctrl_wrong_tap | 1 | 0.0 |  |  |  |  | 0.0 |
| gleqa | logic |  | 1 | 0.0 |  |  |  |  | 0.0 |
| all | | | 97 |  |  |  |  |  | 274.5 |

Every row, corner, mismatch sample and fault runs in CI, and no limit is
eased (doc/design_notes.rst, notes 2.6 to 2.8 and 4.6). The VTUNE search
simulates every second point of its 17-point grid and two points a run after
that, and every operating point starts from nodesets written by the first.
The whole-circuit transients (tran, level_top, model and the cal decisions)
integrate by the trapezoidal rule at 1/25 of a carrier cycle, which gave the
step errors of gear at 1/50 within 0.005 deg at half the time points. The
p1db deck integrates by the trapezoidal rule at 1/20 of a cycle with a 50 ns
lead-in.

## 6. Layout

The core is one drawn cell, `core` (201.6 um x 99.6 um, 20079 um2), that
holds the polyphase network, the selector and the phase wires between them.
layout/core.py draws it with klayout.db from the kit's SG13_dev PCells:
the 28 branch and bank capacitor units sit in one 6 x 6 common-centroid
array with 8 inner dummies and a ring of dummies tied to VSS, their bottom
plates run in the channels between the units, and the four tuned resistors
with their bridging capacitors and the eight selector switches are placed
so that the two symbol pairs see equal wiring. The two pairs are balanced
by the capacitance sums of the Gleqa architecture, section 6, which the core
bench prints from the extraction. In the last `signoff run
signoff/core.toml` they differ by at most
0.03 fF (to ground 28.26 against 28.27 fF, to the opposite bus 1.55 against
1.55 fF, to the bank nets 2.09 against 2.06 fF). `signoff run
signoff/core.toml` runs KLayout's DRC deck, LVS and the capacitance
extraction, the core row, and the two planted faults (a capacitor unit wired
to the wrong phase node, and a select line slipped in the selector schematic),
both caught by LVS. The picture is generated by layout/picture.py from
build/layout/core.gds; the GDS is built from source and never committed.

![Drawn core](doc/figures/core_layout.png)
