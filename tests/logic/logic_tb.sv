`timescale 1ns / 1fs

module logic_tb;

  // analog model
  localparam real REF_PERIOD = 2.5;  // ns
  localparam real VMID = 0.575, WINDOW_LOW = 0.30, WINDOW_HIGH = 0.85;
  localparam real BAND_BASE = 11.35, BAND_STEP = 0.1265, KVCO = 0.56;  // GHz, GHz/V at VMID
  localparam real RING_NOMINAL = 6.3;  // GHz, the ring's divide-by-2 output at unit delay
  localparam real DELAY_FASTEST = 0.7, DELAY_SLOWEST = 1.5;  // PTRIM 0 and 15, in unit delays
  localparam real GAIN_PROPORTIONAL = 3.2, GAIN_INTEGRAL = 0.107;  // V per cycle of phase

  real vco_offset = 0.0;  // GHz
  real ring_scale = 1.0;
  real gray_skew = 0.15;  // ns from the Johnson bits to FB100
  bit  jitter = 0;
  int  seed = 1;

  real theta, integral, vtune, fb_rate;
  logic ref_clock = 0, fbck = 0;
  logic [1:0] ref_divider = 2'b00, johnson = 2'b00, fbq = 2'b00;
  logic clk100, fb100 = 0;

  // dut
  logic rst_n = 0, we = 0;
  logic [4:0] addr = 0;
  logic [7:0] wdata = 0, rdata;
  logic [3:0] ptrim, band, icp;
  logic vco_en, preset, s_out, lock;

  clockgen_logic dut (
      .CLK100(clk100), .RST_N(rst_n), .FB100(fb100), .FBQ(fbq), .ADDR(addr), .WDATA(wdata),
      .WE(we), .RDATA(rdata), .PTRIM(ptrim), .VCO_EN(vco_en), .BAND(band), .ICP(icp),
      .PRESET(preset), .S(s_out), .LOCK(lock)
  );

  // reference and its divide-by-4
  always #(REF_PERIOD / 2) ref_clock = ~ref_clock;
  always @(posedge ref_clock) ref_divider <= {ref_divider[0], ~ref_divider[1]};
  assign #0.3 clk100 = ref_divider[1];

  function automatic real band_frequency(input int code);
    return BAND_BASE + BAND_STEP * code + vco_offset;
  endfunction

  function automatic real ring_delay(input int code);
    return DELAY_FASTEST * (DELAY_SLOWEST / DELAY_FASTEST) ** (code / 15.0);
  endfunction

  function automatic real ring_frequency(input int code);
    return ring_scale * RING_NOMINAL / ring_delay(code);
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // loop, one update a reference cycle
  real gap, error;
  always @(posedge ref_clock) begin
    if (preset) begin
      theta    = theta - $floor(theta + 0.5);
      integral = VMID;
      vtune    = VMID;
    end else begin
      error    = clamp(theta, -1.0, 1.0);
      integral = clamp(integral - GAIN_INTEGRAL * error, WINDOW_LOW, WINDOW_HIGH);
      vtune    = clamp(integral - GAIN_PROPORTIONAL * error, WINDOW_LOW, WINDOW_HIGH);
    end

    if (vco_en) fb_rate = (band_frequency(band) + KVCO * (vtune - VMID)) / (30 + s_out);
    else fb_rate = ring_frequency(ptrim) / (15 + 0.5 * s_out);

    // feedback edges this cycle
    gap = (1.0 - (theta - $floor(theta))) / fb_rate;
    while (gap <= REF_PERIOD) begin
      fbck <= #(gap) 1'b1;
      fbck <= #(gap + 0.8) 1'b0;
      gap = gap + 1.0 / fb_rate;
    end
    theta = theta + fb_rate * REF_PERIOD - 1.0;
  end

  // feedback divide-by-4
  real delay;
  always @(posedge fbck) begin
    johnson = {johnson[0], ~johnson[1]};
    delay   = 0.1 + (jitter ? 0.4 * ($urandom(seed) % 1000) / 1000.0 : 0.0);
    seed    = seed + 1;
    fbq   <= #(delay) johnson;
    fb100 <= #(delay + gray_skew) johnson[1];
  end

  // user's bus clock
  int user_phase = 1;
  logic user_clock = 0;
  always @(clk100) user_clock <= #(user_phase * REF_PERIOD + 0.1) clk100;

  // checks
  int checks = 0, failures = 0;
  string case_name = "";

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
    end
  endtask

  int lock_drops = 0, preset_rises = 0;
  always @(negedge lock) lock_drops++;
  always @(posedge preset) preset_rises++;

  // end of the PTRIM search and the codes it applies
  real search_end;
  int trim_moves = 0;
  always @(posedge vco_en) search_end = $realtime;
  always @(ptrim) trim_moves++;

  task automatic bus_write(input logic [4:0] address, input logic [7:0] data);
    @(posedge user_clock);
    #0.2;
    addr  = address;
    wdata = data;
    we    = 1;
    @(posedge user_clock);
    #0.2;
    we = 0;
  endtask

  task automatic bus_read(input logic [4:0] address, output logic [7:0] data);
    @(posedge user_clock);
    #0.2;
    addr = address;
    we   = 0;
    repeat (2) @(posedge user_clock);
    data = rdata;
  endtask

  // registers
  localparam logic [4:0] CTRL = 5'h00, BAND = 5'h01, PTRIM = 5'h02, STATUS = 5'h03;
  localparam logic [4:0] COUNT_LOW = 5'h04, COUNT_HIGH = 5'h05, ICP0 = 5'h10;
  localparam logic [7:0] EN = 8'h01, S = 8'h02, RESTART = 8'h04, MANUAL = 8'h08;
  localparam logic [3:0] LOCKED = 4'd7, FAILED = 4'd8;

  // the ICP table of registers.sv, band 15 first
  localparam logic [63:0] ICP_TABLE = {4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd7, 4'd7, 4'd7,
                                       4'd8, 4'd8, 4'd9, 4'd9, 4'd10, 4'd10, 4'd11, 4'd12};

  function automatic int icp_default(input int code);
    return ICP_TABLE[4 * code +: 4];
  endfunction

  // nearest codes by the model
  function automatic int nearest_band(input int ratio);
    int best = 0;
    for (int code = 1; code < 16; code++)
      if ($abs(band_frequency(code) - ratio * 0.4) < $abs(band_frequency(best) - ratio * 0.4))
        best = code;
    return best;
  endfunction

  function automatic int nearest_ptrim();
    int best = 0;
    for (int code = 1; code < 16; code++)
      if ($abs(2 * ring_frequency(code) - 12.2) < $abs(2 * ring_frequency(best) - 12.2)) best = code;
    return best;
  endfunction

  real released;
  task automatic reset_dut(input logic [1:0] phase);
    rst_n = 0;
    @(posedge ref_divider[1]);
    theta    = 0.37;
    integral = VMID;
    vtune    = VMID;
    johnson  = phase;
    seed     = 1;
    repeat (10) @(posedge clk100);
    #3.3;
    rst_n    = 1;
    released = $realtime;
    repeat (3) @(posedge clk100);
  endtask

  task automatic wait_until_locked(input real limit_us, output bit locked);
    real start = $realtime;
    locked = 0;
    while ($realtime - start < limit_us * 1000.0 && !locked) begin
      @(posedge clk100);
      locked = lock;
    end
  endtask

  task automatic wait_for_fail(input real limit_us, output bit failed);
    real start = $realtime;
    logic [7:0] status;
    failed = 0;
    while ($realtime - start < limit_us * 1000.0 && !failed) begin
      #1000;
      bus_read(STATUS, status);
      failed = status[2];
    end
  endtask

  task automatic read_count(output int value);
    logic [7:0] low, high;
    bus_read(COUNT_LOW, low);
    bus_read(COUNT_HIGH, high);
    value = {high[3:0], low};
  endtask

  // locked loop checks
  task automatic check_locked(input int ratio);
    logic [7:0] status, trim;
    int count;
    real output_frequency;
    $display("%s: band %0d, PTRIM %0d, ICP %0d, VTUNE %0.3f V, %0.2f us after the last reset release",
             case_name, band, ptrim, icp, vtune, ($realtime - released) / 1000.0);
    check(lock === 1'b1, "LOCK asserted");
    check(band == nearest_band(ratio), $sformatf("band %0d, nearest %0d", band, nearest_band(ratio)));
    check(ptrim == nearest_ptrim(), $sformatf("PTRIM %0d, nearest %0d", ptrim, nearest_ptrim()));
    check(icp == icp_default(band), $sformatf("ICP %0d for band %0d", icp, band));
    check(vco_en === 1'b1 && preset === 1'b0, "VCO on and preset released");
    check(s_out == (ratio == 31), "S output");
    output_frequency = band_frequency(band) + KVCO * (vtune - VMID);
    check($abs(output_frequency / (ratio * 0.4) - 1.0) < 2e-4,
          $sformatf("VCO at %0.4f GHz", output_frequency));
    bus_read(STATUS, status);
    check(status[0] && status[7:4] == LOCKED && !status[2], $sformatf("STATUS %02h", status));
    bus_read(PTRIM, trim);
    check(trim == {4'd0, ptrim}, $sformatf("PTRIM read back %02h", trim));
    #3000;
    read_count(count);
    check(count >= 1023 && count <= 1025, $sformatf("COUNT %0d in lock", count));
  endtask

  task automatic hold_lock(input real duration_us);
    int drops = lock_drops;
    logic [7:0] status;
    #(duration_us * 1000.0);
    check(lock === 1'b1 && lock_drops == drops, "lock held");
    bus_read(STATUS, status);
    check(!status[1], "no loss of lock");
  endtask

  // Johnson state seen in lock
  int phase_seen;
  always @(posedge clk100) if (lock) phase_seen = johnson;

  // a hung case still reports
  initial begin
    #3ms;
    case_name = "watchdog";
    check(0, "bench ran out of time");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  bit ok;
  int drops, rises;
  logic [7:0] data, status;
  logic [3:0] held_band;
  logic [3:0] held_ptrim;
  bit [3:0] phases;

  initial begin
    // calibration at N = 30 from reset
    case_name = "calibrate_n30";
    reset_dut(2'b00);
    wait_until_locked(60, ok);
    check(ok, "locks");
    check(($realtime - released) / 1000.0 < 52.0,
          $sformatf("lock %0.1f us after reset release", ($realtime - released) / 1000.0));
    check_locked(30);
    hold_lock(10);

    // S written while locked
    case_name = "s_written_locked";
    drops = lock_drops;
    bus_write(CTRL, EN | S);
    #1000;
    check(lock === 1'b0 && lock_drops == drops + 1, "LOCK falls at once");
    wait_until_locked(50, ok);
    check(ok, "locks again");
    check_locked(31);
    bus_read(STATUS, status);
    check(!status[1], "no LOL from a new ratio");

    // calibration at N = 31 from reset
    case_name = "calibrate_n31";
    ring_scale = 0.88;
    reset_dut(2'b00);
    bus_write(CTRL, EN | S);
    wait_until_locked(60, ok);
    check(ok, "locks");
    check_locked(31);
    hold_lock(10);

    // loss of lock and recalibration
    case_name = "loss_of_lock";
    held_band = band;
    vco_offset = -0.25;
    #5000;
    check(lock === 1'b0, "LOCK falls");
    bus_read(STATUS, status);
    check(status[1] && !status[2], $sformatf("LOL set, no CAL_FAIL, STATUS %02h", status));
    wait_until_locked(50, ok);
    check(ok, "locks again");
    check(band > held_band, $sformatf("band %0d above %0d", band, held_band));
    check_locked(31);
    bus_read(STATUS, status);
    check(status[1], "LOL stays set");
    bus_write(STATUS, 8'h02);
    bus_read(STATUS, status);
    check(!status[1] && status[0], "LOL cleared by writing 1");

    // second loss
    case_name = "second_loss";
    vco_offset = -0.5;
    wait_for_fail(20, ok);
    check(ok, "CAL_FAIL after the second loss");
    bus_read(STATUS, status);
    check(status[7:4] == FAILED && !status[0] && status[1], $sformatf("STATUS %02h", status));
    held_band  = band;
    held_ptrim = ptrim;
    rises      = preset_rises;
    bus_write(CTRL, EN);
    #10000;
    check(band == held_band && ptrim == held_ptrim && preset_rises == rises && s_out === 1'b1,
          "codes and S held, no restart on a write of S");
    bus_write(CTRL, EN | S | RESTART);
    wait_until_locked(50, ok);
    check(ok, "locks after RESTART");
    check_locked(31);

    // unreachable band
    case_name = "band_unreachable";
    vco_offset = -1.5;
    reset_dut(2'b00);
    wait_for_fail(45, ok);
    check(ok, "CAL_FAIL");
    check(band == 15 && lock === 1'b0, $sformatf("band %0d kept, no lock", band));
    held_band = band;
    rises = preset_rises;
    #10000;
    check(band == held_band && preset_rises == rises, "codes held until RESTART");
    vco_offset = 0.0;
    bus_write(CTRL, EN | RESTART);
    wait_until_locked(50, ok);
    check(ok, "locks after RESTART");
    check_locked(30);

    // search end codes
    case_name = "search_ends";
    vco_offset = 0.6;
    ring_scale = 1.45;
    reset_dut(2'b00);
    wait_until_locked(60, ok);
    check(ok, "locks");
    check(band == 0 && ptrim == 15, "lowest band and slowest ring code");
    check_locked(30);
    vco_offset = 0.0;

    // Every code as the nearest, the ring 2% off its aim alternately low and high. The search
    // ends 2 us of bias and five counts of 3.06 us after the release.
    for (int code = 0; code < 16; code++) begin
      case_name  = $sformatf("ptrim_sweep%0d", code);
      ring_scale = 12.2 * ring_delay(code) / (2.0 * RING_NOMINAL) * (code % 2 ? 1.02 : 0.98);
      reset_dut(2'b00);
      trim_moves = 0;
      for (int cycle = 0; cycle < 2500 && vco_en !== 1'b1; cycle++) @(posedge clk100);
      check(vco_en === 1'b1, "search ends");
      check(nearest_ptrim() == code && ptrim == code,
            $sformatf("PTRIM %0d, nearest %0d, aimed at %0d", ptrim, nearest_ptrim(), code));
      check($abs((search_end - released) / 1000.0 - 17.3) < 0.1,
            $sformatf("search ends %0.2f us after reset release", (search_end - released) / 1000.0));
      check(trim_moves <= 5, $sformatf("%0d code changes", trim_moves));
      bus_read(PTRIM, data);
      check(data == code, $sformatf("PTRIM read back %02h", data));
    end

    // unreachable ring
    case_name = "ring_unreachable";
    ring_scale = 0.6;
    reset_dut(2'b00);
    wait_for_fail(20, ok);
    check(ok, "CAL_FAIL");
    check(ptrim == 0 && vco_en === 1'b0, $sformatf("fastest PTRIM kept (%0d), VCO off", ptrim));
    ring_scale = 1.0;
    bus_write(CTRL, EN | RESTART);
    wait_until_locked(50, ok);
    check(ok, "locks after RESTART");
    check_locked(30);

    // reset mid-search
    case_name = "reset_mid_search";
    bus_write(CTRL, EN | S);
    #1000;
    for (int cycle = 0; cycle < 5000 && !(vco_en === 1'b1 && preset === 1'b1); cycle++)
      @(posedge clk100);
    check(vco_en === 1'b1 && preset === 1'b1, "band search reached");
    #5123.4;
    rst_n = 0;
    #1;
    check(vco_en === 1'b0 && preset === 1'b1 && lock === 1'b0 && s_out === 1'b0,
          "control outputs reset at once");
    check(band === 4'd8 && ptrim === 4'd7 && icp === icp_default(8) && rdata === 8'd0, "codes reset at once");
    #200;
    rst_n = 1;
    released = $realtime;
    bus_read(PTRIM, data);
    check(data == 8'd7, $sformatf("PTRIM reads %02h before the search", data));
    wait_until_locked(60, ok);
    check(ok, "locks after reset");
    check_locked(30);

    // count skew, four phases
    gray_skew = 0.8;
    jitter = 1;
    phases = 0;
    for (int phase = 0; phase < 4; phase++) begin
      case_name = $sformatf("count_skew_phase%0d", phase);
      reset_dut(phase[1:0]);
      wait_until_locked(60, ok);
      check(ok, "locks");
      check_locked(30);
      hold_lock(20);
      phases[phase_seen] = 1;
    end
    case_name = "count_skew";
    check(phases == 4'hf, $sformatf("sampled Johnson states %b", phases));
    gray_skew = 0.15;
    jitter = 0;

    // bus at every phase
    for (int phase = 0; phase < 4; phase++) begin
      case_name = $sformatf("bus_phase%0d", phase);
      user_phase = phase;
      repeat (2) @(posedge clk100);
      bus_write(ICP0 + 5'd2, 8'd9 + phase);
      bus_read(ICP0 + 5'd2, data);
      check(data == 9 + phase, $sformatf("ICP2 read back %0d", data));
      bus_write(ICP0 + band, 8'd12);
      #100;
      check(icp == 12, "ICP follows the table entry of the band");
      bus_write(ICP0 + band, icp_default(band));
      bus_read(CTRL, data);
      check(data == EN, $sformatf("CTRL read back %02h", data));
      rises = preset_rises;
      bus_write(CTRL, EN | RESTART);
      #2000;
      check(preset_rises == rises + 1, $sformatf("one restart, %0d seen", preset_rises - rises));
      wait_until_locked(50, ok);
      check(ok, "locks after RESTART");
      bus_write(STATUS, 8'h02);
      bus_read(STATUS, status);
      check(status == {LOCKED, 4'b0001}, $sformatf("STATUS %02h", status));
    end
    user_phase = 1;

    // manual codes and disable
    case_name = "manual";
    bus_write(BAND, 8'd6);
    bus_write(PTRIM, 8'hfb);
    bus_write(CTRL, EN | MANUAL);
    #1000;
    wait_until_locked(30, ok);
    check(ok && band == 6 && ptrim == 11, $sformatf("locks on manual codes %0d, %0d", band, ptrim));
    bus_read(PTRIM, data);
    check(data == 8'h0b, $sformatf("manual PTRIM read back %02h", data));
    bus_write(CTRL, 8'd0);
    #100;
    check(vco_en === 1'b0 && preset === 1'b1 && lock === 1'b0, "EN low stops the loop");
    bus_read(STATUS, status);
    check(status[7:4] == 4'd0, "sequencer idle");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
