# kunoff

kunoff is a digitally calibrated DC-offset cancellation channel for the readout of a duty-cycled sensor, on IHP SG13G2. Two NMOS gain stages give about 40 dB (the run under Results gives the figures at each corner and crossing). After EN rises, a comparator senses the sign of the output offset, a successive-approximation search sets an 11-bit code, and a PMOS current DAC steers the correction into the loads of the first stage. The channel is ready with the offset cancelled within 10 us, where an analog servo would take milliseconds. The search block keeps the code through sleep, so a later wake with CAL low needs no new search after any move of the supply within 1.08 to 1.32 V and of the temperature within -40 to 85 C since the calibration, and the output is back within 15 mV in under 2 us.

Every analog block is sg13_lv MOS and kit resistors, from 1.08 to 1.32 V over -40 to 85 C. The comparator is drawn in Magic (`layout/kunoff_comparator.tcl`), clean in the kit's KLayout DRC and matched in LVS, and every bench of the channel simulates its extracted netlist. The other blocks are schematics. The search block is synthesisable SystemVerilog. It runs in ngspice through d_cosim and Verilator, passes a self-checking bench around a real-number model of the channel and a reset test in Icarus, and its always-on and switched parts each go through the kit's stock OpenROAD flow on sg13g2_stdcell. The datasheet, `doc/datasheet.md`, is written by Tcl scripts from the sign-off runs.

![Comparator layout](doc/kunoff_comparator.png)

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

The figures below come from the `.ci/run` of commit 42241f4 on a fresh clone (8 cores, with an empty HOME), in ngspice 45, with the comparator's extracted layout (capacitance only, from `signoff`'s Magic extraction) and the schematics of every other block, with their estimated wire loads. The model rows come from the real-number model with parameters from block runs of those same netlists, and the model agreement rows compare it with a transistor calibration at +8 mV, +3 mV and -12 mV. The logic rows come from Icarus runs of the RTL and of a synthesised netlist, and the flow rows from the search block's two routed parts with their extracted parasitics. signoff labels the transistor and model rows "on the schematic" because most blocks are schematics. Each table is that run's `spec/table.md`. The residual and lock rows with mismatch take five fixed-seed samples at each corner with the kit's mismatch models, the ripple row and one model row five at typ, and every other row is nominal. In that run all three configurations ended in SIGNOFF PASS, and `signoff/kunoff.toml` caught its six planted faults (bias start-up, header clamp, late wake, rail clamp of the logic, DAC reference, model limit). Its circuits and benches are those of 2073d4f, whose `.ci/run` gave the same figures but no flow figures, as its flow bench timed out. The project's CI run of 42241f4 failed, because its model sweep gave no figure, most likely at its time-out of 5 minutes then (`doc/design_notes.md`, CI time). Only the stretch row `ripple_spread` is missed, which gates nothing and is listed in `signoff/pending`.

Both supply rows hold the search block. Asleep, `supply_asleep` is the sleep bench's whole IP at transistor level: the channel, the search block's routed always-on cells as the kit's transistor netlists, and the header cell, whose clamp holds the switched rail at 0 V asleep and whose off current bounds what the switched part can draw. The bench leaves the rail to the circuit (1.40 uA at fast, of which 0.82 uA is the always-on part with CLK running and 0.09 uA the header). Calibrating, `supply_calibrating` is the cal bench's channel, and the search block's own current comes from the flow's power analysis of its routed parts (`flow_idd_cal`, typical Liberty corner). The goal `idd_calibrating_ip_ua` holds their sum to the specification's 260 uA: 177.99 uA in that run, from the 126.23 uA of its cal bench and the 51.76 uA of its flow bench.

