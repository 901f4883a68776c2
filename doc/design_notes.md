# Design notes

Failures met while designing, each with its cause and its fix. Figures are from the schematic at the corner named, from the block benches (`benches/dac.sp`, `benches/stages.sp`, `benches/comparator.sp`) or the channel benches.

## Bias and gain stages

- The L = 0.5 um mirrors of the first cut ran in weak inversion and copied the bias 50 % off at the fast corner, because DIBL moved their drain current with VDS. The mirrors are now L = 2 um, and the VBN lines are stacked so that mirror and copy see the same VDS.
- Asleep, 2.6 uA leaked through the bias resistor at the fast corner, since its foot sat at VSS with the core nodes pulled apart. A switch (MEN) now sits under the resistor and opens with EN.
- The stage tails leaked 0.35 uA at the fast corner asleep. They are stacked two high, so the off device sees half the drain voltage.
- Start-up took 1.0 us at the slow corner with a 1100 um2 beta-multiplier core, whose gates the start-up branch had to charge. The core was cut to 8 um / 64 um (L = 2 um) and settled in 0.11 us (typ). It is now 16 um / 128 um with PMOS mirrors of L = 2 um (see Held code over supply and temperature), and settles in 0.24 us to 0.45 us (slow) over the corners and crossings in the startup bench (`signoff sim` of the startup bench in both configurations, on the bias of Calibration anywhere in the ranges). The same core with PMOS mirrors of L = 4 um took 0.98 us (typ) to 1.08 us (slow).
- With a PTAT-only bleed, stage1's load drop ran from 0.17 V (slow) to 0.51 V (fast), outside the 0.25 to 0.45 V budget. The VBP line now mixes a PTAT half with a VGS/R half, and the drop reads 0.25 V (slow) to 0.45 V (fast). The same mixed bleed keeps stage2's drop from peaking hot.
- Stage1's pole sat at 25 to 29 ns because of the Miller capacitance of a 40 um stage2 input pair. That pair is now 12 um / 1 um, and its tail was raised to keep stage2's gain, so stage2 takes 30.8 uA against its 28 uA budget.
- Stage2 was short of gain because of its pair's output resistance. Its pair is L = 1 um, with a larger load.
- The DAC current followed the PTAT bias while gm1 stays flat, so a held correction moved with temperature. The bias now feeds the DAC reference VGS over an rppd resistor plus a PTAT share. The DAC range referred to the input, which scales every held correction as Idac/gm1 does, moves by +1.4 % at -40 C and -0.05 % at 85 C against 27 C at typ (17.69, 17.45 and 17.44 mV, `signoff sim signoff/kunoff.toml dac --corner typ --at temp=-40,27,85` at 4cd3b81, schematic). A held code at ±8 mV moves the output by at most 1.0 mV for a 10 C step at typ and 2.8 mV at slow (drift bench).

## Held code over supply and temperature

A held code stopped cancelling the offset once the supply or the temperature moved from the calibration's. With ±8 mV at the input, the drift bench (operating points of kunoff_core at the code that nulls the output) read up to 52.9 mV at typ, 89.9 mV at slow and 42.0 mV at fast after moves within 1.08 to 1.32 V and -40 to 85 C, and the whole channel woken at typ after the supply fell to 1.08 V asleep settled 33.7 mV from its calibrated value (`signoff sim` of drift and wake_supply at 9f2038f on the earlier bias, schematics with the extracted comparator).

- Cause: the correction referred to the input is Idac/gm1, and it moved by about 4 % per 120 mV and by 1 to 3 % over temperature. XMIDAC's drain sat on the DAC gate line, which follows VDD, while XMND sat at its own VGS, so their ratio read 16.0 to 18.0 for a nominal 14 from 1.08 to 1.32 V. The beta multiplier's current also followed VDD, by 7 % over the range, through MN2's drain on pcore and the L = 1 um PMOS mirrors, and gm1 followed it. The old drift bench moved only the temperature, and only by 10 C.
- Fix: MN2 is cascoded, every PMOS copy of the core current is L = 2 um, and the IDAC mirror (MND and MIDAC at L = 8 um) has a cascode on each side, biased from MPC, MCN and RC, so both bottom devices sit at the same 0.15 to 0.3 V. The DAC reference is VGS/R2 plus a PTAT share that MPD sets against MPG. Over supply alone the held code now moves the output by at most 1.8 mV at typ and 1.2 mV at fast (10.4 mV at slow, from 1.08 V to 1.32 V at -40 C).
- The bleed line had taken its VGS/R half from the node that R2 now shares with the DAC reference, so the load drops moved by 20 to 30 mV and stage2's fell under 0.18 V at ff, 1.08 V, 85 C. The bleed line has its own VGS/R branch again (MPV, MNV, RV), and stage2's bleeds were rebalanced (MBP and MBN 20 um, MNL and MNLB 1.2 um), so both drops hold their budgets at every corner and crossing (table under Gain stages at the crossings).

Three attempts reached the design as it stands. Each was judged on the drift bench at the three corners and ±8 mV, with the schematics and the extracted comparator; the design runs live under `build/design/`.

1. Cascodes on MN2 and the IDAC mirror with VBN as their gate, and PMOS mirrors at L = 4 um. At typ and +8 mV, the supply moves fell to 3 to 6 mV at 27 C, but VBN is only 0.34 V, so the cascoded drains sat at 40 to 120 mV and the mirror ran in triode, and the moves over temperature grew to 38 to 75 mV.
2. A cascode bias of its own (a diode over RC), and the PTAT share of the DAC reference tuned by MPD. Judged at the ends of the ranges, the best tuning left 22 to 24 mV, because the share of the VGS/R2 term depends on the process: its magnitude follows VT while the core current follows the inversion level, so the slope over temperature differed by 4 % between the slow and fast corners.
3. The core at half its density (MN1 16 um, MN2 128 um) and R2 shortened until the slopes of the slow and fast corners agreed, with MPG at 5/4 of a unit so that MNX stays on at ss, -40 C. Judged at the ends of the ranges only, this gave 10 mV. Judged over the whole ranges in 12.5 C steps, the correction bows between its ends, and the slow corner read 16.9 mV at 1.32 V and -15 C where MNX was nearly starved. With MPG at 5/4 and the share retuned, the worst move is 13.7 mV. PMOS mirrors of L = 4 um gave similar moves but started the bias in 1.08 us at slow, so they are L = 2 um.

The table comes from `signoff sim signoff/kunoff.toml drift --corner typ,slow,fast --at vos=0.008,-0.008` on the circuits of 4cd3b81 (`build/chk_drift2`), schematics with the extracted comparator. Each figure is the worst over both offsets.

| Corner of the calibration | Supply moved alone (mV) | Temperature moved alone (mV) | Both moved (mV) | 10 C step (mV) |
|---|---|---|---|---|
| typ (tt, 1.20 V, 27 C) | 1.8 | 13.0 | 13.7 | 1.0 |
| slow (ss, 1.08 V, -40 C, wcs) | 10.4 | 4.2 | 12.0 | 2.8 |
| fast (ff, 1.32 V, 85 C, bcs) | 1.2 | 12.9 | 10.3 | 2.7 |

The correction still bows over temperature by about 1.5 %, so a move across the whole temperature range takes most of the 15 mV. MNX carries some 0.12 uA at ss, -40 C against 1.3 uA from MPG, and the slow corner's curve bends there. The whole channel woken at typ after the supply fell from 1.20 V to 1.08 V asleep settles in 0.73 us (`signoff sim signoff/kunoff.toml wake_supply --corner typ`, `build/ws1`).

### Calibration anywhere in the ranges

The drift bench calibrates only at each corner's own supply and temperature. A calibration can take place anywhere in 1.08 to 1.32 V and -40 to 85 C, and with the calibration at 1.08 V and warm and the wake at 1.32 V and cold the held code moved the output by up to 17.17 mV. The drift_grid bench (`benches/drift_grid.sp`) reads kunoff_core's output at two codes on each point of the drift bench's grid, finds each point's held code and every pair's move on that linear model, and runs the three worst pairs with their own search. Before the change its row `held_code_anywhere` read 16.62 and 17.08 mV at typ (calibrated at 1.08 V and 47.5 C, woken at 1.32 V and -40 C), 16.66 and 17.17 mV at slow (1.08 V and 72.5 C to 1.32 V and -27.5 C) and 13.42 and 13.47 mV at fast, at +8 and -8 mV (`signoff sim signoff/kunoff.toml drift_grid --corner typ,slow,fast --at vos=0.008,-0.008` at 097ba45, `build/chk_grid1`, schematics with the extracted comparator). The linear model read within 0.04 mV of the exact runs, 0.52 mV at slow and -8 mV.

- Cause: the correction referred to the input, Idac/gm1, bowed over temperature with its lowest point near 47.5 C at typ and 72.5 C at slow, and rose with the supply when cold. The design runs (`build/design/explore`, operating points of kunoff_core at a fixed code, +8 mV, the input offset that the code cancels found from two input offsets) split it as follows. The DAC mirror, an L = 2 um reference diode into L = 16 um cells, lost (the DAC alone from an ideal reference current at 1.20 V) 5.0 % (tt), 4.2 % (ss) and 5.6 % (ff) of its ratio from -40 to 85 C, gm1 moved by -1.4 %, +0.3 % and -2.5 %, and the bias's PTAT share cancelled the sum at typ alone, so each corner kept its own slope. From 1.08 to 1.32 V at -40 C, gm1 rose by 2.7 % (typ) and the IDAC sink by 3.3 %, 2.1 % of it in its own mirror: MND and MIDAC sat at 0.13 to 0.14 V, near triode, and the L = 1 um output cascode let MIDAC's drain rise by 11 mV as the gate line rose with VDD.
- Fix: the IDAC mirror's cascodes MNDC and MIDACC are L = 1.6 um at the same density, so Idac follows the supply as gm1 does. The DAC reference diode is 258 fingers of 0.15 um at L = 2.8 um, whose drift over temperature per corner offsets gm1's. MPD (24.6 um), MPG (21.5 um) and R2 (391 um) set the PTAT and VGS/R2 shares so that the bow's lowest point lies inside the range at every corner, and MNX stays on at ss, -40 C.

Three attempts were made, each judged on the three corners' grids at +8 mV on the linear model of the design runs, and the last on the drift_grid bench.

1. Ideal PMOS cascodes on MPD, MPG and MP3 left the supply's share as it was (20.2 mV at typ), which pointed at the IDAC mirror. Its cascodes at L = 2 um alone cut the IDAC sink's rise with the supply to 2.1 % at -40 C, and the correction then fell with the supply as gm1 rose: 16.0 mV (typ), 11.7 mV (slow) and 16.3 mV (fast).
2. MPD, MPG and R2 tuned on a linear model of the three grids, with the cascodes at L = 1.4 um, gave at best 14.1, 12.9 and 14.5 mV. Less MPG (18.9 um) put typ at 7.5 mV but starved MNX at ss, -40 C, where the slow curve then fell by 1.1 % in the last 12.5 C and read 17.4 mV; more MPG with a shorter R2 read 13.8 to 16.2 mV at the worst corner of each try.
3. The reference diode's length as a fourth setting, which moves the mirror's slope differently at each corner, gave 9.7, 11.3 and 11.5 mV on the linear model and is the design.

On the changed circuits `held_code_anywhere` reads 9.32 and 9.55 mV at typ, 11.05 and 11.20 mV at slow and 11.77 and 11.56 mV at fast (+8 and -8 mV, `build/chk_grid2`). The drift bench reads at most 11.57 mV for `held_code_moved` (fast, +8 mV) and 6.26 mV for a 10 C step (slow, +8 mV, from -40 C, where the slow curve still bends), against 13.73 and 2.83 mV before (`build/chk_drift2`). Both on the schematics with the extracted comparator.

