// Search block with one input vector and two output vectors of at most 32 bits for ngspice's vlnggen.
`timescale 1ns/1ps
module kunoff_search_cosim (
  input  [6:0]  inputs,   // CLK RST_N EN CAL AVG CMP RAIL_UP
  output [29:0] lines,    // MSB[14:0] MID[14:0]
  output [17:0] status    // LSB[2:0] CMP_EN LOCK OVR HEADER_OFF CODE[10:0]
);

  kunoff_search search (
    .CLK        (inputs[6]),
    .RST_N      (inputs[5]),
    .EN         (inputs[4]),
    .CAL        (inputs[3]),
    .AVG        (inputs[2]),
    .CMP        (inputs[1]),
    .RAIL_UP    (inputs[0]),
    .MSB        (lines[29:15]),
    .MID        (lines[14:0]),
    .LSB        (status[17:15]),
    .CMP_EN     (status[14]),
    .LOCK       (status[13]),
    .OVR        (status[12]),
    .HEADER_OFF (status[11]),
    .CODE       (status[10:0])
  );

endmodule
