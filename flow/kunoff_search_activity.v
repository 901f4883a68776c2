// Drives the two routed parts of the search block through a calibration or into sleep and dumps that state's switching for the power analysis.
`timescale 1ns/10ps
module kunoff_search_activity;

  reg         CLK = 1'b0;
  reg         RST_N = 1'b0;
  reg         EN = 1'b0;
  reg         CAL = 1'b1;
  reg         AVG = 1'b1;
  reg         CMP = 1'b0;
  reg         RAIL_UP = 1'b0;
  wire        HEADER_OFF;
  wire [14:0] MSB, MID;
  wire [2:0]  LSB;
  wire        CMP_EN, LOCK, OVR;
  wire [10:0] CODE;

  wire        gclk, core_reset_n, held_valid;
  wire [10:0] held_code;
  wire        core_lock, core_ovr;
  wire        core_code_write, core_flag_write, core_flag;
  wire [10:0] core_code_n;

  reg [8*8-1:0]   phase;
  reg [8*256-1:0] vcd;
  integer         target;

  // PARTS
  // Connected as rtl/kunoff_search.sv connects them.
  kunoff_search_aon always_on (
    .CLK (CLK), .RST_N (RST_N), .EN (EN), .RAIL_UP (RAIL_UP), .HEADER_OFF (HEADER_OFF),
    .gclk (gclk), .core_reset_n (core_reset_n),
    .core_lock (core_lock), .core_ovr (core_ovr),
    .core_code_write (core_code_write), .core_flag_write (core_flag_write),
    .core_code_n (core_code_n), .core_flag (core_flag),
    .held_valid (held_valid), .held_code (held_code),
    .LOCK (LOCK), .OVR (OVR)
  );

  kunoff_search_core switched (
    .gclk (gclk), .reset_n (core_reset_n), .CAL (CAL), .AVG (AVG), .CMP (CMP),
    .held_valid (held_valid), .held_code (held_code),
    .msb (MSB), .mid (MID), .lsb (LSB),
    .cmp_en (CMP_EN), .lock (core_lock), .ovr (core_ovr),
    .code_write (core_code_write), .flag_write (core_flag_write),
    .word_code_n (core_code_n), .flag (core_flag)
  );

  assign CODE = held_code;

  always #50 CLK = ~CLK;

  // SWITCHED RAIL
  // Up 40 ns after the header turns on, and down 20 ns after it turns off, as
  // the header's clamp pulls the rail to 0 V.
  always @(negedge HEADER_OFF) begin : rail_rise
    disable rail_fall;
    #40 RAIL_UP = 1'b1;
  end

  always @(posedge HEADER_OFF) begin : rail_fall
    disable rail_rise;
    #20 RAIL_UP = 1'b0;
  end

  // COMPARATOR
  // A noiseless comparator that strobes on the fall while CMP_EN is high. It
  // reads the code that the DAC lines set, as the channel does.
  function integer dac_code;
    input [14:0] msb, mid;
    input [2:0]  lsb;
    integer i;
    begin
      dac_code = lsb;
      for (i = 0; i < 15; i = i + 1)
        dac_code = dac_code + 128 * msb[i] + 8 * mid[i];
    end
  endfunction

  always @(negedge CLK)
    if (CMP_EN === 1'b1)
      CMP <= #1 (dac_code(MSB, MID, LSB) < target);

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
    if (!$value$plusargs("phase=%s", phase) || !$value$plusargs("vcd=%s", vcd)
        || !$value$plusargs("target=%d", target)) begin
      $display("usage: +phase=cal|sleep +target=CODE +vcd=FILE");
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
      $dumpvars(0, always_on, switched);
    end
    wait_lock;
    #1;
    $display("lock = %0t code = %0d ovr = %0d", $time, CODE, OVR);
    if (CODE !== target[10:0]) begin
      $display("locked code %0d, not the target %0d", CODE, target);
      $fatal(1);
    end
    if (phase == "cal") begin
      $finish;
    end

    // SLEEP
    // The dump starts once EN has passed the synchroniser, the gate is shut
    // and the switched rail is down.
    #333 EN = 1'b0;
    CAL = 1'b0;
    #3000;
    if (LOCK !== 1'b0 || RAIL_UP !== 1'b0 || CODE !== target[10:0]) begin
      $display("asleep with LOCK %b, RAIL_UP %b and code %0d", LOCK, RAIL_UP, CODE);
      $fatal(1);
    end
    $dumpfile(vcd);
    $dumpvars(0, always_on);
    #2000;
    $display("asleep = %0t code = %0d", $time, CODE);
    $finish;
  end

endmodule
