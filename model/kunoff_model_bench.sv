// Repeated calibrations of the kunoff model over input offsets and supply ripple phases.
`timescale 1ns/1ps
module kunoff_model_bench;

  localparam real PI = 3.14159265358979;
  localparam int  LOCK_CLOCKS = 300;  // clocks from EN to a missing LOCK

  logic        CLK = 1'b0, RST_N = 1'b1, CAL = 1'b0, AVG = 1'b1;
  logic        EN;  // unknown until its first fall, which clears the enable synchronisers
  real         VIN = 0.0, VDD = 0.0;
  real         VOUT;
  logic        CMP, LOCK, OVR;
  logic [10:0] CODE;

  kunoff_model dut (.*);

  always #50 CLK = ~CLK;

  // SUPPLY
  // Nominal plus a sine started at each calibration's EN rise with its own phase
  real ripple_amplitude = 0.0, ripple_hz = 1.0e5, ripple_phase = 0.0, ripple_start = 0.0;

  initial begin
    wait (dut.ready);
    forever begin
      VDD = dut.vdd_nominal + ripple_amplitude * $sin(2.0 * PI * ripple_hz * ($realtime - ripple_start) * 1e-9 + ripple_phase);
      #1;
    end
  end

  // CALIBRATIONS
  initial begin
    string  out_path;
    integer out, offsets, repeats, clocks;
    real    vos_from, vos_to, enabled;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bench: no +out=FILE");
    if (!$value$plusargs("vos_from=%f", vos_from)) $fatal(1, "bench: no +vos_from=V");
    if (!$value$plusargs("vos_to=%f", vos_to)) vos_to = vos_from;
    if (!$value$plusargs("offsets=%d", offsets)) offsets = 1;
    if (!$value$plusargs("repeats=%d", repeats)) repeats = 1;
    if (!$value$plusargs("ripple=%f", ripple_amplitude)) ripple_amplitude = 0.0;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 1.0e5;
    if (offsets < 1 || repeats < 1) $fatal(1, "bench: no calibration asked for");

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "bench: cannot write %s", out_path);

    wait (dut.ready);
    $display("dac_range_mv = %.6g", (dut.dac_input(11'd2047) - dut.dac_input(11'd0)) / 2.0 * 1e3);
    $display("dac_lsb_uv = %.6g", (dut.dac_input(11'd2047) - dut.dac_input(11'd0)) / 2047.0 * 1e6);

    // Falling edges, since the search block's flops reset on the edge
    #1 RST_N = 1'b0;
    EN = 1'b0;
    #200 RST_N = 1'b1;

    for (int offset = 0; offset < offsets; offset++) begin
      for (int repeat_index = 0; repeat_index < repeats; repeat_index++) begin
        VIN = (offsets == 1) ? vos_from : vos_from + (vos_to - vos_from) * offset / (offsets - 1);

        // asleep, then EN and CAL together between clock edges
        EN  = 1'b0;
        CAL = 1'b0;
        #1000;
        @(posedge CLK) #20;
        ripple_phase = 2.0 * PI * repeat_index / repeats;
        ripple_start = $realtime;
        enabled      = $realtime;
        EN  = 1'b1;
        CAL = 1'b1;

        clocks = 0;
        while (!LOCK && clocks < LOCK_CLOCKS) begin
          @(posedge CLK);
          clocks++;
        end
        if (!LOCK) begin
          $fdisplay(out, "nolock %.6e %0d", VIN, repeat_index);
        end else begin
          #1;
          $fdisplay(out, "%.6e %0d %0d %0d %.4f %.6e", VIN, repeat_index, CODE, OVR,
                    ($realtime - enabled) * 1e-3, dut.settled_output(VIN, dut.vdd_nominal, CODE));
        end
        CAL = 1'b0;
        #1500;
      end
    end

    $fclose(out);
    $finish;
  end

endmodule
