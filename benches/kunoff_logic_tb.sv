// Self-checking testbench of kunoff_search inside the real-number model of the channel.
`timescale 1ns/1ps
module kunoff_logic_tb;

  localparam real    PERIOD         = 100.0;    // ns, 10 MHz
  localparam real    LOCK_BUDGET    = 10000.0;  // ns from EN to LOCK
  localparam int     WAKE_HELD      = 12;       // the search block's default
  localparam int     SYNC_CLOCKS    = 5;        // EN synchronisers and clock gate
  localparam int     TOLERANCE      = 3;        // LSB from the model's ideal code
  localparam int     PLANNED_QUIET  = 35;
  localparam int     PLANNED_NOISY  = 11;
  localparam logic [10:0] MID_SCALE = 11'd1024;
  localparam logic [10:0] TOP       = 11'd2047;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1, CAL = 1'b0, AVG = 1'b1;
  logic        EN;  // unknown until its first fall, which clears the enable synchronisers
  real         VIN = 0.0, VDD = 1.2;
  real         VOUT;
  logic        CMP, LOCK, OVR;
  logic [10:0] CODE;

  kunoff_model dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // RESULTS
  integer results;
  string  results_file;
  integer failures = 0;
  bit     noisy = 1'b0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      $fdisplay(results, "case %s pass %s", name, detail);
    end else begin
      failures++;
      $fdisplay(results, "case %s fail %s", name, detail);
    end
  endtask

  // MONITORS
  integer rises = 0;
  integer code_changes = 0;
  integer lock_rises = 0;
  bit     lock_seen = 1'b0;
  bit     ovr_seen = 1'b0;

  always @(posedge CLK) rises++;
  always @(CODE) code_changes++;
  always @(posedge LOCK) begin
    lock_seen = 1'b1;
    lock_rises++;
  end
  always @(posedge OVR) ovr_seen = 1'b1;

  // HELPERS
  real    t_en;
  integer rises_at_en;

  function automatic string millivolts(input real volts);
    return $sformatf("%0s%0dmv", volts < 0.0 ? "m" : "p", $rtoi((volts < 0.0 ? -volts : volts) * 1000.0 + 0.5));
  endfunction

  function automatic logic [10:0] ideal_code(input real vin);
    logic [10:0] best;
    real best_error, error;
    best = MID_SCALE;
    best_error = 1.0e9;
    for (int code = 0; code <= 2047; code++) begin
      error = dut.settled_output(vin, VDD, 11'(code));
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = 11'(code);
      end
    end
    return best;
  endfunction

  function automatic int distance(input logic [10:0] a, input logic [10:0] b);
    return (a > b) ? int'(a) - int'(b) : int'(b) - int'(a);
  endfunction

  // Asynchronous events fall 37 ns after a CLK rise unless a case says otherwise.
  task automatic after_rise(input real delay);
    @(posedge CLK);
    #(delay);
  endtask

  task automatic reset_block(input real vin, input bit avg, input bit cal);
    EN  = 1'b0;
    CAL = cal;
    AVG = avg;
    VIN = vin;
    after_rise(13.0);
    RST_N = 1'b0;
    #200 RST_N = 1'b1;
    repeat (5) @(posedge CLK);
  endtask

  task automatic wake;
    after_rise(37.0);
    lock_seen    = 1'b0;
    lock_rises   = 0;
    ovr_seen     = 1'b0;
    code_changes = 0;
    EN           = 1'b1;
    t_en         = $realtime;
    rises_at_en  = rises;
  endtask

  task automatic sleep_for(input real span);
    after_rise(37.0);
    EN = 1'b0;
    #(span);
  endtask

  // LOCK after a held-code wake: one rise, after WAKE_HELD clocks and within
  // the synchroniser's clocks more
  function automatic bit held_lock_in_time();
    return lock_rises == 1 && rises - rises_at_en > WAKE_HELD && rises - rises_at_en <= WAKE_HELD + SYNC_CLOCKS;
  endfunction

  // Waits for LOCK up to limit ns from now; gives the time from EN's rise.
  task automatic wait_lock(input real limit, output bit locked, output real lock_time);
    real deadline;
    deadline = $realtime + limit;
    while (LOCK !== 1'b1 && $realtime < deadline)
      @(LOCK or CLK);
    locked    = (LOCK === 1'b1);
    lock_time = $realtime - t_en;

    // OVR follows LOCK within the same time step.
    #1;
  endtask

  // Calibrates from reset and waits for LOCK.
  task automatic calibrate(input real vin, input bit avg, output bit locked, output real lock_time);
    reset_block(vin, avg, 1'b0);
    wake;
    wait_lock(LOCK_BUDGET + 2.0 * PERIOD, locked, lock_time);
  endtask

  // Judges a finished calibration against the model's ideal code.
  task automatic judge_calibration(input string name, input real vin, input bit locked, input real lock_time);
    logic [10:0] ideal;
    bit ok;
    ideal = ideal_code(vin);
    ok = locked && lock_time <= LOCK_BUDGET && distance(CODE, ideal) <= TOLERANCE;
    if (ideal == 11'd0 || ideal == TOP)
      ok = ok && CODE === ideal && OVR === 1'b1;
    else
      ok = ok && OVR === 1'b0;
    report(name, ok, $sformatf("lock %0b after %.2f us, code %0d, ideal %0d, ovr %0b",
                               locked, lock_time / 1000.0, CODE, ideal, OVR));
  endtask

  // CALIBRATION OVER THE OFFSET RANGE
  task automatic case_calibration(input real vin, input bit avg, input string prefix);
    bit  locked;
    real lock_time;
    calibrate(vin, avg, locked, lock_time);
    judge_calibration({prefix, millivolts(vin)}, vin, locked, lock_time);
  endtask

  // BEYOND THE DAC RANGE
  // The code must end at the rail with OVR and LOCK, and stay there.
  task automatic case_rail(input real vin);
    bit          locked, ok;
    real         lock_time;
    logic [10:0] rail;
    integer      changes;
    rail = (vin > 0.0) ? TOP : 11'd0;
    calibrate(vin, 1'b1, locked, lock_time);
    changes = code_changes;
    ok = locked && lock_time <= LOCK_BUDGET && CODE === rail && OVR === 1'b1;
    #3000;
    ok = ok && LOCK === 1'b1 && OVR === 1'b1 && code_changes == changes;
    report({"rail_", millivolts(vin)}, ok,
           $sformatf("lock %0b after %.2f us, code %0d, ovr %0b, code changes after lock %0d",
                     locked, lock_time / 1000.0, CODE, OVR, code_changes - changes));
  endtask

  // SHORT EN LOW PULSE
  // 60 ns between two CLK rises, while locked and during the SAR.
  task automatic case_en_pulse_locked(input real vin);
    bit          locked, ok, dropped;
    real         lock_time;
    logic [10:0] held;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    #1000;
    after_rise(20.0);
    EN = 1'b0;
    #1 dropped = (LOCK === 1'b0);
    #59 EN = 1'b1;
    t_en = $realtime;
    rises_at_en = rises;
    code_changes = 0;
    lock_rises = 0;
    #1 dropped = dropped && (LOCK === 1'b0);
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = dropped && locked && held_lock_in_time() && CODE === held && code_changes == 0;
    report("en_pulse_locked", ok,
           $sformatf("lock dropped %0b, rose %0d times, last after %0d clocks, code %0d held %0d",
                     dropped, lock_rises, rises - rises_at_en, CODE, held));
  endtask

  task automatic case_en_pulse_search(input real vin);
    bit  locked, ok, restarted;
    real lock_time;
    reset_block(vin, 1'b1, 1'b0);
    wake;
    #3000;
    after_rise(20.0);
    EN = 1'b0;
    #60 EN = 1'b1;
    t_en = $realtime;
    lock_seen = 1'b0;
    restarted = 1'b0;
    repeat (20) begin
      @(posedge CLK);
      #1 if (CODE === MID_SCALE) restarted = 1'b1;
    end
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = restarted && locked && lock_time <= LOCK_BUDGET && distance(CODE, ideal_code(vin)) <= TOLERANCE;
    report("en_pulse_search", ok,
           $sformatf("search restarted %0b, lock %0b after %.2f us from the pulse, code %0d, ideal %0d",
                     restarted, locked, lock_time / 1000.0, CODE, ideal_code(vin)));
  endtask

  // EN FALL AROUND THE EDGE THAT ENDS A SEARCH
  // A reference calibration gives the edge at which LOCK rises. EN then falls
  // at a set time from that edge in a repeat of the same run. Every change of
  // the code must fall on a CLK rise, so that no bit is moved by EN itself and
  // the stored code is one that the register held, and a wake with CAL low must
  // search again unless LOCK had risen before EN fell. The offset is chosen so
  // that the locked mean differs from the last trial code.
  real         end_edge;
  real         end_offset;
  logic [10:0] last_trial, locked_mean;
  bit          watching_code = 1'b0;
  integer      code_off_edge = 0;

  // CLK rises at 50 ns and every 100 ns after.
  always @(CODE)
    if (watching_code && $realtime - PERIOD * $floor($realtime / PERIOD) != PERIOD / 2)
      code_off_edge++;

  task automatic reference_end;
    bit  locked;
    real lock_time;
    for (int trial = 0; trial < 8; trial++) begin
      end_offset = 0.003 + 0.00037 * trial;
      reset_block(end_offset, 1'b1, 1'b0);
      wake;
      while (LOCK !== 1'b1 && $realtime - t_en < LOCK_BUDGET) begin
        @(posedge CLK);
        #1 if (LOCK !== 1'b1) last_trial = CODE;
      end
      end_edge = $realtime - 1.0 - t_en;
      locked_mean = CODE;
      if (last_trial !== locked_mean)
        break;
    end
  endtask

  task automatic case_en_fall_at_end(input real offset, input string name);
    bit          locked, ok, searched, lock_before_fall;
    real         lock_time;
    logic [10:0] stored;
    reset_block(end_offset, 1'b1, 1'b0);
    wake;
    #(end_edge + offset - ($realtime - t_en));
    lock_before_fall = lock_seen;
    code_off_edge = 0;
    watching_code = 1'b1;
    EN = 1'b0;
    #1000 stored = CODE;
    #2000 watching_code = 1'b0;
    wake;
    searched = 1'b0;
    repeat (40) begin
      @(posedge CLK);
      #1 if (CODE === MID_SCALE && LOCK !== 1'b1) searched = 1'b1;
    end
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = code_off_edge == 0 && locked && (lock_before_fall || searched)
         && distance(CODE, ideal_code(end_offset)) <= TOLERANCE;
    report(name, ok,
           $sformatf({"stored %0d (last trial %0d, locked mean %0d), code changes off a CLK rise %0d, ",
                      "LOCK before the fall %0b, searched again %0b, lock %0b, code %0d"},
                     stored, last_trial, locked_mean, code_off_edge, lock_before_fall, searched, locked, CODE));
  endtask

  // CAL
  task automatic case_cal_low_asleep(input real vin, input real before_wake, input string name);
    bit          locked, ok;
    real         lock_time;
    logic [10:0] held;
    reset_block(vin, 1'b1, 1'b1);
    wake;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    held = CODE;
    sleep_for(3000.0 - before_wake);
    CAL = 1'b0;
    #(before_wake);
    wake;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = locked && held_lock_in_time() && CODE === held && code_changes == 0;
    report(name, ok, $sformatf("lock %0b after %0d clocks, code %0d held %0d, code changes %0d",
                               locked, rises - rises_at_en, CODE, held, code_changes));
  endtask

  task automatic case_cal_rise_searching(input real vin);
    bit          locked, ok;
    real         lock_time, reference_time;
    logic [10:0] reference;
    integer      changes;
    calibrate(vin, 1'b1, locked, reference_time);
    reference = CODE;
    reset_block(vin, 1'b1, 1'b0);
    wake;
    #3000 CAL = 1'b1;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    changes = code_changes;
    #3000;
    ok = locked && lock_time == reference_time && CODE === reference && LOCK === 1'b1 && code_changes == changes;
    report("cal_rise_searching", ok,
           $sformatf("lock %0b after %.2f us (%.2f us without CAL), code %0d (%0d), code changes after lock %0d",
                     locked, lock_time / 1000.0, reference_time / 1000.0, CODE, reference, code_changes - changes));
  endtask

  task automatic case_cal_rise_locked(input real vin, input real vin_after);
    bit  locked, ok, dropped, restarted;
    real lock_time;
    calibrate(vin, 1'b1, locked, lock_time);
    VIN = vin_after;
    #2000;
    after_rise(37.0);
    CAL = 1'b1;
    t_en = $realtime;
    dropped = 1'b0;
    restarted = 1'b0;
    repeat (20) begin
      @(posedge CLK);
      #1;
      if (LOCK === 1'b0) dropped = 1'b1;
      if (CODE === MID_SCALE) restarted = 1'b1;
    end
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = dropped && restarted && locked && lock_time <= LOCK_BUDGET
         && distance(CODE, ideal_code(vin_after)) <= TOLERANCE;
    report("cal_rise_locked", ok,
           $sformatf("lock dropped %0b, search restarted %0b, lock %0b after %.2f us, code %0d, ideal %0d",
                     dropped, restarted, locked, lock_time / 1000.0, CODE, ideal_code(vin_after)));
  endtask

  // RESET AT ANY TIME
  // RST_N falls a set time after EN, or while asleep; the outputs must clear at
  // once, and a wake after the release must search.
  task automatic case_reset(input real vin, input real after_en, input bit asleep, input bit at_rail,
                            input string name);
    bit  locked, ok, cleared, ovr_before;
    real lock_time;
    reset_block(vin, 1'b1, 1'b0);
    wake;
    if (asleep) begin
      wait_lock(LOCK_BUDGET, locked, lock_time);
      sleep_for(1000.0);
    end else begin
      #(after_en);
    end
    #3 ovr_before = (OVR === 1'b1);
    RST_N = 1'b0;
    #1 cleared = (CODE === MID_SCALE && LOCK === 1'b0 && OVR === 1'b0);
    #150 cleared = cleared && (CODE === MID_SCALE && LOCK === 1'b0 && OVR === 1'b0);
    RST_N = 1'b1;
    if (EN !== 1'b1) wake;
    else t_en = $realtime;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = cleared && locked && lock_time <= LOCK_BUDGET && lock_time > 40.0 * PERIOD
         && distance(CODE, ideal_code(vin)) <= TOLERANCE && ovr_before == at_rail;
    report(name, ok, $sformatf("OVR before the reset %0b, cleared %0b, lock %0b after %.2f us from the release, code %0d, ideal %0d",
                               ovr_before, cleared, locked, lock_time / 1000.0, CODE, ideal_code(vin)));
  endtask

  // HELD-CODE WAKE
  task automatic case_held_wake(input real vin);
    bit          locked, ok;
    real         lock_time;
    logic [10:0] held;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    sleep_for(4000.0);
    wake;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = locked && held_lock_in_time() && CODE === held && code_changes == 0 && OVR === 1'b0;
    report("held_wake", ok, $sformatf("lock %0b after %0d clocks from EN (%0d to %0d), code %0d held %0d, code changes %0d",
                                      locked, rises - rises_at_en, WAKE_HELD + 1, WAKE_HELD + SYNC_CLOCKS,
                                      CODE, held, code_changes));
  endtask

  // SEQUENCE
  real offsets[] = '{-0.016, -0.012, -0.008, -0.004, -0.001, 0.0, 0.001, 0.004, 0.008, 0.012, 0.016};
  real lock_reference;
  bit  reference_locked;

  initial begin
    if (!$value$plusargs("results=%s", results_file))
      $fatal(1, "no +results=FILE");
    void'($value$plusargs("vdd=%f", VDD));
    noisy = $test$plusargs("noisy");
    results = $fopen(results_file, "w");
    if (results == 0)
      $fatal(1, "cannot write %s", results_file);
    $fdisplay(results, "planned %0d", noisy ? PLANNED_NOISY : PLANNED_QUIET);

    foreach (offsets[i])
      case_calibration(offsets[i], 1'b1, noisy ? "noisy_cal_" : "cal_");

    if (!noisy) begin
      case_calibration(0.006, 1'b0, "avg_low_");
      case_calibration(-0.006, 1'b0, "avg_low_");
      case_rail(0.020);
      case_rail(-0.020);
      case_en_pulse_locked(0.004);
      case_en_pulse_search(0.004);

      reference_end;
      case_en_fall_at_end(0.0, "en_fall_end_edge");
      case_en_fall_at_end(-1.0, "en_fall_1ns_before_end");
      case_en_fall_at_end(1.0, "en_fall_1ns_after_end");
      case_en_fall_at_end(-50.0, "en_fall_50ns_before_end");
      case_en_fall_at_end(-150.0, "en_fall_150ns_before_end");
      case_en_fall_at_end(-250.0, "en_fall_250ns_before_end");

      case_cal_low_asleep(0.005, 2000.0, "cal_low_asleep");
      case_cal_low_asleep(0.005, 50.0, "cal_low_before_wake");
      case_cal_rise_searching(-0.005);
      case_cal_rise_locked(0.005, -0.007);

      calibrate(0.002, 1'b1, reference_locked, lock_reference);
      case_reset(0.002, 1000.0, 1'b0, 1'b0, "reset_settling");
      case_reset(0.002, 3000.0, 1'b0, 1'b0, "reset_sar");
      case_reset(0.002, lock_reference - 1900.0, 1'b0, 1'b0, "reset_linear");
      case_reset(0.002, lock_reference - 800.0, 1'b0, 1'b0, "reset_averaging");
      case_reset(0.002, lock_reference + 500.0, 1'b0, 1'b0, "reset_locked");
      case_reset(0.002, 0.0, 1'b1, 1'b0, "reset_asleep");
      case_reset(0.020, LOCK_BUDGET, 1'b0, 1'b1, "reset_at_rail");

      case_held_wake(-0.006);
    end

    $fdisplay(results, "end");
    $fclose(results);
    $finish;
  end

endmodule