### The channel, `signoff/kunoff.toml`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual output offset after calibration, ±8 mV input offset, fixed-seed mismatch | at most 15 | 5.9797 | mV | fast vos=-0.008 sample 1 | 0.48584 | 5.9797 | met on the schematic |
| Calibration at the typical corner, ±8 mV input offset | at most 15 | 2.6382 | mV | typ vos=-0.008 | 2.356 | 2.6382 | met on the schematic |
| Calibration at every corner, ±8 mV input offset | at most 15 | 2.9336 | mV | fast vos=0.008 | 0.41469 | 2.9336 | met on the schematic |
| Enable to a locked code within the residual | at most 10 | 7.3524 | us | typ vos=0.008 | 7.1523 | 7.3524 | met on the schematic |
| Wake with the held code, output within 15 mV of its calibrated value | at most 2 | 0.79204 | us | slow vos=0.008 | 0.50189 | 0.79204 | met on the schematic |
| Channel gain | at least 37, at most 43 | 40.649 | dB | slow | 39.556 | 40.649 | met on the schematic |
| -3 dB bandwidth into 1 pF | at least 2 | 2.402 | MHz | slow | 2.402 | 3.1359 | met on the schematic |
| Supply current while calibrating | at most 260 | 126.23 | uA | typ vos=-0.008 | 126.1 | 126.23 | met on the schematic |
| Supply current asleep, code held | at most 3 | 1.3997 | uA | fast | 0.10127 | 1.3997 | met on the schematic |
| Bias within 2 % of its final current after EN | at most 1 | 0.44645 | us | slow | 0.30176 | 0.44645 | met on the schematic |
| Bias current after a slow supply ramp over the current after an EN toggle | at least 0.98, at most 1.02 | 1 |  | typ | 1 | 1 | met on the schematic |
| Model final code against the transistor run | at most 12 | 2 | LSB | fast vos=0.008 | 1 | 2 | met on the schematic |
| Worst residual on the model over input offsets from -8 to +8 mV | at most 15 | 3.9295 | mV | slow | 3.3308 | 3.9295 | met on the schematic |
| Self-checking bench of the search block around the model | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup or hold slack at the slow Liberty corner, 5 % derate | at least 0 | 0.3404 | ns | typ | 0.3404 | 0.3404 | met |
| Worst setup or hold slack at the fast Liberty corner, 5 % derate | at least 0 | 0.0752 | ns | typ | 0.0752 | 0.0752 | met |
| Violations left by the router | at most 0 | 0 |  | typ | 0 | 0 | met |
| Spread of the 16-fold averaged code under 10 mV of supply ripple at 100 kHz, on the model | at most 2 | 5.2405 | mV | typ sample 5 | 3.2312 | 5.2405 | missed on the schematic (stretch) |
| Input-referred noise from 1 kHz to 2 MHz, estimated from .noise | at most 60 | 27.687 | uV | fast | 21.918 | 27.687 | met on the schematic (stretch) |
| Supply current of the header cell asleep, from 1 us after HEADER_OFF rises to the end of a 100 ms sleep | at most 0.1 | 0.090606 | uA | fast | 4.8726e-05 | 0.090606 | met on the schematic |
| Switched rail at the end of a 100 ms sleep, from a full rail | at most 5 | 0.024383 | mV | fast | -0.001521 | 0.024383 | met on the schematic |
| Output moved by a 10 C step with the code held, +8 mV input offset | at most 15 | 6.263 | mV | slow vos=0.008 | 0.90446 | 6.263 | met on the schematic |
| Output moved with the code held, supply and temperature moved anywhere in their ranges, ±8 mV input offset | at most 15 | 11.57 | mV | fast vos=0.008 | 6.9133 | 11.57 | met on the schematic |
| Output moved with the code held, calibrated and woken anywhere on 1.08, 1.20 and 1.32 V by -40 to 85 C in 12.5 C steps, ±8 mV input offset | at most 15 | 11.766 | mV | fast vos=0.008 | 9.3165 | 11.766 | met on the schematic |
| Wake with the held code after the supply fell from 1.20 V to 1.08 V asleep, output within 15 mV of its calibrated value | at most 2 | 0.71657 | us | typ vos=0.008 | 0.71657 | 0.71657 | met on the schematic |
| LOCK after a wake with the held code, from EN | at most 2 | 1.6524 | us | typ vos=0.008 | 1.6523 | 1.6524 | met on the schematic |
| Lead of LOCK over the output's settling after a wake with the held code | at least 0.5 | 0.86032 | us | slow vos=0.008 | 0.86032 | 1.1504 | met on the schematic |
| Enable to a locked code, ±8 mV input offset, fixed-seed mismatch | at most 10 | 7.7524 | us | typ vos=0.008 sample 3 | 7.1523 | 7.7524 | met on the schematic |
| Supply current of the search block calibrating, typical Liberty corner, flow's power analysis | at most 260 | 51.764 | uA | typ | 51.764 | 51.764 | met (stretch) |
| Model final code against the transistor run, +3 and -12 mV input offset | at most 12 | 4 | LSB | typ vos=-0.012 | 1 | 4 | met on the schematic |
| Model final code against the transistor run, +3 and -12 mV input offset, fixed-seed mismatch | at most 12 | 2 | LSB | typ vos=-0.012 sample 4 | 0 | 2 | met on the schematic |

In the same run, the nominal cal runs at the typical corner lock codes 544 (-8 mV) and 1506 (+8 mV). A run at +20 mV, beyond the DAC range, ended at code 2047 with OVR and LOCK 5.25 us after EN (typ, schematic, an earlier design run once outside CI with `signoff sim`).

### The drawn comparator, `signoff/kunoff_comparator.toml`

DRC is clean in the kit's KLayout deck and LVS matches, both as signoff runs them, and the planted layout fault (`tests/faults/latch_cross_couple.patch`) is caught by LVS. The comparator bench takes its ICMP from kunoff_bias and ran at the three corners on the extracted netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong or missing decisions of the drawn comparator alone, small and large inputs over its input common-mode range | at most 0 | 0 |  | typ | 0 | 0 | met |

### The crossings, `signoff/crossings.toml`

