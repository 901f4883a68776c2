# kunoff

kunoff is a digitally calibrated DC-offset cancellation channel for the readout of a duty-cycled sensor, on IHP SG13G2. Two NMOS gain stages give 40 dB. After EN rises, a comparator senses the sign of the output offset, a successive-approximation search sets an 11-bit code, and a PMOS current DAC steers the correction into the loads of the first stage. The channel is ready with the offset cancelled within 10 us, where an analog servo would take milliseconds. The search block keeps the code through sleep, so a later wake with CAL low needs no new search and the output is back within 15 mV in under 2 us.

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

All figures come from the schematic (xschem netlists with estimated wire loads) in ngspice 45. They were made by `signoff run signoff/kunoff.toml` on the commit that holds this table, and the table is that run's `spec/table.md`. Mismatch samples use the kit's mismatch models with fixed seeds.

RESULTS_TABLE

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

EN low turns off the analog blocks and the clock receiver and clears the EN synchroniser at once, so LOCK falls and a search in progress is aborted. The code is held. At the next EN rise with CAL low and a locked code, the held code drives the DAC at once and LOCK rises WAKE_HELD clocks later.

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

Each run uses one ngspice thread. The times below are the wall-clock times of single runs on this project's machine (2 cores), as a record and not as a test.

BENCH_TIMES

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: bias, stage1, stage2, DAC reference and cells, comparator, clock and enable receivers |
| `spice/` | hand-written levels above them: kunoff_dac, kunoff_core, kunoff (with the search block in d_cosim) |
| `rtl/kunoff_search.sv` | the search block |
| `sim/` | the d_cosim wrapper and a behavioural stand-in of the kit's clock gate, for simulation only |
| `benches/` | ngspice decks |
| `scripts/settle.tcl` | the wake and start-up settling measures |
| `tests/` | known-answer tests of the settling measures |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/design_review.rst` | faults found in the plan, their fixes and what covers them |
| `doc/design_notes.md` | design failures met, with cause and fix |
