`timescale 1ps/1fs

// Logic closed around the model at the corner's parameters (MODEL_PARAMETERS, written by the
// model bench). One scenario a run, chosen by plusargs:
//   +scenario=lock   from reset at +temp, until locked
//   +scenario=ramp   from reset at -40 C, then -40 to 125 C in 1 ms and back
//   +scenario=track  from reset at +temp, then vhi (unit off) or vlo (unit on) held until the
//                    logic has stepped the band with the unit's fast switch-back; in band 0
//                    or 15 the side that leads into the range
// Each prints `name = value` lines for scripts/model_bench.py.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif
module model_bench;

  logic        refclk = 1'b0, presetn = 1'b1;
  logic [1:0]  ratio_pin = 2'd1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;

  logic        div, vhi, vlo, vhi_seen, vlo_seen, ph0;
  logic [3:0]  duty_hi, band;
  logic        track, fast, cp_en, vc_preset, bias_en, dsel_hi, dsel_lo;
  logic [1:0]  ratio;
  logic [5:0]  icp, trim0, trim1, trim2, trim3;
  logic        locked, lol, ready, cal_fail, mon_flag;
  real         temperature, vctrl, vc1, phase_error_ps;
  logic        hold_vhi = 1'b0, hold_vlo = 1'b0;

  assign vhi_seen = vhi | hold_vhi;
  assign vlo_seen = vlo | hold_vlo;

  ambraq_logic logic_top (
    .refclk, .presetn, .ratio_pin, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .div, .vhi(vhi_seen), .vlo(vlo_seen), .duty_hi, .band, .track, .fast, .ratio, .icp, .cp_en, .vc_preset,
    .bias_en, .trim0, .trim1, .trim2, .trim3, .dsel_hi, .dsel_lo, .locked, .lol, .ready, .cal_fail,
    .mon_flag);

  ambraq_model #(`MODEL_PARAMETERS) model (
    .refclk, .temperature, .band, .track, .fast, .ratio, .icp, .cp_en, .vc_preset, .bias_en,
    .trim0, .trim1, .trim2, .trim3, .dsel_hi, .dsel_lo, .div, .vhi, .vlo, .duty_hi, .ph0,
    .vctrl, .vc1, .phase_error_ps);

  ambraq_checks checks (.refclk, .div, .cp_en, .locked, .lol);

  always #10000 refclk = !refclk;

  // ph0 period and its largest change while watched
  real    last_edge = 0.0, last_period = 0.0, period_step = 0.0, error_peak = 0.0;
  logic   watch = 1'b0;
  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  always @(posedge ph0) begin
    real period;
    period = $realtime - last_edge;
    if (watch && last_period > 0.0 && period > 0.0) begin
      if (magnitude(period - last_period) > period_step) period_step = magnitude(period - last_period);
    end
    last_period = period;
    last_edge = $realtime;
  end
  always @(phase_error_ps)
    if (watch && magnitude(phase_error_ps) > error_peak) error_peak = magnitude(phase_error_ps);

  // state changes, with +trace
  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");
  always @(band or track or fast or locked or lol or hold_vhi or hold_vlo or cp_en or cal_fail)
    if (trace)
      $display("trace %0.3f us: band %0d track %b fast %b locked %b lol %b held %b%b cp_en %b vctrl %0.3f error %0.1f ps",
               $realtime * 1.0e-6, band, track, fast, locked, lol, hold_vhi, hold_vlo, cp_en, vctrl,
               phase_error_ps);

  // lol rises
  int lol_rises = 0;
  always @(posedge lol) lol_rises++;

  string scenario;
  real   temp_c, released, start;
  int    ratio_code, timeout_us, slips_before, lol_before;
  logic [3:0] band_before, band_after;

  task automatic report_state();
    $display("band = %0d", band);
    $display("vctrl_v = %0.4f", vctrl);
    $display("cal_fail = %0d", cal_fail);
    $display("assert_errors = %0d", model.assert_errors + checks.lock_errors);
  endtask

  task automatic wait_lock(output bit found);
    while (locked !== 1'b1 && $realtime - released < timeout_us * 1.0e6) @(locked or refclk);
    found = (locked === 1'b1);
  endtask

  initial begin
    bit found;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "lock";
    if (!$value$plusargs("ratio=%d", ratio_code)) ratio_code = 1;
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = 27.0;
    if (!$value$plusargs("timeout_us=%d", timeout_us)) timeout_us = 60;
    ratio_pin = 2'(ratio_code);
    temperature = (scenario == "ramp") ? -40.0 : temp_c;

    // an asynchronous reset acts on its edge, so presetn falls just after time 0
    #500 presetn = 1'b0;
    #105000 presetn = 1'b1;
    released = $realtime;

    wait_lock(found);
    if (!found) begin
      $display("model_bench: no lock within %0d us", timeout_us);
      report_state();
      $finish;
    end
    $display("lock_time_us = %0.4f", ($realtime - released) * 1.0e-6);

    if (scenario == "ramp") begin
      #5.0e6;
      slips_before = checks.slip_events;
      lol_before = lol_rises;
      start = $realtime;
      watch = 1'b1;
      while ($realtime - start < 2.0e9) begin
        #10000;
        if ($realtime - start < 1.0e9)
          temperature = -40.0 + 165.0 * ($realtime - start) / 1.0e9;
        else
          temperature = 125.0 - 165.0 * ($realtime - start - 1.0e9) / 1.0e9;
      end
      temperature = -40.0;
      #2.0e6;
      watch = 1'b0;
      $display("ramp_error_ps = %0.3f", error_peak);
      $display("ramp_period_ps = %0.4f", period_step);
      $display("ramp_lol = %0d", lol_rises - lol_before);
      $display("ramp_slips = %0d", checks.slip_events - slips_before);
      $display("ramp_locked = %0d", locked);
    end

    if (scenario == "track") begin
      #5.0e6;
      // the side whose first action is the band step: unit on steps up, unit off steps down.
      // In an end band that step does not exist, so the other side is held, where the unit
      // turns over first and the band steps after it.
      band_before = band;
      watch = 1'b1;
      if (band == 4'd0) hold_vlo = 1'b1;
      else if (band == 4'd15) hold_vhi = 1'b1;
      else if (track) hold_vlo = 1'b1;
      else hold_vhi = 1'b1;
      while (band == band_before && $realtime - released < 100.0e6) @(band or refclk);
      band_after = band;
      hold_vhi = 1'b0;
      hold_vlo = 1'b0;
      #5.0e6;
      watch = 1'b0;
      $display("track_band_step = %0d", int'(band_after) - int'(band_before));
      $display("track_step_error_ps = %0.3f", error_peak);
      $display("track_step_period_ps = %0.4f", period_step);
      $display("track_lol = %0d", lol);
    end

    report_state();
    $finish;
  end

endmodule