The block benches run at nine crossings of the ranges that the three sign-off corners leave out: ff, tt and ss at 1.08 V and 85 C, ff at 1.08 V and -40 C, ss at 1.32 V and -40 C, tt at 1.20 V at -40 C and at 85 C, ss with the passives at bcs (1.08 V, -40 C) and ff with the passives at wcs (1.08 V, 85 C). The centring row is the project's own goal of 1.5 dB to both gain limits, met at every crossing with 0.12 dB to spare at the closest.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Channel gain | at least 37, at most 43 | 41.378 | dB | ss_high_cold | 38.678 | 41.378 | met on the schematic |
| Channel gain within 1.5 dB of the specification's limits | at least 38.5, at most 41.5 | 41.378 | dB | ss_high_cold | 38.678 | 41.378 | met on the schematic |
| -3 dB bandwidth into 1 pF | at least 2 | 2.413 | MHz | ss_high_cold | 2.413 | 3.1574 | met on the schematic |
| Input-referred noise from 1 kHz to 2 MHz, estimated from .noise | at most 60 | 30.031 | uV | ss_low_hot | 20.293 | 30.031 | met on the schematic (stretch) |
| Supply current asleep, code held | at most 3 | 1.1122 | uA | ff_low_hot | 0.10134 | 1.1122 | met on the schematic |
| Supply current of the header cell asleep, from 1 us after HEADER_OFF rises to the end of a 100 ms sleep | at most 0.1 | 0.084897 | uA | ff_low_hot | 4.8726e-05 | 0.084897 | met on the schematic |
| Switched rail at the end of a 100 ms sleep, from a full rail | at most 5 | 0.027912 | mV | ff_low_hot | -0.0018477 | 0.027912 | met on the schematic |
| Bias within 2 % of its final current after EN | at most 1 | 0.41673 | us | ss_passives_bcs | 0.24181 | 0.41673 | met on the schematic |
| Bias current after a slow supply ramp over the current after an EN toggle | at least 0.98, at most 1.02 | 1 |  | ff_low_hot | 1 | 1 | met on the schematic |
| Offset DAC in the channel: DNL at the 127/128 and 1023/1024 steps within 2 LSB, gate line within 0.5 % in 1.4 us | at most 0 | 0 |  | ff_low_hot | 0 | 0 | met on the schematic |
| Bias and gain stages in the channel: load drops, tail and pair voltages, bleed and DAC cell saturation within budget | at most 0 | 0 |  | ff_low_hot | 0 | 0 | met on the schematic |
| Comparator decisions, strobe timing and sleep | at most 0 | 0 |  | ff_low_hot | 0 | 0 | met on the schematic |

`signoff/pending` lists every row that fails above, and every part of the specification that is not built yet, each with its reason.

## Getting started

On a fresh machine with the image's tools, `PDK_ROOT` and `FLOW_HOME` set, the calibration bench runs at the typical corner (+8 mV and -8 mV, no mismatch samples) with

```
make cal CORNER=typ
```

and the tests pass with

```
make test
```

`.ci/run` installs what is missing, builds the netlists, the Verilator library and the comparator's layout from source, runs `make test`, prints `signoff/pending` and then runs `signoff run` on every configuration in `signoff/`: `kunoff.toml` (the channel, the model, the search block's benches and its flow), `kunoff_comparator.toml` (the drawn comparator, kind analog) and `crossings.toml` (the block benches at nine crossings of supply, temperature and process). It fails if any of them fails. Last, it writes the datasheet from its own run into `build/datasheet.md`, which fails on any figure that the run did not give.

The project needs `signoff`, the sign-off command installed on the machine image, Magic and KLayout for the layout, Icarus Verilog and Yosys for the logic benches, and OpenROAD-flow-scripts (`FLOW_HOME`) for the flow. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets are `make netlists`, `make cosim`, `make layout`, `make picture` (the layout PNG in `doc/`), `make lint`, `make crossings`, and one target for each bench of `signoff/kunoff.toml` (cal, wake, wake_supply, ac, sleep, startup, noise, drift, drift_grid, dac, stages, comparator, model, sweep, ripple, logic, reset, flow), with `CORNER=typ|slow|fast`, `SAMPLES=N` and `JOBS=N`. `make aon`, part of `make all`, routes the search block's always-on part alone and writes its cells as SPICE instances for the sleep bench (`build/aon/`). `make plots` makes the datasheet's curves from runs of its own, and `make datasheet` writes `doc/datasheet.md` from the last `make signoff` and `make cal-mismatch`. Three long runs stay outside CI: `make cal-offsets` (cal at typ at nine offsets from -12 to +12 mV with five samples each), `make cal-mismatch` (cal with 30 samples of another draw at every corner and both offsets) and `make switched-sleep` (the routed switched part of the search block at transistor level, asleep behind its header at the fast corner).

## Operation

EN starts the bias, the stages, the DAC and the comparator, and opens the search block's clock gate. A search starts at EN's rise when CAL is high or when no code is held, and at CAL's rise while EN is high. The search block first turns on the header of its switched part and releases that part from reset once the header cell senses the rail up, at the fourth clock after EN. Three clocks of start and WAKE_CYCLES clocks for the bias and the DAC gate line follow, so the first SAR trial comes 16 clocks after EN. The SAR decides bits 10 to 0 at three clocks a bit, then single-LSB steps at two clocks a step run until the decision reverses. With AVG high, 16 further single-LSB decisions follow, one a clock, and their rounded mean is locked. The code is written into the held word, its valid flag a clock later, and LOCK rises once the flag is stored, three clocks after the lock. A code that runs into 0 or 2047 locks there with OVR.