### First CI run on the new bias

The `.ci/run` of 4cd3b81 on a fresh clone failed in the channel's configuration, on three items that the new bias moved and no earlier run had shown.

- The cal run at typ, -8 mV, mismatch sample 1 stopped with "timestep too small" at 5.8019 us, 1.9 ns after a CLK fall, beyond the 1.5 ns of edge breakpoints. The cal bench's breakpoints now cover 2.5 ns of each edge, and the same deck then completed with code 542 and 3.41 mV in 129 s. With xtrtol at 1 instead it completed with the same figures in 146 s (ngspice by hand on the run's deck).
- The sleep bench at slow stopped with "timestep too small" at 0.6555 us on a node of the always-on cells, as the write rose. The bench now places half-nanosecond breakpoints around both edges of the write, as around EN's fall, and slow then reads 0.101 uA.
- The late-wake fault, the VBP wire load written 5p, read 1.88 us at slow and passed, so the fault was not caught. Written 6p it reads 2.62 us at slow and passes at typ and fast, while 8p and 10p leave the outputs outside their bands at the end of the run and give no figure (patched copies, `signoff sim` of the wake bench). The fault is now the 6p load.

## Gain stages at the crossings

The figures below come from the schematic, from `signoff sim` of the ac and stages benches at the three corners of `signoff/kunoff.toml` and the nine corners of `signoff/crossings.toml`.

- At ff, 1.08 V and 85 C the gain was 32.1 dB, and 35.8 dB (tt) and 36.7 dB (ss) at the same supply and temperature. Stage1's outputs sat 0.43 V under VDD, below the 0.75 V input common mode, so the pair had 0.11 V from drain to tail. The input common mode is now 0.50 V in every bench that drives INP and INN. The pair keeps at least 0.32 V at every corner and crossing, and the tail at least 0.21 V (ss, 1.08 V, -40 C, passives at bcs).
- We kept stage1's drop and its VBP bleed rather than flattening the drop, because stage2's bleeds share VBP at 2.5 times the width and would take stage2's drop out of the comparator's window.
- With the common mode at 0.55 V, stage1's drop fell to 0.24 V cold (ss, 1.32 V, -40 C), under the 0.25 V floor, since the stacked tail copies less current at a lower drain voltage. The loads are now 400 um (about 104 kOhm) against 365 um, and the drop reads 0.256 V cold to 0.434 V hot. The pair then needed the lower 0.50 V common mode to keep 0.30 V at ff, 1.08 V, 85 C.
- The gain then ran from 37.3 dB hot at 1.08 V to 41.3 dB at ss, 1.32 V, -40 C. The bias is constant-gm, so the stage currents are PTAT and about double from the cold to the hot crossings. The pair's output conductance follows its current (an Early voltage near 1.9 V at L = 4 um, set by DIBL), while gm and the load conductance stay flat. It is about a fifth of stage1's output conductance at ss, 1.32 V, -40 C and a third at ff, 1.08 V, 85 C. The supply adds about 1.2 dB through the pair's drain voltage.

### Gain within 38.5 to 41.5 dB

The project's own row `gain_centred` holds the gain 1.5 dB inside the specification's limits at every crossing. Three attempts were made, none of which met it. The row was met later, with no change aimed at it, once the bias and stage2's bleeds were rebalanced for the held code (see Held code over supply and temperature): the gain runs from 38.68 dB (ss, 1.08 V, 85 C) to 41.38 dB (ss, 1.32 V, -40 C), 0.18 dB and 0.12 dB inside the row.

1. Stage1's pair went from 40 um / 2 um to 80 um / 4 um. Its output conductance fell by only 17 %, and the gain ran from 37.92 to 41.56 dB (common mode 0.55 V, 365 um loads). With the common mode at 0.50 V, 68 um / 4 um and 400 um loads the range was 38.28 dB (ff, 1.08 V, 85 C) to 41.95 dB (ss, 1.32 V, -40 C), with 40.23 dB at typ. This is the pair as it stands.
2. Stage2's bleeds went from 26 um / 1 um to 52 um / 2 um for more output resistance. Against their L = 1 um diode they copied more current, stage2's drop fell to 0.13 V at ff, 1.08 V, 85 C with the bleeds in triode, and the gain there fell to 36.0 dB. Rejected.
3. Stage2's pair went from 12 um / 1 um to 24 um / 1 um, so that its gm tracks the bias. Stage2's spread fell by 0.1 dB only, the range moved to 38.91 to 42.57 dB, and the bandwidth at the slow corner fell to 2.40 MHz. Rejected.

A lower common mode helps little: 0.50 V against 0.55 V raised the hot crossings at 1.08 V by 0.14 dB. The spread was about 2.5 dB over temperature and 1.2 dB over supply, against the 3 dB that the row allows. With the present bias it is 2.7 dB, and the margin of 0.12 to 0.18 dB is small, so a change to the stages or the bias lines can lose the row again.

### Results

The table comes from the ac, stages and dac benches of `signoff sim signoff/kunoff.toml` at typ, slow and fast and of `signoff sim signoff/crossings.toml` at the nine crossings, on the circuits of 4cd3b81 (`build/chk4`, `build/chk_x4`), schematics with the extracted comparator. The drops and the pair voltage are the least of the two sides, and the DAC range is plus and minus the figure, referred to the input.

| Corner | Gain (dB) | Bandwidth (MHz) | Stage1 drop (V) | Stage2 drop (V) | Stage1 pair (V) | Stage1 tail (V) | DAC cell margin (V) | DAC range (mV) |
|---|---|---|---|---|---|---|---|---|
| typ (tt, 1.20 V, 27 C) | 40.14 | 2.77 | 0.340 | 0.248 | 0.584 | 0.276 | 0.123 | 17.4 |
| slow (ss, 1.08 V, -40 C, wcs) | 40.65 | 2.40 | 0.267 | 0.271 | 0.595 | 0.218 | 0.093 | 19.1 |
| fast (ff, 1.32 V, 85 C, bcs) | 39.56 | 3.14 | 0.421 | 0.229 | 0.573 | 0.326 | 0.167 | 16.0 |
| ff_low_hot (ff, 1.08 V, 85 C, bcs) | 38.69 | 3.16 | 0.434 | 0.217 | 0.325 | 0.321 | 0.181 | 16.1 |
| tt_low_hot (tt, 1.08 V, 85 C) | 38.71 | 2.81 | 0.425 | 0.236 | 0.357 | 0.299 | 0.173 | 17.4 |
| ss_low_hot (ss, 1.08 V, 85 C, wcs) | 38.68 | 2.53 | 0.417 | 0.257 | 0.389 | 0.274 | 0.165 | 19.0 |
| ff_low_cold (ff, 1.08 V, -40 C, bcs) | 40.95 | 3.00 | 0.269 | 0.226 | 0.540 | 0.271 | 0.092 | 16.2 |
| ss_high_cold (ss, 1.32 V, -40 C, wcs) | 41.38 | 2.41 | 0.260 | 0.288 | 0.839 | 0.221 | 0.085 | 19.1 |
| tt_cold (tt, 1.20 V, -40 C) | 41.23 | 2.68 | 0.264 | 0.256 | 0.690 | 0.247 | 0.088 | 17.7 |
| tt_hot (tt, 1.20 V, 85 C) | 39.17 | 2.81 | 0.418 | 0.243 | 0.481 | 0.301 | 0.166 | 17.4 |
| ss_passives_bcs (ss, 1.08 V, -40 C, bcs) | 40.06 | 2.91 | 0.272 | 0.272 | 0.596 | 0.212 | 0.090 | 19.7 |
| ff_passives_wcs (ff, 1.08 V, 85 C, wcs) | 39.20 | 2.65 | 0.424 | 0.207 | 0.325 | 0.331 | 0.182 | 14.8 |

Stage1 draws 14.0 uA and stage2 30.7 uA at typ. The DAC steps at 127/128 and 1023/1024 are within 0.15 LSB of one LSB everywhere, and the gate line is within 0.5 % 0.46 us (ff, 1.08 V, 85 C) to 0.66 us (slow) after EN.

### Benches

- The stages bench drew 49 uA asleep. Its transient started from an operating point with EN low, which left the comparator's latches at mid-supply. The transient now starts awake, sleeps from 0.3 us and wakes at 2.5 us, and reads 0.015 uA asleep (typ).
- In the dac bench's `foreach`, `$cell.xmsa` was read as one variable name, so every switch current summed to zero. The name is now written `{$cell}.xmsa`. The bench still stopped with an error there, as a run with no current steps must.
- A first planted start-up fault, the pull-up MSU0 gated by EN, left the bias unstarted after the EN toggle at the slow corner (it had started during the supply ramp, where pcore begins low). The startup run gave no figure there, and a row with a missing figure is an error, so the fault check counted no catch. The planted fault is now the release device MSU1 gated by the kick node, which starts the bias late (6.3 us at slow, 1.2 us at typ, schematic). The startup bench runs 15 us after the toggle, so that such a start still ends settled and gives a figure.

## Offset DAC

- The first unit cell stacked 8 fingers in series and charged their midpoints from 1.4 nA, which gave a 4.4 LSB error at the 127 to 128 step. The unit cell is now one 0.15 um / 16 um finger that feeds 7 equal legs, one to the switches and six dumped to VSS, and the step reads 0.95 LSB (typ).
- A single wide device for the 128-unit cell gave a ratio of 13.05 against 16 to the 8-unit cell, from the narrow-width effect of the unit's 0.15 um finger. Every cell and the reference now use the same 0.15 um finger.
- A reference built from wide fingers tracked the cells by 0 % at one corner and +66 % at another, for the same reason, and was redrawn from 0.15 um fingers.

## Comparator

- The first preamp pair (12 um / 2 um) gave a sigma of 1.2 mV, too much of the 4.5 mV offset budget. The pair is now 24 um / 2 um, about 0.8 mV. The PMOS tail was cut to one unit so that its current stays below the fold sinks, which now carry two units each.

## Comparator layout

Capacitances here are from `signoff extract` of the drawn comparator, and decisions from `signoff sim signoff/kunoff_comparator.toml comparator` on the extracted netlist, one corner at a time. The picture `doc/kunoff_comparator.png` is written by `layout/plot.py` (`make picture`) from the GDS of `make layout`.

