// Offset search of the kunoff channel: an always-on part that holds the code through sleep and a switched part that searches.
module kunoff_search #(
  parameter int WAKE_CYCLES = 9,   // clocks for the bias and DAC gate line before the first trial
  parameter int WAKE_HELD   = 10   // clocks from a held-code wake to LOCK
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        CAL,
  input  logic        AVG,
  input  logic        CMP,
  input  logic        RAIL_UP,     // switched rail up, from the header cell
  output logic        HEADER_OFF,  // to the header cell, high asleep
  output logic [14:0] MSB,
  output logic [14:0] MID,
  output logic [2:0]  LSB,
  output logic        CMP_EN,
  output logic        LOCK,
  output logic        OVR,
  output logic [10:0] CODE
);

  logic        gclk, core_reset_n;
  logic        held_valid;
  logic [10:0] held_code;
  logic        core_lock, core_ovr;
  logic        core_code_write, core_flag_write, core_flag;
  logic [10:0] core_code_n;
  logic        rail;
  logic [33:0] dac_lines, dac_driven;
  logic [15:0] word_lines, word_driven;

  // POWER OF THE SWITCHED PART
  // In simulation a line from the switched part follows its rail. It is
  // driven while RAIL_UP is high, low while the header's clamp holds the rail
  // at 0 V (HEADER_OFF high, RAIL_UP low), and unknown where its cell drives it
  // high while the rail comes up, as in silicon. A line that misses the
  // isolation then shows as X. The DAC lines and the code-word lines are kept
  // apart, because the DAC lines follow the held code and one vector would
  // close a false loop.
`ifdef SYNTHESIS
  assign rail = 1'b1;
`else
  assign rail = (RAIL_UP === 1'b1) ? 1'b1 : ((HEADER_OFF === 1'b1 && RAIL_UP === 1'b0) ? 1'b0 : 1'bx);
`endif
  assign dac_lines  = dac_driven & {34{rail}};
  assign word_lines = word_driven & {16{rail}};
  assign {MSB, MID, LSB, CMP_EN} = dac_lines;
  assign {core_lock, core_ovr, core_code_write, core_flag_write, core_code_n, core_flag} = word_lines;

  // ALWAYS-ON PART
  kunoff_search_aon always_on (
    .CLK             (CLK),
    .RST_N           (RST_N),
    .EN              (EN),
    .RAIL_UP         (RAIL_UP),
    .HEADER_OFF      (HEADER_OFF),
    .gclk            (gclk),
    .core_reset_n    (core_reset_n),
    .core_lock       (core_lock),
    .core_ovr        (core_ovr),
    .core_code_write (core_code_write),
    .core_flag_write (core_flag_write),
    .core_code_n     (core_code_n),
    .core_flag       (core_flag),
    .held_valid      (held_valid),
    .held_code       (held_code),
    .LOCK            (LOCK),
    .OVR             (OVR)
  );

  // SWITCHED PART
  kunoff_search_core #(
    .WAKE_CYCLES (WAKE_CYCLES),
    .WAKE_HELD   (WAKE_HELD)
  ) switched (
    .gclk        (gclk),
    .reset_n     (core_reset_n),
    .CAL         (CAL),
    .AVG         (AVG),
    .CMP         (CMP),
    .held_valid  (held_valid),
    .held_code   (held_code),
    .msb         (dac_driven[33:19]),
    .mid         (dac_driven[18:4]),
    .lsb         (dac_driven[3:1]),
    .cmp_en      (dac_driven[0]),
    .lock        (word_driven[15]),
    .ovr         (word_driven[14]),
    .code_write  (word_driven[13]),
    .flag_write  (word_driven[12]),
    .word_code_n (word_driven[11:1]),
    .flag        (word_driven[0])
  );

  assign CODE = held_code;

endmodule