EN low turns off the analog blocks and the clock receiver, stops the search block's clock and clears its synchronisers at once. LOCK falls, the header turns the switched part off, and every line from it is isolated. A search in progress is lost and runs again at the next wake, while a code whose LOCK has risen is always held. Asleep no flop is clocked, and CLK reaches only the clock gate. At the next EN rise with CAL low and a held code, the held code drives the DAC as soon as the switched part leaves reset, and LOCK rises WAKE_HELD clocks after the start, 17 clocks or about 1.65 us after EN. OVR rises with it when the held code is 0 or 2047. The wake bench holds LOCK within 2 us of EN and at least 0.5 us after the output has settled (rows `wake_relock` and `wake_lock_lead`).

The wake bench (`benches/wake.sp`) calibrates, sleeps for 1 us and wakes with CAL low. The header's clamp takes the switched rail under 5 mV within 50 ns of EN's fall, and the bench prints the rail at the wake (under 0.03 mV at every corner). Asleep both outputs sit at VDD, so the differential output is near 0 V, inside its band, and on its own it would read a channel that never wakes as settled. The measure (`settle.tcl wake`) therefore holds three signals to a band around their own means over the last 0.5 us before sleep: the differential output within 15 mV, and the drop of OUTP and of OUTN below VDD each within 50 mV. It judges the drops rather than the outputs so that a supply that moves asleep is not read as an unsettled output. Each output moves 0.21 V (fast) to 0.27 V (slow) between VDD and its value at a good wake, and each enters its 50 mV band before the differential output enters its own, so the band changes no figure of a good wake. The wake has settled at the last instant at which any of the three is outside its band, in the 4.05 us that the bench runs after the wake (the measure asks for 4 us at least), and the measure fails without a figure when a signal ends outside its band or LOCK did not rise before the sleep. The planted fault `tests/faults/vbp_wire_load_six_picofarads.patch` writes the VBP wire load as 6p, so the outputs come back late after each wake while the differential output stays in its band. On it the measure reads 2.62 us at slow, and 0.97 us (typ) and 0.70 us (fast), which pass (`signoff sim signoff/kunoff.toml wake` on a patched copy of 4cd3b81, schematics with the extracted comparator).

A held code serves wherever the supply and the temperature go between calibration and wake, within 1.08 to 1.32 V and -40 to 85 C, wherever in those ranges the calibration took place. The drift bench (`benches/drift.sp`) finds the code that nulls the output on operating points of kunoff_core at the corner's own supply and temperature, then runs it at 1.08, 1.20 and 1.32 V and from -40 to 85 C in 12.5 C steps, the supply alone, the temperature alone and both. The row `held_code_moved` holds the largest move of the output to 15 mV at every corner and ±8 mV, and the row `held_code_drift` a 10 C step. The drift_grid bench (`benches/drift_grid.sp`) lets the calibration fall on any point of that grid as well: it reads the output at two codes on each of the 33 points, finds each point's held code and the move of every pair of points on that linear model, and runs the three worst pairs with their own search. Its row `held_code_anywhere` holds the largest move to 15 mV at every corner and ±8 mV. The bench `benches/wake_supply.sp` calibrates the whole channel at typ, lowers the supply to 1.08 V over 1 us while EN is low and wakes with CAL low, and its row `wake_supply_moved` holds the wake to 2 us. In the run under Results the held code moves the output by at most 11.57 mV from the corner's own calibration and 11.77 mV from a calibration anywhere on the grid (both fast, +8 mV), and the wake after the supply move settles in 0.72 us, on the schematics with the extracted comparator. The correction Idac/gm1 still bows over temperature by about 1 %, and the bias puts the bow's lowest point inside the range at every corner (`doc/design_notes.md`, Held code over supply and temperature).

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | common mode 0.50 V from 1 kOhm a side, offset up to ±8 mV |
| OUTP, OUTN | output | differential output, 1 pF each |
| CLK | input | 10 MHz, may run while asleep |
| RST_N | input | asynchronous reset, code to mid-scale (1024); hold low while the supply comes up, since the held code has no power-on reset (otherwise wake the first time with CAL high) |
| EN | input | enable, asynchronous |
| CAL | input | forces a search at EN's rise, or starts one on its own rise |
| AVG | input | locks the mean of 16 decisions (high in every bench) |
| LOCK | output | a code is locked and held, and the output has settled |
| OVR | output | the code is at a rail |
| CODE[10:0] | output | the held code, valid while LOCK is high |

| Parameter | Default | Meaning |
|---|---|---|
| WAKE_CYCLES | 9 | clocks from the switched part's decision to search to the first SAR trial |
| WAKE_HELD | 10 | clocks from the switched part's decision to hold to LOCK |

## Model

`model/kunoff_model.sv` is a real-number model of the channel around the same search block RTL, for Icarus (`iverilog -g2012`). The chain's differential output settles, stage by stage, toward

VOUT = A2 · lim2(A1 · lim1(VIN + vn - vos_chain - ks (VDD - vdd) - Idac(code) / gm1))

where each stage has its own pole (tau1, tau2) and its own differential swing (limit1, limit2), and vn is white input noise of the density from `.noise`. Idac(code) sums the currents of the 37 DAC cells (15 of 128 units, 15 of 8, and 4, 2 and 1 unit cells on LSB[2], LSB[1] and LSB[0]). Each cell adds its weight when its line is high and subtracts it when low, so a code above mid-scale lowers VOUT. CMP is VOUT - vos_cmp - kc (VDD - vdd) > 0, strobed on CLK's fall while CMP_EN is high and held otherwise. With EN low the output is zero, as both outputs sit at VDD, and after EN's rise it comes back with the two poles.

