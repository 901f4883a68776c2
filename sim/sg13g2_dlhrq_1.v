// Behavioural stand-in for the kit's latch with reset, for Verilator and Icarus only; synthesis maps the kit's cell.
`timescale 1ns/1ps
module sg13g2_dlhrq_1 (
  output Q,
  input  D,
  input  GATE,
  input  RESET_B
);

  reg state;

  always_latch
    if (!RESET_B || GATE) state = RESET_B & D;

  assign Q = state;

endmodule
