`timescale 1ps/1fs

// Logic bench: every case runs in parallel on the same reference, each with its own model.
// The monitor's cases are counted apart, in monitor_failures.
module logic_tb;

  localparam real LIMIT_US = 1200.0;

  localparam int SEARCH = 0, DRIFT = 1, TRIM = 2, SHORT = 3, VHI_BAND0 = 4, RATIO_WRITE = 5,
                 JITTER = 6, TRIM_RANGE = 7, MONITOR_IN = 8, MONITOR_FAST = 9, MONITOR_SLOW = 10,
                 MONITOR_DUTY_HIGH = 11, MONITOR_DUTY_LOW = 12, MONITOR_WRITE = 13, BOTH_RESET = 14,
                 BOTH_LOCK = 15, NO_LOCK = 16, TRIM_RELEASE = 17;
  localparam int SHORT_PLANT = 1, BAND0 = 2, HALF = 3;
  localparam int CASES = 21, FIRST_MONITOR = 14;

  logic refclk = 1'b0;
  always #10000 refclk = !refclk;

  int   failures [CASES];
  logic finished [CASES];

  logic_case #(.NAME("search_n8"),  .KIND(SEARCH), .RATIO_PIN(2'b00)) search_n8  (refclk, failures[0], finished[0]);
  logic_case #(.NAME("search_n10"), .KIND(SEARCH), .RATIO_PIN(2'b01)) search_n10 (refclk, failures[1], finished[1]);
  logic_case #(.NAME("search_n12"), .KIND(SEARCH), .RATIO_PIN(2'b10)) search_n12 (refclk, failures[2], finished[2]);
  logic_case #(.NAME("drift_ramp"), .KIND(DRIFT),  .RATIO_PIN(2'b01), .TC_R(8.0e-4)) drift_ramp (refclk, failures[3], finished[3]);
  logic_case #(.NAME("duty_trim"),  .KIND(TRIM),   .RATIO_PIN(2'b01), .DUTY0_PCT(1.3),
               .DUTY90_PCT(-2.0), .DUTY180_PCT(0.5), .DUTY270_PCT(-0.25)) duty_trim (refclk, failures[4], finished[4]);
  logic_case #(.NAME("trim_range"), .KIND(TRIM_RANGE), .RATIO_PIN(2'b01), .DUTY0_PCT(5.0))
               trim_range (refclk, failures[5], finished[5]);
  logic_case #(.NAME("band0_short"), .KIND(SHORT), .RATIO_PIN(2'b10), .PLANT(SHORT_PLANT))
               band0_short (refclk, failures[6], finished[6]);
  logic_case #(.NAME("vhi_band0"), .KIND(VHI_BAND0), .RATIO_PIN(2'b10), .PLANT(BAND0),
               .FORCE_VHI(1'b1)) vhi_band0 (refclk, failures[7], finished[7]);
  logic_case #(.NAME("half_step"), .KIND(SEARCH), .RATIO_PIN(2'b01), .PLANT(HALF))
               half_step (refclk, failures[8], finished[8]);
  logic_case #(.NAME("ratio_write"), .KIND(RATIO_WRITE), .RATIO_PIN(2'b01))
               ratio_write (refclk, failures[9], finished[9]);
  logic_case #(.NAME("jitter"), .KIND(JITTER), .RATIO_PIN(2'b01), .JITTER_PS(30.0))
               jitter (refclk, failures[10], finished[10]);
  logic_case #(.NAME("both_reset"), .KIND(BOTH_RESET), .RATIO_PIN(2'b01))
               both_reset (refclk, failures[11], finished[11]);
  logic_case #(.NAME("both_lock"), .KIND(BOTH_LOCK), .RATIO_PIN(2'b10))
               both_lock (refclk, failures[12], finished[12]);
  logic_case #(.NAME("no_lock"), .KIND(NO_LOCK), .RATIO_PIN(2'b01), .PLANT(HALF))
               no_lock (refclk, failures[13], finished[13]);

  // self-test monitor
  logic_case #(.NAME("monitor_in_window"), .KIND(MONITOR_IN), .RATIO_PIN(2'b01), .DUTY0_PCT(1.3),
               .DUTY90_PCT(-2.0), .DUTY180_PCT(0.5), .DUTY270_PCT(-0.25))
               monitor_in_window (refclk, failures[14], finished[14]);
  logic_case #(.NAME("monitor_fast"), .KIND(MONITOR_FAST), .RATIO_PIN(2'b01))
               monitor_fast (refclk, failures[15], finished[15]);
  logic_case #(.NAME("monitor_slow"), .KIND(MONITOR_SLOW), .RATIO_PIN(2'b10))
               monitor_slow (refclk, failures[16], finished[16]);
  logic_case #(.NAME("monitor_duty_high"), .KIND(MONITOR_DUTY_HIGH), .RATIO_PIN(2'b01))
               monitor_duty_high (refclk, failures[17], finished[17]);
  logic_case #(.NAME("monitor_duty_low"), .KIND(MONITOR_DUTY_LOW), .RATIO_PIN(2'b00))
               monitor_duty_low (refclk, failures[18], finished[18]);
  logic_case #(.NAME("monitor_write"), .KIND(MONITOR_WRITE), .RATIO_PIN(2'b01))
               monitor_write (refclk, failures[19], finished[19]);
  logic_case #(.NAME("trim_release"), .KIND(TRIM_RELEASE), .RATIO_PIN(2'b01), .DUTY0_PCT(1.3),
               .DUTY90_PCT(-1.0), .DUTY180_PCT(0.5), .DUTY270_PCT(-0.25))
               trim_release (refclk, failures[20], finished[20]);

  initial begin
    int total, monitor_total, done;
    forever begin
      #1000000;
      done = 0;
      foreach (finished[i]) if (finished[i] === 1'b1) done++;
      if (done == CASES || $realtime > LIMIT_US * 1.0e6) break;
    end

    total = 0;
    monitor_total = 0;
    for (int i = 0; i < CASES; i++) begin
      int own;
      own = failures[i];
      if (finished[i] !== 1'b1) begin
        own++;
        $display("logic: FAIL case %0d did not finish within %.0f us", i, LIMIT_US);
      end
      if (i < FIRST_MONITOR) total += own;
      else                   monitor_total += own;
    end
    $display("failures = %0d", total);
    $display("monitor_failures = %0d", monitor_total);
    $finish;
  end

endmodule