- Magic refused a second generated device on top of an identical one ("Can't place a cell on an exact copy of itself"). A device with the parameters of an earlier one is now placed from that one's cell, and every device starts in a place of its own before it is moved into its row.
- Cells generated by an earlier run were read back from `build/layout` in place of new ones, at another grid scale. The script empties the folder first and reads each cell's scale from its file.
- LVS found no rppd in the layout, because Magic writes the resistors without EXTBlock. `layout/extblock.py` copies SalBlock onto EXTBlock in the GDS, as the kit's PCell draws it.
- KLayout's DRC found Metal1 under its minimum area on the 0.3 um device, Metal2 and Metal3 too small in via stacks and on a short track, and Metal3 notches where via pads were wider than the 0.2 um tracks. Narrow devices now get Metal1 below their contacts, stack pads and short tracks are lengthened, and pads are as wide as the tracks.
- The first extracted runs at the typical corner decided 1 in every window with -0.15 mV at the input. Twin nets were unequal (outp 25.3 fF against outn 23.2 fF, la 15.0 fF against lb 16.0 fF), because their tracks had unequal lengths and neighbours. Twin spines are now mirrored about the centre, twins that keep to their sides share a track, twins that cross take nested tracks of one length between two supply tracks, and every other track that reaches the mirrored centre covers all of it.
- The inputs were then kicked by 10 mV differentially at each decision that changed the SR latch, and the second strobe of the window, 100 ns later, still saw some 0.2 mV of it. The INP and INN spines ran up to the top edge beside those of holdn and holdp, with 3.3 fF to each. Spines now end at their last track, where the port labels sit.
- With la and lb within 0.1 %, the typical corner still decided 1 at -0.15 mV, because outn carried 0.2 fF more than outp. Adding 0.23 fF to outp in a copy of the extracted netlist was enough to pass (ngspice run by hand on the signoff deck), and 0.1 fF nearly passed the fast corner, so the bench resolves some 0.1 fF on the preamp outputs. The 130 um loads had lain along the bottom, centred on the axis, but a bar centred on the axis is its own mirror image, so the two output ends met different neighbours. Each load is now four 32.5 um segments in series, standing side by side with the other load's across the axis, which LVS merges into one resistor.
- The stubs of twins that cross ended on their own tracks, one a pitch beyond the other, so the fold nodes ran beside outp and outn for unequal lengths (0.07 fF). They now all run to the farther track. The la spine ran half a pitch higher than the lb spine (0.04 fF), and twin spines now span the same height. Spines of other nets cross the tracks of one twin only, so each has a mirror image on its own net.
- After these, outp and outn agree within 0.001 fF and la and lb within 0.01 fF, and the comparator bench gives no failure at typ, slow and fast on the extracted netlist.

## Search block and co-simulation

- `ngspice vlnggen` took `--top-module` as one of its own options and then could not find the module. The wrapper `kunoff_search_cosim` is the only module left uninstantiated, so Verilator finds the top by itself and the option is not passed.
- The kit's Verilog for `sg13g2_slgcp_1` builds its latch from a UDP and takes its inputs through `specify` delays, which neither Verilator nor a plain Icarus run drives. A behavioural stand-in of the same name and ports lives in `sim/`, for simulation only.

## Benches

- The title line of an included deck was read as an element line. Block benches are run with their title line taken as the title.
- Vectors made by `let` in a `.control` loop were lost at the next `op`, which opens a new plot, and the drift search silently kept code 0. The search state now lives in `set` variables.
- The cal bench stopped at the first clock edge with "timestep too small", because the 10 ns steps of the seeded noise source fell on the clock's breakpoints. The noise steps now start 3 ns late.
- At an operating point the search block's outputs are all low, so the first `.noise` point of the cal bench saw the DAC at code 0 and the chain in saturation, and read 51 nV/rtHz at 1 MHz. The bench now finds the input offset that code 0 cancels on a dc sweep and takes `.noise` there. It reads 27 nV/rtHz at 1 MHz (typ), against 16 nV/rtHz at mid-scale in the noise bench, because the noise of the DAC gate line reaches every cell alike and cancels only where the cells split evenly between the two outputs. The cal and wake benches therefore take a density on the high side.
- The first drift bench over the supply and temperature ranges stopped with "bad type given for option temp", because a control-language variable named temp is taken as the option of that name, and `option temp = -40` with spaces is read as two words. The loop variables have other names and the option is written `option temp=$moved_temp`. A `continue` inside the nested `foreach` ended the inner loop, so the moves after the first skip were lost without an error. Skips are now written as an `if` around the step. A later loop listed the calibration's temperature first for the supply moved alone, and at slow and fast, where that temperature is an end of the range, ran that point twice at each moved supply. The supply alone now runs once before the temperature loop, which lists the range alone, and the drift bench at slow gives the same figures (`signoff sim signoff/kunoff.toml drift --corner slow` on the changed tree).
- The first cal run that locked gave no residual, because `meas` does not take the expression `v(outp,outn)`. The difference is now a vector of its own before the measure.
- `.noise` in the cal bench was aborted because the input source had no AC value and because `save` ran before it. The source has `ac 1`, and `save` follows the noise run.
- The first cal run drove the 128-unit cells from the wrong bits and ended at code 2045 with the output 157 mV off. ngspice's Verilator shim tests each output bit with an `int` shift, so bits above 31 of the 47-bit output vector read other bits. The wrapper now has two output vectors of 30 and 17 bits, and the Makefile fails if vlnggen lists them in another order than the bridges expect. The cal bench then locked code 1542 at +8 mV (typ), where the operating-point search of the drift bench finds 1543.
- The first wake run read 4.4 us against 2 us (typ, +8 mV), although the output was back at its held value within 0.3 us. The seeded input noise puts about 5 mV rms on the output, and its peaks left the 15 mV band long after the wake. The wake bench now stops its noise source at 10 us, after the lock, and reads 0.25 us (typ) and 0.45 us (slow, -8 mV).
- Six of the thirty mismatch runs of the cal bench at the fast corner gave no value. The run stopped when LOCK passed 0.6 V, below the 0.66 V at which the measure reads LOCK's edge at 1.32 V. The stop level is now 90 % of the supply.
- A cal run took 3 min 44 s at the typical corner. The run now stops 1 us after LOCK, the time step is limited to 5 ns instead of 1 ns, the noise source steps every 25 ns instead of 10 ns, and reltol is 1e-3. A run takes about 1.5 min at each corner, and the residual moved by 0.06 mV against reltol 1e-4 on the same deck.

## Channel benches and wake timing

Runs in this section are `signoff sim` runs on the schematic at the typical corner, named by their folder under `build/`.

- A cal run at +10.5 mV input offset, mismatch sample 3, stopped with "timestep too small" at 4.3003 us, 0.3 ns into a falling CLK edge where the comparator strobes (`run_k2`). After the clock's breakpoint the step grew from 0.1 to 0.2 and then 0.4 ns, which reaches into the switching of the CLK receiver and the start of the latch's regeneration. Newton failed on that step and on every shorter retry down to the minimum step, and ngspice named no node. The stop stayed at the same instant with KLU in place of Sparse, a 1 TOhm shunt on every node, 100 Newton iterations a step, 1 ns bridge edges, other thresholds and delays in the ADC bridge, and the bridge's CMP input lifted by 1 mV, so neither the linear solver nor a bridge causes it. The cal and wake benches now place breakpoints every 0.25 ns over the first 1.5 ns of each falling CLK edge (`vstrobe_steps`, which drives nothing), so the steps through a strobe stay short. The same six runs then all complete (`run_k2_fixed`, sample 3 at code 1666 and 3.91 mV), the nominal run locks the same code as before (1704), and a run takes 82 s to 93 s against 75 s to 80 s, with the longer residual window below included and three runs sharing three cores. At the slow corner the twelve runs of ±8 mV, nominal and with CI's five samples, took 86 s to 113 s each with two sharing two cores, against the 3 min budget, and all gave figures (worst residual 6.19 mV, `run_cal_slow`).
- Three tolerance changes also carried that run past 4.3003 us and were not kept. reltol 1e-4 doubles the run time. abstol 1e-10 kept the same steps up to the stop and then passed, but we could not tie the stop to any current that the deck needs to 1 pA, so it would have hidden the fault for every run. trtol 7 (`set xtrtol=7`, because ngspice sets trtol to 1 when XSPICE devices are present) took 30 % fewer time points, but it crossed a CLK rise in one 0.5 ns step and put a 0.3 ns pulse of 1.03 V on CMP during the latch reset. The search block took it for a decision and locked 8 LSB off (nominal, +10.5 mV: code 1712 and 10.1 mV, against 1704 and 0.65 mV with trtol 1). trtol stays at 1.
- The residual was the mean output over the 1 us after LOCK with the input noise still on, so it carried some 1.6 mV rms of that noise and could hide part of an offset. The cal bench now gates its own noise source with LOCK (a behavioural source ahead of the 1 kOhm source resistors, outside the channel) and takes the residual as the mean output from 0.5 us to 1.5 us after LOCK, once the step to the locked code has settled. The run stops 1.52 us after LOCK. At +10.5 mV (nominal, code 1704) the residual reads 0.65 mV, where the old window read 2.02 mV on the same code (`run_k2_fixed`, `run_k2`).
- After a held-code wake LOCK rose 2.45 us after EN, because the EN synchronisers and the clock gate add five clocks to WAKE_HELD's 20, while the output was back within 15 mV after 0.45 us at worst. WAKE_HELD is now 12, so LOCK rises 1.65 us after EN, or up to 0.1 us later with EN's phase to CLK. The wake bench reads `relock_us` 1.65 us and `lock_lead_us` 1.40 us over a settling of 0.25 us at +8 mV and -8 mV (`run_wake_typ2`, with the strobe breakpoints, 140 s a run). At the slow corner, where the settling is longest, it reads 1.65 us, 1.20 us and 0.45 us (`run_wake_slow`, 141 s a run). The rows `wake_relock` (at most 2 us) and `wake_lock_lead` (at least 0.5 us) hold both at every corner. The lead of 0.5 us lets the settling grow to about twice its worst value before LOCK would come first. Both figures come from `scripts/settle.tcl`, which fails when LOCK is already high at the wake or never rises after it.
- The comparator bench fed ICMP from an ideal voltage-controlled current source, drove CMP_EN from an ideal source and loaded CMP with 10 fF. It now takes ICMP from kunoff_bias, enabled through kunoff_ctrl from the same EN as the comparator, with the DAC reference on the bias's IDAC line and route loads on VBN and VBP. CMP_EN comes through a buffer with the device sizes of the kit's sg13g2_buf_1, and CMP drives a second one as the search block's input. The run ends at 7.5 us instead of 8.5 us, saves only the nodes that its measures read, and leaves the step to the truncation error under a 2 ns ceiling instead of 0.1 ns. It takes 20 s (`run_cmp_typ`) against 82 s for the same deck with the 0.1 ns step, which gave the same figures (failures 0, CMP valid 0.936 ns, kickback 0.91 mV, preamp gain 8.91), and against about 2.2 min for the previous bench. At the slow and fast corners it reads 0 failures with CMP valid after 1.77 ns and 0.72 ns, in 24 s and about 34 s (`run_cmp_corners`). With the expected decisions inverted the same deck counts 31 failures, and with CMP_EN held low 24 (15 wrong decisions and 9 strobes without a CMP edge), run by hand on the deck of `run_cmp_typ`.

### Calibration over the DAC range

`make cal-offsets` runs the cal bench at typ at nine input offsets from -12 mV to +12 mV, nominal and with the five mismatch samples that CI uses. It was first run at commit 48ffdd3, where every one of the 54 runs gave its figures but the nominal run at +6 mV read 7.57 mV, some 5.6 output LSB. That run found the trapped codes of the next note.

It was run again at commit 3bcd36e, with the DAC's charge-cancelling dummies (`make cal-offsets JOBS=5`, extracted comparator and the schematics of the rest, about 25 min on five cores). Every one of the 54 runs gave its figures, none stopped, and none locked at a rail.

| Offset (mV) | Nominal residual (mV) | Sample residuals (mV) | Nominal lock (us) |
|---|---|---|---|
| -12 | 0.50 | 0.00 to 6.95 | 7.05 |
| -9 | 0.01 | 0.22 to 5.74 | 7.05 |
| -6 | 2.42 | 0.55 to 5.37 | 7.05 |
| -3 | 1.88 | 0.24 to 3.30 | 7.25 |
| 0 | 0.80 | 0.03 to 3.77 | 7.05 |
| +3 | 1.54 | 0.19 to 4.69 | 7.05 |
| +6 | 2.72 | 0.06 to 5.37 | 7.25 |
| +9 | 1.59 | 0.24 to 4.66 | 7.05 |
| +12 | 2.22 | 1.08 to 3.38 | 7.05 |

