// Reset testbench of kunoff_search: traces every output bit from the first RST_N fall on.
`timescale 1ns/1ps
module kunoff_reset_tb;

  localparam real PERIOD = 100.0;

  logic        CLK, RST_N, EN, CAL, AVG, CMP, RAIL_UP;
  logic [14:0] MSB, MID;
  logic [2:0]  LSB;
  logic        CMP_EN, LOCK, OVR, HEADER_OFF;
  logic [10:0] CODE;

  kunoff_search dut (.*);

  integer seed = 1;
  integer trace;
  string  trace_file;
  logic   clock_on = 1'b0;

  // Three-valued draw, X one time in four
  function automatic logic draw_xz01();
    integer pick;
    pick = $unsigned($random(seed)) % 4;
    return pick == 0 ? 1'bx : pick[0];
  endfunction

  function automatic logic draw_01();
    return $unsigned($random(seed)) % 2;
  endfunction

  function automatic integer draw_between(integer low, integer high);
    return low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  // CLOCK
  // Unknown until the toggling phase starts.
  initial CLK = 1'bx;
  always begin
    #(PERIOD / 2);
    if (clock_on) CLK = (CLK === 1'b1) ? 1'b0 : 1'b1;
  end

  // TRACE
  // Samples fall at 5.5 ns past each 10 ns, off the whole-nanosecond grid on
  // which every input changes, so no sample races an edge.
  logic tracing = 1'b0;

  initial begin
    #5.5;
    forever begin
      if (tracing)
        $fdisplay(trace, "sample %0t %b %b %b %b %b %b %b %b", $time, MSB, MID, LSB, CMP_EN, LOCK, OVR, CODE, HEADER_OFF);
      #10;
    end
  end

  // SWITCHED RAIL
  // Once the inputs are known, RAIL_UP follows HEADER_OFF, 40 ns after its fall
  // and 2 us after its rise, on the whole-nanosecond grid of the other inputs.
  logic rail_follows = 1'b0;
  real  header_since = 0.0;

  always @(HEADER_OFF) header_since = $realtime;

  always begin
    #1;
    if (rail_follows) begin
      if (HEADER_OFF === 1'b0 && $realtime - header_since >= 40.0)
        RAIL_UP = 1'b1;
      else if (HEADER_OFF !== 1'b0 && $realtime - header_since >= 2000.0)
        RAIL_UP = 1'b0;
    end
  end

  // INPUT STIMULUS
  // Random levels on EN, CAL, AVG, CMP and RAIL_UP, each held a random number of nanoseconds.
  task automatic toggle_inputs(input integer span, input bit allow_unknown);
    integer elapsed, hold, pick;
    elapsed = 0;
    while (elapsed < span) begin
      hold = draw_between(1, 40);
      #(hold);
      elapsed += hold;
      pick = draw_between(0, 4);
      case (pick)
        0: EN      = allow_unknown ? draw_xz01() : draw_01();
        1: CAL     = allow_unknown ? draw_xz01() : draw_01();
        2: AVG     = allow_unknown ? draw_xz01() : draw_01();
        3: RAIL_UP = allow_unknown ? draw_xz01() : draw_01();
        default: CMP = allow_unknown ? draw_xz01() : draw_01();
      endcase
    end
  endtask

  // Comparator decisions while the search runs: at random, or stuck at one
  // level so that the search ends at a rail
  logic   deciding = 1'b0;
  integer leaning  = 0;

  always begin
    #(draw_between(3, 17));
    if (deciding) CMP = (leaning == 0) ? draw_01() : (leaning == 1);
  end

  initial begin
    if (!$value$plusargs("trace=%s", trace_file)) begin
      $fatal(1, "no +trace=FILE");
    end
    void'($value$plusargs("seed=%d", seed));
    trace = $fopen(trace_file, "w");
    if (trace == 0) begin
      $fatal(1, "cannot write %s", trace_file);
    end
    $fdisplay(trace, "outputs MSB:15 MID:15 LSB:3 CMP_EN:1 LOCK:1 OVR:1 CODE:11 HEADER_OFF:1");

    {RST_N, EN, CAL, AVG, CMP, RAIL_UP} = 'x;

    // RESET WITH EVERY OTHER INPUT UNKNOWN
    #10 RST_N = 1'b0;
    tracing = 1'b1;
    #500;

    // RESET WITH TOGGLING AND UNKNOWN INPUTS
    CLK      = 1'b0;
    clock_on = 1'b1;
    toggle_inputs(3000, 1'b1);

    // RELEASE WITH KNOWN TOGGLING INPUTS
    // EN is held for microseconds at a time, so most searches run to their end.
    {EN, CAL, AVG, RAIL_UP} = 4'b0010;
    rail_follows = 1'b1;
    deciding = 1'b1;
    #7 RST_N = 1'b1;
    repeat (30) begin
      #(draw_between(500, 12000)) EN = draw_01();
      leaning = draw_between(0, 2);
      CAL = draw_01();
      if (draw_between(0, 3) == 0) AVG = draw_01();
    end

    // RESET PULSES DURING ACTIVITY
    repeat (6) begin
      #(draw_between(300, 4000));
      RST_N = 1'b0;
      #(draw_between(1, 40));
      RST_N = 1'b1;
      EN = draw_01();
      CAL = draw_01();
      #8000;
    end

    tracing = 1'b0;
    $fdisplay(trace, "end");
    $fclose(trace);
    $finish;
  end

endmodule
