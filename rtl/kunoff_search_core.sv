// Switched part of the search block: SAR, linear steps and a 16-decision mean, restarted from the held code word at every wake.
module kunoff_search_core #(
  parameter int WAKE_CYCLES = 9,   // clocks for the bias and DAC gate line before the first trial
  parameter int WAKE_HELD   = 10   // clocks from a held-code wake to LOCK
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
  output logic        code_write,  // the code latches take word_code_n at the next edge
  output logic        flag_write,  // the valid flag takes flag at the next edge
  output logic [10:0] word_code_n, // the latches' D word (bit 10 inverted), inverted
  output logic        flag
);

  localparam logic [10:0] MID_SCALE = 11'd1024;
  localparam logic [10:0] TOP       = 11'd2047;

  typedef enum logic [2:0] {
    START, SETTLE, SAR, LINEAR, AVERAGE, LOCKED, HOLD
  } state_t;

  typedef enum logic [1:0] {
    CODE_SENT, FLAG_SENT, FLAG_LANDED, WORD_IDLE
  } word_step_t;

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
  word_step_t  word_step;
  logic [10:0] code, shown;
  logic [3:0]  bit_index;
  logic [4:0]  count;
  logic [1:0]  phase;
  logic [1:0]  reversals;
  logic [14:0] sum;
  logic        lock_q, ovr_q, cmp_en_q;
  logic        first_step, last_up, at_rail;
  logic        cal_pending;  // a CAL rise met while the code word was still being written

  logic        up, beyond_rail, reversed, cal_rise, held_at_rail;
  logic [10:0] stepped, mean;

  assign up           = CMP;
  assign beyond_rail  = (up && code == TOP) || (!up && code == 11'd0);
  assign stepped      = beyond_rail ? code : (up ? code + 11'd1 : code - 11'd1);
  assign reversed     = !first_step && (up != last_up);
  assign cal_rise     = cal_sync && !cal_last;
  assign mean         = 11'((sum + 15'(code) + 15'd8) >> 4);
  assign held_at_rail = held_code == 11'd0 || held_code == TOP;

  // The code latches are written only while the flag is low: a search first
  // clears the flag, a lock writes the code, the flag is set at the next clock,
  // and LOCK rises once the flag's latch has closed, so a code whose LOCK was
  // seen is always held. The code register stands still for the clock after a
  // code write, while its latches are open.
  always_ff @(posedge gclk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= START;
      word_step   <= WORD_IDLE;
      code        <= MID_SCALE;
      bit_index   <= 4'd10;
      count       <= '0;
      phase       <= '0;
      reversals   <= '0;
      sum         <= '0;
      lock_q      <= 1'b0;
      ovr_q       <= 1'b0;
      cmp_en_q    <= 1'b0;
      first_step  <= 1'b1;
      last_up     <= 1'b0;
      at_rail     <= 1'b0;
      code_write  <= 1'b0;
      flag_write  <= 1'b0;
      flag        <= 1'b0;
      cal_pending <= 1'b0;
    end else begin
      code_write <= 1'b0;
      flag_write <= 1'b0;

      case (state)
        // the held code is taken at the first clock; CAL is known at the third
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
              flag       <= 1'b0;
              flag_write <= held_valid;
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
              word_step  <= CODE_SENT;
              code_write <= 1'b1;
            end else if (reversed && AVG) begin
              state    <= AVERAGE;
              code     <= stepped;
              count    <= '0;
              sum      <= '0;
              cmp_en_q <= 1'b1;
            end else if (reversed && reversals == 2'd3) begin
              state      <= LOCKED;
              cmp_en_q   <= 1'b0;
              word_step  <= CODE_SENT;
              code_write <= 1'b1;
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
            word_step  <= CODE_SENT;
            code_write <= 1'b1;
          end else if (count == 5'd15) begin
            state      <= LOCKED;
            code       <= mean;
            cmp_en_q   <= 1'b0;
            word_step  <= CODE_SENT;
            code_write <= 1'b1;
          end
        end

        // A search that EN cuts before the flag has landed is run again at the
        // next wake. A CAL rise waits for LOCK, so that writes stay a clock apart.
        LOCKED: begin
          case (word_step)
            CODE_SENT: begin
              flag       <= 1'b1;
              flag_write <= 1'b1;
              word_step  <= FLAG_SENT;
            end
            FLAG_SENT: word_step <= FLAG_LANDED;
            FLAG_LANDED: begin
              lock_q    <= 1'b1;
              word_step <= WORD_IDLE;
            end
            default: ;
          endcase
          if (cal_rise && word_step != WORD_IDLE)
            cal_pending <= 1'b1;
          if ((cal_rise || cal_pending) && word_step == WORD_IDLE) begin
            cal_pending <= 1'b0;
            state       <= SETTLE;
            count       <= '0;
            code        <= MID_SCALE;
            bit_index   <= 4'd10;
            lock_q      <= 1'b0;
            ovr_q       <= 1'b0;
            flag        <= 1'b0;
            flag_write  <= 1'b1;
          end
        end

        // OVR is not held through sleep, so a held wake raises it when the held
        // code sits at a rail.
        HOLD: begin
          count <= count + 5'd1;
          if (cal_rise) begin
            state      <= SETTLE;
            count      <= '0;
            code       <= MID_SCALE;
            bit_index  <= 4'd10;
            flag       <= 1'b0;
            flag_write <= 1'b1;
          end else if (count == 5'(WAKE_HELD - 1)) begin
            state  <= LOCKED;
            lock_q <= 1'b1;
            ovr_q  <= held_at_rail;
          end
        end

        default: state <= START;
      endcase
    end
  end

  // OUTPUTS
  // The DAC lines and CMP_EN go to the channel without isolation, so they are
  // low in reset, and a line stays low while the rail comes up. Out of reset
  // the DAC shows the held code at once, a clock before the code register has
  // taken it.
  assign lock        = lock_q;
  assign ovr         = ovr_q & lock_q;
  assign cmp_en      = cmp_en_q;
  assign word_code_n = {code[10], ~code[9:0]};
  assign shown       = !reset_n ? '0 : ((state == START && held_valid) ? held_code : code);

  always_comb begin
    for (int i = 0; i < 15; i++) begin
      msb[i] = (shown[10:7] > 4'(i));
      mid[i] = (shown[6:3] > 4'(i));
    end
  end

  assign lsb = shown[2:0];

endmodule
