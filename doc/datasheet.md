<!-- Written by scripts/datasheet.tcl from scripts/datasheet.md.in and the sign-off runs' spec/values.csv. Edit those and run make datasheet, not this file. -->
# kunoff datasheet

kunoff is a digitally calibrated DC-offset cancellation channel for the readout of a duty-cycled sensor, on IHP SG13G2. Two NMOS gain stages give 40 dB into 1 pF. When the channel wakes, a comparator senses the sign of the output offset, a successive-approximation search sets an 11-bit code, and a PMOS current DAC steers the correction into the loads of the first stage. An input offset of up to ±8 mV is cancelled to a 15 mV output residual within 10 us. The code is held through sleep, so a later wake needs no new search after any move of the supply within 1.08 to 1.32 V and of the temperature within -40 to 85 C since the calibration, and the output is back within 2 us.

Every figure below comes from the .ci/run of commit 42241f4 on a fresh clone. Transistor figures are ngspice runs of the whole channel with the comparator's extracted layout (capacitance only) and the schematics of the other blocks. Model figures come from the real-number model, whose parameters are taken from block runs of the same transistors at the same corner.

## Block diagram

```
                  +----------+  s1p, s1n  +----------+  OUTP, OUTN (1 pF each)
  INP, INN ------>|  stage1  |----------->|  stage2  |------------+------->
                  |  20 dB   |            |  20 dB   |            |
                  +----------+            +----------+            v
                       ^                                   +--------------+
                       | correction current                |  comparator  |<-- CLK (gated by EN)
                  +----------+     MSB[14:0] MID[14:0]     +--------------+
                  |   DAC    |<--------- LSB[2:0] -----+          | CMP
                  +----------+                         |          v
                                                    +-------------------------+
  CLK, RST_N, EN, CAL, AVG ------------------------>|  kunoff_search (SV)     |--> LOCK, OVR, CODE[10:0]
                                                    +-------------------------+
                  +----------+
                  |   bias   |--> VBN, VBP, DAC reference, comparator current
                  +----------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input, common mode 0.50 V |
| OUTP, OUTN | output | differential output, common mode VDD minus 0.18 to 0.30 V |
| CLK | input | 10 MHz clock, may run while asleep |
| RST_N | input | asynchronous reset, code to mid-scale (1024); hold low while the supply comes up, since the held code has no power-on reset (otherwise wake the first time with CAL high) |
| EN | input | enable, asynchronous |
| CAL | input | forces a search at EN's rise, or starts one at its own rise |
| AVG | input | locks the mean of 16 decisions |
| LOCK | output | a code is locked and the output has settled |
| OVR | output | the code is at a rail |
| CODE[10:0] | output | the locked code |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.50 V |
| Source resistance | 1 kOhm a side |
| Input offset to cancel | up to ±8 mV |
| Load | 1 pF on each output |
| Clock | 10 MHz, 1 ns edges |
| Process corners | typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs), fast (ff, 1.32 V, 85 C, passives bcs) |

## Results

Each corner column gives the worst value at that corner over the offsets that the row runs (+8 mV and -8 mV for the calibration and wake rows). The mismatch columns give the worst and the standard deviation over the row's fixed-seed mismatch samples, where it has any.

| Figure | Limit | typ | slow | fast | Mismatch worst | Mismatch sigma | Unit | From |
|---|---|---|---|---|---|---|---|---|
| Residual output offset after calibration, ±8 mV input offset, fixed-seed mismatch | at most 15 | 5.223 | 5.37 | 5.98 | 5.98 | 1.679 | mV | schematics, extracted comparator |
| Calibration at the typical corner, ±8 mV input offset | at most 15 | 2.638 | not run | not run |  |  | mV | schematics, extracted comparator |
| Calibration at every corner, ±8 mV input offset | at most 15 | 2.638 | 0.4147 | 2.934 |  |  | mV | schematics, extracted comparator |
| Enable to a locked code within the residual | at most 10 | 7.352 | 7.152 | 7.352 |  |  | us | schematics, extracted comparator |
| Wake with the held code, output within 15 mV of its calibrated value | at most 2 | 0.7098 | 0.792 | 0.6223 |  |  | us | schematics, extracted comparator |
| Channel gain | at least 37, at most 43 | 40.14 | 40.65 | 39.56 |  |  | dB | schematics, extracted comparator |
| -3 dB bandwidth into 1 pF | at least 2 | 2.771 | 2.402 | 3.136 |  |  | MHz | schematics, extracted comparator |
| Supply current while calibrating | at most 260 | 126.2 | not run | not run |  |  | uA | schematics, extracted comparator |
| Supply current asleep, code held | at most 3 | 0.1671 | 0.1013 | 1.4 |  |  | uA | schematics, extracted comparator |
| Bias within 2 % of its final current after EN | at most 1 | 0.3018 | 0.4464 | 0.3158 |  |  | us | schematics, extracted comparator |
| Bias current after a slow supply ramp over the current after an EN toggle | at least 0.98, at most 1.02 | 1 | 1 | 1 |  |  |  | schematics, extracted comparator |
| Model final code against the transistor run | at most 12 | 1 | 1 | 2 |  |  | LSB | model against the transistors |
| Worst residual on the model over input offsets from -8 to +8 mV | at most 15 | 3.674 | 3.93 | 3.331 |  |  | mV | model |
| Self-checking bench of the search block around the model | at most 0 | 0 | not run | not run |  |  |  | RTL around the model |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | not run | not run |  |  |  | RTL and gates, Icarus |
| Worst setup or hold slack at the slow Liberty corner, 5 % derate | at least 0 | 0.3404 | not run | not run |  |  | ns | routed layout, OpenSTA |
| Worst setup or hold slack at the fast Liberty corner, 5 % derate | at least 0 | 0.0752 | not run | not run |  |  | ns | routed layout, OpenSTA |
| Violations left by the router | at most 0 | 0 | not run | not run |  |  |  | routed layout, OpenSTA |
| Spread of the 16-fold averaged code under 10 mV of supply ripple at 100 kHz, on the model (stretch) | at most 2 | 5.241 | not run | not run | 5.241 | 0.9534 | mV | model |
| Input-referred noise from 1 kHz to 2 MHz, estimated from .noise (stretch) | at most 60 | 25.39 | 21.92 | 27.69 |  |  | uV | schematics, extracted comparator |
| Model final code against the transistor run, +3 and -12 mV input offset | at most 12 | 4 | 4 | 2 |  |  | LSB | model against the transistors |
| Model final code against the transistor run, +3 and -12 mV input offset, fixed-seed mismatch | at most 12 | 2 | not run | not run | 2 | 0.6992 | LSB | model against the transistors |
| Supply current of the header cell asleep, from 1 us after HEADER_OFF rises to the end of a 100 ms sleep | at most 0.1 | 0.001581 | 4.873e-05 | 0.09061 |  |  | uA | header schematic |
| Switched rail at the end of a 100 ms sleep, from a full rail | at most 5 | -0.0001629 | -0.001521 | 0.02438 |  |  | mV | header schematic |
| Output moved by a 10 C step with the code held, +8 mV input offset | at most 15 | 0.9045 | 6.263 | 2.238 |  |  | mV | schematics, extracted comparator |
| Output moved with the code held, supply and temperature moved anywhere in their ranges, ±8 mV input offset | at most 15 | 7.146 | 11.15 | 11.57 |  |  | mV | schematics, extracted comparator |
| Output moved with the code held, calibrated and woken anywhere on 1.08, 1.20 and 1.32 V by -40 to 85 C in 12.5 C steps, ±8 mV input offset | at most 15 | 9.553 | 11.2 | 11.77 |  |  | mV | schematics, extracted comparator |
| Wake with the held code after the supply fell from 1.20 V to 1.08 V asleep, output within 15 mV of its calibrated value | at most 2 | 0.7166 | not run | not run |  |  | us | schematics, extracted comparator |
| LOCK after a wake with the held code, from EN | at most 2 | 1.652 | 1.652 | 1.652 |  |  | us | schematics, extracted comparator |
| Lead of LOCK over the output's settling after a wake with the held code | at least 0.5 | 0.9426 | 0.8603 | 1.03 |  |  | us | schematics, extracted comparator |
| Enable to a locked code, ±8 mV input offset, fixed-seed mismatch | at most 10 | 7.752 | 7.552 | 7.552 | 7.752 | 0.2044 | us | schematics, extracted comparator |
| Supply current of the search block calibrating, typical Liberty corner, flow's power analysis (stretch) | at most 260 | 51.76 | not run | not run |  |  | uA | routed layout, OpenSTA |

The supply current of the whole IP, each at its worst corner, holds the search block too. Calibrating, the search block's current comes from the flow's power analysis of its routed parts at the typical Liberty corner. Asleep, the header cell clamps the switched part's rail to VSS. The sleep bench simulates the always-on cells as the kit's transistor netlists and the header cell with a stand-in for the switched cells' leakage and rail capacitance, and leaves the rail to the circuit, so the header's off current through its clamp bounds what the switched part can draw:

| State | Whole IP (uA) | From | Limit (uA) |
|---|---|---|---|
| Calibrating | 178 | cal bench, channel at transistor level (126.2), and the flow's power analysis of the search block's routed parts (51.76) | at most 260 |
| Asleep, CLK running | 1.4 | sleep bench, the channel, the search block's always-on cells and its header with the rail clamped and left to the circuit, at transistor level | at most 3 |

The drawn comparator alone, on its extracted netlist:

| Figure | Limit | typ | slow | fast | Mismatch worst | Mismatch sigma | Unit | From |
|---|---|---|---|---|---|---|---|---|
| Wrong or missing decisions of the drawn comparator alone, small and large inputs over its input common-mode range | at most 0 | 0 | 0 | 0 |  |  |  | extracted comparator |

The block benches at nine crossings of supply, temperature and process that the three corners leave out (the worst of the nine):

| Figure | Limit | Worst | Where | Least | Greatest | Unit |
|---|---|---|---|---|---|---|
| Channel gain | at least 37, at most 43 | 41.38 | ss_high_cold | 38.68 | 41.38 | dB |
| Channel gain within 1.5 dB of the specification's limits | at least 38.5, at most 41.5 | 41.38 | ss_high_cold | 38.68 | 41.38 | dB |
| -3 dB bandwidth into 1 pF | at least 2 | 2.413 | ss_high_cold | 2.413 | 3.157 | MHz |
| Input-referred noise from 1 kHz to 2 MHz, estimated from .noise (stretch) | at most 60 | 30.03 | ss_low_hot | 20.29 | 30.03 | uV |
| Supply current asleep, code held | at most 3 | 1.112 | ff_low_hot | 0.1013 | 1.112 | uA |
| Supply current of the header cell asleep, from 1 us after HEADER_OFF rises to the end of a 100 ms sleep | at most 0.1 | 0.0849 | ff_low_hot | 4.873e-05 | 0.0849 | uA |
| Switched rail at the end of a 100 ms sleep, from a full rail | at most 5 | 0.02791 | ff_low_hot | -0.001848 | 0.02791 | mV |
| Bias within 2 % of its final current after EN | at most 1 | 0.4167 | ss_passives_bcs | 0.2418 | 0.4167 | us |
| Bias current after a slow supply ramp over the current after an EN toggle | at least 0.98, at most 1.02 | 1 | ff_low_hot | 1 | 1 |  |
| Offset DAC in the channel: DNL at the 127/128 and 1023/1024 steps within 2 LSB, gate line within 0.5 % in 1.4 us | at most 0 | 0 | ff_low_hot | 0 | 0 |  |
| Bias and gain stages in the channel: load drops, tail and pair voltages, bleed and DAC cell saturation within budget | at most 0 | 0 | ff_low_hot | 0 | 0 |  |
| Comparator decisions, strobe timing and sleep | at most 0 | 0 | ff_low_hot | 0 | 0 |  |

The 30-sample run (`make cal-mismatch`) was not given to this run of the script, so its table is left out.

## Timing

A calibration starts at EN's rise when CAL is high or no code is held, and at CAL's rise while EN is high.

| Step | Clocks |
|---|---|
| EN and rail synchronisers, to the release of the switched part | 4 |
| Start of the switched part | 3 |
| Settling of the bias and the DAC gate line (WAKE_CYCLES) | 9 |
| SAR, bits 10 to 0 | 3 a bit |
| Single-LSB steps until the decision reverses | 2 a step |
| Mean of 16 decisions (AVG high) | 16 |
| Code and valid flag stored, to LOCK | 3 |

A wake with CAL low and a held code drives the DAC as the switched part leaves reset, and raises LOCK WAKE_HELD (10) clocks after its start, once the output has settled.

| Time from EN's rise | typ | slow | fast |
|---|---|---|---|
| LOCK after a calibration, us | 7.352 | 7.152 | 7.352 |
| Output within 15 mV after a held-code wake, us | 0.7098 | 0.792 | 0.6223 |
| LOCK after a held-code wake, us | 1.652 | 1.652 | 1.652 |

## Curves

The curves come from runs of their own, which `make plots` (`scripts/plots.tcl`) makes on the same circuits: the ac bench at the three corners, the cal bench at typ and +8 mV, and the sweep bench at typ.

Gain against frequency at the three corners (transistors):

![Gain against frequency](datasheet_gain.png)

Residual against input offset at the typical corner, over several noise seeds (model):

![Residual against input offset](datasheet_residual.png)

The differential output and CODE through one calibration at the typical corner, +8 mV (transistors). EN rises at 1 us. CODE is the held code word, so it reads mid-scale (1024) from reset and takes the locked code when the search locks.

![Calibration](datasheet_calibration.png)

## Layout

The comparator is drawn in Magic by `layout/kunoff_comparator.tcl`: the preamp's input pair common-centroid with dummies, its rppd loads side by side, and the StrongARM latch mirror-symmetric about one axis.

![Comparator layout](kunoff_comparator.png)
