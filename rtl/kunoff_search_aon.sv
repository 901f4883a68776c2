// Always-on part of the search block: clock gate, EN and rail synchronisers, header control, isolation and the held code word in latches.
module kunoff_search_aon (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        RAIL_UP,          // switched rail sensed up by the header cell
  output logic        HEADER_OFF,
  output logic        gclk,
  output logic        core_reset_n,

  // from the switched part, unknown while its rail is on its way up or down
  input  logic        core_lock,
  input  logic        core_ovr,
  input  logic        core_code_write,
  input  logic        core_flag_write,
  input  logic [10:0] core_code_n,      // the latches' D word, inverted
  input  logic        core_flag,

  // to the switched part and the IP's outputs
  output logic        held_valid,
  output logic [10:0] held_code,
  output logic        LOCK,
  output logic        OVR
);

  // CLOCK GATE
  // Its GATE is the only pin that EN reaches besides the synchronisers' clear.
  // Asleep CLK stops here.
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
  // Every line from the switched part meets a gate with rail_sync as its first
  // cell, so it is steady while that rail is down or coming up. The DAC lines
  // and CMP_EN do not pass here: they reach only the channel's DAC cells and
  // comparator, which are off asleep, and the header clamps the rail at 0 V.
  // The code word comes inverted and is isolated by NANDs, which leak about a
  // tenth of an AND with both inputs low. Asleep the latches' D inputs sit high,
  // so a write cut by EN can leave ones only in a code under a low flag.
  logic        code_write, flag_write;
  logic [10:0] code_d;
  logic        flag_in;

  assign LOCK       = core_lock & rail_sync;
  assign OVR        = core_ovr & rail_sync;
  assign code_write = core_code_write & rail_sync;
  assign flag_write = core_flag_write & rail_sync;
  assign code_d     = ~(core_code_n & {11{rail_sync}});
  assign flag_in    = core_flag & rail_sync;

  // HELD CODE WORD
  // Kit latches, transparent in the high half of their gated clock. The code
  // and its valid flag each have a clock gate of their own, opened only by the
  // switched part's registered writes. An EN fall isolates the data lines at
  // once, and the runt of gclk that it can cause at a CLK rise then spoils at
  // most the group being written: a code under a low flag, or the flag over an
  // intact code. One gate for both would let a cut write of the flag leave it
  // high over spoiled code bits. Bit 10 is kept inverted so that RST_N leaves
  // mid-scale.
  logic        code_clk, flag_clk;
  logic [10:0] code_q;

  sg13g2_slgcp_1 code_gate (
    .GCLK (code_clk),
    .GATE (code_write),
    .CLK  (gclk),
    .SCE  (1'b0)
  );

  sg13g2_slgcp_1 flag_gate (
    .GCLK (flag_clk),
    .GATE (flag_write),
    .CLK  (gclk),
    .SCE  (1'b0)
  );

  for (genvar i = 0; i < 11; i++) begin : held
    sg13g2_dlhrq_1 bit_latch (
      .Q       (code_q[i]),
      .D       (code_d[i]),
      .GATE    (code_clk),
      .RESET_B (RST_N)
    );
  end

  sg13g2_dlhrq_1 flag_latch (
    .Q       (held_valid),
    .D       (flag_in),
    .GATE    (flag_clk),
    .RESET_B (RST_N)
  );

  assign held_code = {~code_q[10], code_q[9:0]};

endmodule
