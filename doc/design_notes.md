# Design notes

Failures met while designing, each with its cause and its fix. Figures are from the schematic at the corner named.

## Search block and co-simulation

- `ngspice vlnggen` took `--top-module` as one of its own options and then could not find the module. The wrapper `kunoff_search_cosim` is the only module left uninstantiated, so Verilator finds the top by itself and the option is not passed.
- The kit's Verilog for `sg13g2_slgcp_1` builds its latch from a UDP and takes its inputs through `specify` delays, which neither Verilator nor a plain Icarus run drives. A behavioural stand-in of the same name and ports lives in `sim/`, for simulation only.