| Item | Value |
|---|---|
| Ports | `CLK, RST_N, EN, CAL, AVG` (logic in), `VIN` (real, differential input in V), `VDD` (real, supply in V), `VOUT` (real, differential output in V), `CMP, LOCK, OVR` (logic out), `CODE[10:0]` |
| Parameter file | `+params=FILE`, one `name value` pair a line in SI units, read at time 0. A missing plusarg, file or parameter is a `$fatal` |
| Noise | `+noise_seed=N`, 0 turns it off |
| Ideal code | `settled_output(vin, vdd, code)` returns the noise-free settled VOUT, so a bench can scan codes through `dut.settled_output(...)` |
| Time step | 1 ns for the analog state |

`model/model_params.tcl` writes the parameter file from two short ngspice runs of kunoff_core at the bench's own corner and mismatch sample, with the kit's models and the run's netlists (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`). Every block is biased by kunoff_bias and loaded by its next stage, as in the channel. The chain run finds the input that nulls the output at codes 512, 1024 and 1536, reads every cell's current from its two switches at the mid-scale null, and runs `.ac` for A1, A2 and the two poles, `.ac` with the source on VDD for ks, and `.noise` for the density at 1 MHz. gm1 is the DAC current change between codes 512 and 1536 over the shift of the null, which is the transconductance that the DAC current meets (165.7 uS at typ, against 166.1 uS from the pair's devices). The comparator run reads the preamplifier's gain, offset and supply term at the null. The latch's own offset, divided by the preamplifier's gain, is left out. Each run takes about 13 s at typ. A parameter that is missing, not a number, exactly zero or outside its physical range fails the script with the block and the parameter named. Without mismatch the circuit is symmetric, so vos_chain, vos_cmp, ks and kc come out as the solver's residue (7e-9 V, 7e-12 V, 3e-6 and 7e-10 at typ) and only their bound is checked, while the mismatch samples give the real terms.

The three benches are command benches of `signoff/kunoff.toml`, and each makes its own block runs (`make model`, `make sweep`, `make ripple`, with `CORNER=`).

| Bench | What it runs | Figures |
|---|---|---|
| model | the model's calibration at the row's offset (noise seed 1), and `benches/cal.sp` on transistors at the same corner and offset | `code_error_lsb`, `dac_range_mv` (± range at the input), `dac_lsb_uv` |
| sweep | the model with noise at 33 offsets from -8 to +8 mV and noise seeds 1 to 4, 132 calibrations | `residual_mv`, the worst magnitude of the settled output at the locked code, and `sweep.dat` in the run folder (offset, seed, code, OVR, lock time, residual) |
| ripple | 16 calibrations at +8 mV with 10 mV amplitude at 100 kHz on VDD, each started at another ripple phase, AVG high, noise seed 1 | `spread_mv`, the spread of the settled outputs at the 16 locked codes |

`model_agreement` runs at +8 mV, where the model locks 28 codes from the null at code 1536 that fixes gm1, so the model's poles, limits, noise and comparator hardly move its figure. Two rows of our own hold the model to 12 LSB of the transistors at +3 mV, between the fit points, and at -12 mV, beyond them: `model_agreement_off_fit` nominal at every corner, and `model_agreement_off_fit_mismatch` with the five samples at typ, since each model run repeats a transistor calibration. At typ the model locks 1204 against the transistors' 1206 at +3 mV and 298 against 300 at -12 mV (`signoff sim signoff/kunoff.toml model --corner typ --at vos=0.003` and `--at vos=-0.012`, commit bb26592, schematics with the extracted comparator). With the first two mismatch samples at -12 mV the model locks 266 and 238 against 266 and 236 (`--samples 2 --at vos=-0.012`, same commit). The slow and fast corners of these rows have not been run outside CI.

The planted model fault `tests/faults/model_limit_sign.patch` gives the stage limit's lower clamp the wrong sign. The model then locks the same codes as before at +8 mV at every corner, while at -12 mV it runs to code 2047 (1747 LSB from the transistors at typ), and the sweep reads 779 mV at the slow corner, where limit2 is 0.78 V against a chain gain of 108 (`signoff sim` of `model` at typ and of `sweep` at all three corners on a patched copy, commit bb26592). Its fault entry names the sweep, which takes a minute a corner against three for the model bench.

### Model results

All figures here come from the model, with parameters from block runs on the schematics and the extracted comparator, except `transistor_code`, which is the schematic's cal run inside the model bench.

| Corner | Model code | Transistor code | code_error_lsb | dac_range_mv | dac_lsb_uv | Sweep residual_mv |
|---|---|---|---|---|---|---|
| typ | 1505 | 1506 | 1 | ±17.03 | 16.63 | 3.67 |
| slow | 1463 | 1464 | 1 | ±18.61 | 18.18 | 3.93 |
| fast | 1549 | 1551 | 2 | ±15.58 | 15.22 | 3.33 |

The rows come from the model and sweep benches in the `.ci/run` of commit 42241f4. A model run there took 7.6 to 12.5 min, nearly all of it the transistor calibration, and a sweep run 4.5 to 5.0 min (its block runs, then 132 model calibrations), beside the channel's other runs.

The ripple bench at typ with the five mismatch samples gives a spread of 3.23 to 5.24 mV in the same run (3.02 to 4.79 mV in `signoff sim signoff/kunoff.toml ripple --corner typ` at commit 0d425fd, on the earlier bias), so the stretch row `ripple_spread` (at most 2 mV) is missed. The spread is the input noise's, about two to three output LSB (1.7 mV each at typ) over 16 calibrations, and not the ripple's. The measured supply terms are small (ks from -8.5e-5 to 3.8e-5 over the samples, 10 mV of ripple giving under 1 uV at the input against a 16.6 uV LSB). With ks and kc doubled in a copy of the parameter file of sample 3 (`vvp` of the ripple bench run by hand on that file, outside CI), the same bench moved one of the 16 codes (1506 to 1505) and left the spread at 4.79 mV, and for sample 4 it stayed at 3.02 mV. With them 100 times larger the spread reads 12.87 mV (sample 3) and 6.47 mV (sample 4), so the supply path is live but doubling does not move the figure.

## Bench run times

The whole `.ci/run` of 42241f4 took 89.7 min on 8 cores, with the channel's configuration on 12 job slots beside the others on 4: the channel's rows 68.2 min and its six faults 19.9 min, the crossings' rows 44.1 min and the comparator's configuration 3.2 min beside them. In that run, with up to 16 runs sharing the 8 cores, a drift run took 2.2 to 3.2 min, a drift_grid run 10.6 to 12.1 min (117 operating points), the wake after the supply move 9.4 min, a startup run 1.1 to 1.3 min and a nominal cal run 9.1 to 9.5 min. The project's CI run of the same commit took 99.9 min and failed on the model sweep (see Results). The `.ci/run` of 45fa6fc, with the same figures, gave the channel 18 job slots and took 91.3 min, so it is back on 12 (`doc/design_notes.md`, CI time). The whole runs at 062c31d to 7aa8711, before drift_grid, took 38.9 to 58.5 min, among them 45.7 min at 062c31d (the channel's rows 35.7 min and its faults 8.7 min, the crossings 28.0 min and the comparator 1.7 min) and 44.6 min at 1164c2c (35.9, 7.3, 27.8 and 1.7 min). CI is over the 45 min budget, so `signoff/pending` keeps ci_time, and `doc/design_notes.md` (CI time) gives the earlier runs. The table below is from the older run of c65355c, before the search block's split, and is a record, not a test.

