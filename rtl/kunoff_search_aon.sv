// Always-on part of the search block: clock gate, EN and rail synchronisers, header control, isolation and the held code word in latches.
module kunoff_search_aon (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        RAIL_UP,          // switched rail sensed up by the header cell
  output logic        HEADER_OFF,
  output logic        gclk,
  output logic        core_reset_n,

  // from the switched part, unknown while its rail is down
  input  logic [14:0] core_msb,
  input  logic [14:0] core_mid,
  input  logic [2:0]  core_lsb,
  input  logic        core_cmp_en,
  input  logic        core_lock,
  input  logic        core_ovr,
  input  logic        core_word_write,
  input  logic        core_word_valid,
  input  logic [10:0] core_word_code,

  // to the switched part and the channel
  output logic        held_valid,
  output logic [10:0] held_code,
  output logic [14:0] MSB,
  output logic [14:0] MID,
  output logic [2:0]  LSB,
  output logic        CMP_EN,
  output logic        LOCK,
  output logic        OVR
);

  // CLOCK GATE
  // The only cell that sees EN unsynchronised. Asleep CLK stops here.
  sg13g2_slgcp_1 clock_gate (
    .GCLK (gclk),
    .GATE (EN),
    .CLK  (CLK),
    .SCE  (1'b0)
  );

  // ENABLE AND RAIL SYNCHRONISERS
  // EN low clears all four flops at once: the header turns off, the switched
  // part is held in reset and every line from it is isolated, so even a short
  // low pulse aborts a search and drops LOCK.
  logic en_clear_n;
  logic en_meta, en_sync;
  logic rail_meta, rail_sync;

  assign en_clear_n = EN & RST_N;

  always_ff @(posedge gclk or negedge en_clear_n) begin
    if (!en_clear_n) begin
      en_meta   <= 1'b0;
      en_sync   <= 1'b0;
      rail_meta <= 1'b0;
      rail_sync <= 1'b0;
    end else begin
      en_meta   <= 1'b1;
      en_sync   <= en_meta;
      rail_meta <= RAIL_UP & en_sync;
      rail_sync <= rail_meta;
    end
  end

  assign HEADER_OFF   = ~en_sync;
  assign core_reset_n = rail_sync;

  // ISOLATION
  // Every line from the switched part passes an AND with rail_sync, so it is
  // low while that rail is down or coming up.
  logic        word_write;
  logic        word_valid;
  logic [10:0] word_code;

  assign MSB        = core_msb & {15{rail_sync}};
  assign MID        = core_mid & {15{rail_sync}};
  assign LSB        = core_lsb & {3{rail_sync}};
  assign CMP_EN     = core_cmp_en & rail_sync;
  assign LOCK       = core_lock & rail_sync;
  assign OVR        = core_ovr & rail_sync;
  assign word_write = core_word_write & rail_sync;
  assign word_valid = core_word_valid & rail_sync;
  assign word_code  = core_word_code & {11{rail_sync}};

  // HELD CODE WORD
  // Twelve kit latches behind one clock gate, which opens only from the
  // switched part's registered write and rail_sync, never from EN itself. The
  // latches are transparent in the high half of the write clock and close on
  // its fall, half a period after the write data were launched. Bit 10 is kept
  // inverted so that RST_N leaves mid-scale.
  logic        word_clk;
  logic [11:0] latch_d, latch_q;

  sg13g2_slgcp_1 word_gate (
    .GCLK (word_clk),
    .GATE (word_write),
    .CLK  (gclk),
    .SCE  (1'b0)
  );

  assign latch_d = {word_valid, ~word_code[10], word_code[9:0]};

  for (genvar i = 0; i < 12; i++) begin : held
    sg13g2_dlhrq_1 bit_latch (
      .Q       (latch_q[i]),
      .D       (latch_d[i]),
      .GATE    (word_clk),
      .RESET_B (RST_N)
    );
  end

  assign held_valid = latch_q[11];
  assign held_code  = {~latch_q[10], latch_q[9:0]};

endmodule
