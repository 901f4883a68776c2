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
  logic [14:0] core_msb, core_mid;
  logic [2:0]  core_lsb;
  logic        core_cmp_en, core_lock, core_ovr;
  logic        core_code_write, core_flag_write, core_flag;
  logic [10:0] core_code;
  logic [35:0] dac_lines, dac_driven;
  logic [13:0] word_lines, word_driven;

  // POWER OF THE SWITCHED PART
  // In simulation every line from the switched part is unknown while its rail
  // is down, as in silicon, so a line that misses the isolation shows as X.
  // The DAC lines and the code-word lines are kept apart, because the DAC
  // lines follow the held code and one vector would close a false loop.
`ifdef SYNTHESIS
  assign dac_lines  = dac_driven;
  assign word_lines = word_driven;
`else
  assign dac_lines  = RAIL_UP ? dac_driven : 'x;
  assign word_lines = RAIL_UP ? word_driven : 'x;
`endif
  assign {core_msb, core_mid, core_lsb, core_cmp_en, core_lock, core_ovr} = dac_lines;
  assign {core_code_write, core_flag_write, core_code, core_flag} = word_lines;

  // ALWAYS-ON PART
  kunoff_search_aon always_on (
    .CLK             (CLK),
    .RST_N           (RST_N),
    .EN              (EN),
    .RAIL_UP         (RAIL_UP),
    .HEADER_OFF      (HEADER_OFF),
    .gclk            (gclk),
    .core_reset_n    (core_reset_n),
    .core_msb        (core_msb),
    .core_mid        (core_mid),
    .core_lsb        (core_lsb),
    .core_cmp_en     (core_cmp_en),
    .core_lock       (core_lock),
    .core_ovr        (core_ovr),
    .core_code_write (core_code_write),
    .core_flag_write (core_flag_write),
    .core_code       (core_code),
    .core_flag       (core_flag),
    .held_valid      (held_valid),
    .held_code       (held_code),
    .MSB             (MSB),
    .MID             (MID),
    .LSB             (LSB),
    .CMP_EN          (CMP_EN),
    .LOCK            (LOCK),
    .OVR             (OVR)
  );

  // SWITCHED PART
  kunoff_search_core #(
    .WAKE_CYCLES (WAKE_CYCLES),
    .WAKE_HELD   (WAKE_HELD)
  ) switched (
    .gclk       (gclk),
    .reset_n    (core_reset_n),
    .CAL        (CAL),
    .AVG        (AVG),
    .CMP        (CMP),
    .held_valid (held_valid),
    .held_code  (held_code),
    .msb        (dac_driven[35:21]),
    .mid        (dac_driven[20:6]),
    .lsb        (dac_driven[5:3]),
    .cmp_en     (dac_driven[2]),
    .lock       (dac_driven[1]),
    .ovr        (dac_driven[0]),
    .code_write (word_driven[13]),
    .flag_write (word_driven[12]),
    .word_code  (word_driven[11:1]),
    .flag       (word_driven[0])
  );

  assign CODE = held_code;

endmodule
