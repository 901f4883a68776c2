# kunoff

kunoff is a digitally calibrated DC-offset cancellation channel for the readout of a duty-cycled sensor, on IHP SG13G2. Two NMOS gain stages give 37.9 to 39.5 dB over the corners (schematic, from the run under Results). After EN rises, a comparator senses the sign of the output offset, a successive-approximation search sets an 11-bit code, and a PMOS current DAC steers the correction into the loads of the first stage. The channel is ready with the offset cancelled within 10 us, where an analog servo would take milliseconds. The search block keeps the code through sleep, so a later wake with CAL low needs no new search and the output is back within 15 mV in under 2 us.

Every analog block is sg13_lv MOS and kit resistors, from 1.08 to 1.32 V over -40 to 85 C. The search block is synthesisable SystemVerilog and runs in ngspice through d_cosim and Verilator.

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
                  |   bias   |--> VBN, VBP, DAC reference (flat over temperature), comparator current
                  +----------+
```

## Results

All figures come from the schematic (xschem netlists with estimated wire loads) in ngspice 45, none from a layout or a model. They were made by the `signoff run signoff/kunoff.toml` of `.ci/run` on a fresh clone, at commit fcea4e4 and again at the commit that holds this table, which gave the same figures. The table is that run's `spec/table.md`. The residual row takes five fixed-seed mismatch samples at each corner with the kit's mismatch models, and every other row is nominal. The comparator in these runs is its schematic, so the residual row is not yet the specification's binding figure, which needs the extracted comparator.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual output offset after calibration, ±8 mV input offset, fixed-seed mismatch | at most 15 | 6.089 | mV | fast vos=-0.008 sample 3 | 0.24903 | 6.089 | met on the schematic |
| Calibration at the typical corner, ±8 mV input offset | at most 15 | 2.8497 | mV | typ vos=-0.008 | 1.981 | 2.8497 | met on the schematic |
| Calibration at every corner, ±8 mV input offset | at most 15 | 3.5444 | mV | fast vos=0.008 | 0.96704 | 3.5444 | met on the schematic |
| Enable to a locked code within the residual | at most 10 | 6.8524 | us | slow vos=0.008 | 6.8523 | 6.8524 | met on the schematic |
| Wake with the held code, output within 15 mV of its calibrated value | at most 2 | 0.45074 | us | slow vos=-0.008 | 0.24958 | 0.45074 | met on the schematic |
| Channel gain | at least 37, at most 43 | 37.93 | dB | fast | 37.93 | 39.533 | met on the schematic |
| -3 dB bandwidth into 1 pF | at least 2 | 2.6631 | MHz | slow | 2.6631 | 3.4934 | met on the schematic |
| Supply current while calibrating | at most 260 | 115.8 | uA | typ vos=0.008 | 115.79 | 115.8 | met on the schematic |
| Supply current asleep, code held | at most 3 | 0.47437 | uA | fast | 0.0019161 | 0.47437 | met on the schematic |
| Bias within 2 % of its final current after EN | at most 1 | 0.11626 | us | slow | 0.059086 | 0.11626 | met on the schematic |
| Bias current after a slow supply ramp over the current after an EN toggle | at least 0.98, at most 1.02 | 1 |  | typ | 1 | 1 | met on the schematic |
| Model final code against the transistor run | at most 12 |  | LSB |  |  |  | not measured |
| Worst residual on the model over input offsets from -8 to +8 mV | at most 15 |  | mV |  |  |  | not measured |
| Self-checking bench of the search block around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow Liberty corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast Liberty corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left by the router | at most 0 |  |  |  |  |  | not measured |
| Spread of the 16-fold averaged code under 10 mV of supply ripple at 100 kHz, on the model | at most 2 |  | mV |  |  |  | not measured (stretch) |
| Input-referred noise from 1 kHz to 2 MHz, estimated from .noise | at most 60 | 26.723 | uV | fast | 21.545 | 26.723 | met on the schematic (stretch) |
| Output moved by a 10 C step with the code held, +8 mV input offset | at most 15 | 0.99531 | mV | typ vos=0.008 | 0.60087 | 0.99531 | met on the schematic |

In the same run, the nominal cal runs at the typical corner lock codes 504 (-8 mV) and 1543 (+8 mV). A run at +20 mV, beyond the DAC range, ended at code 2047 with OVR and LOCK 5.25 us after EN (typ, schematic, run once outside CI with `signoff sim`).

`signoff/pending` lists every row that fails above, and every part of the specification that is not built yet, each with its reason.

## Getting started

On a fresh machine with the image's tools and `PDK_ROOT` set, the calibration bench runs at the typical corner (+8 mV and -8 mV, no mismatch samples) with

```
make cal CORNER=typ
```

and the tests pass with

```
make test
```

`.ci/run` installs what is missing, builds the netlists and the Verilator library from source, runs `make test`, prints `signoff/pending` and then runs `signoff run signoff/kunoff.toml`.

The project needs `signoff`, the sign-off command installed on the machine image. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets are `make netlists`, `make cosim`, `make lint`, and one target for each bench of `signoff/kunoff.toml` (cal, wake, ac, sleep, startup, noise, drift, dac, stages, comparator), with `CORNER=typ|slow|fast` and `SAMPLES=N`.

## Operation

EN starts the bias, the stages, the DAC and the comparator. A search starts at EN's rise when CAL is high or when no code has been locked since reset, and at CAL's rise while EN is high. After WAKE_CYCLES clocks for the bias and the DAC gate line, the SAR decides bits 10 to 0 at three clocks a bit, then single-LSB steps at two clocks a step run until the decision reverses. With AVG high, 16 further single-LSB decisions follow, one a clock, and their rounded mean is locked. LOCK then rises. A code that runs into 0 or 2047 locks there with OVR.

EN low turns off the analog blocks and the clock receiver and clears the EN synchroniser at once, so LOCK falls and a search in progress is aborted. The code is held. At the next EN rise with CAL low and a locked code, the held code drives the DAC at once and LOCK rises WAKE_HELD clocks later. In the wake bench (schematic, the run under Results) the output is back within 15 mV after 0.25 us (typ) to 0.45 us (slow), and LOCK rises 2.45 us after EN, because the EN synchronisers add four clocks to WAKE_HELD's 20.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | common mode 0.75 V, offset up to ±8 mV |
| OUTP, OUTN | output | differential output, 1 pF each |
| CLK | input | 10 MHz, may run while asleep |
| RST_N | input | asynchronous reset, code to mid-scale (1024) |
| EN | input | enable, asynchronous |
| CAL | input | forces a search at EN's rise, or starts one on its own rise |
| AVG | input | locks the mean of 16 decisions (high in every bench) |
| LOCK | output | a code is locked and the output has settled |
| OVR | output | the code is at a rail |
| CODE[10:0] | output | the locked code |

| Parameter | Default | Meaning |
|---|---|---|
| WAKE_CYCLES | 11 | clocks from the synchronised EN to the first SAR trial |
| WAKE_HELD | 20 | clocks from a held-code wake to LOCK |

## Bench run times

Each run uses one ngspice thread. The times below are the wall-clock times of single runs in the `.ci/run` of commit fcea4e4, where signoff ran up to eight runs at a time on this machine. They are a record, not a test. A cal run stops 1 us after LOCK, and each corner's cal figure spans the two nominal runs and the ten mismatch samples.

| Bench | typ | slow | fast | Runs at each corner |
|---|---|---|---|---|
| ac | 1 s | 1 s | 1 s | 1, 1, 1 |
| cal | 80 s to 96 s | 75 s | 79 s | 12, 12, 12 |
| drift | 9 s | 9 s | 8 s | 1, 1, 1 |
| noise | 2 s | 2 s | 1 s | 1, 1, 1 |
| sleep | 27 s | 27 s | 28 s | 1, 1, 1 |
| startup | 48 s | 49 s | 47 s | 1, 1, 1 |
| wake | 2.3 min | 2.2 min | 2.3 min | 2, 2, 2 |

The block benches, which no row uses yet, were timed once each at the typical corner: dac 32 s and stages 3 s with `signoff sim`, comparator 2.2 min with the same deck and corner header run by hand. The whole `signoff run` took 9.3 min of wall-clock time and 68 CPU-minutes, so it needs some 35 minutes on two cores.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: bias, stage1, stage2, DAC reference and cells, comparator, clock and enable receivers |
| `spice/` | hand-written levels above them: kunoff_dac, kunoff_core, kunoff (with the search block in d_cosim) |
| `rtl/kunoff_search.sv` | the search block |
| `sim/` | the d_cosim wrapper and a behavioural stand-in of the kit's clock gate, for simulation only |
| `benches/` | ngspice decks, and `noisy_input.inc`, the seeded noisy input and its `.noise` sizing shared by cal and wake |
| `scripts/settle.tcl` | the wake and start-up settling measures |
| `tests/` | known-answer tests of the settling measures |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/design_review.rst` | faults found in the plan, their fixes and what covers them |
| `doc/design_notes.md` | design failures met, with cause and fix |