Each run uses one ngspice thread. The times below are the wall-clock times of single runs in the `.ci/run` of commit c65355c, from each run folder's creation to its log's last write, where signoff ran up to eight runs at a time on this machine. They are a record, not a test. A cal run stops 1.52 us after LOCK, and each corner's cal figure spans the two nominal runs and the ten mismatch samples. The model bench's time is nearly all its transistor calibration, and the flow's is ORFS with its detailed routing.

| Bench | typ | slow | fast | Runs at each corner |
|---|---|---|---|---|
| ac | 3 s | 2 s | 2 s | 1, 1, 1 |
| cal | 121 s to 143 s | 126 s to 155 s | 132 s to 162 s | 12, 12, 12 |
| drift | 11 s | 13 s | 13 s | 1, 1, 1 |
| noise | 2 s | 3 s | 4 s | 1, 1, 1 |
| sleep | 66 s | 64 s | 50 s | 1, 1, 1 |
| startup | 93 s | 94 s | 81 s | 1, 1, 1 |
| wake | 4.6 min | 4.5 min | 4.6 min | 2, 2, 2 |
| model | 178 s | 157 s | 166 s | 1, 1, 1 |
| sweep | 67 s | 65 s | 64 s | 1, 1, 1 |
| ripple | 27 s to 29 s | | | 5 samples |
| logic | 45 s | | | 1 |
| reset | 3 s | | | 1 |
| flow | 173 s | | | 1 |

The wake bench was shortened afterwards without changing what it measures: EN rises at 0.3 us instead of 1 us, the noise stops as LOCK rises, EN falls for the sleep at 8.6 us instead of 11 us, and the run ends 5 us after the wake, 17.6 us in all against 20 us. Run side by side at typ (+8 mV) on this machine, the old bench (commit a9723a1) took 230 s and the new one (commit bb26592) 203 s, each from its deck's writing to its log's last write. The sleep bench of the whole IP took 2.2 to 2.9 min a corner at 44f973b in `signoff sim`, with three runs at a time.

In the same run the crossings' spec check took 4.5 min, the channel's 18.4 min and its three faults 2.8 min, and the comparator's configuration about 3 min. The whole `.ci/run` took 26.5 min at c65355c and 27.1 min at 3247588. The last run, at cca9dd0, whose circuits, logic and benches are those of 3247588, took 35.5 min and gave the same verdicts, with every check some 35 % slower (the channel's spec check 25.2 min against 18.6 min). No other job of ours ran on the machine then, and the cause was not found. The 30 min that CI aims at is therefore not held with margin, and `signoff/pending` lists it.

## Search block