The worst nominal residual is now 2.72 mV (+6 mV) and the worst sample 6.95 mV (-12 mV, sample 2), both well inside 15 mV.

### Trapped codes at DAC carries

The +6 mV run above locked code 1408, 5.6 LSB from the 1413 that a noiseless run of the same deck finds. We wrote the code and the output at every clock (schematic, typ, commit 5f85b5f, the deck of that run with a data file added). In the 16-decision mean the code alternated between 1407 and 1408 on every clock, and the output at each strobe swung from -5 mV to +20 mV, while the settled output is +7.6 mV at 1408 and +8.9 mV at 1407. Both codes should have stepped up.

- Cause: 1407 to 1408 is a major carry, where one 128-unit cell steers one way and 22 smaller cells the other. Every cell has the same minimum switches, so each switching cell puts its switches' gate charge into the stage1 outputs whatever its weight. A carry then injects the charge of some 21 cells at once, and the chain has not recovered 50 ns later at the strobe. The decisions at a carry follow the glitch and not the offset, so the code is trapped there.
- Fix: every DAC cell has a half-size dummy switch on each output, gated by the opposite phase, which takes back the charge of the switch beside it. The same noisy run then walked through 1408 and locked 1411, and the noiseless run alternated 1412 to 1414 with no glitch at the 1415/1416 carry. With the dummies in the schematic, a cal run at typ, +6 mV, nominal locks 1388 with 2.72 mV (`signoff sim signoff/kunoff.toml cal --corner typ --samples 0 --at vos=0.006`, commit ba4c8b4, extracted comparator), and the dac bench reads a DNL of -0.08 LSB at 127/128 and -0.02 LSB at 1023/1024 with the gate line settled in 0.28 us.

### Edge steps

The noisy +6 mV run with the dummies stopped with "timestep too small" at 6.8503 us, 0.3 ns into a rising CLK edge, where the latch resets and the search block's lines switch. The breakpoints of the falling edges did not cover it. The channel benches now place the same 0.25 ns breakpoints through the first 1.5 ns of both CLK edges (`vedge_steps`), and the same run then completed. The cause inside the solver is still not known: the stop names no node, so the breakpoints are a workaround and any change can meet another such point. `make cal-offsets` has not been rerun since.

### Mismatch run

`make cal-mismatch` runs the cal bench at +8 mV and -8 mV at every corner with 30 samples of another draw than CI's (`--seed 1000`, which gives the sample seeds 10000001 and up, where CI uses 1 to 5), nominal runs included, and leaves its table in `build/cal_mismatch/spec/table.md`. That is 186 runs of about 1.5 min, some 4.7 CPU-hours.

The whole run was made once at commit 3bcd36e, whose circuits and search block are those of ba4c8b4 (`make cal-mismatch JOBS=5`, 186 runs on five cores in about 85 min, extracted comparator and the schematics of the rest). Every run gave its figures. The residual of the 60 mismatch runs at each corner (30 samples at +8 mV and 30 at -8 mV):

| Corner | Runs | Worst residual (mV) | Mean (mV) | Sigma (mV) | Nominal, +8 mV and -8 mV (mV) |
|---|---|---|---|---|---|
| typ | 60 | 4.85 (+8 mV, sample 10000022) | 1.52 | 1.43 | 1.85, 0.13 |
| slow | 60 | 6.42 (+8 mV, sample 10000022) | 2.43 | 1.62 | 2.02, 0.29 |
| fast | 60 | 7.06 (+8 mV, sample 10000001) | 2.02 | 1.68 | 3.02, 0.05 |

No sample came near 15 mV. The worst sits some 3.3 sigma above the mean at fast, and the nominal lock time was 6.85 to 7.05 us. The search block was changed afterwards (the synchronisers behind the clock gate, and the valid flag of a locked code); neither change moves a decision or a code of a calibration that EN does not cut, and the cal runs of the sign-off at typ reproduce the nominal figures above. `make cal-mismatch` has not been run since the bias was changed for the held code (4cd3b81), so this table is that of the earlier bias, and the datasheet leaves it out. In the CI run of 6171dbe the worst of the five CI samples is 6.95 mV (slow, +8 mV, sample 1) against 3.9 mV before.

### Wake at another temperature

`benches/wake_drift.sp` calibrates at the corner's temperature, carries the locked code to a second channel on static lines and wakes that channel 10 C away in a second transient of the same deck (10 C colder where warmer would leave the range). At typ (27 C, woken at 37 C, +8 mV, nominal, commit ba4c8b4's design less the DAC dummies) it locked 1508 with -1.84 mV, and the warm wake settled within 15 mV of that value after 0.41 us and ended 0.89 mV from it (`signoff sim signoff/kunoff.toml wake_drift --corner typ`). No row holds it, and the slow and fast corners were not run.

## Wake measure and its planted fault

Figures here come from `signoff sim signoff/kunoff.toml wake` on the schematics with the extracted comparator, at commit bb26592 or on patched copies of it under `build/`.

- The wake measure first judged the differential output alone, which is near 0 V asleep, so a channel that never woke read as settled. It now also holds OUTP and OUTN within 50 mV of their own values before sleep. A good wake is unchanged by it: 0.247 us (typ), 0.488 us (slow) and 0.504 us (fast) at +8 mV, as before.
- The first planted faults drew the VBN power-down switch MOFF2 on nbmid, and with its gate on VSS. Both channels woke as usual (0.46 us at typ, 0.36 us and 0.38 us at slow), because VBN runs down through its diode during the 4 us sleep and the start-up kick still fires. The transient starts from an operating point that is itself asleep, so a slip of a power-down net acts alike at the first enable and at every later one. We found no one-line slip that keeps the channel off after the first sleep alone.
- A channel that stays off to the end of the window makes the measure stop without a figure, and a row without a figure is no catch for a fault. The planted fault is therefore one that wakes late: the VBP wire load written 20p instead of 20f. The bleeds then come on only as VBP slews 20 pF down from VDD, the outputs sit up to 0.4 V low after each EN rise, and `wake_time` reads 4.88 us (typ) and 2.64 us (fast) at both offsets, where the differential output alone reads 0.46 us and 0.57 us. At the slow corner VBP is still too high for the bleeds when the calibration ends, so the outputs sit at 0.70 V (0.81 V clean) before and after the sleep and the row passes.
- With the window cut to 4.2 us, the patched copy ended 0.12 V outside the output band at typ and gave no figure there. The window stays at 5 us.
- The noise of the wake bench now stops as LOCK rises, as in the cal bench, and EN rises 0.7 us earlier, so the search sees another stretch of the seeded noise. At typ and +8 mV it locks a code with -0.13 mV where the old bench had -1.85 mV.

### Shorter wake bench

Figures here come from `signoff sim signoff/kunoff.toml wake --corner C -j 1` at commit 64def22 (schematics, extracted comparator), and those of the planted fault from patched copies of it, three corners at once on an 8-core machine, each run on one thread.

- Since the header clamps the switched rail, the sleep is 1 us and the window after the wake 4.05 us, and the run ends at 13.65 us instead of 17.6 us. The rail falls under 5 mV 27 ns (fast) to 47 ns (slow) after EN's fall and stands at 0.023 mV (fast), 0.0004 mV (typ) and 0.00001 mV (slow) when EN rises again. HEADER_OFF falls 152 ns after EN, at the second clock, the rail is back at 95 % of VDD 3 ns later (155.7 ns after EN at slow) and RAIL_UP rises with it (155.2 ns at slow). The rail synchroniser then releases the switched part from reset at the fourth gated clock, about 0.35 us after EN, which the bench does not see because the release stays inside the co-simulated logic.
- A run still took 200 s to 215 s (slow), because ngspice lowers trtol to 1 for any XSPICE device. With `set xtrtol=7` before the transient a run takes 150 s to 170 s at every corner. The settling moved by under 3 ns, and the fast corner locked a code one LSB away at each offset (`build/helper_ci/wake2_typ`, `wake2_slow` and `wake2_fast`).
- In single runs at slow, a larger transient step limit (25 ns or 50 ns) took another 10 % off with the same code, and dropping the strobe breakpoints 15 %, with a code one LSB away. Neither is used. KLU cannot be tried, because the noise point before the transient needs the sparse solver.
- The planted fault with the VBP wire load at 20p now leaves the outputs outside their band 4 us after the wake at typ, so the measure gives no figure there. It is replaced by the VBP wire load at 5p, which reads 3.15 us at slow, 1.28 us at typ and 0.77 us at fast, with the same codes as the clean channel and runs as long as clean ones. At 8p and 10p the slow corner again gave no figure, and the VBN wire load at 12p or 20p kept the first calibration from locking.

## Search block layout flow

`flow/flow.tcl` (the `flow` bench) runs the kit's stock OpenROAD flow on `rtl/kunoff_search.sv` with `flow/config.mk`, in its own run folder. It then times the routed block in OpenROAD, one Liberty corner a session, with OpenRCX parasitics from the flow's rules (scaled by 1.11 at the slow corner and 0.89 at the fast corner) and the 5 % derates of `flow/kunoff_search.sdc`. The power comes from the same sessions with the switching of the routed netlist in Icarus (`flow/kunoff_search_activity.v`), once from EN to LOCK of a calibration and once over 2 us asleep with CLK at 10 MHz. The figures below are from the routed layout with its extracted parasitics, in `signoff sim signoff/kunoff.toml flow --out build/run_flow_sim` at commit dbcc802, which took about 5 min on three cores.

| Figure | Value | Liberty corner | Worst path |
|---|---|---|---|
| slack_slow_ns | 0.353 ns | slow (1.08 V, 125 C) | hold, cal_sync to valid |
| slack_fast_ns | 0.126 ns | fast (1.32 V, -40 C) | hold, cal_sync to valid |
| route_violations | 0 | | |
| idd_cal_ua | 38.95 uA | typ (1.20 V, 25 C) | |
| idd_sleep_ua | 5.09 uA | fast | |
| idd_sleep_hot_ua | 4.39 uA | slow | |

The worst setup slack is 7.68 ns (slow), on the 10 ns bound of AVG into the search registers. Paths clocked from CMP's fall keep about 42 ns. With the transistor figures of the channel (116.29 uA calibrating at typ, 0.469 uA asleep at fast, schematic with the extracted comparator), the IP draws 155.2 uA calibrating against 260 uA and 5.56 uA asleep against 3 uA.

- With the stock clock tree the search block drew 12.4 uA asleep (fast Liberty, first layout, `build/sim_try`). The tree builder balanced the latency of the branch ahead of the clock gate against the gated branch with five delay buffers and a register subtree, all of sg13g2_buf_8, and put a dummy load on it. All of these toggle at 10 MHz asleep. The tree is now built from sg13g2_buf_2 with `-no_insertion_delay` and `-dont_use_dummy_load`, so the ungated branch holds three buffers, and hold repair covers the skew of 0.29 ns between the two branches with data-path buffers. The sleep figure fell to 5.09 uA, and the calibrating current from 50.4 to 38.95 uA (`build/run_flow2`).
- The 5.09 uA still misses the sleep budget. The seven flops on the ungated clock (en_meta, en_sync, en_hold, awake and the three CAL flops) take 4.5 uW of the 6.7 uW at 1.32 V, although only the first pair needs CLK while asleep. In a trial copy of the RTL under `build/rtl_trial`, en_hold, awake and the CAL synchroniser were clocked from the gated clock, and the gate was also opened by en_sync (gate_open = en_sync | awake | state != SLEEP). The block then drew 2.24 uA asleep (2.09 uA at the slow Liberty corner), 2.71 uA in all, with the same lock at 7.85 us and code 1543 in the activity bench and slack of 0.399 ns (slow) and 0.137 ns (fast). The state logic still first acts at the fifth clock after EN, and CAL is sampled at the wake before it is read. The change is now made in `rtl/kunoff_search.sv`. With it and the later valid flag of a locked code, the flow bench gives 2.34 uA asleep at the fast Liberty corner (2.19 uA at the slow one), 39.7 uA calibrating, a worst slack of 0.350 ns (slow) and 0.110 ns (fast) and no router violation (`signoff sim signoff/kunoff.toml flow --out build/run_flow2` on the tree of commit ec2c90d), so the IP draws 2.81 uA asleep against 3 uA.
- AVG has no synchroniser and is read in the linear phase, so a change of AVG while EN is high could leave a search register metastable. The SDC gives it the same 10 ns bound as the asynchronous inputs and no hold check. Either AVG must be held while EN is high, as every bench does, or it needs a synchroniser of its own.

