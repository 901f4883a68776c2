// Real-number model of the kunoff channel around its search block, with parameters from block runs.
`timescale 1ns/1ps
module kunoff_model (
  input  logic        CLK, RST_N, EN, CAL, AVG,
  input  real         VIN,    // differential input, V (offset plus signal)
  input  real         VDD,    // supply, V (nominal plus ripple)
  output real         VOUT,   // differential output, V
  output logic        CMP, LOCK, OVR,
  output logic [10:0] CODE
);

  localparam real STEP = 1e-9;  // s, the #1 step of the analog state

  // PARAMETERS
  real vdd_nominal;    // V
  real a1, a2;         // stage gains
  real gm1;            // S, stage1 as the DAC current sees it
  real tau1, tau2;     // s
  real limit1, limit2; // V, differential swing of each stage
  real vos_chain;      // V at the input
  real ks;             // input-referred chain supply term
  real vos_cmp;        // V at the comparator input
  real kc;             // comparator supply term at its input
  real noise_density;  // V/rtHz at the input
  real weight_msb [15];
  real weight_mid [15];
  real weight_lsb2 [4];
  real weight_lsb1 [2];
  real weight_lsb0;

  integer noise_seed;
  logic   ready = 1'b0;

  task automatic fail_parameter(input string what);
    $fatal(1, "kunoff_model: %s", what);
  endtask

  // PARAMETER FILE
  initial begin
    string  path, line, name;
    real    value;
    integer handle, index, fields, slot;
    logic [49:0] seen;

    if (!$value$plusargs("params=%s", path))
      fail_parameter("no +params=FILE");
    if (!$value$plusargs("noise_seed=%d", noise_seed))
      noise_seed = 0;

    handle = $fopen(path, "r");
    if (handle == 0)
      fail_parameter({"cannot open ", path});

    seen = '0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0)
        break;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields <= 0)
        continue;
      if (fields != 2)
        fail_parameter({"unreadable line in ", path, ": ", line});
      slot = -1;
      if (name == "vdd") begin vdd_nominal = value; slot = 0; end
      else if (name == "a1") begin a1 = value; slot = 1; end
      else if (name == "a2") begin a2 = value; slot = 2; end
      else if (name == "gm1") begin gm1 = value; slot = 3; end
      else if (name == "tau1") begin tau1 = value; slot = 4; end
      else if (name == "tau2") begin tau2 = value; slot = 5; end
      else if (name == "limit1") begin limit1 = value; slot = 6; end
      else if (name == "limit2") begin limit2 = value; slot = 7; end
      else if (name == "vos_chain") begin vos_chain = value; slot = 8; end
      else if (name == "ks") begin ks = value; slot = 9; end
      else if (name == "vos_cmp") begin vos_cmp = value; slot = 10; end
      else if (name == "kc") begin kc = value; slot = 11; end
      else if (name == "noise_density") begin noise_density = value; slot = 12; end
      else if ($sscanf(name, "w_msb%d", index) == 1 && index >= 0 && index < 15) begin
        weight_msb[index] = value;
        slot = 13 + index;
      end else if ($sscanf(name, "w_mid%d", index) == 1 && index >= 0 && index < 15) begin
        weight_mid[index] = value;
        slot = 28 + index;
      end else if ($sscanf(name, "w_lsb2_%d", index) == 1 && index >= 0 && index < 4) begin
        weight_lsb2[index] = value;
        slot = 43 + index;
      end else if ($sscanf(name, "w_lsb1_%d", index) == 1 && index >= 0 && index < 2) begin
        weight_lsb1[index] = value;
        slot = 47 + index;
      end else if (name == "w_lsb0_0") begin
        weight_lsb0 = value;
        slot = 49;
      end
      if (slot < 0)
        fail_parameter({"unknown parameter ", name, " in ", path});
      if (seen[slot])
        fail_parameter({name, " given twice in ", path});
      seen[slot] = 1'b1;
    end
    $fclose(handle);

    // 13 scalars and 37 cell weights
    if (seen != '1)
      fail_parameter($sformatf("%s lacks %0d of the 50 parameters that the model reads", path, 50 - $countones(seen)));
    if (a1 <= 0 || a2 <= 0 || gm1 <= 0 || tau1 <= 0 || tau2 <= 0 || limit1 <= 0 || limit2 <= 0 || vdd_nominal <= 0)
      fail_parameter({"a gain, gm1, a time constant, a limit or vdd in ", path, " is not positive"});
    ready = 1'b1;
  end

  // SEARCH BLOCK
  logic [14:0] msb, mid;
  logic [2:0]  lsb;
  logic        cmp_en, header_off;
  logic        rail_up = 1'b0;

  kunoff_search search (
    .CLK        (CLK),
    .RST_N      (RST_N),
    .EN         (EN),
    .CAL        (CAL),
    .AVG        (AVG),
    .CMP        (CMP),
    .RAIL_UP    (rail_up),
    .HEADER_OFF (header_off),
    .MSB        (msb),
    .MID        (mid),
    .LSB        (lsb),
    .CMP_EN     (cmp_en),
    .LOCK       (LOCK),
    .OVR        (OVR),
    .CODE       (CODE)
  );

  // SWITCHED RAIL
  // The header cell brings the search block's switched rail up within a clock
  // of HEADER_OFF's fall, and its clamp takes the rail to 0 V soon after the
  // rise. A bench may set either time between its cases.
  real rail_rise_ns = 40.0;
  real rail_fall_ns = 20.0;
  real header_since = 0.0;

  always @(header_off) header_since = $realtime;

  always #1 begin
    if (header_off === 1'b0 && $realtime - header_since >= rail_rise_ns)
      rail_up = 1'b1;
    else if (header_off !== 1'b0 && $realtime - header_since >= rail_fall_ns)
      rail_up = 1'b0;
  end

  // DAC
  // Idac is positive toward the side that a high line steers to, which lowers
  // the output, so a code above mid-scale lowers VOUT.
  function automatic real dac_current(input logic [14:0] msb_lines, input logic [14:0] mid_lines,
                                      input logic [2:0] lsb_lines);
    real total = 0.0;
    for (int i = 0; i < 15; i++) begin
      total += msb_lines[i] ? weight_msb[i] : -weight_msb[i];
      total += mid_lines[i] ? weight_mid[i] : -weight_mid[i];
    end
    for (int i = 0; i < 4; i++) total += lsb_lines[2] ? weight_lsb2[i] : -weight_lsb2[i];
    for (int i = 0; i < 2; i++) total += lsb_lines[1] ? weight_lsb1[i] : -weight_lsb1[i];
    total += lsb_lines[0] ? weight_lsb0 : -weight_lsb0;
    return total;
  endfunction

  // Lines of a code, decoded as in the search block
  function automatic real code_current(input logic [10:0] code);
    logic [14:0] msb_lines, mid_lines;
    for (int i = 0; i < 15; i++) begin
      msb_lines[i] = (code[10:7] > 4'(i));
      mid_lines[i] = (code[6:3] > 4'(i));
    end
    return dac_current(msb_lines, mid_lines, code[2:0]);
  endfunction

  // Input offset that a code cancels, V
  function automatic real dac_input(input logic [10:0] code);
    return code_current(code) / gm1;
  endfunction

  // CHAIN
  function automatic real limit(input real value, input real bound);
    return value > bound ? bound : (value < -bound ? -bound : value);
  endfunction

  function automatic real chain_input(input real vin, input real vdd, input real idac);
    return vin - vos_chain - ks * (vdd - vdd_nominal) - idac / gm1;
  endfunction

  function automatic real settled_output(input real vin, input real vdd, input logic [10:0] code);
    return limit(a2 * limit(a1 * chain_input(vin, vdd, code_current(code)), limit1), limit2);
  endfunction

  // ANALOG STATE
  // Each stage settles toward its limited target with its own pole. Asleep
  // both outputs sit at VDD, so the differential output is zero.
  real stage1, stage2, noise, alpha1, alpha2;

  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    stage1 = 0.0;
    stage2 = 0.0;
    VOUT   = 0.0;
    wait (ready);
    alpha1 = 1.0 - $exp(-STEP / tau1);
    alpha2 = 1.0 - $exp(-STEP / tau2);
    forever begin
      #1;
      noise = (noise_seed != 0) ? noise_density / $sqrt(2.0 * STEP) * gaussian() : 0.0;
      if (EN) begin
        stage1 += alpha1 * (limit(a1 * chain_input(VIN + noise, VDD, dac_current(msb, mid, lsb)), limit1) - stage1);
        stage2 += alpha2 * (limit(a2 * stage1, limit2) - stage2);
      end else begin
        stage1 = 0.0;
        stage2 = 0.0;
      end
      VOUT = stage2;
    end
  end

  // COMPARATOR
  // Strobed on CLK's fall while CMP_EN is high, held otherwise. The search
  // block reads it at the next rise.
  initial CMP = 1'b0;

  always @(negedge CLK)
    if (EN && cmp_en)
      CMP <= (VOUT - vos_cmp - kc * (VDD - vdd_nominal)) > 0.0;

endmodule
