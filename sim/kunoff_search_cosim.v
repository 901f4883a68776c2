// Search block with one input vector and two output vectors of at most 32 bits for ngspice's vlnggen.
`timescale 1ns/1ps
module kunoff_search_cosim (
  input  [5:0]  inputs,   // CLK RST_N EN CAL AVG CMP
  output [29:0] lines,    // MSB[14:0] MID[14:0]
  output [16:0] status    // LSB[2:0] CMP_EN LOCK OVR CODE[10:0]
);

  kunoff_search search (
    .CLK    (inputs[5]),
    .RST_N  (inputs[4]),
    .EN     (inputs[3]),
    .CAL    (inputs[2]),
    .AVG    (inputs[1]),
    .CMP    (inputs[0]),
    .MSB    (lines[29:15]),
    .MID    (lines[14:0]),
    .LSB    (status[16:14]),
    .CMP_EN (status[13]),
    .LOCK   (status[12]),
    .OVR    (status[11]),
    .CODE   (status[10:0])
  );

endmodule
