// Self-checking testbench of kunoff_search inside the real-number model of the channel.
`timescale 1ns/1ps
module kunoff_logic_tb;

  localparam real    PERIOD         = 100.0;    // ns, 10 MHz
  localparam real    LOCK_BUDGET    = 10000.0;  // ns from EN to LOCK
  localparam int     WAKE_HELD      = 10;       // the search block's default
  localparam int     WAKE_CLOCKS    = 7;        // EN and rail synchronisers, then the switched part's start
  localparam int     TOLERANCE      = 3;        // LSB from the model's ideal code
  localparam int     PLANNED_QUIET  = 123;
  localparam int     PLANNED_NOISY  = 13;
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
  // code_changes and lock_rises restart at every wake. The event and write
  // counts run on, and a case takes their difference over its own span.
  integer rises = 0;
  integer rises_at_lock = 0;
  integer code_changes = 0;
  integer code_events = 0;
  integer lock_rises = 0;
  integer code_writes = 0;
  integer flag_writes = 0;
  bit     lock_seen = 1'b0;
  bit     ovr_seen = 1'b0;

  always @(posedge CLK) rises++;
  always @(CODE) begin
    code_changes++;
    code_events++;
  end
  always @(posedge LOCK) begin
    lock_seen = 1'b1;
    lock_rises++;
    rises_at_lock = rises;
  end
  always @(posedge OVR) ovr_seen = 1'b1;
  always @(posedge dut.search.always_on.code_clk) code_writes++;
  always @(posedge dut.search.always_on.flag_clk) flag_writes++;

  // UNKNOWN LINES
  // From the first reset on, no output, header line or pin of the held word's
  // latches may be X or Z, whatever the switched rail does, and the switched
  // part may leave reset only while its rail is up.
  bit     watching_lines = 1'b0;
  integer unknown_events = 0;
  integer unknown_rail_down = 0;
  integer early_releases = 0;
  real    first_unknown = -1.0;

  wire [62:0] watched = {dut.msb, dut.mid, dut.lsb, dut.cmp_en, LOCK, OVR, CODE, dut.header_off,
                         dut.search.always_on.code_d, dut.search.always_on.flag_in,
                         dut.search.always_on.code_clk, dut.search.always_on.flag_clk,
                         dut.search.held_valid};

  always @(watched or dut.rail_up)
    if (watching_lines && $isunknown(watched)) begin
      unknown_events++;
      if (dut.rail_up !== 1'b1) unknown_rail_down++;
      if (first_unknown < 0.0) first_unknown = $realtime;
    end

  always @(posedge dut.search.core_reset_n)
    if (watching_lines && dut.rail_up !== 1'b1) early_releases++;

  // CLOCK ASLEEP
  // A rise of the gated clock once EN has been low for a whole clock
  real    en_fell_at = 0.0;
  integer gclk_asleep = 0;
  integer gclk_rises = 0;

  always @(negedge EN) en_fell_at = $realtime;
  always @(posedge dut.search.gclk) begin
    gclk_rises++;
    if (watching_lines && EN !== 1'b1 && $realtime - en_fell_at >= PERIOD) gclk_asleep++;
  end

  // HELPERS
  real    t_en;
  integer rises_at_en;
  integer code_mark, flag_mark, events_mark;

  function automatic string millivolts(input real volts);
    return $sformatf("%0s%0dmv", volts < 0.0 ? "m" : "p", $rtoi((volts < 0.0 ? -volts : volts) * 1000.0 + 0.5));
  endfunction

  function automatic string nanoseconds(input real delay);
    return $sformatf("%0dns", $rtoi(delay));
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

  // The code on the DAC lines, summed as the DAC weighs its cells
  function automatic logic [10:0] dac_code();
    return 11'($countones(dut.msb) * 128 + $countones(dut.mid) * 8 + dut.lsb);
  endfunction

  // Writes of the held word and changes of CODE since the last mark
  task automatic mark;
    code_mark   = code_writes;
    flag_mark   = flag_writes;
    events_mark = code_events;
  endtask

  function automatic integer writes_since_mark();
    return code_writes - code_mark + flag_writes - flag_mark;
  endfunction

  function automatic integer changes_since_mark();
    return code_events - events_mark;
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
    watching_lines = 1'b1;
    repeat (5) @(posedge CLK);
  endtask

  task automatic wake_at(input real phase);
    after_rise(phase);
    lock_seen    = 1'b0;
    lock_rises   = 0;
    ovr_seen     = 1'b0;
    code_changes = 0;
    EN           = 1'b1;
    t_en         = $realtime;
    rises_at_en  = rises;
  endtask

  task automatic wake;
    wake_at(37.0);
  endtask

  task automatic sleep_for(input real span);
    after_rise(37.0);
    EN = 1'b0;
    #(span);
  endtask

  // LOCK after a held-code wake: one rise, after WAKE_HELD clocks and within
  // the clocks of the synchronisers and the start more
  function automatic bit held_lock_in_time();
    return lock_rises == 1 && rises_at_lock - rises_at_en > WAKE_HELD
           && rises_at_lock - rises_at_en <= WAKE_HELD + WAKE_CLOCKS;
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
    ok = locked && lock_time <= LOCK_BUDGET && distance(CODE, ideal) <= TOLERANCE && dac_code() === CODE;
    if (ideal == 11'd0 || ideal == TOP)
      ok = ok && CODE === ideal && OVR === 1'b1;
    else
      ok = ok && OVR === 1'b0;
    report(name, ok, $sformatf("lock %0b after %.2f us, code %0d, ideal %0d, DAC code %0d, ovr %0b",
                               locked, lock_time / 1000.0, CODE, ideal, dac_code(), OVR));
  endtask

  // A held-code wake: LOCK in time over the held code, no write, CODE unmoved
  task automatic judge_held_wake(input string name, input logic [10:0] held, input bit ovr_expected);
    bit  locked, ok;
    real lock_time;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = locked && held_lock_in_time() && CODE === held && dac_code() === held && code_changes == 0
         && writes_since_mark() == 0 && OVR === ovr_expected;
    report(name, ok, $sformatf("lock %0b after %0d clocks (%0d to %0d), code %0d held %0d, DAC code %0d, writes %0d, code changes %0d, ovr %0b",
                               locked, rises_at_lock - rises_at_en, WAKE_HELD + 1, WAKE_HELD + WAKE_CLOCKS,
                               CODE, held, dac_code(), writes_since_mark(), code_changes, OVR));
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
                     dropped, lock_rises, rises_at_lock - rises_at_en, CODE, held));
  endtask

  // The switched part loses its search, so the DAC lines come back at mid-scale.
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
      #1 if (dac_code() === MID_SCALE) restarted = 1'b1;
    end
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = restarted && locked && lock_time <= LOCK_BUDGET && distance(CODE, ideal_code(vin)) <= TOLERANCE;
    report("en_pulse_search", ok,
           $sformatf("search restarted %0b, lock %0b after %.2f us from the pulse, code %0d, ideal %0d",
                     restarted, locked, lock_time / 1000.0, CODE, ideal_code(vin)));
  endtask

  // EN FALL AROUND THE EDGE THAT ENDS A SEARCH
  // A reference calibration gives the edge at which LOCK rises. The code is
  // locked three clocks before it, lands in its latches in the high half of
  // the next clock, and the valid flag lands in the high half of the clock
  // before LOCK. EN then falls at a set time from LOCK's edge in a repeat of
  // the same run. A fall before the flag's latch opens must leave the flag
  // low, so the next wake with CAL low searches again; a fall after it has
  // closed must leave the code held; a fall between may do either. CODE may
  // change off a CLK rise only when a fall isolates the lines of a code that is
  // being written, and the wake after it must then search. The offset is
  // chosen so that the locked mean differs from the last trial code.
  real         end_edge;
  real         end_offset;
  logic [10:0] last_trial, locked_mean;
  bit          watching_code = 1'b0;
  integer      code_off_edge = 0;

  // CLK rises at 50 ns and every 100 ns after.
  always @(CODE)
    if (watching_code && $realtime - PERIOD * $floor($realtime / PERIOD) != PERIOD / 2)
      code_off_edge++;

  // The DAC lines show the last trial four rises before LOCK's.
  task automatic reference_end;
    logic [10:0] shown [4];
    for (int trial = 0; trial < 8; trial++) begin
      end_offset = 0.003 + 0.00037 * trial;
      reset_block(end_offset, 1'b1, 1'b0);
      wake;
      while (LOCK !== 1'b1 && $realtime - t_en < LOCK_BUDGET) begin
        @(posedge CLK);
        #1 if (LOCK !== 1'b1) begin
          for (int k = 3; k > 0; k--) shown[k] = shown[k - 1];
          shown[0] = dac_code();
        end
      end
      end_edge = $realtime - 1.0 - t_en;
      locked_mean = CODE;
      last_trial = shown[3];
      if (last_trial !== locked_mean)
        break;
    end
  endtask

  task automatic case_en_fall_at_end(input real offset, input string name);
    bit          locked, ok, searched, lock_before_fall, must_search, must_hold, held, searched_well;
    real         lock_time;
    logic [10:0] stored;
    must_search = offset < -PERIOD;
    must_hold   = offset > -PERIOD / 2.0;
    reset_block(end_offset, 1'b1, 1'b0);
    wake;
    #(end_edge + offset - ($realtime - t_en));
    lock_before_fall = lock_seen;
    code_off_edge = 0;
    watching_code = 1'b1;
    EN = 1'b0;
    #1000 stored = CODE;
    #2000 watching_code = 1'b0;
    mark;
    wake;
    searched = 1'b0;
    repeat (40) begin
      @(posedge CLK);
      #1 if (dac_code() === MID_SCALE && LOCK !== 1'b1) searched = 1'b1;
    end
    wait_lock(LOCK_BUDGET, locked, lock_time);
    held = !searched && locked && held_lock_in_time() && CODE === locked_mean && writes_since_mark() == 0;
    searched_well = searched && locked && distance(CODE, ideal_code(end_offset)) <= TOLERANCE;
    ok = (code_off_edge == 0 || searched_well) && (must_search ? searched_well : (must_hold ? held : held || searched_well));
    report(name, ok,
           $sformatf({"stored %0d (last trial %0d, locked mean %0d), code changes off a CLK rise %0d, ",
                      "LOCK before the fall %0b, searched again %0b (%s), lock %0b after %0d clocks, code %0d"},
                     stored, last_trial, locked_mean, code_off_edge, lock_before_fall, searched,
                     must_search ? "must" : (must_hold ? "must not" : "may"), locked,
                     rises_at_lock - rises_at_en, CODE));
  endtask

  // EN EDGES AT EVERY PHASE OF CLK
  // Falls 0 to 99 ns after a CLK rise, at the same edge each time, and the
  // next rise at that phase too. A fall never writes the held word, and a held
  // code comes back unchanged at the next wake.
  real phases[] = '{0.0, 1.0, 25.0, 49.0, 50.0, 51.0, 75.0, 99.0};

  // During a search from reset: nothing is written, and the search starts again.
  task automatic case_fall_searching(input real vin);
    bit  locked, ok, restarted;
    real lock_time;
    reset_block(vin, 1'b1, 1'b0);
    wake;
    foreach (phases[i]) begin
      #(2000.0 + 30.0 * i);
      after_rise(phases[i]);
      mark;
      EN = 1'b0;
      #1000;
      wake_at(phases[i]);
      restarted = 1'b0;
      repeat (20) begin
        @(posedge CLK);
        #1 if (dac_code() === MID_SCALE && LOCK !== 1'b1) restarted = 1'b1;
      end
      ok = restarted && writes_since_mark() == 0 && changes_since_mark() == 0 && CODE === MID_SCALE
           && dut.search.held_valid === 1'b0;
      report({"fall_search_", nanoseconds(phases[i])}, ok,
             $sformatf("search restarted %0b, writes %0d, code changes %0d, code %0d, valid %0b",
                       restarted, writes_since_mark(), changes_since_mark(), CODE, dut.search.held_valid));
    end
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = locked && lock_time <= LOCK_BUDGET && distance(CODE, ideal_code(vin)) <= TOLERANCE;
    report("fall_search_relock", ok, $sformatf("lock %0b after %.2f us, code %0d, ideal %0d",
                                                locked, lock_time / 1000.0, CODE, ideal_code(vin)));
  endtask

  // While locked, with the rise at the same phase
  task automatic case_fall_locked(input real vin);
    bit          locked;
    real         lock_time;
    logic [10:0] held;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    foreach (phases[i]) begin
      #1000;
      after_rise(phases[i]);
      mark;
      EN = 1'b0;
      #3000;
      wake_at(phases[i]);
      judge_held_wake({"fall_locked_", nanoseconds(phases[i])}, held, 1'b0);
    end
  endtask

  // Rises at every phase for a held wake
  task automatic case_rise_held(input real vin);
    bit          locked;
    real         lock_time;
    logic [10:0] held;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    foreach (phases[i]) begin
      sleep_for(2000.0);
      mark;
      wake_at(phases[i]);
      judge_held_wake({"rise_held_", nanoseconds(phases[i])}, held, 1'b0);
    end
  endtask

  // During a held wake, a set number of clocks after EN: at the header's turn-on
  // (2), the release of the switched part (4), its decision to hold (7) and in
  // the hold (12). Each cut wake leaves the code held for a full wake after it.
  task automatic case_fall_held_wake(input real vin);
    bit          locked, ok;
    real         lock_time;
    logic [10:0] held;
    int          edges[] = '{2, 2, 4, 4, 4, 4, 4, 4, 4, 4, 7, 7, 7, 7, 7, 7, 7, 7, 12, 12};
    real         cut_phases[] = '{25.0, 75.0, 0.0, 1.0, 25.0, 49.0, 50.0, 51.0, 75.0, 99.0,
                                  0.0, 1.0, 25.0, 49.0, 50.0, 51.0, 75.0, 99.0, 25.0, 75.0};
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    foreach (edges[i]) begin
      sleep_for(2000.0);
      mark;
      wake;
      repeat (edges[i]) @(posedge CLK);
      #(cut_phases[i]);
      ok = LOCK !== 1'b1;
      EN = 1'b0;
      #2000;
      ok = ok && writes_since_mark() == 0 && changes_since_mark() == 0 && CODE === held
           && dut.search.held_valid === 1'b1;
      wake;
      wait_lock(LOCK_BUDGET, locked, lock_time);
      ok = ok && locked && held_lock_in_time() && CODE === held && dac_code() === held
           && writes_since_mark() == 0 && changes_since_mark() == 0;
      report($sformatf("fall_held_wake_%0d_%s", edges[i], nanoseconds(cut_phases[i])), ok,
             $sformatf("lock %0b after %0d clocks, code %0d held %0d, DAC code %0d, writes %0d, code changes %0d",
                       locked, rises_at_lock - rises_at_en, CODE, held, dac_code(), writes_since_mark(),
                       changes_since_mark()));
    end
  endtask

  // As a search with CAL high clears the flag of a held code. The flag write is
  // sent at the switched part's decision, WAKE_CLOCKS clocks after EN, and its
  // latch is open in the high half after the next rise. A fall before that
  // leaves the flag high, so the next wake with CAL low holds the code; a fall
  // after it leaves the flag low, so that wake searches. The code latches are
  // never opened either way.
  task automatic case_fall_clearing(input real vin);
    bit          locked, ok, searched, must_search, must_hold, held_again, searched_well;
    real         lock_time;
    logic [10:0] held;
    int          edges[] = '{7, 7, 7, 7, 8, 8, 8, 8, 8, 8};
    real         cut_phases[] = '{25.0, 50.0, 75.0, 99.0, 0.0, 1.0, 25.0, 49.0, 50.0, 51.0};
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    foreach (edges[i]) begin
      must_hold   = edges[i] == WAKE_CLOCKS;
      must_search = edges[i] == WAKE_CLOCKS + 1 && cut_phases[i] > 0.0;
      sleep_for(2000.0);
      CAL = 1'b1;
      mark;
      wake;
      repeat (edges[i]) @(posedge CLK);
      #(cut_phases[i]);
      EN = 1'b0;
      #1000 CAL = 1'b0;
      #1000;
      ok = code_writes == code_mark && flag_writes - flag_mark <= 1 && changes_since_mark() == 0 && CODE === held;
      wake;
      searched = 1'b0;
      repeat (40) begin
        @(posedge CLK);
        #1 if (dac_code() === MID_SCALE && LOCK !== 1'b1) searched = 1'b1;
      end
      wait_lock(LOCK_BUDGET, locked, lock_time);
      held_again = !searched && locked && held_lock_in_time() && CODE === held && changes_since_mark() == 0;
      searched_well = searched && locked && distance(CODE, ideal_code(vin)) <= TOLERANCE;
      ok = ok && (must_search ? searched_well : (must_hold ? held_again : held_again || searched_well));
      report($sformatf("fall_clearing_%0d_%s", edges[i], nanoseconds(cut_phases[i])), ok,
             $sformatf("code %0d held %0d, searched again %0b (%s), lock %0b after %0d clocks, code changes %0d",
                       CODE, held, searched, must_search ? "must" : (must_hold ? "must not" : "may"),
                       locked, rises_at_lock - rises_at_en, changes_since_mark()));
      held = CODE;
    end
  endtask

  // SWITCHED RAIL
  // A slow or late RAIL_UP holds the switched part in reset and writes nothing.
  task automatic case_slow_rail_held(input real vin, input real rise_ns);
    bit          locked, ok;
    real         lock_time;
    logic [10:0] held;
    int          clocks;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    sleep_for(3000.0);
    dut.rail_rise_ns = rise_ns;
    mark;
    wake;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    clocks = rises_at_lock - rises_at_en;
    ok = locked && lock_rises == 1 && CODE === held && dac_code() === held && writes_since_mark() == 0
         && changes_since_mark() == 0 && lock_time > rise_ns + WAKE_HELD * PERIOD
         && clocks <= WAKE_HELD + WAKE_CLOCKS + $rtoi(rise_ns / PERIOD) + 1;
    report({"slow_rail_held_", nanoseconds(rise_ns)}, ok,
           $sformatf("lock %0b after %0d clocks, code %0d held %0d, writes %0d, code changes %0d",
                     locked, clocks, CODE, held, writes_since_mark(), changes_since_mark()));
    dut.rail_rise_ns = 40.0;
  endtask

  task automatic case_slow_rail_search(input real vin, input real rise_ns);
    bit  locked, ok;
    real lock_time;
    reset_block(vin, 1'b1, 1'b0);
    #(dut.rail_fall_ns);
    dut.rail_rise_ns = rise_ns;
    mark;
    wake;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = locked && lock_time <= LOCK_BUDGET && distance(CODE, ideal_code(vin)) <= TOLERANCE
         && dut.search.held_valid === 1'b1 && code_writes - code_mark == 1 && flag_writes - flag_mark == 1;
    report({"slow_rail_search_", nanoseconds(rise_ns)}, ok,
           $sformatf("lock %0b after %.2f us, code %0d, ideal %0d, writes %0d", locked, lock_time / 1000.0,
                     CODE, ideal_code(vin), writes_since_mark()));
    dut.rail_rise_ns = 40.0;
  endtask

  // EN falls again before RAIL_UP has risen.
  task automatic case_late_rail(input real vin);
    bit          locked, ok;
    real         lock_time;
    logic [10:0] held;
    bit          dac_quiet;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    sleep_for(3000.0);
    dut.rail_rise_ns = 1000.0;
    mark;
    wake;
    dac_quiet = 1'b1;
    repeat (5) begin
      @(posedge CLK);
      #1 if (dac_code() !== 11'd0 || LOCK !== 1'b0) dac_quiet = 1'b0;
    end
    EN = 1'b0;
    #3000;
    dut.rail_rise_ns = 40.0;
    ok = dac_quiet && lock_rises == 0 && writes_since_mark() == 0 && changes_since_mark() == 0 && CODE === held;
    wake;
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = ok && locked && held_lock_in_time() && CODE === held && writes_since_mark() == 0;
    report("late_rail", ok, $sformatf("DAC lines isolated %0b, lock %0b after %0d clocks, code %0d held %0d, writes %0d",
                                      dac_quiet, locked, rises_at_lock - rises_at_en, CODE, held, writes_since_mark()));
  endtask

  // RAIL_UP that stays high through sleep, as from a rail sense that never
  // trips, and one that drops 100 ns after the header turns off, later than
  // the clamp brings the rail down
  task automatic case_rail_asleep(input real vin, input real fall_ns, input string name);
    bit          locked;
    real         lock_time;
    logic [10:0] held;
    dut.rail_fall_ns = fall_ns;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    sleep_for(4000.0);
    mark;
    wake;
    judge_held_wake(name, held, 1'b0);
    dut.rail_fall_ns = 20.0;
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
                               locked, rises_at_lock - rises_at_en, CODE, held, code_changes));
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

  // The search starts again from mid-scale on the DAC lines while CODE keeps
  // the old code until the new one is locked.
  task automatic case_cal_rise_locked(input real vin, input real vin_after);
    bit          locked, ok, dropped, restarted, kept;
    real         lock_time;
    logic [10:0] previous;
    calibrate(vin, 1'b1, locked, lock_time);
    previous = CODE;
    VIN = vin_after;
    #2000;
    after_rise(37.0);
    CAL = 1'b1;
    t_en = $realtime;
    dropped = 1'b0;
    restarted = 1'b0;
    kept = 1'b1;
    repeat (20) begin
      @(posedge CLK);
      #1;
      if (LOCK === 1'b0) dropped = 1'b1;
      if (dac_code() === MID_SCALE) restarted = 1'b1;
      if (CODE !== previous) kept = 1'b0;
    end
    wait_lock(LOCK_BUDGET, locked, lock_time);
    ok = dropped && restarted && kept && locked && lock_time <= LOCK_BUDGET
         && distance(CODE, ideal_code(vin_after)) <= TOLERANCE;
    report("cal_rise_locked", ok,
           $sformatf("lock dropped %0b, search restarted %0b, old code kept %0b, lock %0b after %.2f us, code %0d, ideal %0d",
                     dropped, restarted, kept, locked, lock_time / 1000.0, CODE, ideal_code(vin_after)));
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
    bit          locked;
    real         lock_time;
    logic [10:0] held;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    sleep_for(4000.0);
    mark;
    wake;
    judge_held_wake("held_wake", held, 1'b0);
  endtask

  // A code held at a rail raises OVR again with LOCK.
  task automatic case_held_wake_rail(input real vin);
    bit          locked;
    real         lock_time;
    logic [10:0] held;
    calibrate(vin, 1'b1, locked, lock_time);
    held = CODE;
    sleep_for(3000.0);
    mark;
    wake;
    judge_held_wake({"held_wake_rail_", millivolts(vin)}, held, 1'b1);
  endtask

  // WHOLE RUN
  task automatic case_monitors;
    report("unknown_lines", unknown_events == 0 && early_releases == 0,
           $sformatf("%0d changes to X or Z (%0d with the rail down, first at %.1f ns), %0d releases with the rail down",
                     unknown_events, unknown_rail_down, first_unknown, early_releases));
    report("gclk_asleep", gclk_asleep == 0 && gclk_rises > 0,
           $sformatf("%0d rises of the gated clock asleep, of %0d", gclk_asleep, gclk_rises));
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
      case_en_fall_at_end(25.0 - 3.0 * PERIOD, "fall_code_sent_25ns");
      case_en_fall_at_end(75.0 - 3.0 * PERIOD, "fall_code_sent_75ns");
      foreach (phases[i])
        case_en_fall_at_end(phases[i] - 2.0 * PERIOD, {"fall_code_landing_", nanoseconds(phases[i])});
      foreach (phases[i])
        case_en_fall_at_end(phases[i] - PERIOD, {"fall_flag_landing_", nanoseconds(phases[i])});
      case_en_fall_at_end(25.0, "fall_lock_rise_25ns");
      case_en_fall_at_end(50.0, "fall_lock_rise_50ns");
      case_en_fall_at_end(75.0, "fall_lock_rise_75ns");
      case_en_fall_at_end(99.0, "fall_lock_rise_99ns");

      case_fall_searching(-0.005);
      case_fall_locked(0.007);
      case_rise_held(-0.003);
      case_fall_held_wake(0.005);
      case_fall_clearing(0.006);

      case_slow_rail_held(0.004, 150.0);
      case_slow_rail_held(0.004, 450.0);
      case_slow_rail_held(0.004, 1500.0);
      case_slow_rail_search(-0.004, 450.0);
      case_late_rail(0.004);
      case_rail_asleep(0.004, 1.0e9, "rail_up_asleep");
      case_rail_asleep(0.004, 100.0, "rail_down_soon");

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
      case_held_wake_rail(0.020);
      case_held_wake_rail(-0.020);
    end

    case_monitors;

    $fdisplay(results, "end");
    $fclose(results);
    $finish;
  end

endmodule
