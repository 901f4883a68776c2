# Design notes

Failures met while designing, each with its cause and its fix. Figures are from the schematic at the corner named, from the block benches (`benches/dac.sp`, `benches/stages.sp`, `benches/comparator.sp`) or the channel benches.

## Bias and gain stages

- The L = 0.5 um mirrors of the first cut ran in weak inversion and copied the bias 50 % off at the fast corner, because DIBL moved their drain current with VDS. The mirrors are now L = 2 um, and the VBN lines are stacked so that mirror and copy see the same VDS.
- Asleep, 2.6 uA leaked through the bias resistor at the fast corner, since its foot sat at VSS with the core nodes pulled apart. A switch (MEN) now sits under the resistor and opens with EN.
- The stage tails leaked 0.35 uA at the fast corner asleep. They are stacked two high, so the off device sees half the drain voltage.
- Start-up took 1.0 us at the slow corner with a 1100 um2 beta-multiplier core, whose gates the start-up branch had to charge. The core is now 8 um / 64 um wide (L = 2 um), and the bias settles in 0.11 us (typ).
- With a PTAT-only bleed, stage1's load drop ran from 0.17 V (slow) to 0.51 V (fast), outside the 0.25 to 0.45 V budget. The VBP line now mixes a PTAT half with a VGS/R half, and the drop reads 0.25 V (slow) to 0.45 V (fast). The same mixed bleed keeps stage2's drop from peaking hot.
- Stage1's pole sat at 25 to 29 ns because of the Miller capacitance of a 40 um stage2 input pair. That pair is now 12 um / 1 um, and its tail was raised to keep stage2's gain, so stage2 takes 30.8 uA against its 28 uA budget.
- Stage2 was short of gain because of its pair's output resistance. Its pair is L = 1 um, with a larger load.
- The DAC current followed the PTAT bias while gm1 stays flat, so a held correction moved with temperature. The bias now feeds the DAC reference a temperature-flat current, half PTAT and half VGS over an rppd resistor. Idac/gm1 moves by -0.22 % at -40 C and +0.17 % at 85 C against 27 C (`benches/stages.sp`, typ), and a held code at +8 mV moves the output by 1.0 mV for a 10 C step (drift bench, typ).

## Offset DAC

- The first unit cell stacked 8 fingers in series and charged their midpoints from 1.4 nA, which gave a 4.4 LSB error at the 127 to 128 step. The unit cell is now one 0.15 um / 16 um finger that feeds 7 equal legs, one to the switches and six dumped to VSS, and the step reads 0.95 LSB (typ).
- A single wide device for the 128-unit cell gave a ratio of 13.05 against 16 to the 8-unit cell, from the narrow-width effect of the unit's 0.15 um finger. Every cell and the reference now use the same 0.15 um finger.
- A reference built from wide fingers tracked the cells by 0 % at one corner and +66 % at another, for the same reason, and was redrawn from 0.15 um fingers.

## Comparator

- The first preamp pair (12 um / 2 um) gave a sigma of 1.2 mV, too much of the 4.5 mV offset budget. The pair is now 24 um / 2 um, about 0.8 mV. The PMOS tail was cut to one unit so that its current stays below the fold sinks, which now carry two units each.

## Search block and co-simulation

- `ngspice vlnggen` took `--top-module` as one of its own options and then could not find the module. The wrapper `kunoff_search_cosim` is the only module left uninstantiated, so Verilator finds the top by itself and the option is not passed.
- The kit's Verilog for `sg13g2_slgcp_1` builds its latch from a UDP and takes its inputs through `specify` delays, which neither Verilator nor a plain Icarus run drives. A behavioural stand-in of the same name and ports lives in `sim/`, for simulation only.

## Benches

- The title line of an included deck was read as an element line. Block benches are run with their title line taken as the title.
- Vectors made by `let` in a `.control` loop were lost at the next `op`, which opens a new plot, and the drift search silently kept code 0. The search state now lives in `set` variables.
- The cal bench stopped at the first clock edge with "timestep too small", because the 10 ns steps of the seeded noise source fell on the clock's breakpoints. The noise steps now start 3 ns late.
- At an operating point the search block's outputs are all low, so the first `.noise` point of the cal bench saw the DAC at code 0 and the chain in saturation, and read 51 nV/rtHz at 1 MHz. The bench now finds the input offset that code 0 cancels by bisection and takes `.noise` there (27 nV/rtHz, typ).
- `.noise` in the cal bench was aborted because the input source had no AC value and because `save` ran before it. The source has `ac 1`, and `save` follows the noise run.
- The first cal run drove the 128-unit cells from the wrong bits and ended at code 2045 with the output 157 mV off. ngspice's Verilator shim tests each output bit with an `int` shift, so bits above 31 of the 47-bit output vector read other bits. The wrapper now has two output vectors of 30 and 17 bits, and the Makefile fails if vlnggen lists them in another order than the bridges expect. The cal bench then locked code 1542 at +8 mV (typ), where the operating-point search of the drift bench finds 1543.
