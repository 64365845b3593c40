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
                 JITTER = 6, TRIM_RANGE = 7;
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
  real         temperature = 27.0;
  real         vctrl, vc1, phase_error_ps;

  always @(refclk) clk <= #(REF_DELAY_PS) refclk;

  ambraq_logic dut (
    .refclk(clk), .presetn, .ratio_pin(RATIO_PIN), .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .div, .vhi, .vlo, .duty_hi, .band, .track, .fast, .ratio, .icp, .cp_en,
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
    .refclk, .temperature, .band, .track, .fast, .ratio, .icp, .cp_en, .vc_preset, .bias_en,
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

  initial begin
    real lock_us;
    logic [31:0] word;
    realtime start;

    finished = 1'b0;
    if (KIND == DRIFT) temperature = -40.0;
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
        search_and_lock(RATIO_PIN, released, "first lock");
        cycles(200);

        // status and an Icp entry written in lock
        apb_read(6'h08, word);
        check(word[0] && word[7:4] == band, $sformatf("STATUS reads %h in lock, band %0d", word, band));
        apb_write(6'h0C, 32'(band * 3 + ratio));
        apb_write(6'h10, 32'd34);
        cycles(2);
        check(icp == 6'd34, $sformatf("icp %0d after writing 34 to its table entry", icp));
        apb_read(6'h10, word);
        check(word[5:0] == 6'd34, "Icp table entry does not read back 34");
        hold_lock(200, "after the Icp write");
        apb_write(6'h04, 32'd2);
        cycles(4);
        check(!locked, "lock held after a ratio write");
        check(vc_preset && !cp_en, "band search not restarted by a ratio write");
        check(ratio == 2'd2, $sformatf("ratio %0d after writing 2", ratio));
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

      default: check(1'b0, "unknown case");
    endcase

    check(model.assert_errors == 0, $sformatf("%0d model assertions", model.assert_errors));
    check(checks.lock_errors == 0, $sformatf("%0d slips missed while locked", checks.lock_errors));
    finished = 1'b1;
  end

endmodule
