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

```
        IREF --> bias: replica diodes and mirrors, rppd feeds to every current-setting gate
                                              VTUNE   BAND
                                                |       |
RFIN -||- CG-CS balun -||- SF -||- RC polyphase network --> PH0..PH270 --> 8-NMOS selector --> SELP/SELN
                      -||- SF -||-  (NMOS R, cap_cmim C + bank)                  ^
                                                        I, Q --> gatedrv (2-to-4 decode) --+

SELP/SELN -||- SF -||- diff pair --||- CS gain stage -||- SF -||- RFOUT (50 ohm)
```

## 1. Results

Every figure below is from transistors on the schematic with estimated wire
loads. No layout has been drawn yet, so no figure comes from an extracted
netlist, and the model does not exist yet. Each figure was printed by
`signoff sim signoff/gleqa.toml BENCH --corner CORNER --samples 0`, one bench
at one corner, and by the whole CI run `signoff run signoff/gleqa.toml`. The
limits are the specification's.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Phase step error after tuning, worst band (deg) | at most 5 | 1.15 | 1.57 | 1.51 | trim |
| Phase step error untuned, VTUNE 0.71 V (deg) | printed | 1.63 | 17.99 | 10.65 | trim |
| Symbol phase error after tuning (deg) | printed | 0.59 | 0.80 | 0.96 | trim |
| Amplitude imbalance after tuning (dB) | at most 1 | 0.33 | 0.40 | 0.39 | trim |
| Gain, carrier to 50 ohm, worst band (dB) | at least -10 | 4.61 | 6.49 | 2.63 | trim |
| VTUNE, low band / high band (V) | 0 to VDD | 0.711 / 0.713 | 0.770 / 0.772 | 0.653 / 0.655 | trim |
| Output P1dB at 1.73 GHz / 2.44 GHz (dBm) | at least -8 | -2.66 / -2.61 | -3.54 / -3.69 | -1.59 / -1.71 | p1db |
| S11 over both bands (dB) | at most -7 | -13.6 | -13.4 | -13.5 | s11 |
| Power, worst band (mW) | at most 40 | 35.9 | | | power |
| Four-symbol transient, worst step error (deg) | at most 5 | 1.01 | 1.65 | 1.16 | tran |
| Four-symbol transient, amplitude spread (dB) | printed | 0.31 | 0.35 | 0.38 | tran |

The mismatch run of 30 fixed-seed samples at tt, each tuned by its own
search, gives a worst symbol phase error of 0.87 deg against the
specification's 6 deg (`signoff sim signoff/gleqa.toml trim --corner tt
--samples 30`). The corners are tt (1.2 V, 27 C), slow_cold (ss, wcs
passives, 1.08 V, -40 C) and fast_hot (ff, bcs passives, 1.32 V, 85 C).

Not built yet, and listed in `signoff/pending`: the drawn core with its
extraction, the real-number model with its agreement, carrier rejection and
EVM rows, the symbol logic with its bench and flow, and three of the four
planted faults. The verdict of `signoff run signoff/gleqa.toml` is therefore
SIGNOFF OPEN, which is not a sign-off.

## 2. Use

The main job is the four-symbol transient at 28 Msym/s in each band at tt.
It tunes VTUNE in each band, then prints the phase and gain of each symbol
against the carrier and the phase step error:

    make tran

The tests are the measurement unit tests followed by `signoff run` on every
configuration in `signoff/`. CI runs them through `.ci/run`:

    make test

`make trim` runs the VTUNE search alone at tt, and `make crossings` runs the
shortest benches once at the corner crossings outside CI.

The project needs these tools:

- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS
  is a sign-off. SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with NumPy and pytest, which `.ci/run` installs.

## 3. Pins

The top cell `gleqa` (spice/gleqa.spice) has these pins.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| RFIN | input | carrier, matched to 50 ohm, DC-blocked on chip |
| RFOUT | output | modulated carrier into 50 ohm, DC-blocked on chip |
| I, Q | input | data bits, CMOS levels, one symbol each 35.7 ns at 28 Msym/s |
| BAND | input | 0 selects 1.70 GHz to 1.76 GHz, 1 selects 2.40 GHz to 2.48 GHz |
| VTUNE | input | trim pin, 0 to VDD, gates of the network resistors only |
| IREF | input | 50 uA sunk by the bias block, from a source on VDD |

The symbol map is Gray coded, and the output advances by 90 deg from row to
row.

| I | Q | SELP | SELN | Phase |
|---|---|---|---|---|
| 1 | 0 | PH0 | PH180 | 0 |
| 1 | 1 | PH90 | PH270 | 90 |
| 0 | 1 | PH180 | PH0 | 180 |
| 0 | 0 | PH270 | PH90 | 270 |

## 4. Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top cell gleqa |
| benches/ | ngspice decks (p1db, s11, power, bias) and the trim and tran commands |
| meas/ | measurement code: DFT phase, symbol figures, S11, P1dB, VTUNE search |
| tests/ | pytest cases of meas/, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table and design notes |

## 5. CI

`.ci/run` checks that ngspice, signoff, make and Python are present, installs
NumPy and pytest, and runs `make test`. The CI duration is recorded here
after each full run.
