// Offset search of the kunoff channel: an always-on part that holds the code through sleep and a switched part that searches.
module kunoff_search #(
  parameter int WAKE_CYCLES = 11,  // clocks for the bias and DAC gate line before the first trial
  parameter int WAKE_HELD   = 12   // clocks from a held-code wake to LOCK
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
  logic        core_word_write, core_word_valid;
  logic [10:0] core_word_code;
  logic [48:0] core_lines, core_driven;

  // POWER OF THE SWITCHED PART
  // In simulation every line from the switched part is unknown while its rail
  // is down, as in silicon, so a line that misses the isolation shows as X.
`ifdef SYNTHESIS
  assign core_lines = core_driven;
`else
  assign core_lines = RAIL_UP ? core_driven : 'x;
`endif
  assign {core_msb, core_mid, core_lsb, core_cmp_en, core_lock, core_ovr,
          core_word_write, core_word_valid, core_word_code} = core_lines;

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
    .core_word_write (core_word_write),
    .core_word_valid (core_word_valid),
    .core_word_code  (core_word_code),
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
    .msb        (core_driven[48:34]),
    .mid        (core_driven[33:19]),
    .lsb        (core_driven[18:16]),
    .cmp_en     (core_driven[15]),
    .lock       (core_driven[14]),
    .ovr        (core_driven[13]),
    .word_write (core_driven[12]),
    .word_valid (core_driven[11]),
    .word_code  (core_driven[10:0])
  );

  assign CODE = held_code;

endmodule
