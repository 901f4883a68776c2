// Offset search of the kunoff channel: SAR, linear steps and a 16-decision mean, with the code held through sleep.
module kunoff_search #(
  parameter int WAKE_CYCLES = 11,  // gated clocks for the bias and DAC gate line after the synchroniser
  parameter int WAKE_HELD   = 12   // gated clocks from a held-code wake to LOCK, after five of synchroniser and gate
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        CAL,
  input  logic        AVG,
  input  logic        CMP,
  output logic [14:0] MSB,
  output logic [14:0] MID,
  output logic [2:0]  LSB,
  output logic        CMP_EN,
  output logic        LOCK,
  output logic        OVR,
  output logic [10:0] CODE
);

  localparam logic [10:0] MID_SCALE = 11'd1024;
  localparam logic [10:0] TOP       = 11'd2047;

  typedef enum logic [2:0] {
    SLEEP, SETTLE, SAR, LINEAR, AVERAGE, LOCKED, HOLD
  } state_t;

  state_t state;
  logic   gate_open, gclk;

  // ENABLE SYNCHRONISER
  // EN low clears the first pair at once, which masks LOCK without a clock.
  // The state logic sees EN only through the second pair, so an EN edge never
  // lands inside the setup window of the code or state flops. Only the first
  // pair runs on the free clock while asleep.
  logic en_clear_n;
  logic en_meta, en_sync;
  logic en_hold, awake;

  assign en_clear_n = EN & RST_N;

  always_ff @(posedge CLK or negedge en_clear_n) begin
    if (!en_clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      en_hold <= 1'b0;
      awake   <= 1'b0;
    end else begin
      en_hold <= en_sync;
      awake   <= en_hold;
    end
  end

  // CAL SYNCHRONISER
  // Behind the clock gate, which opens two clocks before the state logic acts,
  // so CAL is sampled afresh at every wake and a CAL that fell while asleep is
  // seen low.
  logic cal_meta, cal_sync, cal_last;

  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      cal_meta <= 1'b0;
      cal_sync <= 1'b0;
      cal_last <= 1'b0;
    end else begin
      cal_meta <= CAL;
      cal_sync <= cal_meta;
      cal_last <= cal_sync;
    end
  end

  // CLOCK GATE
  // Opens as soon as the first EN pair is high. A free-running flop costs about
  // 0.5 uA asleep at 10 MHz (fast Liberty corner), and seven of them left the
  // whole IP over its 3 uA asleep.
  assign gate_open = en_sync | awake | (state != SLEEP);

  sg13g2_slgcp_1 clock_gate (
    .GCLK (gclk),
    .GATE (gate_open),
    .CLK  (CLK),
    .SCE  (1'b0)
  );

  // SEARCH
  logic [10:0] code;
  logic [3:0]  bit_index;
  logic [4:0]  count;
  logic [1:0]  phase;
  logic [1:0]  reversals;
  logic [14:0] sum;
  logic        valid;      // a locked code has been flagged by LOCK since reset
  logic        lock_q, ovr_q, cmp_en_q;
  logic        first_step, last_up, at_rail;

  logic        up, beyond_rail, reversed;
  logic [10:0] stepped;

  assign up          = CMP;
  assign beyond_rail = (up && code == TOP) || (!up && code == 11'd0);
  assign stepped     = beyond_rail ? code : (up ? code + 11'd1 : code - 11'd1);
  assign reversed    = !first_step && (up != last_up);

  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      state      <= SLEEP;
      code       <= MID_SCALE;
      bit_index  <= 4'd10;
      count      <= '0;
      phase      <= '0;
      reversals  <= '0;
      sum        <= '0;
      valid      <= 1'b0;
      lock_q     <= 1'b0;
      ovr_q      <= 1'b0;
      cmp_en_q   <= 1'b0;
      first_step <= 1'b1;
      last_up    <= 1'b0;
      at_rail    <= 1'b0;
    end else if (!awake) begin
      state    <= SLEEP;
      lock_q   <= 1'b0;
      cmp_en_q <= 1'b0;
    end else begin
      case (state)
        SLEEP: begin
          count <= '0;
          if (cal_sync || !valid) begin
            state     <= SETTLE;
            code      <= MID_SCALE;
            bit_index <= 4'd10;
            valid     <= 1'b0;
            ovr_q     <= 1'b0;
          end else begin
            state <= HOLD;
          end
        end

        SETTLE: begin
          count <= count + 5'd1;
          if (count == 5'(WAKE_CYCLES - 1)) begin
            state <= SAR;
            phase <= '0;
          end
        end

        // three clocks a bit: trial set, settle, strobe on the fall, read at the next rise
        SAR: begin
          phase    <= phase + 2'd1;
          cmp_en_q <= (phase == 2'd1);
          if (phase == 2'd2) begin
            phase           <= '0;
            code[bit_index] <= CMP;
            if (bit_index == 4'd0) begin
              state      <= LINEAR;
              first_step <= 1'b1;
              reversals  <= '0;
              at_rail    <= 1'b0;
            end else begin
              code[bit_index - 4'd1] <= 1'b1;
              bit_index              <= bit_index - 4'd1;
            end
          end
        end

        // two clocks a step until the decision reverses
        LINEAR: begin
          phase    <= phase + 2'd1;
          cmp_en_q <= (phase == 2'd0);
          if (phase == 2'd1) begin
            phase      <= '0;
            first_step <= 1'b0;
            last_up    <= up;
            at_rail    <= beyond_rail;
            if (beyond_rail && at_rail) begin
              state    <= LOCKED;
              lock_q   <= 1'b1;
              ovr_q    <= 1'b1;
              cmp_en_q <= 1'b0;
            end else if (reversed && AVG) begin
              state    <= AVERAGE;
              code     <= stepped;
              count    <= '0;
              sum      <= '0;
              cmp_en_q <= 1'b1;
            end else if (reversed && reversals == 2'd3) begin
              state    <= LOCKED;
              lock_q   <= 1'b1;
              cmp_en_q <= 1'b0;
            end else begin
              code      <= stepped;
              reversals <= reversals + 2'(reversed);
            end
          end
        end

        // one clock a decision; the mean of the 16 codes decided on is locked
        AVERAGE: begin
          at_rail <= beyond_rail;
          sum     <= sum + 15'(code);
          count   <= count + 5'd1;
          code    <= stepped;
          if (beyond_rail && at_rail) begin
            state    <= LOCKED;
            code     <= code;
            lock_q   <= 1'b1;
            ovr_q    <= 1'b1;
            cmp_en_q <= 1'b0;
          end else if (count == 5'd15) begin
            state    <= LOCKED;
            code     <= 11'((sum + 15'(code) + 15'd8) >> 4);
            lock_q   <= 1'b1;
            cmp_en_q <= 1'b0;
          end
        end

        // The code counts as held only if EN stayed up for the whole clock
        // after the edge that locked it. A search that an EN fall cut at or
        // near that edge is run again at the next wake. en_sync is read here
        // although EN clears it at any time, because valid is not used before
        // the next wake, many clocks later.
        LOCKED: begin
          if (en_sync) valid <= 1'b1;
          if (cal_sync && !cal_last) begin
            state     <= SETTLE;
            count     <= '0;
            code      <= MID_SCALE;
            bit_index <= 4'd10;
            valid     <= 1'b0;
            lock_q    <= 1'b0;
            ovr_q     <= 1'b0;
          end
        end

        HOLD: begin
          count <= count + 5'd1;
          if (cal_sync && !cal_last) begin
            state     <= SETTLE;
            count     <= '0;
            code      <= MID_SCALE;
            bit_index <= 4'd10;
            valid     <= 1'b0;
            ovr_q     <= 1'b0;
          end else if (count == 5'(WAKE_HELD - 1)) begin
            state  <= LOCKED;
            lock_q <= 1'b1;
          end
        end

        default: state <= SLEEP;
      endcase
    end
  end

  // OUTPUTS
  // After a short EN low pulse en_sync is back two clocks before lock_q is
  // cleared, so LOCK is also masked by the later synchroniser stages. Between
  // the edges where each of them changes, one of the four stays low.
  assign LOCK   = lock_q & en_sync & en_hold & awake;
  assign OVR    = ovr_q & LOCK;
  assign CMP_EN = cmp_en_q;
  assign CODE   = code;

  always_comb begin
    for (int i = 0; i < 15; i++) begin
      MSB[i] = (code[10:7] > 4'(i));
      MID[i] = (code[6:3] > 4'(i));
    end
  end

  assign LSB = code[2:0];

endmodule
