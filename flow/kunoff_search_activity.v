// Drives the routed search block through a calibration or into sleep and dumps that state's switching for the power analysis.
`timescale 1ns/10ps
module kunoff_search_activity;

  localparam integer TARGET = 1543;   // code locked at +8 mV in the typical cal run

  reg         CLK = 1'b0;
  reg         RST_N = 1'b0;
  reg         EN = 1'b0;
  reg         CAL = 1'b1;
  reg         AVG = 1'b1;
  reg         CMP = 1'b0;
  wire [14:0] MSB, MID;
  wire [2:0]  LSB;
  wire        CMP_EN, LOCK, OVR;
  wire [10:0] CODE;

  reg [8*8-1:0] phase;
  reg [8*256-1:0] vcd;

  kunoff_search dut (
    .CLK (CLK), .RST_N (RST_N), .EN (EN), .CAL (CAL), .AVG (AVG), .CMP (CMP),
    .MSB (MSB), .MID (MID), .LSB (LSB), .CMP_EN (CMP_EN),
    .LOCK (LOCK), .OVR (OVR), .CODE (CODE)
  );

  always #50 CLK = ~CLK;

  // COMPARATOR
  // A noiseless comparator that strobes on the fall while CMP_EN is high.
  always @(negedge CLK)
    if (CMP_EN === 1'b1)
      CMP <= #1 (CODE < TARGET);

  task wait_lock;
    begin
      fork : wait_or_time_out
        begin
          @(posedge LOCK);
          disable wait_or_time_out;
        end
        begin
          #20000;
          $display("no LOCK within 20 us of EN");
          $fatal(1);
        end
      join
    end
  endtask

  initial begin
    if (!$value$plusargs("phase=%s", phase) || !$value$plusargs("vcd=%s", vcd)) begin
      $display("usage: +phase=cal|sleep +vcd=FILE");
      $fatal(1);
    end

    $timeformat(-9, 1, " ns", 10);

    // RESET
    #317 RST_N = 1'b1;
    #683;

    // CALIBRATION
    // EN rises 17 ns after a clock edge, as an asynchronous input can.
    #17 EN = 1'b1;
    if (phase == "cal") begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
    wait_lock;
    $display("lock = %0t code = %0d ovr = %0d", $time, CODE, OVR);
    if (phase == "cal") begin
      $finish;
    end

    // SLEEP
    // The dump starts once EN has passed the synchroniser and the gate is shut.
    #433 EN = 1'b0;
    CAL = 1'b0;
    #1000;
    if (LOCK !== 1'b0 || ^CODE === 1'bx) begin
      $display("asleep with LOCK %b and code %0d", LOCK, CODE);
      $fatal(1);
    end
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #2000;
    $display("asleep = %0t code = %0d", $time, CODE);
    $finish;
  end

endmodule