## Search block in two parts

Since the search block was split, `flow/flow.tcl` takes its always-on part (`kunoff_search_aon`) and its switched part (`kunoff_search_core`) through the stock flow as two blocks, each with its own SDC (`flow/kunoff_search_aon.sdc`, `flow/kunoff_search_core.sdc`). A line that crosses between the parts leaves its source part within 40 ns and is seen by the other part at 60 ns, so 20 ns of the 100 ns period are left for the wire and the skew between the two trees. The figures below are from `signoff sim signoff/kunoff.toml flow --out build/flow_n` at commit 4699cd1, which took 4.8 min on 8 cores, on the routed parts with their extracted parasitics.

| Figure | Value | Liberty corner |
|---|---|---|
| slack_slow_ns | 0.317 ns, hold, core_msb[1] to MSB[1] in the always-on part (setup 6.69 ns, in the switched part) | slow (1.08 V, 125 C) |
| slack_fast_ns | 0.100 ns, hold, core_msb[1] to MSB[1] in the always-on part | fast (1.32 V, -40 C) |
| route_violations | 0 in either part | |
| idd_cal_ua | 49.82 uA (45.37 uA switched part, 4.46 uA always-on part), the larger of the two calibrations | typ (1.20 V, 25 C) |
| idd_cal_1508_ua, idd_cal_540_ua | 49.822 uA, 49.701 uA | typ |
| idd_sleep_always_on_ua | 0.162 uA | fast |
| idd_sleep_always_on_hot_ua | 0.181 uA | slow |

- The first flow of the always-on part gave 184 cells for some 70 cells of logic: 101 port buffers, 38 hold buffers, and 14 cells sized up for an 11 ns setup violation that could not be repaired. The ports face only the switched part, so the part now has `DONT_BUFFER_PORTS`. The lines from the switched part were timed from the ideal clock, while the flops that launch them sit behind the clock gate, so hold repair delayed them. Their delays now refer to the clock gate's output (`-reference_pin`). The violation came from the latches of the held code word, which STA took as open in the clock that launches their data, so the data borrowed half a period. The latches' gates open only in the clock after a write, so every path into the latches' D gets two clocks for setup and keeps its hold check at the launch edge (a multicycle path). The part now has 97 cells, 4 of them hold buffers, and the free clock reaches the clock gate alone, which `flow/flow.tcl` checks in the routed netlist (CTS skips the one-sink net).
- The first activity run of the two routed parts never reached LOCK. The switched rail's model in `flow/kunoff_search_activity.v` took RAIL_UP down 2 us after every rise of HEADER_OFF through a delayed assignment, and the rise at reset landed in the middle of the calibration and reset the switched part. An edge of HEADER_OFF now cancels the pending one.
- The activity bench's comparator read CODE, which is now the held code word and no longer the trial code, so every search would have been steered from the old code. It now reads the code that the DAC lines set, as the channel does.
- Once the held code came onto the DAC lines at release, the switched part passed held_code and held_valid straight on to its DAC outputs, and the two budgets of 40 % left that path 21.7 ns short at the slow corner (`build/flow_m`, at c49d565). The held word's latches change only as their gated clock opens, so the held word now leaves the always-on part within 20 % of the period and reaches the switched part at 30 %.
- The calibration current rose from 39.7 to 49.8 uA with the split. The two parts hold 67 flops against 56 in the block before, and the flops' clock pins and the clock trees draw most of the power. With the channel's 116.4 uA (typ, cal at 8b44bf3) the IP draws about 166 uA calibrating against 260 uA.
- The activity bench locked code 1543 while the design locks 1508 at +8 mV and 540 at -8 mV. It now runs toward both, and the flow takes the larger current. They differ by 0.12 uA, because the clock tree and the flops, which run alike at every code, draw nearly all of it.
- The bias change of 4cd3b81 moved the typical locks to 1512 and 538, while the activity bench still ran toward 1508 and 540, so `flow_idd_cal` came from codes that the design no longer locks. The targets are now 1512 and 538. In `signoff sim signoff/kunoff.toml flow` on the changed tree the search block drew 50.50 and 48.84 uA toward them, against 49.58 and 49.45 uA toward the old codes in the `.ci/run` of 1164c2c: 0.9 uA more at +8 mV.

### Sleep bench at transistor level

`benches/sleep.sp` simulates the whole IP asleep: the channel, the routed always-on cells as the kit's transistor netlists of their cells (`build/aon/kunoff_search_aon.spice`, which `make all` writes from the always-on part's final netlist with `flow/spice_instances.tcl`), and the header cell, whose switched side the bench holds at 0 V, so that its off current at full voltage bounds what the switched part can draw. The bench writes code 1706 with its valid flag, drops EN and averages the supply current from 2 to 3.5 us with CLK at 10 MHz. The figure is printed only if the latches still hold 1706 with the flag set. The table gives the figures of `signoff sim signoff/kunoff.toml sleep --corner C` and `signoff sim signoff/crossings.toml sleep --corner C` at commit 44f973b (schematic, extracted comparator). The run times are wall-clock times with three of these runs at a time, and typ, slow and fast shared the machine with a flow run on eight threads.

| Corner | Whole IP (uA) | Always-on part (uA) | Header (uA) | Run time |
|---|---|---|---|---|
| typ (tt, 1.20 V, 27 C) | 0.173 | 0.155 | 0.0014 | 2.9 min |
| slow (ss, 1.08 V, -40 C, wcs) | 0.102 | 0.097 | 0.00004 | 2.7 min |
| fast (ff, 1.32 V, 85 C, bcs) | 1.669 | 1.103 | 0.088 | 2.9 min |
| ff, 1.08 V, 85 C, bcs | 1.330 | 0.812 | 0.083 | 2.3 min |
| tt, 1.08 V, 85 C | 0.370 | 0.226 | 0.021 | 2.2 min |
| ss, 1.08 V, 85 C, wcs | 0.157 | 0.115 | 0.0053 | 2.5 min |
| ff, 1.08 V, -40 C, bcs | 0.139 | 0.131 | 0.0005 | 2.4 min |
| ss, 1.32 V, -40 C, wcs | 0.137 | 0.132 | 0.0001 | 2.6 min |
| tt, 1.20 V, -40 C | 0.135 | 0.129 | 0.0002 | 2.4 min |
| tt, 1.20 V, 85 C | 0.425 | 0.276 | 0.021 | 2.4 min |
| ss, 1.08 V, -40 C, bcs | 0.102 | 0.097 | 0.00004 | 2.4 min |
| ff, 1.08 V, 85 C, wcs | 1.330 | 0.812 | 0.083 | 2.3 min |

- The first deck stopped at its operating point at the slow corner, with every node of the always-on cells at NaN after gmin and source stepping. The supply now ramps up from 0 V under reset and the transient starts without an operating point (`uic`). Later runs still stopped with "timestep too small" at the supply ramp (slow, and ss, 1.32 V, -40 C) and at EN's fall (fast), where the always-on cells switch together from floating or subthreshold nodes. A shunt of 1e12 Ohm on every node (about 1 nA on the high side) and breakpoints every nanosecond over the ramp and every half nanosecond around EN's fall let every corner run.
- At tt, 1.20 V, -40 C a run stopped at the first gated clock edge on core_reset_n, an output that drove nothing in the bench. The lines into the switched part, LOCK, OVR and CODE now carry 5 fF each of estimated wire and input load.
- In ngspice's control language `>` redirects output, so the code check read nothing. The deck uses `gt`.
- With reltol 1e-3 or 3e-4 the deck stopped at the write and at EN's fall, in the isolation gates, which all switch at once. It keeps 1e-4.
- The first deck took 3.4 to 4.8 min a corner, against 3 min, with 1,358 MOS (816 of them in the always-on cells) against the channel's 529. The step was limited to 1 ns, and the 0.7 us awake took a third of the run, since the channel's bias, DAC and comparator start up in it. The step limit is now 10 ns, trtol 10, the sequence 0.1 us shorter, and the window 2 to 3.5 us rather than 3 to 5 us. The current still falls by about 1 % a microsecond after EN's fall, so the earlier window reads a little high. KLU and a 20 ns step gained nothing, and trtol 20 read 2 % low.
- At the fast corner the always-on part draws 1.10 uA, over the 0.9 uA budgeted for the part and CLK into its clock gates, with one code word where the budget counts four. The whole IP stays at 1.67 uA against 3 uA. With CLK held low from 1.5 us, a copy of the deck at e6b13c4, before the code and flag had clock gates of their own, read 0.76 uA for the part against 1.06 uA with CLK running, so CLK into the clock gate takes 0.30 uA, as budgeted, and the part's leakage 0.76 uA against 0.6 uA for four words. Single cells at ff, 1.32 V, 85 C with their inputs low (a deck under `build/leak/`) put about 0.26 uA of it in the 50 AND gates of the isolation, now 51 (5.3 nA each, nearly all in the output inverter, which sees a high input), 0.21 uA in the 12 latches, 0.08 uA in the 4 flops and some 0.15 uA in the fanout, clock and hold buffers. Three more code words would add about 0.7 uA. An isolation gate without the output inverter (a NAND2 with its inputs low leaks 0.5 nA) would need the isolated lines in the other sense. This is not done, and the RTL is where it would be done.

### Header

The header (`xschem/kunoff_header.sch`) was checked with a short deck of its own under `build/header/`, run with `signoff sim` at typ, slow and fast on the schematic at commit e5ece55. The rail sense trips at 0.72 V at typ, 0.55 V at slow and 0.91 V at fast (0.60, 0.51 and 0.69 of VDD). RAIL_UP is synchronised over two gated clocks while the rail takes a few nanoseconds to rise, so the rail is full when the switched part leaves reset.

- The first cut, 100 um at L = 0.3 um, met the off current (47 nA at ff, 1.32 V, 85 C) and the average drop (1.9 mV at 40 uA at ss, 1.08 V, -40 C). But 4 pC drawn in 1 ns at a clock edge, which is what 40 uA at 10 MHz amounts to, dipped the 10 pF rail by 164 mV at ss, 1.08 V, -40 C with an ideal gate drive. 150 um dips by 121 mV and 200 um by 95 mV, but 200 um leaks 94 nA at the fast corner against the 0.1 uA budgeted for the switched part. The header is now 150 um (ng = 75): 70.7 nA off at ff, 1.32 V, 85 C, 31 Ohm on at ss, 1.08 V, -40 C (1.2 mV at 40 uA), the rail at 95 % in 3.1 ns (slow) to 1.7 ns (fast) after HEADER_OFF falls, and a peak inrush of 8.7 mA (slow) to 16.1 mA (fast). The gate driver is unchanged. A larger on-die decoupling of the switched rail, which costs nothing asleep, would lower the dip further.

