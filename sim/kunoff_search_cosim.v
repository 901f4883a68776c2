// Search block with one input and one output vector, since ngspice's vlnggen reorders ports.
`timescale 1ns/1ps
module kunoff_search_cosim (
  input  [5:0]  inputs,   // CLK RST_N EN CAL AVG CMP
  output [46:0] outputs   // MSB[14:0] MID[14:0] LSB[2:0] CMP_EN LOCK OVR CODE[10:0]
);

  kunoff_search search (
    .CLK    (inputs[5]),
    .RST_N  (inputs[4]),
    .EN     (inputs[3]),
    .CAL    (inputs[2]),
    .AVG    (inputs[1]),
    .CMP    (inputs[0]),
    .MSB    (outputs[46:32]),
    .MID    (outputs[31:17]),
    .LSB    (outputs[16:14]),
    .CMP_EN (outputs[13]),
    .LOCK   (outputs[12]),
    .OVR    (outputs[11]),
    .CODE   (outputs[10:0])
  );

endmodule
