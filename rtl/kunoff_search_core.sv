// Switched part of the search block: SAR, linear steps and a 16-decision mean, restarted from the held code word at every wake.
module kunoff_search_core #(
  parameter int WAKE_CYCLES = 11,  // clocks for the bias and DAC gate line before the first trial
  parameter int WAKE_HELD   = 12   // clocks from a held-code wake to LOCK
) (
  input  logic        gclk,
  input  logic        reset_n,     // low while the rail is down or coming up
  input  logic        CAL,
  input  logic        AVG,
  input  logic        CMP,
  input  logic        held_valid,
  input  logic [10:0] held_code,
  output logic [14:0] msb,
  output logic [14:0] mid,
  output logic [2:0]  lsb,
  output logic        cmp_en,
  output logic        lock,
  output logic        ovr,
  output logic        word_write,
  output logic        word_valid,
  output logic [10:0] word_code
);

  localparam logic [10:0] MID_SCALE = 11'd1024;
  localparam logic [10:0] TOP       = 11'd2047;

  typedef enum logic [2:0] {
    START, SETTLE, SAR, LINEAR, AVERAGE, LOCKED, HOLD
  } state_t;

  // CAL SYNCHRONISER
  // Reset with the rest of this part, so CAL is sampled afresh at every wake.
  logic cal_meta, cal_sync, cal_last;

  always_ff @(posedge gclk or negedge reset_n) begin
    if (!reset_n) begin
      cal_meta <= 1'b0;
      cal_sync <= 1'b0;
      cal_last <= 1'b0;
    end else begin
      cal_meta <= CAL;
      cal_sync <= cal_meta;
      cal_last <= cal_sync;
    end
  end

  // SEARCH
  state_t      state;
  logic [10:0] code;
  logic [3:0]  bit_index;
  logic [4:0]  count;
  logic [1:0]  phase;
  logic [1:0]  reversals;
  logic [14:0] sum;
  logic [1:0]  word_step;  // 0 code written, 1 LOCK raised, 2 valid written, 3 idle
  logic        lock_q, ovr_q, cmp_en_q;
  logic        first_step, last_up, at_rail;
  logic        cal_pending;  // a CAL rise met while the code word was still being written

  logic        up, beyond_rail, reversed, cal_rise;
  logic [10:0] stepped, mean;

  assign up          = CMP;
  assign beyond_rail = (up && code == TOP) || (!up && code == 11'd0);
  assign stepped     = beyond_rail ? code : (up ? code + 11'd1 : code - 11'd1);
  assign reversed    = !first_step && (up != last_up);
  assign cal_rise    = cal_sync && !cal_last;
  assign mean        = 11'((sum + 15'(code) + 15'd8) >> 4);

  // Every write of the code word changes its valid flag or its code, never
  // both, and writes are at least a clock apart. A write that an EN fall cuts
  // short can then leave a valid flag over a mixed code only if the flag was
  // already low.
  always_ff @(posedge gclk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= START;
      code       <= MID_SCALE;
      bit_index  <= 4'd10;
      count      <= '0;
      phase      <= '0;
      reversals  <= '0;
      sum        <= '0;
      word_step  <= 2'd3;
      lock_q     <= 1'b0;
      ovr_q      <= 1'b0;
      cmp_en_q   <= 1'b0;
      first_step <= 1'b1;
      last_up    <= 1'b0;
      at_rail    <= 1'b0;
      word_write <= 1'b0;
      word_valid <= 1'b0;
      word_code  <= MID_SCALE;
      cal_pending <= 1'b0;
    end else begin
      word_write <= 1'b0;

      case (state)
        // the held code drives the DAC at the first clock; CAL is known at the third
        START: begin
          count <= count + 5'd1;
          if (count == 5'd0 && held_valid)
            code <= held_code;
          if (count == 5'd2) begin
            count <= '0;
            if (cal_sync || !held_valid) begin
              state      <= SETTLE;
              code       <= MID_SCALE;
              bit_index  <= 4'd10;
              word_code  <= held_code;
              word_valid <= 1'b0;
              word_write <= held_valid;
            end else begin
              state <= HOLD;
            end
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
              state      <= LOCKED;
              ovr_q      <= 1'b1;
              cmp_en_q   <= 1'b0;
              word_step  <= 2'd0;
              word_code  <= code;
              word_write <= 1'b1;
            end else if (reversed && AVG) begin
              state    <= AVERAGE;
              code     <= stepped;
              count    <= '0;
              sum      <= '0;
              cmp_en_q <= 1'b1;
            end else if (reversed && reversals == 2'd3) begin
              state      <= LOCKED;
              cmp_en_q   <= 1'b0;
              word_step  <= 2'd0;
              word_code  <= code;
              word_write <= 1'b1;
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
            state      <= LOCKED;
            code       <= code;
            ovr_q      <= 1'b1;
            cmp_en_q   <= 1'b0;
            word_step  <= 2'd0;
            word_code  <= code;
            word_write <= 1'b1;
          end else if (count == 5'd15) begin
            state      <= LOCKED;
            code       <= mean;
            cmp_en_q   <= 1'b0;
            word_step  <= 2'd0;
            word_code  <= mean;
            word_write <= 1'b1;
          end
        end

        // The code is written with the flag low, LOCK rises as it lands, and
        // the flag is set two clocks later. A search that EN cuts before that
        // write is run again at the next wake.
        LOCKED: begin
          if (word_step != 2'd3)
            word_step <= word_step + 2'd1;
          if (word_step == 2'd0)
            lock_q <= 1'b1;
          if (word_step == 2'd1) begin
            word_valid <= 1'b1;
            word_write <= 1'b1;
          end
          if (cal_rise && word_step != 2'd3)
            cal_pending <= 1'b1;
          if ((cal_rise || cal_pending) && word_step == 2'd3) begin
            cal_pending <= 1'b0;
            state      <= SETTLE;
            count      <= '0;
            code       <= MID_SCALE;
            bit_index  <= 4'd10;
            lock_q     <= 1'b0;
            ovr_q      <= 1'b0;
            word_code  <= held_code;
            word_valid <= 1'b0;
            word_write <= 1'b1;
          end
        end

        HOLD: begin
          count <= count + 5'd1;
          if (cal_rise) begin
            state      <= SETTLE;
            count      <= '0;
            code       <= MID_SCALE;
            bit_index  <= 4'd10;
            word_code  <= held_code;
            word_valid <= 1'b0;
            word_write <= 1'b1;
          end else if (count == 5'(WAKE_HELD - 1)) begin
            state  <= LOCKED;
            lock_q <= 1'b1;
          end
        end

        default: state <= START;
      endcase
    end
  end

  // OUTPUTS
  assign lock   = lock_q;
  assign ovr    = ovr_q & lock_q;
  assign cmp_en = cmp_en_q;

  always_comb begin
    for (int i = 0; i < 15; i++) begin
      msb[i] = (code[10:7] > 4'(i));
      mid[i] = (code[6:3] > 4'(i));
    end
  end

  assign lsb = code[2:0];

endmodule