### Switched part asleep

The switched part's routed netlist (888 cells, 6,850 MOS) ran once at transistor level behind its header, with the header off, the part in reset, gclk low and the held code 1706 on its inputs, at ff, 1.32 V, 85 C, on the schematic header. The run is `make switched-sleep` at commit 4699cd1, which routes the switched part as the flow bench does, writes its cells as SPICE instances and runs `signoff sim signoff/kunoff.toml switched_sleep --corner fast --samples 0 --out build/switched_sleep`. The deck starts from the operating point and holds it through 20 us of transient. It took 3.8 min, nearly all of it the flow, since the part sits still asleep and the transient takes long steps.

| Figure at ff, 1.32 V, 85 C | Value |
|---|---|
| supply current of the header and the switched part, mean over 10 to 20 us | 88.8 nA |
| the header's bound, its switched side at 0 V (the sleep bench's idd_header_ua) | 88.2 nA |
| switched rail | 5.59 mV, no drift over 10 us |

At full rail the search block's cells leak microamperes at this corner (4.54 uA for the whole block before the split, in the Review of the second landing, finding L1), far more than the header lets through, so the rail falls to a few millivolts and the switched part draws what the header passes. The current is 0.6 nA (0.7 %) above the bound, so the bound holds within 1 % rather than strictly. The cause of that fraction of a nanoampere was not looked into. Against the sleep budget at the fast corner: channel 0.48 uA (0.5 uA), always-on part with CLK into its clock gates 1.10 uA (0.6 uA and 0.3 uA, with one code word against four), switched part 0.088 uA bounded by its header (0.1 uA), whole IP 1.67 uA (1.5 uA, against the limit of 3 uA).

With the clamp, `make switched-sleep` at 6e16983 (970 cells of the routed switched part behind the schematic header, ff, 1.32 V, 85 C) holds the rail at 0.024 mV with no drift over 10 us, and the header and switched part draw 90.214 nA against the bound's 90.212 nA. Without the clamp the rail had settled at 5.6 mV and the current had come 0.6 nA over the bound.

## Header rail clamp

Asleep, the header cell (`xschem/kunoff_header.sch`) holds its switched rail at VSS with an NMOS clamp (MC, 2 um / 0.13 um) from VDD_SW to VSS, so the rail sense and the switched cells sit at 0 V rather than between the rails. HEADER_OFF reaches the header's gate and the clamp's gate through a break-before-make pair. At the sleep edge the header's gate rises first, and the clamp's gate is enabled by gate_n, which falls only once the header's gate is near VDD (MGP, 4 um / 0.3 um, against MGN1 and MGN2 in series). At the wake edge the clamp's gate falls first, and the header's gate pull-down (MDN3 over MDN2) waits for clamp_n, which rises only once the clamp's gate is low (MKP weak against MKN). The header is unchanged at 150 um, L = 0.3 um, and its gate still swings rail to rail: 31.9 Ohm on at ss, 1.08 V, -40 C with 1 mA drawn (an operating point under `build/try`, schematic).

`benches/header.sp` runs the cell with the channel's stand-in for the switched cells (10 pF and the 1200 um NMOS) and HEADER_OFF from a kit inverter, as in the routed always-on part. It sleeps 101 ms from a full rail, longer than the slowest decay without a clamp, then wakes. `scripts/settle.tcl header` reads the largest supply current from 1 us after HEADER_OFF rises to 10 ns before it falls, the peak at each edge, the time for the rail to fall under 5 mV and to come back to 95 % of VDD. It stops when the rail is not under 5 mV as HEADER_OFF falls, or when the sleep is shorter than 100 ms. The row `header_asleep` holds the current asleep to 0.1 uA at the three corners and the nine crossings.

The table comes from `signoff sim signoff/kunoff.toml header --corner C --samples 0` (typ, slow, fast) and `signoff sim signoff/crossings.toml header --corner C --samples 0` (the crossings) at commit 308f5d7, on the schematic, in `build/header_runs/C`. The run times are wall-clock, with up to two runs at a time.

| Corner | Supply asleep, largest (uA) | Peak at the sleep edge (mA) | Peak at the wake edge (mA) | Rail as HEADER_OFF falls (mV) | Rail under 5 mV (ns) | Rail at 95 % after the wake (ns) | Run time (s) |
|---|---|---|---|---|---|---|---|
| typ | 0.0016 | 0.326 | 11.04 | -0.0002 | 30.1 | 2.50 | 5.6 |
| slow | 0.00005 | 0.195 | 8.10 | -0.0015 | 44.1 | 3.61 | 5.4 |
| fast | 0.0906 | 0.508 | 14.04 | 0.024 | 24.6 | 1.94 | 5.7 |
| ff_low_hot | 0.0849 | 0.303 | 8.76 | 0.028 | 30.9 | 2.58 | 5.7 |
| tt_low_hot | 0.0210 | 0.236 | 7.75 | 0.0072 | 38.3 | 3.20 | 5.4 |
| ss_low_hot | 0.0055 | 0.185 | 6.85 | 0.0011 | 48.7 | 3.97 | 5.6 |
| ff_low_cold | 0.0007 | 0.309 | 10.30 | -0.0003 | 27.3 | 2.27 | 5.3 |
| ss_high_cold | 0.0001 | 0.382 | 14.71 | -0.0005 | 29.7 | 2.24 | 5.5 |
| tt_cold | 0.0003 | 0.343 | 12.34 | -0.0006 | 28.2 | 2.28 | 5.2 |
| tt_hot | 0.0216 | 0.319 | 10.22 | 0.0063 | 32.7 | 2.68 | 5.3 |
| ss_passives_bcs | 0.00005 | 0.190 | 7.87 | -0.0018 | 37.0 | 3.27 | 4.8 |
| ff_passives_wcs | 0.0849 | 0.312 | 9.07 | 0.028 | 36.9 | 2.89 | 5.8 |

- In this bench the header of a0f8674, without a clamp, read 16.2 uA asleep at typ and 45.8 uA at fast, and at slow the rail still stood at 587 mV when HEADER_OFF fell after 101 ms (a copy of the tree under `build/old_header` with that schematic). The rail sense conducted from VDD to VSS while the rail decayed on the switched cells' leakage. The clamp is the fix, and the planted fault `header_clamp_gate_phase` (the clamp's gate on clamp_n) brings the same failure back.
- The first clamp driver drew 101.8 nA asleep at fast, over the 0.1 uA, at an operating point of a scratch copy of the cell under `build/try`. Its NOR had 0.5 um / 0.3 um NMOS, and its gate sense a 0.3 um / 2 um NMOS for a high trip point. At ff, 1.32 V, 85 C an lv NMOS leaks more when it is longer: 0.53 nA off at 0.3 um / 0.13 um against 3.7 nA at 0.3 um / 0.3 um and 4.2 nA at 0.3 um / 2 um, and an NMOS that is on asleep tunnels 4 to 6 nA per square micrometre of gate (single devices in the same folder). Every NMOS of the clamp driver is now L = 0.13 um, and the high trip point comes from a series pair against a wide PMOS. The cell draws 90.2 nA at that operating point: 69.6 nA through the header and the clamp, 4.3 nA each in the PMOS of the input and output inverters, 4.5 nA in the rail sense's long NMOS, and 7.6 nA in the gate and clamp drivers together. The bench reads 90.6 nA at fast.
- With one 0.3 um / 0.13 um NMOS against a 1 um PMOS in the gate sense, the clamp's gate passed 0.3 V while the header still had 0.36 V from source to gate at fast, about its threshold, so the two conducted together for a moment. The series pair against 4 um, and a weak pull-up of the clamp's gate (MCP1 and MCP2, 0.5 um / 0.3 um), leave 0.10 V at fast and 0.015 to 0.05 V at slow, typ, ss_high_cold and ff_low_hot. At the wake edge the clamp's gate is at 2 to 10 mV when the header reaches 0.3 V (scratch deck on the schematic's netlist under `build/try`, at those five corners).
- The extra stages delay the wake by about 0.3 ns. The rail reaches 95 % of VDD 2.50 ns (typ) and 1.94 ns (fast) after HEADER_OFF falls, against 2.17 and 1.67 ns for the header of a0f8674 in the same bench, and at most 3.97 ns at ss, 1.08 V, 85 C. RAIL_UP is synchronised over two gated clocks, so the rail is full long before the switched part leaves reset.
- The measure's first window ran to HEADER_OFF's fall crossing and read 30.3 uA at typ, the header's input inverter already switching at the wake. The window now ends 10 ns before that crossing, where the wake edge's window begins.

## Isolation first and the rail left free

The always-on part now isolates only the lines that its own cells read from the switched part: LOCK, OVR, the two writes, the code word and its flag, 16 in all. The DAC lines and CMP_EN go from the switched part straight to the DAC cells and the comparator, which are off asleep, since the header's clamp holds them at 0 V with their rail. The code word comes inverted (the latches' D word with bit 10 inverted once more) and is isolated by NANDs, which leak 0.5 nA with both inputs low at ff, 1.32 V, 85 C against 5.3 nA for an AND. The always-on part's SDC gives every line from the switched part a minimum input delay of 1 ns after the gated clock, and the switched part's SDC asks its own hold repair for it (output minimum delay of -1 ns), so no hold buffer of the always-on flow sits ahead of an isolation gate. `flow/isolation.tcl` reads the routed always-on netlist in `make test` and fails where a line reaches any cell but an AND2 or NAND2 whose other input is the rail pair's output. On the routed part at 80bac09 every one of the 16 lines meets its isolation first.

The sleep bench now leaves the switched rail to the circuit. The forcing source is gone, the channel decks' stand-in for the switched cells (10 pF and the always-off 1200 um NMOS) sits on the rail, and each line from the switched part leaves a `sg13g2_buf_1` on that rail, so it falls with the rail as the switched part's own cells would. The runs below are `signoff sim signoff/kunoff.toml sleep --corner C -j 1` at 80bac09 (schematic header, routed always-on cells at transistor level, extracted comparator), with up to four simulations on the machine.

| Corner | Whole IP (uA) | Always-on part (uA) | Header (uA) | Run time |
|---|---|---|---|---|
| fast (ff, 1.32 V, 85 C) | 1.391 | 0.823 | 0.090 | 2.9 min |
| slow (ss, 1.08 V, -40 C) | 0.102 | 0.097 | 0.00006 | 2.9 min |

- At the fast corner the always-on part went from 1.10 uA to 0.82 uA with CLK running, and the whole IP from 1.67 uA to 1.39 uA. A clock gate alone with CLK at 10 MHz draws 0.318 uA at that corner against 18 nA with CLK still (a deck under `build/runs/leak/`, ngspice by hand), so about 0.30 uA of the part is CLK and 0.52 uA its leakage, within the 0.6 uA that the plan gives the part for four codes but with one code only.
- Single cells in the state they hold asleep, at ff, 1.32 V, 85 C (same deck): `sg13g2_dlhrq_1` 16.1 nA holding 0 and 21.7 nA holding 1, `sg13g2_slgcp_1` 17.8 to 24.4 nA, `sg13g2_dfrbpq_1` in reset 19.8 nA, `sg13g2_dlygate4sd3_1` 11.9 to 13.9 nA, `sg13g2_buf_1` 5.1 to 5.9 nA, `sg13g2_inv_1` 1.4 to 4.7 nA, `sg13g2_nand2_1` 0.5 nA (inputs low) to 9.3 nA (inputs high). The 12 latches take about 0.23 uA, the three clock gates 0.06 uA, the four flops 0.08 uA, and the six clock tree buffers, two hold buffers on the synchronisers and four fanout buffers together about 0.09 uA. Three more code words would add 33 latches, 3 flags and 6 clock gates, some 0.8 uA, so four codes in the kit's latches come to about 1.3 uA for the part without CLK, against 0.6 uA. `signoff/pending` keeps this as `always_on_budget`.
- The six clock tree buffers come from TritonCTS, which clusters sinks in groups of at most the Liberty fanout limit of 8. A copy of the tree with `-sink_clustering_size 16` for the always-on part (`make aon`, outside CI) routed the same 62 cells, since the log still reads "clustered in groups of up to 8".
- The lines into the switched part and the code word changed sense, so the rail model of the RTL top drives a line low while the header's clamp holds its rail and unknown only where its cell would drive it high while the rail comes up. The logic bench's rail cases (`rail_fall_ns` of 20 ns) and the reset bench pass on it (`signoff sim` of logic and reset at 80bac09), as does the flow bench: worst slack 0.340 ns (slow) and 0.075 ns (fast), no router violation and 49.6 uA calibrating.

