`timescale 1ps/1fs

// One case of the logic bench: the logic and the model in a closed loop, driven by one sequence
module logic_case #(
  parameter string      NAME        = "case",
  parameter int         KIND        = 0,
  parameter logic [1:0] RATIO_PIN   = 2'b01,
  parameter int         PLANT       = 0,
  parameter real        TC_R        = 0.0,
  parameter bit         FORCE_VHI   = 1'b0,
  parameter real        JITTER_PS   = 0.0,
  parameter real        DUTY0_PCT   = 0.0,
  parameter real        DUTY90_PCT  = 0.0,
  parameter real        DUTY180_PCT = 0.0,
  parameter real        DUTY270_PCT = 0.0
) (
  input  logic refclk,
  output int   failures,
  output logic finished
);

  localparam int SEARCH = 0, DRIFT = 1, TRIM = 2, SHORT = 3, VHI_BAND0 = 4, RATIO_WRITE = 5,
                 JITTER = 6, TRIM_RANGE = 7, MONITOR_IN = 8, MONITOR_FAST = 9, MONITOR_SLOW = 10,
                 MONITOR_DUTY_HIGH = 11, MONITOR_DUTY_LOW = 12, MONITOR_WRITE = 13, BOTH_RESET = 14,
                 BOTH_LOCK = 15, NO_LOCK = 16, TRIM_RELEASE = 17;
  localparam bit  MONITOR_CASE = (KIND >= MONITOR_IN && KIND <= MONITOR_WRITE) || KIND == TRIM_RELEASE;
  localparam real PI = 3.14159265358979;

  // Plant at vmid and 27 C: the model's tt values of RL, C0 and CU, and its varactor slope,
  // with RL moved for the special cases. TT: the model's own. SHORT: band 0 at most 0.7% short
  // of 600 MHz with vctrl at the supply. BAND0: band 0 at 600 MHz at vmid. HALF: 500 MHz
  // half-way between bands 6 and 7 at vmid.
  localparam int  TT = 0, SHORT_PLANT = 1, BAND0 = 2, HALF = 3;
  localparam real C0_F     = 120.0e-15;
  localparam real CU_F     = 14.0e-15;
  localparam real CV_SLOPE = -50.0e-15;  // F/V
  localparam real VDD      = 1.2;
  localparam real VMID     = 0.6;
  localparam real CV_STEP  = 0.045;
  localparam real RL_OHM   =
      PLANT == SHORT_PLANT ? 1.0 / (2.0 * PI * 600.0e6 * (C0_F + CV_SLOPE * (VDD - VMID))) :
      PLANT == BAND0       ? 1.0 / (2.0 * PI * 600.0e6 * C0_F) :
      PLANT == HALF        ? (1.0 / (C0_F + 6 * CU_F) + 1.0 / (C0_F + 7 * CU_F)) / (4.0 * PI * 500.0e6) :
                             1556.0;
  localparam real BAND0_SCALE = PLANT == SHORT_PLANT ? 0.993 : 1.0;

  // The model delays the reference edges that its PFD sees by four times the jitter, so that
  // no edge comes early. The logic gets the same delay, so that the loop aligns the divided
  // clock to the reference edges that the logic sees, jitter and all.
  localparam real REF_DELAY_PS = 4.0 * JITTER_PS;

  logic        clk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready;
  logic        div, vhi, vlo, ph0;
  logic [3:0]  duty_hi, band;
  logic        track, fast, cp_en, vc_preset, bias_en, dsel_hi, dsel_lo;
  logic [1:0]  ratio;
  logic [5:0]  icp, trim0, trim1, trim2, trim3;
  logic        locked, lol, ready, cal_fail, mon_flag;
  logic        vhi_seen, vlo_seen, force_high = 1'b0, force_low = 1'b0;
  logic [5:0]  icp_model;
  real         temperature = 27.0;
  real         vctrl, vc1, phase_error_ps;

  always @(refclk) clk <= #(REF_DELAY_PS) refclk;

  // The bench can set either comparator on top of the model's, and the no-lock case gives the
  // model's cp a code of 0, so it delivers no charge.
  assign vhi_seen  = vhi || force_high;
  assign vlo_seen  = vlo || force_low;
  assign icp_model = (KIND == NO_LOCK) ? 6'd0 : icp;

  ambraq_logic dut (
    .refclk(clk), .presetn, .ratio_pin(RATIO_PIN), .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .div, .vhi(vhi_seen), .vlo(vlo_seen), .duty_hi, .band, .track, .fast, .ratio, .icp, .cp_en,
    .vc_preset, .bias_en, .trim0, .trim1, .trim2, .trim3, .dsel_hi, .dsel_lo, .locked, .lol,
    .ready, .cal_fail, .mon_flag
  );

  // the varactor as a straight line through the model's 13 points
  function automatic real cv_point(input int k);
    return CV_SLOPE * (k - 6) * CV_STEP;
  endfunction

  ambraq_model #(
    .RL_OHM(RL_OHM), .C0_F(C0_F), .CU_F(CU_F), .VMID(VMID), .CV_START_V(VMID - 6 * CV_STEP),
    .CV_STEP_V(CV_STEP), .CV_AT_0(cv_point(0)), .CV_AT_1(cv_point(1)), .CV_AT_2(cv_point(2)),
    .CV_AT_3(cv_point(3)), .CV_AT_4(cv_point(4)), .CV_AT_5(cv_point(5)), .CV_AT_6(cv_point(6)),
    .CV_AT_7(cv_point(7)), .CV_AT_8(cv_point(8)), .CV_AT_9(cv_point(9)),
    .CV_AT_10(cv_point(10)), .CV_AT_11(cv_point(11)), .CV_AT_12(cv_point(12)),
    .TC_R(TC_R), .BAND0_SCALE(BAND0_SCALE), .FORCE_VHI(FORCE_VHI),
    .REF_JITTER_PS(JITTER_PS), .DUTY0_PCT(DUTY0_PCT), .DUTY90_PCT(DUTY90_PCT),
    .DUTY180_PCT(DUTY180_PCT), .DUTY270_PCT(DUTY270_PCT)
  ) model (
    .refclk, .temperature, .band, .track, .fast, .ratio, .icp(icp_model), .cp_en, .vc_preset, .bias_en,
    .trim0, .trim1, .trim2, .trim3, .dsel_hi, .dsel_lo, .div, .vhi, .vlo, .duty_hi, .ph0,
    .vctrl, .vc1, .phase_error_ps
  );

  ambraq_checks checks (.refclk(clk), .div, .cp_en, .locked, .lol);

  // checks

  initial failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("logic: FAIL %s: %s", NAME, what);
    end
  endtask

  // every band change in the loop comes with fast
  int   band_steps = 0, unmatched_steps = 0, track_flips = 0, band_15_seen = 0;
  logic [3:0] last_band = '0;
  logic       last_cp_en = 1'b0, last_track = 1'b0;
  always @(posedge clk) begin
    if (cp_en && last_cp_en && band != last_band) begin
      band_steps++;
      if (!fast) unmatched_steps++;
    end
    if (cp_en && track != last_track) track_flips++;
    if (band == 4'd15) band_15_seen++;
    last_band  = band;
    last_cp_en = cp_en;
    last_track = track;
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ring at vmid and 27 C, as the model has it
  function automatic real ring_hz(input int code);
    real hz;
    hz = 1.0 / (2.0 * PI * RL_OHM * (C0_F + code * CU_F));
    return (code == 0) ? hz * BAND0_SCALE : hz;
  endfunction

  // The count over 64 cycles resolves 1/64 of the target, so a band within that of the
  // nearest one is taken as near enough.
  function automatic bit nearest(input int code, input real target_hz);
    real own;
    own = magnitude(ring_hz(code) - target_hz);
    for (int other = 0; other < 16; other++)
      if (magnitude(ring_hz(other) - target_hz) < own - target_hz / 64.0) return 1'b0;
    return 1'b1;
  endfunction

  function automatic real target_hz(input logic [1:0] code);
    return 50.0e6 * (code == 2'd0 ? 8 : code == 2'd1 ? 10 : 12);
  endfunction

  function automatic real duty_pct(input logic [5:0] code, input real offset);
    return 50.0 + offset + (code[5] ? -1.0 : 1.0) * code[4:0] * model.TRIM_LSB_PCT;
  endfunction

  // APB

  // The bench drives on the falling edge, away from the edge that the registers sample.
  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    @(negedge clk) begin psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; end
    @(negedge clk) penable = 1'b1;
    @(negedge clk) begin psel = 1'b0; penable = 1'b0; pwrite = 1'b0; end
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
    @(negedge clk) begin psel = 1'b1; pwrite = 1'b0; paddr = address; end
    @(negedge clk) begin penable = 1'b1; data = prdata; end
    @(negedge clk) begin psel = 1'b0; penable = 1'b0; end
  endtask

  // sequences

  realtime released;

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // waits for lock at most limit_us after the given start; returns the lock time in us, or -1
  task automatic wait_lock(input realtime start, input real limit_us, output real lock_us);
    lock_us = -1.0;
    while ($realtime - start < limit_us * 1.0e6) begin
      @(posedge clk);
      if (locked) begin
        lock_us = ($realtime - start) * 1.0e-6;
        return;
      end
    end
  endtask

  // lock held for a while, with the loop's own figures
  task automatic hold_lock(input int count, input string what);
    int drops;
    drops = 0;
    repeat (count) begin
      @(posedge clk);
      if (!locked || lol) drops++;
    end
    check(drops == 0, $sformatf("%s: lock dropped in %0d of %0d cycles", what, drops, count));
  endtask

  task automatic search_and_lock(input logic [1:0] code, input realtime start, input string what);
    real lock_us;
    logic [3:0] chosen;
    wait_lock(start, 20.0, lock_us);
    check(lock_us >= 0.0, $sformatf("%s: no lock within 20 us", what));
    if (lock_us < 0.0) return;
    chosen = band;
    $display("logic: %s %s: locked after %.2f us in band %0d, vctrl %.3f V", NAME, what, lock_us,
             chosen, vctrl);
    check(nearest(chosen, target_hz(code)),
          $sformatf("%s: band %0d is not the nearest to %.0f MHz", what, chosen,
                    target_hz(code) * 1.0e-6));
    check(vctrl > model.VLO && vctrl < model.VHI,
          $sformatf("%s: vctrl %.3f V outside the window at lock", what, vctrl));
  endtask

  task automatic duty_checks(input string what);
    logic [5:0] codes [4];
    real offsets [4], duty;
    codes = '{trim0, trim1, trim2, trim3};
    offsets = '{DUTY0_PCT, DUTY90_PCT, DUTY180_PCT, DUTY270_PCT};
    for (int i = 0; i < 4; i++) begin
      duty = duty_pct(codes[i], offsets[i]);
      check(magnitude(duty - 50.0) <= model.TRIM_LSB_PCT + 1.0e-9,
            $sformatf("%s: phase %0d duty %.3f%% with code %b, more than one LSB from 50%%", what,
                      i * 90, duty, codes[i]));
    end
  endtask

  // monitor

  localparam logic [5:0] MONITOR = 6'h24, MON_WINDOW = 6'h28, MON_STATUS = 6'h2C;
  localparam int         GATE = 256, TAP_CYCLES = 8;

  // A trim step on a reading that a tap could have moved is counted. Here a decision uses the
  // tap selected two cycles before (three on the chip), and we look four back to cover the
  // tap's settling as well. A restart returns the trims to mid-range, which is no step.
  int   high_tap_cycles = 0, low_tap_cycles = 0, both_tap_cycles = 0;
  int   trim_steps = 0, held_steps_missed = 0, flag_cycles = 0;
  logic [3:0]  tap_history = '0;
  logic [23:0] last_trims = '0;
  logic        last_start = 1'b0;
  always @(negedge clk) begin
    if (dsel_hi) high_tap_cycles++;
    if (dsel_lo) low_tap_cycles++;
    if (dsel_hi && dsel_lo) both_tap_cycles++;
    if (mon_flag) flag_cycles++;
    if (dut.trims_searched != last_trims && !last_start) begin
      trim_steps++;
      if (|tap_history) held_steps_missed++;
    end
    last_trims  = dut.trims_searched;
    last_start  = dut.search_start;
    tap_history = {tap_history[2:0], dsel_hi || dsel_lo};
  end

  task automatic monitor_control(input logic [3:0] mask, input bit clear);
    apb_write(MONITOR, {18'd0, 6'(TAP_CYCLES), mask, 2'd0, clear, 1'b1});
  endtask

  task automatic monitor_window(input int low, input int high);
    apb_write(MON_WINDOW, {6'd0, 10'(high), 6'd0, 10'(low)});
  endtask

  // returns in the cycle after a gate has been judged
  task automatic gate_end();
    do @(negedge clk); while (!dut.monitor.gate_end);
    @(negedge clk);
  endtask

  // MON_STATUS against the expected flags; the count is returned
  task automatic monitor_status(input bit low, input bit high, input logic [3:0] above,
                                input logic [3:0] below, input string what, output int count);
    logic [31:0] word;
    apb_read(MON_STATUS, word);
    count = word[9:0];
    check(word[12] == low && word[13] == high,
          $sformatf("%s: frequency flags low %b high %b, expected %b %b (count %0d)", what,
                    word[12], word[13], low, high, count));
    check(word[19:16] == above && word[23:20] == below,
          $sformatf("%s: duty flags above %b below %b, expected %b %b", what, word[19:16],
                    word[23:20], above, below));
    check(word[15] == (low || high || |above || |below) && mon_flag == word[15],
          $sformatf("%s: mon_flag %b, status bit %b", what, mon_flag, word[15]));
    check(word[14], $sformatf("%s: monitor not running", what));
  endtask

  // divided-clock count of a gate with the band forced, from the varactor's ends at the rails
  // and the tracking unit off or on
  task automatic forced_count_range(input int code, output int lowest, output int highest);
    real c_band;
    c_band  = C0_F + code * CU_F;
    lowest  = $rtoi(GATE * ratio_hz(c_band - CV_SLOPE * VMID + model.TRACK_C_F)) - 1;
    highest = $rtoi(GATE * ratio_hz(c_band + CV_SLOPE * (VDD - VMID))) + 2;
  endtask

  function automatic real ratio_hz(input real capacitance);
    return 1.0 / (2.0 * PI * RL_OHM * capacitance) / target_hz(ratio);
  endfunction

  // trims by the model's LSB: just inside the taps, and two LSBs further, outside
  function automatic int inside_lsbs();
    return $rtoi($ceil(1.5 / model.TRIM_LSB_PCT)) - 1;
  endfunction

  task automatic ready_wait(output bit ok);
    real lock_us;
    realtime start;
    wait_lock(released, 20.0, lock_us);
    check(lock_us >= 0.0, "no lock within 20 us");
    start = $realtime;
    while (!ready && $realtime - start < 30.0e6) @(posedge clk);
    check(ready, "not ready 30 us after lock");
    ok = ready;
  endtask

  task automatic monitor_in_window();
    logic [31:0] word;
    int count, high_before, low_before, steps_before;
    apb_read(MON_WINDOW, word);
    check(word == {6'd0, 10'd258, 6'd0, 10'd254},
          $sformatf("MON_WINDOW reads %h after reset", word));
    monitor_control(4'hF, 1'b0);
    apb_read(MONITOR, word);
    check(word == {18'd0, 6'(TAP_CYCLES), 4'hF, 3'd0, 1'b1}, $sformatf("MONITOR reads %h", word));
    gate_end();
    steps_before = trim_steps;
    high_before  = high_tap_cycles;
    low_before   = low_tap_cycles;
    repeat (5) begin
      gate_end();
      check(high_tap_cycles - high_before == TAP_CYCLES
            && low_tap_cycles - low_before == TAP_CYCLES,
            $sformatf("%0d cycles at the 51.5%% tap and %0d at 48.5%% in a gate",
                      high_tap_cycles - high_before, low_tap_cycles - low_before));
      high_before = high_tap_cycles;
      low_before  = low_tap_cycles;
      monitor_status(1'b0, 1'b0, 4'h0, 4'h0, "in lock", count);
      check(count == GATE, $sformatf("count %0d over a gate of %0d in lock", count, GATE));
    end
    $display("logic: %s: count %0d, %0d trim steps in 5 gates", NAME, count,
             trim_steps - steps_before);
    check(trim_steps - steps_before > 10,
          $sformatf("only %0d trim steps in 5 gates of the monitor", trim_steps - steps_before));
    check(ready && !cal_fail, "ready dropped or cal_fail set while the monitor ran");
    duty_checks("monitor running");
  endtask

  // The band is forced to an end of the bank with drift held, so the loop can't follow.
  task automatic monitor_frequency();
    logic [3:0] forced;
    int count, lowest, highest;
    monitor_control(4'hF, 1'b0);
    repeat (2) gate_end();
    monitor_status(1'b0, 1'b0, 4'h0, 4'h0, "in lock", count);
    forced = (KIND == MONITOR_FAST) ? 4'd0 : 4'd15;
    apb_write(6'h00, {20'd0, forced, 3'd0, 1'b1, 1'b0, 1'b1, 2'd0});
    repeat (2) gate_end();
    monitor_status(KIND == MONITOR_SLOW, KIND == MONITOR_FAST, 4'h0, 4'h0,
                   $sformatf("band forced to %0d", forced), count);
    forced_count_range(forced, lowest, highest);
    $display("logic: %s: band forced to %0d, count %0d over a gate, vctrl %.3f V", NAME, forced,
             count, vctrl);
    check(count >= lowest && count <= highest,
          $sformatf("count %0d in band %0d, expected %0d to %0d", count, forced, lowest, highest));
  endtask

  // ph90 past 51.5% (high case) or ph270 past 48.5% (low case), ph180 or ph0 one LSB inside. In
  // the low case ph90 is pushed high as well but masked, so it must not be flagged.
  task automatic monitor_duty();
    logic [5:0] up_inside, up_outside, down_inside, down_outside;
    logic [3:0] mask, above, below;
    int lsbs_in, lsbs_out, count;
    lsbs_in      = inside_lsbs();
    lsbs_out     = lsbs_in + 2;
    up_inside    = {1'b0, 5'(lsbs_in)};
    up_outside   = {1'b0, 5'(lsbs_out)};
    down_inside  = {1'b1, 5'(lsbs_in)};
    down_outside = {1'b1, 5'(lsbs_out)};
    check(duty_pct(up_outside, 0.0) > 51.5 && duty_pct(up_inside, 0.0) < 51.5
          && duty_pct(down_outside, 0.0) < 48.5 && duty_pct(down_inside, 0.0) > 48.5,
          $sformatf("trims of %0d and %0d LSBs do not straddle the taps", lsbs_in, lsbs_out));

    monitor_control(4'hF, 1'b0);
    gate_end();
    monitor_status(1'b0, 1'b0, 4'h0, 4'h0, "after the trim search", count);

    if (KIND == MONITOR_DUTY_HIGH) begin
      apb_write(6'h18, {2'd0, 6'd0, 2'd0, up_inside, 2'd0, up_outside, 2'd0, 6'd0});
      mask  = 4'hF;
      above = 4'b0010;
      below = 4'b0000;
    end else begin
      apb_write(6'h18, {2'd0, down_outside, 2'd0, 6'd0, 2'd0, up_outside, 2'd0, down_inside});
      mask  = 4'b1101;
      above = 4'b0000;
      below = 4'b1000;
    end
    monitor_control(mask, 1'b0);
    apb_write(6'h00, 32'h8);
    repeat (2) gate_end();
    monitor_status(1'b0, 1'b0, above, below,
                   $sformatf("trims %b %b %b %b forced", trim0, trim1, trim2, trim3), count);
    check(count == GATE, $sformatf("count %0d over a gate in lock", count));
  endtask

  task automatic monitor_write();
    logic [31:0] word;
    int count;
    monitor_control(4'hF, 1'b0);
    repeat (2) gate_end();

    // a wider window written in the middle of a gate
    cycles(20);
    monitor_window(250, 262);
    apb_read(MON_WINDOW, word);
    check(word == {6'd0, 10'd262, 6'd0, 10'd250}, $sformatf("MON_WINDOW reads %h", word));
    repeat (2) gate_end();
    check(flag_cycles == 0, "mon_flag raised across a passing window write");

    // A window above the count judges from the next gate, not the one it is written in.
    cycles(20);
    monitor_window(259, 270);
    gate_end();
    monitor_status(1'b0, 1'b0, 4'h0, 4'h0, "gate of the write of 259 to 270", count);
    gate_end();
    monitor_status(1'b1, 1'b0, 4'h0, 4'h0, "gate after the write of 259 to 270", count);
    check(count == GATE, $sformatf("count %0d over a gate in lock", count));

    // sticky until cleared, then cleared with a passing window in place
    cycles(20);
    monitor_window(250, 262);
    gate_end();
    monitor_status(1'b1, 1'b0, 4'h0, 4'h0, "before the clear", count);
    cycles(20);
    monitor_control(4'hF, 1'b1);
    cycles(2);
    check(!mon_flag, "mon_flag still set after a clear");
    gate_end();
    monitor_status(1'b0, 1'b0, 4'h0, 4'h0, "gate after the clear", count);

    // and a window below the count
    cycles(20);
    monitor_window(240, 253);
    gate_end();
    monitor_status(1'b0, 1'b0, 4'h0, 4'h0, "gate of the write of 240 to 253", count);
    gate_end();
    monitor_status(1'b0, 1'b1, 4'h0, 4'h0, "gate after the write of 240 to 253", count);
  endtask


  // comparators and lock timeout

  localparam int  BOTH_PERSIST = 16;
  localparam real TIMEOUT_US   = 40.0;

  // Both comparators are held set from reset: search still runs, lock never comes, and cal_fail
  // follows within the persistence of the vhi and vlo check after the bias wait.
  task automatic both_from_reset();
    realtime raised;
    raised = 0.0;
    while ($realtime - released < 60.0e6) begin
      @(posedge clk);
      if (cal_fail && raised == 0.0) raised = $realtime;
      check(!locked, "locked with vhi and vlo both set");
      if (!locked && raised != 0.0) check(cal_fail, "cal_fail fell with vhi and vlo still set");
      if (locked || (raised != 0.0 && !cal_fail)) break;
    end
    $display("logic: %s: cal_fail %.2f us after reset, band %0d", NAME, (raised - released) * 1.0e-6,
             band);
    check(raised != 0.0 && raised - released < 2.0e6,
          $sformatf("cal_fail not set within 2 us of reset (at %.2f us)", (raised - released) * 1.0e-6));
  endtask

  // In lock, both set for fewer cycles than the persistence pass, then 20 cycles set cal_fail with
  // the band and the tracking unit untouched, until a restart clears it and the loop locks again.
  task automatic both_in_lock();
    logic [3:0] band_before;
    logic       track_before;
    int         steps_before;
    search_and_lock(RATIO_PIN, released, "search");
    cycles(200);
    band_before  = band;
    track_before = track;
    steps_before = band_steps;
    @(negedge clk) begin force_high = 1'b1; force_low = 1'b1; end
    cycles(BOTH_PERSIST - 4);
    @(negedge clk) begin force_high = 1'b0; force_low = 1'b0; end
    cycles(50);
    check(!cal_fail, $sformatf("cal_fail after vhi and vlo set together for %0d cycles", BOTH_PERSIST - 4));
    @(negedge clk) begin force_high = 1'b1; force_low = 1'b1; end
    cycles(BOTH_PERSIST + 4);
    check(cal_fail, $sformatf("cal_fail not set after vhi and vlo set together for %0d cycles",
                              BOTH_PERSIST + 4));
    @(negedge clk) begin force_high = 1'b0; force_low = 1'b0; end
    cycles(100);
    check(cal_fail, "cal_fail cleared without a restart");
    check(band == band_before && track == track_before && band_steps == steps_before,
          $sformatf("band %0d and track %b after vhi and vlo set together, %0d and %b before", band,
                    track, band_before, track_before));
    apb_write(6'h00, 32'h1);
    cycles(4);
    check(!cal_fail, "cal_fail still set after a restart");
    search_and_lock(RATIO_PIN, $realtime, "after the restart");
    check(!cal_fail, "cal_fail set after the restart");
  endtask

  // A cp that delivers no charge leaves the ring at its band's vmid frequency, 3.4% off the
  // target in the half-step plant, so lock never comes and vhi and vlo stay low. Only the lock
  // timeout can raise cal_fail, 40 us after reset.
  task automatic never_locks();
    realtime raised;
    int window_flags;
    raised = 0.0;
    window_flags = 0;
    while ($realtime - released < 60.0e6) begin
      @(posedge clk);
      if (cp_en && (vhi || vlo)) window_flags++;
      if (cal_fail && raised == 0.0) raised = $realtime;
      if (raised != 0.0) check(cal_fail, "cal_fail fell after the lock timeout");
      check(!locked, "locked with a cp that delivers no charge");
      if (locked || (raised != 0.0 && !cal_fail)) break;
    end
    $display("logic: %s: cal_fail %.3f us after reset, band %0d, vctrl %.3f V, %0d slips, %0d cycles of vhi or vlo in the loop",
             NAME, (raised - released) * 1.0e-6, band, vctrl, checks.slip_events, window_flags);
    check(raised != 0.0 && raised - released > (TIMEOUT_US - 0.1) * 1.0e6
          && raised - released < (TIMEOUT_US + 0.1) * 1.0e6,
          $sformatf("cal_fail at %.3f us, not at the %.0f us lock timeout", (raised - released) * 1.0e-6,
                    TIMEOUT_US));
    check(window_flags == 0, $sformatf("vhi or vlo set in %0d cycles with the cp enabled", window_flags));
    check(!lol, "lol set without a lock");
  endtask

  // Trims forced from reset, the monitor on, then trim_force released in lock at 32 points of the
  // monitor's gate, 8 cycles apart. Each release starts a trim search with ready low, and no flag
  // may follow. A restart before each point makes the search start afresh.
  localparam int RELEASE_POINTS = 32;

  // The tap registers follow ready one cycle late.
  int   tap_cycles_unready = 0, stopped_cycles = 0;
  logic ready_before = 1'b0;
  always @(negedge clk) begin
    if (KIND == TRIM_RELEASE && dut.monitor_enable && !ready && cp_en) begin
      if ((dsel_hi || dsel_lo) && !ready_before) tap_cycles_unready++;
      if (!dut.monitor.running && locked) stopped_cycles++;
    end
    ready_before = ready;
  end

  task automatic release_points();
    logic [31:0] word;
    int count, release_cycle [RELEASE_POINTS];
    real lock_us;
    realtime start;
    apb_write(6'h00, 32'h8);
    monitor_control(4'hF, 1'b0);
    for (int point = 0; point < RELEASE_POINTS; point++) begin
      if (point > 0) apb_write(6'h00, 32'h9);
      wait_lock(point > 0 ? $realtime : released, 20.0, lock_us);
      check(lock_us >= 0.0, $sformatf("point %0d: no lock within 20 us", point));
      if (lock_us < 0.0) return;
      check(ready, $sformatf("point %0d: not ready in lock with the trims forced", point));
      gate_end();
      cycles(8 * point);
      apb_write(6'h00, 32'h0);
      release_cycle[point] = dut.monitor.cycle;
      check(!ready, $sformatf("point %0d: ready still set after the release", point));
      start = $realtime;
      while (!ready && $realtime - start < 30.0e6) @(posedge clk);
      check(ready, $sformatf("point %0d: trims not settled 30 us after the release", point));
      repeat (2) gate_end();
      monitor_status(1'b0, 1'b0, 4'h0, 4'h0, $sformatf("point %0d, released at gate cycle %0d", point,
                                                        release_cycle[point]), count);
      duty_checks($sformatf("point %0d", point));
      check(!cal_fail && locked, $sformatf("point %0d: cal_fail %b, locked %b", point, cal_fail, locked));
      if (mon_flag) monitor_control(4'hF, 1'b1);
    end
    $display("logic: %s: %0d releases at gate cycles %0d to %0d", NAME, RELEASE_POINTS, release_cycle[0],
             release_cycle[RELEASE_POINTS - 1]);
    check(tap_cycles_unready == 0, $sformatf("a tap selected in %0d cycles with ready low", tap_cycles_unready));
    check(stopped_cycles == 0, $sformatf("the frequency gate stopped in %0d cycles with ready low", stopped_cycles));
  endtask

  initial begin
    real lock_us;
    logic [31:0] word;
    realtime start;
    bit ok;

    finished = 1'b0;
    if (KIND == DRIFT) temperature = -40.0;
    if (KIND == BOTH_RESET) begin
      force_high = 1'b1;
      force_low  = 1'b1;
    end
    #1000 presetn = 1'b0;
    #100000 presetn = 1'b1;
    released = $realtime;

    case (KIND)
      SEARCH: begin
        search_and_lock(RATIO_PIN, released, "search");
        cycles(1500);
        check(ready, "ready not asserted 30 us after lock");
        check(!cal_fail, "cal_fail set");
        hold_lock(500, "after ready");
        duty_checks("trim");
      end

      DRIFT: begin
        // -40 to 125 C and back in 1 ms, starting in lock
        wait_lock(released, 20.0, lock_us);
        check(lock_us >= 0.0, "no lock at -40 C");
        cycles(500);
        start = $realtime;
        while ($realtime - start < 1.0e9) begin
          @(posedge clk);
          temperature = ($realtime - start < 0.5e9) ? -40.0 + 165.0 * ($realtime - start) / 0.5e9
                                                    : 125.0 - 165.0 * ($realtime - start - 0.5e9) / 0.5e9;
          if (!locked || lol) begin
            check(1'b0, $sformatf("lock lost at %.1f C, vctrl %.3f V", temperature, vctrl));
            break;
          end
        end
        $display("logic: %s: %0d band steps and %0d track changes in the ramp, band %0d at the end",
                 NAME, band_steps, track_flips, band);
        check(track_flips > 0, "drift tracking never moved the tracking unit");
        check(band_steps > 0, "drift tracking never stepped the band");
        check(unmatched_steps == 0, $sformatf("%0d band steps without fast", unmatched_steps));
        check(!cal_fail, "cal_fail set in the ramp");
      end

      TRIM: begin
        wait_lock(released, 20.0, lock_us);
        check(lock_us >= 0.0, "no lock within 20 us");
        start = $realtime;
        while (!ready && $realtime - start < 30.0e6) @(posedge clk);
        check(ready, "trims not settled 30 us after lock");
        check(!cal_fail, "cal_fail set");
        duty_checks("after search");
        cycles(300);
        duty_checks("tracking");
        apb_read(6'h14, word);
        check(word[5:0] == trim0 && word[29:24] == trim3, "TRIM register differs from the trims");
      end

      TRIM_RANGE: begin
        wait_lock(released, 20.0, lock_us);
        cycles(1000);
        check(cal_fail, "cal_fail not set with a duty offset beyond the trim range");
        check(trim0 == 6'b111111, $sformatf("trim0 %b, not at its range limit", trim0));
      end

      SHORT: begin
        // lock must not assert, or lol must follow within 10 us
        start = $realtime;
        while ($realtime - start < 60.0e6) begin
          @(posedge clk);
          if (locked) begin
            realtime locked_at;
            locked_at = $realtime;
            while (!lol && $realtime - locked_at < 10.0e6) @(posedge clk);
            check(lol, "locked with band 0 short, and no lol within 10 us");
            break;
          end
        end
        check(band_15_seen == 0, "band wrapped to 15");
        $display("logic: %s: band %0d, vctrl %.3f V, %0d slips, locked %b, lol %b, cal_fail %b", NAME,
                 band, vctrl, checks.slip_events, locked, lol, cal_fail);
      end

      VHI_BAND0: begin
        start = $realtime;
        while (!cal_fail && $realtime - start < 30.0e6) @(posedge clk);
        check(cal_fail, "cal_fail not set with vhi held at band 0");
        cycles(2000);
        check(band == 4'd0, $sformatf("band %0d, not held at 0", band));
        check(band_15_seen == 0, "band wrapped to 15");
      end

      RATIO_WRITE: begin
        logic [5:0] table_icp;
        search_and_lock(RATIO_PIN, released, "first lock");
        cycles(200);

        // status and the Icp override in lock
        apb_read(6'h08, word);
        check(word[0] && word[7:4] == band, $sformatf("STATUS reads %h in lock, band %0d", word, band));
        table_icp = icp;
        apb_read(6'h0C, word);
        check(word == {10'd0, table_icp, 16'd0}, $sformatf("ICP reads %h in lock, icp %0d", word, icp));
        apb_write(6'h0C, 32'h0000_0122);
        cycles(2);
        check(icp == 6'd34, $sformatf("icp %0d with an override of 34", icp));
        apb_read(6'h0C, word);
        check(word == {10'd0, 6'd34, 7'd0, 1'b1, 2'd0, 6'd34}, $sformatf("ICP reads %h with the override", word));
        hold_lock(200, "after the Icp override");
        apb_write(6'h0C, 32'h0000_0022);
        cycles(2);
        check(icp == table_icp, $sformatf("icp %0d with the override off, table code %0d", icp, table_icp));
        apb_write(6'h04, 32'd2);
        cycles(4);
        check(!locked, "lock held after a ratio write");
        check(vc_preset && !cp_en, "band search not restarted by a ratio write");
        check(ratio == 2'd2, $sformatf("ratio %0d after writing 2", ratio));
        cycles(100);
        apb_read(6'h08, word);
        check(word[23:16] == 8'd0 && !word[9],
              $sformatf("STATUS reads %h in band search, slip count %0d", word, word[23:16]));
        search_and_lock(2'd2, $realtime, "after the ratio write");
        apb_read(6'h04, word);
        check(word[1:0] == 2'd2, "RATIO register does not read back 2");
      end

      JITTER: begin
        int slips_at_lock;
        search_and_lock(RATIO_PIN, released, "search");
        slips_at_lock = checks.slip_events;
        hold_lock(5000, "with jitter");
        check(checks.slip_events == slips_at_lock,
              $sformatf("%0d slips in lock with jitter", checks.slip_events - slips_at_lock));
      end

      MONITOR_IN: begin
        ready_wait(ok);
        if (ok) monitor_in_window();
      end

      MONITOR_FAST, MONITOR_SLOW: begin
        ready_wait(ok);
        if (ok) monitor_frequency();
      end

      MONITOR_DUTY_HIGH, MONITOR_DUTY_LOW: begin
        ready_wait(ok);
        if (ok) monitor_duty();
      end

      MONITOR_WRITE: begin
        ready_wait(ok);
        if (ok) monitor_write();
      end

      BOTH_RESET: both_from_reset();

      BOTH_LOCK: both_in_lock();

      NO_LOCK: never_locks();

      TRIM_RELEASE: release_points();

      default: check(1'b0, "unknown case");
    endcase

    if (MONITOR_CASE) begin
      check(held_steps_missed == 0,
            $sformatf("%0d trim steps on a reading taken at a monitor tap", held_steps_missed));
      check(both_tap_cycles == 0, $sformatf("both taps selected in %0d cycles", both_tap_cycles));
    end
    check(model.assert_errors == 0, $sformatf("%0d model assertions", model.assert_errors));
    check(checks.lock_errors == 0, $sformatf("%0d slips missed while locked", checks.lock_errors));
    finished = 1'b1;

    // The bench ends with its longest case, so every other case holds its logic in reset to
    // stop its model's ring from running on.
    presetn = 1'b0;
  end

endmodule