The search block is split in two, joined by `rtl/kunoff_search.sv`. The switched part sits on a rail that the header cell (`xschem/kunoff_header.sch`) switches off asleep, when only the always-on part and the header's off current draw.

| Part | File | Supply | Content |
|---|---|---|---|
| always-on | `rtl/kunoff_search_aon.sv` | VDD | the clock gate on EN, the EN and rail synchronisers, HEADER_OFF, the isolation of the lines that it reads from the switched part, the held word |
| switched | `rtl/kunoff_search_core.sv` | the header's rail | the CAL synchroniser, the search, the held-wake count, the writes of the held word, the DAC lines and CMP_EN |

EN reaches only the GATE of the kit's clock gate and the clear of the four synchroniser flops. The EN pair turns the header on at the second gated clock, and the rail pair takes RAIL_UP from the header cell's rail sense and releases the switched part at the fourth. Asleep the header cell clamps the switched rail to VSS, so every line from the switched part sits at 0 V. Each line that an always-on cell reads (LOCK, OVR, the two writes, the code word and its flag) meets an isolation gate with the rail pair's output as its first cell, so it is steady while the rail is down or coming up. The code word comes inverted and is isolated by NANDs, which leak about a tenth of an AND with both inputs low. The DAC lines and CMP_EN reach only the DAC cells and the comparator, which are off asleep, so they leave the switched part unisolated. In simulation the top holds every line from the switched part low while the clamp holds its rail, and unknown where its cell drives it high while the rail comes up, so a line that misses the isolation shows as X in the Icarus benches. `flow/isolation.tcl`, run by `make test` on the routed always-on netlist, fails where a line from the switched part reaches any cell but its isolation. The switched part starts again at every wake and takes the held code at its first clock.

| Held word | Cells | Clock gate | Written |
|---|---|---|---|
| CODE[10:0] | 11 `sg13g2_dlhrq_1`, bit 10 stored inverted so that RST_N leaves 1024 | `code_gate` | at a lock, while the flag is low |
| valid flag | 1 `sg13g2_dlhrq_1` | `flag_gate` | cleared when a search starts over a held code, set a clock after the code is written |

Each clock gate opens from a registered write of the switched part, and its latches are transparent in the high half of the gated clock. An EN fall isolates the data lines at once and can leave a runt of the gated clock at a CLK rise. A write that it cuts therefore spoils only the group being written, a code under a low flag or the flag over an intact code, and a held code is never lost or mixed.