## Search block benches

The figures here come from `signoff sim signoff/kunoff.toml logic --corner typ` and `signoff sim signoff/kunoff.toml reset --corner typ` at commit 9cd5df2. The logic bench runs the search block's RTL inside the real-number model, whose parameters come from block runs of the same bench on the schematics and the extracted comparator. The reset bench runs the RTL and a netlist that Yosys maps onto sg13g2_stdcell in the same run, both with the kit's cell models, in Icarus.

- After a 60 ns EN low pulse between two CLK rises, LOCK rose again for one clock over a channel that had just been switched off and on. en_sync comes back two clocks after the pulse, while lock_q is cleared only one clock later, when the state logic sees awake low. LOCK is now the AND of lock_q with all three EN synchroniser stages (en_sync, en_hold and awake). At each edge where one of them changes, another one is low, so the gate has no glitch. The held-code wake still raises LOCK 17 clocks after EN.
- When EN fell within the two clocks before the edge that ends a search, the state logic still saw awake high at that edge. It locked the search and marked the code valid, LOCK never rose, and the next wake with CAL low held that code instead of searching again. The stored code was a whole one (no code bit changes off a CLK rise). Four cases of the logic bench failed on this (EN falling 150 ns, 50 ns and 1 ns before the edge, and at the edge), while a fall 250 ns before it aborted the search as it must. A first repair marked the code valid a clock after the locking edge when en_hold was high, and still failed the case with EN falling exactly at the edge, where en_hold samples en_sync in the same instant as EN clears it. The code is now marked valid in the LOCKED state only when en_sync is still high a whole clock after the locking edge, so a search that EN cut at or near its end is run again at the next wake.
- A copy of the RTL with `valid` left out of the reset gave no unknown output at the RTL level, because Icarus takes the else branch of `if (cal_sync || !valid)` on an X. The synthesised netlist of the same copy gave 47 unknown output bits. This is why the reset bench also runs the netlist. A copy with `cmp_en_q` left out of the reset gave exactly 1 unknown output bit (CMP_EN) in both views, and the row then failed (`signoff sim` on a patched copy). Leaving `first_step` or `last_up` out of the reset changes nothing, since each is written before it is read.
- In the cal and wake benches RST_N is low from time 0 and rises at 0.5 us, with no falling edge. Verilator starts every flop at 0 and an asynchronous reset acts only on its edge, so the DAC lines sit at code 0, not 1024, until the search starts 0.45 us after EN. In silicon the level holds the flops at reset. The search sets mid-scale before its first trial, so no decision sees it, and the reset bench, which drives RST_N with edges, covers the reset itself.
- OVR is the AND of ovr_q with LOCK, so it rises in the same time step as LOCK but after it. The bench read OVR at LOCK's rise and found it low. It now reads the outputs 1 ns after LOCK.
- The first EN fall check compared the stored code with the codes of a reference run. The model stops the chain as soon as EN falls, so the decisions of the last two clocks differ from the reference and a correct block failed. The check now counts code changes that do not fall on a CLK rise.

## Search block asleep

The search block is split into an always-on part, which keeps the held code in kit latches, and a switched part behind a header. Channel figures here are from `signoff sim signoff/kunoff.toml cal|wake --corner C --samples 0` on the schematics with the extracted comparator, at commit 8b44bf3 unless a line says otherwise, named by their folder under `build/`. Logic figures are from the logic and reset benches at the same commit, or from Icarus runs of the logic testbench by hand on the parameter file of such a run.

- At 3835906 the reset and logic benches read only `rtl/kunoff_search.sv`, so Yosys stopped with "Design elaboration failed" and the reset row gave no figure (`reset_main`). Both benches now read the three RTL files, and synthesis defines SYNTHESIS so that the simulation model of the switched rail stays out.
- The held word had its 12 latches behind one clock gate, and each write rewrote the field that it did not change. An EN fall drives every isolated data line low at once, and at a CLK rise it can leave a runt of the gated clock. A cut write of the flag, setting or clearing it, could then leave the flag high over code bits that had taken zeros. A zero-delay simulation moves all the lines in one step, so no run showed it, and it was found by reading. The code and the flag now have a clock gate each, so a cut write spoils only the group written: a code under a low flag, or the flag over an intact code. The cases `fall_clearing_*` check that CODE stays unchanged when EN cuts the clearing of the flag. The second gate adds about 18 nA at ff, 1.32 V, 85 C.
- With LOCK rising as the code landed and the flag written a clock later, the held-code wakes of the logic bench searched again and locked after 70 clocks instead of 17 (`held_wake`, `cal_low_asleep` and every other case that sleeps just after a lock, Icarus by hand). The bench lowers EN 37 ns after the rise that follows LOCK, inside the high half in which the flag's latch is open, and the isolation cleared the flag. LOCK now rises at the clock after the flag's latch has closed, three clocks after the lock, so a code whose LOCK was seen is always held.
- Cal at typ, +8 mV, locked in 8.15 us at 3835906 against 7.05 us before the split (`cal_main_typ`). The switched part leaves reset four clocks after EN and spends three in its start, so the SAR began two clocks later and met other noise. WAKE_CYCLES is now 9, so the first SAR trial comes 16 clocks after EN as before. The nominal runs lock the same codes with the same residuals as before the split, and LOCK comes 0.3 us later for the three clocks above.
- idd_ua read 120.1 uA at 3835906 against 116.3 uA before the split, because the rhigh bleed on the switched rail drew 4 uA at typ. An always-off sg13_lv NMOS (1200 um in 120 fingers, L = 0.13 um) now stands in for the switched cells' leakage. At an operating point with the kit's models (ngspice by hand) it leaks 4.45 uA at ff, 1.32 V, 85 C and 0.075 uA at typ, against 4.56 uA and 0.079 uA for the routed cells. The cal bench reads 116.4 uA at typ. At typ the rail loses only about 30 mV in the wake bench's 4 us of sleep, so the header raises a discharged rail at the fast corner only. There, in a copy of the wake deck of `wake_fast_8b44bf3` (+8 mV) with the rail's nodes saved (ngspice by hand), RAIL_UP fell 1.07 us after HEADER_OFF rose, with the rail near 0.9 V, the rail stood at 0.21 V when EN rose again, and RAIL_UP was back 1.2 ns after HEADER_OFF fell at the second clock.
- The model's own test (`tests/test_model.tcl`) first read OVR and CODE as X at 3835906. The always-on flops clear on the fall of EN & RST_N, and with EN held low from time 0 in Icarus that net never falls, so the flops stayed unknown until the gated clock ran and LOCK read X just after EN. In silicon the clear is a level. The model bench and the logic bench now start EN unknown and lower it, with a falling RST_N, so the clear sees an edge as the reset test's stimulus already did.
- `make lint` reported a circular path (UNOPTFLAT) once the DAC lines showed the held code, because the top's X model packed every line from the switched part into one vector, and the code-word lines in it feed the latches behind the DAC lines. The two groups are now separate vectors.
- The switched part loses its OVR flop asleep, so a held wake at a rail raised LOCK without OVR. OVR now follows the held code (0 or 2047) on a held wake, and the cases `held_wake_rail_p20mv` and `held_wake_rail_m20mv` cover it.
- Out of reset, the DAC lines showed mid-scale for one clock before the code register took the held code. They now show the held code through the switched part's start.

| Corner | Code +8 / -8 mV | Residual +8 / -8 mV (mV) | lock_us | idd_ua | wake_time (us) | wake_relock (us) | wake_lock_lead (us) |
|---|---|---|---|---|---|---|---|
| typ | 1508 / 540 | 1.85 / 0.13 | 7.35 | 116.4 | 0.586 / 0.576 | 1.652 | 1.066 / 1.076 |
| slow | 1504 / 544 | 2.02 / 0.29 | 7.15 | 76.7 | 0.638 / 0.583 | 1.652 | 1.015 / 1.069 |
| fast | 1523 / 526 | 3.02 / 0.05 | 7.15 | 168.2 | 0.544 / 0.574 | 1.652 | 1.108 / 1.079 |

The folders are `cal_typ_8b44bf3`, `cal_slow_8b44bf3`, `cal_fast_8b44bf3` and `wake_typ_8b44bf3`, `wake_slow_8b44bf3`, `wake_fast_8b44bf3`. The wake settles in about 0.6 us against 0.25 to 0.5 us before the split, since the DAC lines stay isolated low until the switched part leaves reset, some 0.35 to 0.45 us after EN.

The logic bench reads 0 failures over its 123 quiet and 13 noisy cases (`logic_8b44bf3`, 82 s), and the reset bench 0 unknown output bits on the RTL and on the gate netlist (`reset_split`). With the CMP_EN isolation left out in a copy, `unknown_lines` failed with 353 changes to X (237 with the rail down), and with the clock gate's GATE tied high `gclk_asleep` failed with 3538 rises asleep (Icarus by hand). The planted fault `search_rail_clamp_off_by_one.patch`, applied to a copy, fails `rail_m20mv` and `held_wake_rail_m20mv` (`logic_fault` in that copy).

### Leakage of the always-on part

Yosys maps `rtl/kunoff_search_aon.sv` alone (typical Liberty) onto 51 and2_1, 12 dlhrq_1, 4 dfrbpq_1, 3 slgcp_1, 2 inv_1 and 1 nand2_1. Each cell was run at ff, 1.32 V, 85 C from the kit's transistor netlist for 1 us in the state it holds asleep (ngspice by hand): dlhrq_1 20 nA holding 1 and 16 nA holding 0, slgcp_1 17.5 nA, dfrbpq_1 21 to 30 nA, and2_1 5.3 nA with both inputs low and 6.0 nA with one high, nand2_1 0.5 nA with both inputs low. That sums to about 0.64 uA for one code, 0.27 uA of it in the isolation. Four codes would add 36 latches and six gates, some 0.75 uA, so the plan's 0.6 uA for the always-on part with four codes does not hold with the kit's latches, whose 48 would alone draw about 0.86 uA. NAND2 isolation fed by switched lines that sit low asleep would take the isolation to about 0.03 uA. Neither is built yet.

## CI time

`.ci/run` runs the channel's configuration beside the other two, which take their turns, because signoff gives each of a configuration's faults its cores divided by the number of faults for the whole fault phase, a corner at a time, and most of the channel's faults end within minutes. The channel takes 12 job slots, so that the late-wake fault gets two cores, and the others 4, on an 8-core machine (18 slots at 45fa6fc). Times are wall-clock, from `.ci/run` on a fresh clone with an empty HOME, and each phase's time is signoff's own.

