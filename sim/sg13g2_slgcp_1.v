// Behavioural stand-in for the kit's clock gate, for Verilator and Icarus only; synthesis maps the kit's cell.
`timescale 1ns/1ps
module sg13g2_slgcp_1 (
  output GCLK,
  input  GATE,
  input  CLK,
  input  SCE
);

  reg enable_latched;

  always_latch
    if (!CLK) enable_latched = GATE | SCE;

  assign GCLK = CLK & enable_latched;

endmodule