The logic bench (`benches/kunoff_logic_tb.sv`, run by `benches/logic_bench.tcl`) runs the three RTL files inside the real-number model in Icarus, with the kit's cell models and the model's parameters from block runs of its own at typ. Each of its 123 cases reports its own pass or failure by name. They cover calibrations from -16 to +16 mV with AVG high and low (the code within a few LSB of the model's ideal code, LOCK within 10 us), offsets of +20 and -20 mV beyond the DAC range (LOCK with OVR at the rail, and again after a held wake), a 60 ns EN low pulse, CAL lowered while asleep, raised during a search and raised while locked, RST_N at any time, and held-code wakes. EN falls and rises at 0, 1, 25, 49, 50, 51, 75 and 99 ns after a CLK rise during a search, around each write of the held word at its end, while locked, during a held wake and as a search clears the flag, and each case checks that the held code comes back unchanged or that a new search runs when the lock had not completed. Further cases take RAIL_UP 150 ns to 1.5 us late, let it fall before it has risen, keep it up through sleep or drop it soon after the header turns off. Over the whole run the bench counts X or Z on the outputs, the header line and the pins of the held word's latches, releases of the switched part with its rail down, and rises of the gated clock asleep. The model's rail times (`rail_rise_ns`, `rail_fall_ns`) are set by the bench for those cases.

The reset bench (`benches/kunoff_reset_tb.sv`, `benches/reset_bench.tcl`) holds RST_N with every other input unknown or toggling, RAIL_UP included, then lets RAIL_UP follow HEADER_OFF, and counts the outputs that are X or Z. It runs the RTL with the kit's `sg13g2_slgcp_1` and `sg13g2_dlhrq_1`, and a netlist that Yosys (`read_slang` with SYNTHESIS defined, so the X model stays out) maps onto sg13g2_stdcell in the same run, both with the kit's cell models.

`flow/flow.tcl` runs the kit's stock OpenROAD flow on the search block's two parts as two blocks: the always-on part (`kunoff_search_aon`, on VDD) and the switched part (`kunoff_search_core`, on the rail behind the header). Both take `flow/config.mk` (with `KUNOFF_PART=aon` or `core`) and an SDC of their own (`flow/kunoff_search_aon.sdc`, `flow/kunoff_search_core.sdc`), in which a line that crosses between the parts leaves its source within 40 ns and reaches the other part at 60 ns of the 100 ns period. The always-on part has a fixed 100 um core 20 um inside its die, for the platform's power ring, and no port buffers, and the flow fails if the free clock reaches any of its cells but the clock gate. The flow times both routed parts with their extracted parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with 5 % derates, and each figure is the worse of the two parts. The calibrating current is the sum of both parts' power at the typical Liberty corner on the switching of the two routed netlists in Icarus, connected as in the RTL with RAIL_UP following HEADER_OFF (`flow/kunoff_search_activity.v`). The calibration runs toward each code that the design locks at typ (1506 at +8 mV, 544 at -8 mV), and the larger current counts. In `signoff sim signoff/kunoff.toml flow` at commit 4699cd1 the worst slack was 0.317 ns (slow) and 0.100 ns (fast), both hold in the always-on part, with no router violation, and the search block drew 49.8 uA calibrating (49.82 and 49.70 uA toward 1508 and 540, the codes locked then). On commit 2073d4f, whose typical locks are 1506 and 544, the same command gave the same slacks (0.3404 ns slow, 0.0752 ns fast) with no router violation, and 48.67 and 51.76 uA toward the two codes, so the search block draws 51.8 uA calibrating. Its switched part's detailed routing clears its last violation in its 19th iteration, and the whole command took 11.7 min with few runs beside it. The flow also prints the always-on part's Liberty current asleep, which leaves out the leakage hot at the fast corner. AVG has no synchroniser, so it must be held while EN is high, as every bench holds it.

The sleep bench (`benches/sleep.sp`) holds the search block at transistor level. It simulates the channel, the cells of the routed always-on part as the kit's transistor netlists (`build/aon/kunoff_search_aon.spice`, which `make all` routes and writes with `flow/spice_instances.tcl`), and the header cell, whose rail is left to the circuit. As in the channel's decks, 10 pF and an always-off NMOS of 1200 um stand in for the switched cells' rail capacitance and leakage, and the lines from the switched part leave kit buffers on that rail, so they follow it as the switched part's own cells would. Asleep the header's clamp holds the rail at VSS, and the header's off current, which then flows through the clamp, bounds what the switched part can draw. The bench writes code 1706 with its valid flag through the isolated write lines, drops EN, and averages the supply current from 2 to 3.5 us with CLK at 10 MHz. It prints `idd_ua` only if the latches still hold the code, and beside it the always-on part's share (`idd_always_on_ua`) and the header's (`idd_header_ua`). The figures below come from the sleep runs of the `.ci/run` of commit 6171dbe, at each corner of `signoff/kunoff.toml` and `signoff/crossings.toml`, on the schematic header, the routed always-on cells at transistor level and the extracted comparator.

| Corner | Whole IP (uA) | Always-on part (uA) | Header (uA) |
|---|---|---|---|
| typ | 0.167 | 0.149 | 0.0016 |
| slow | 0.101 | 0.097 | 0.00006 |
| fast | 1.399 | 0.823 | 0.090 |
| worst crossing, ff at 1.08 V and 85 C (passives bcs or wcs) | 1.112 | 0.584 | 0.085 |

The whole switched part (970 cells) ran once outside CI behind its header at the fast corner (`make switched-sleep` at 6e16983, schematic header). The clamp holds its rail at 0.024 mV, and the header and switched part draw 90.21 nA, the header's bound to within 0.01 nA. `doc/design_notes.md` gives every corner, the header's sizes and this run.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: bias, stage1, stage2, DAC reference and cells, comparator, clock and enable receivers, and the header of the search block's switched rail |
| `layout/` | the comparator's Magic script, the EXTBlock step and the picture script |
| `spice/` | hand-written levels above them: kunoff_dac, kunoff_core, kunoff (with the search block in d_cosim), and kunoff_buffer, the standard-cell stage at the search block's CMP input |
| `rtl/` | the search block: its top (`kunoff_search.sv`), always-on part (`kunoff_search_aon.sv`) and switched part (`kunoff_search_core.sv`) |
| `model/` | the real-number model, its calibration bench for Icarus, the block runs that give its parameters (`model_params.tcl`), its three benches (`model_bench.tcl`) and their measures |
| `flow/` | the OpenROAD flow settings of the search block's two parts and their SDCs, the flow bench (`flow.tcl`, timing and power at the Liberty corners), its report readers, the activity bench for its power analysis and the converter of a routed netlist into SPICE instances (`spice_instances.tcl`) |
| `sim/` | the d_cosim wrapper and behavioural stand-ins of the kit's clock gate and latch, for simulation only |
| `benches/` | ngspice decks (among them `sleep.sp`, the whole IP asleep, and `switched_sleep.sp`, the long run of the switched part), `noisy_input.inc` (the seeded noisy input and its `.noise` sizing shared by cal and wake), and the search block's Icarus benches with their drivers and measures (`logic_bench.tcl`, `reset_bench.tcl`, `icarus.tcl`, `icarus_cells.tcl`, `logic_results.tcl`, `unknown_outputs.tcl`) |
| `scripts/` | what several views share: the wake and start-up settling measures (`settle.tcl`), the datasheet writer with its text, and the plot script |
| `doc/datasheet.md` | the datasheet, written by `make datasheet`, with the plots `doc/datasheet_*.png` from `make plots` |
| `tests/` | known-answer tests of every measure (settling, model, logic results, unknown outputs, flow reports, datasheet), of the netlist converter and of the model, their inputs under `tests/cases/`, and the planted faults under `tests/faults/` |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the pending list |
| `doc/design_review.rst` | faults found in the plan, their fixes and what covers them |
| `doc/design_notes.md` | design failures met, with cause and fix |