| Configuration and phase | be79f41 | 3adf8d8 | 85d06bb | 4cd3b81 | 6171dbe | 062c31d | 1164c2c | 2073d4f | 42241f4 | 45fa6fc |
|---|---|---|---|---|---|---|---|---|---|---|
| build and `make test` | 1.0 min | 1.7 min | 1.3 min | 1.5 min | 1.7 min | 1.3 min | 1.4 min | 2.0 min | 1.6 min | 2.4 min |
| crossings, rows (beside the channel) | 29.3 min | 39.9 min | 29.5 min | 31.8 min | 37.6 min | 28.0 min | 27.8 min | 41.9 min | 44.1 min | 69.1 min |
| comparator, all checks | 1.4 min | 1.0 min | 1.8 min | 2.0 min | 2.2 min | 1.7 min | 1.7 min | 3.0 min | 3.2 min | 2.6 min |
| channel, rows | 35.8 min | 42.0 min | 35.9 min | 38.4 min | 47.9 min | 35.7 min | 35.9 min | 66.6 min | 68.2 min | 75.9 min |
| channel, faults | 8.7 min | 9.9 min | 9.6 min | 10.6 min | 9.0 min | 8.7 min | 7.3 min | 17.3 min | 19.9 min | 12.9 min |
| whole run | 45.5 min, failed | 53.6 min, failed | 46.9 min, passed | 50.4 min, failed | 58.5 min, passed | 45.7 min, passed | 44.6 min, passed | 86.0 min, failed | 89.7 min, passed | 91.3 min, passed |

The run at 85d06bb, with the cal bench's trtol at 7 and the startup bench's step capped, passed every configuration and wrote the datasheet, 1.9 min over the 45 min budget. The held-code rows added six drift runs of 33 to 37 operating points each and one wake run, the startup bench runs 25 us longer, and the cal bench has more breakpoints at its edges. The run at 6171dbe passed every configuration in 58.5 min, and the run at 062c31d, whose circuits and benches give the same figures, in 45.7 min, 0.7 min over the budget. The run at 1164c2c, which changed documents alone, passed in 44.6 min. The machine's pace swings by a quarter between runs, and one run under the budget does not close that, so `ci_time` stays in `signoff/pending`. The run at 4cd3b81 failed on the three items under First CI run on the new bias. The run at 2073d4f, which added the six drift_grid runs, failed because the flow bench had not finished after its 20 minutes: the switched part's detailed routing keeps one violation through its single-threaded repair passes and had reached its 16th iteration. Alone, `signoff sim signoff/kunoff.toml flow` on the same commit cleared the violation in the 19th iteration and took 11.7 min, so the bench now has 45 minutes. Every other row of that run passed and its faults were caught, while its crossings' rows, on unchanged benches, took 41.9 min, so the machine was slower than in any earlier run.

The project's own CI run of 42241f4 failed after 99.9 min, where its run in the table passed in 89.7 min. Its row `model_sweep` had no figure, so the two model faults that it guards could catch nothing. The part of its log that was kept does not show the sweep runs' own lines, but in that run the sweep bench's block runs and its 132 model calibrations had taken 4.5 to 5.0 min a corner against a time-out of 5 min, and the whole run was 11 % faster, so a time-out is the likely cause. `make plots` had failed the same way when it ran beside a `.ci/run` (its sweep run timed out). The time-outs of the model benches are now at least twice their longest runs in that run (model 30 min, sweep and ripple 15 min), and cal and drift_grid take the default of 30 min. In the same run the late-wake fault ran alone for the last 14 of the fault phase's 19.9 min, in three rounds of two wake runs, while the other configurations had ended, and the 16 runs of `model_agreement_off_fit` started last among the rows (46 to 61 min) and set the end of the rows at 68.2 min. Those two rows now come first among the configuration's own rows. At 45fa6fc the channel took 18 job slots, so that the fault got three cores and two rounds: its fault phase took 12.9 min, but with 22 jobs on 8 cores every run of the rows was slower (cal runs 15.5 to 17.7 min against 9.1 to 10.7, model runs 17.6 to 19.4 min against 7.6 to 12.5, the sweep 6.9 to 8.0 min, the flow bench 36.5 of its 45 min against 20.2), the rows took 75.9 min, the crossings 69.1 min, and the whole run 91.3 min against 89.7, with the same figures in every row. The drift_grid runs, now after the model rows, started last (33 min after the first model run). The channel is back on 12 slots, which leave the flow bench and the model runs further from their time-outs. `make plots` on the unloaded machine then redrew the datasheet plots (see Datasheet).

The channel's faults at be79f41, each rerunning its row on two cores: bias start-up 3.1 min, DAC reference 2.6 min, header clamp 10 s, model limit 2.5 min, rail clamp (logic) 1.5 min and the late wake 8.7 min. In the rows, the 36 cal runs and the 19 transistor calibrations of the model bench took 78 % of the slot time (12,666 s and 6,435 s of about 24,500 s).

- The run at be79f41 failed. The planted fault `header_clamp_gate_phase` read 14.2 uA at typ and 10.4 uA at fast, but at slow the header measure stopped, since the rail stood at 577 mV when HEADER_OFF fell, and signoff counts a row with a run that gives no value as not failed. An unclamped rail is the circuit's failure and not the bench's, so the measure now prints its figures with a warning, leaves out the time to the clamp's level, and the row `header_rail_clamped` (at most 5 mV at the end of the sleep) fails on it. On the patched copy the slow corner now reads 1.31 uA and 577 mV, both failing (`signoff sim` of the header bench at 41672f1, patched). A header bench with no HEADER_OFF edge, a short sleep or a rail that never comes back still stops.
- ngspice lowers trtol to 1 for the cal bench's XSPICE bridges too. With `set xtrtol=7`, as in the wake bench, a slow cal run at both offsets took 190 s against 253 s, with the same codes (1504 and 544) and residuals within 0.1 uV, and the +8 mV run locked two clocks later, 7.35 us against 7.15 us (`signoff sim signoff/kunoff.toml cal --corner slow --samples 0 -j 2`, two runs side by side at 41672f1 with and without the setting). The model bench's transistor calibration inlines the same deck.

- The startup bench capped its step at its 10 ns print step over a 140 us run. With a cap of 100 ns a slow run took 20 s against 110 s, alone on the machine, with settle_us 0.11576 us against 0.11581 us, the same ramp ratio, and dac_settle_us 0.445 us against 0.462 us (`signoff sim signoff/kunoff.toml startup --corner slow --samples 0 -j 1` at c8e0408 with and without the cap). On the planted start-up fault the capped bench reads 1.20 us at typ, 6.26 us at slow and 0.25 us at fast, against 1.22 us and 6.29 us before, so the fault is still caught at typ and slow.
- The second run, at 3adf8d8 with the cal bench's trtol back to 7, took 53.6 min and failed only in its datasheet step, which knew no source for the header bench's figures. Every run of it was 20 to 33 % slower than the same bench in the first run (the wake runs 2,779 s against 2,143 s, unchanged), with 367 min of CPU against 309 min, so the machine's pace swings by a quarter or more between runs. The channel's rows took 42.0 min and its faults 9.9 min, the crossings' rows 39.9 min beside them and the comparator 1.0 min.

## Real-number model

Figures in this section come from the model, with parameters from block runs on the schematics and the extracted comparator, unless a line says otherwise.

- The first chain run stopped with `RHS ... invalid` at the supply term, because the gains were vectors of the `.ac` plot and a second `.ac` opens a new plot. The gains and the preamplifier's gain are now carried in `set` variables, as the drift bench does for its search.
- gm1 read from the pair's devices (166.1 uS at typ) and gm1 from the shift of the null with the DAC current (165.7 uS) agree within 0.3 %, but the model takes the second, because it is the transconductance that the DAC current actually meets and it makes the model's range exact at codes 512 and 1536 (about -8 and +8 mV). The model then locks 1508 at +8 mV at typ, as the schematic's cal run does.
- The first planted fault drew the DAC reference diode with twice its fingers. The cells then carry half their current and the range is ±8.5 mV at typ, still over the ±8 mV of the sweep, so the sweep read 3.38 mV and did not catch it. The diode drawn at L = 0.5 um gave 107.7 mV at typ but only 2.73 mV at slow, where the range stayed ±8.0 mV, and at L = 0.13 um it gave 492 mV at fast but 2.75 mV at slow (range ±15.4 mV), because a short diode tracks the 2 um cell fingers differently at each corner. The planted fault is now the diode drawn with four times its fingers, which scales every cell alike, and the sweep reads 346 mV (typ), 371 mV (slow) and 334 mV (fast) with ranges of ±4.4 to ±4.6 mV. Each figure comes from `signoff sim signoff/kunoff.toml sweep --corner C` on a copy under `build/fault/` with the fault applied, the last ones from the patch of commit 948f023.
- A pole slip is no use as a planted model fault. tau1 and tau2 taken 2 pi times too long left 72 of the sweep's 132 calibrations at typ without LOCK within 300 clocks, and every calibration at +8, +3 and -12 mV, so the model bench fails without a figure (the model's own bench run by hand on a copy of the typ parameter file). The comparator offset is 7e-12 V at nominal, so a slip of its sign moves no nominal code. The planted fault is the stage limit's lower clamp with the wrong sign. It moves no code at +8 mV, runs every corner to code 2047 at -12 mV, and gives 779 mV in the sweep at the slow corner only, since limit2 there (0.78 V) is below the chain's output for the sweep's -8 mV trial (about 0.87 V) while at typ (0.93 V) and fast (1.03 V) it is above it.
- The model bench ran each transistor calibration's ngspice from the project folder, where signoff starts its commands, so the deck's `wrdata cal_trace.dat` wrote the trace there, from every model run at once, and each `.ci/run` left a stray `cal_trace.dat` in the clone. ngspice now runs in the run's own folder. `signoff sim signoff/kunoff.toml model --corner typ` on the changed tree gave the codes of the `.ci/run` of 1164c2c (1512, 1208 and 296 against the model's 1512, 1206 and 292) and wrote the traces into the run folders.
- The ripple bench misses its stretch row at typ with the five mismatch samples (3.02 to 4.79 mV against 2 mV). The spread comes from the input noise through the 16-decision mean, while the supply terms from the block runs are too small for 10 mV of ripple to move a code (details in the README's model section). Reaching 2 mV needs less input noise or a longer mean, and neither is tried.

## Datasheet

`scripts/datasheet.tcl` writes `doc/datasheet.md` from the `spec/values.csv` of the three sign-off runs and of `make cal-mismatch`, and `.ci/run` writes the same from its own run into `build/`. Its first run in `.ci/run` (commit c65355c) failed on `ripple_spread`, because the script took every row without corners of its own to run at typ, slow and fast, while a row with samples and no corners runs at typ alone. The script now follows that rule, and a test case holds it.

- The datasheet script names the source of each row by its bench, and knew none for `drift_grid`, so `.ci/run` would have failed at its last step once that row existed. The bench is listed with the other channel benches on the schematics with the extracted comparator. doc/datasheet.md now comes from the `.ci/run` of 2073d4f with the four flow figures of a `signoff sim` of the flow bench on the same commit, since that run's flow bench timed out (CI time). It was then written again from the `.ci/run` of 42241f4, whose circuits and benches are the same and whose flow bench finished, with the same figures. The plots `doc/datasheet_*.png` had come from the bias before 2073d4f (the calibration plot locked 1512), because `make plots` then failed: first gnuplot was missing, then its sweep run timed out beside a `.ci/run` (CI time). `make plots JOBS=3` on the unloaded machine, on the circuits of 42241f4 with the sweep's time-out at 15 min, redrew them in 7.4 min: the cal run at typ and +8 mV locked 1506 with 2.36 mV of residual, and the sweep at typ read 3.67 mV.
