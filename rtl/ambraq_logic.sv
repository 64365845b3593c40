`timescale 1ps/1fs

// Calibration and control logic of the PLL, clocked by the 50 MHz reference (also pclk).
// The sequencer starts the bias, runs band search with vctrl preset and then closes the loop.
// In the loop, the lock detector watches the slip count, drift tracking keeps vctrl inside its
// window, and once locked the four duty trims are searched and then tracked. When enabled, the
// self-test monitor then checks the divided-clock count and each phase's duty. cal_fail reports
// a refused band step, a trim at its limit, no lock within 40 us, or vhi and vlo set together.
module ambraq_logic (
  input  logic        refclk,
  input  logic        presetn,
  input  logic [1:0]  ratio_pin,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  input  logic        div,
  input  logic        vhi,
  input  logic        vlo,
  input  logic [3:0]  duty_hi,
  output logic [3:0]  band,
  output logic        track,
  output logic        fast,
  output logic [1:0]  ratio,
  output logic [5:0]  icp,
  output logic        cp_en,
  output logic        vc_preset,
  output logic        bias_en,
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic [5:0]  trim2,
  output logic [5:0]  trim3,
  output logic        dsel_hi,
  output logic        dsel_lo,
  output logic        locked,
  output logic        lol,
  output logic        ready,
  output logic        cal_fail,
  output logic        mon_flag
);

  localparam int         WIDTH          = 10;
  localparam logic [7:0] ACQUIRE_CYCLES = 8'd250;
  localparam logic [4:0] BOTH_PERSIST   = 5'd16;

  logic [WIDTH-1:0] gray, count;
  logic             vhi_q, vlo_q;
  logic [3:0]       duty_hi_q;

  logic [1:0]       phase;
  logic             fast_sequencer, fast_drift;
  logic             search_start, search_done;
  logic [3:0]       search_band, drift_band;
  logic [WIDTH-1:0] count_chosen, count_other;
  logic             refused, drift_failed, drift_enable, timed_out;
  logic [4:0]       both_cycles;
  logic             both_failed;
  logic [7:0]       acquire_left;
  logic [7:0]       slips;

  logic             restart, lol_clear, band_force, trim_force, drift_hold;
  logic [3:0]       band_value;
  logic [23:0]      trims, trims_forced, trims_searched;
  logic [7:0]       duty_settle;
  logic [11:0]      track_time;
  logic [3:0]       trim_done, trim_limit;

  logic             monitor_enable, monitor_clear, monitor_hold, monitor_running;
  logic             freq_low, freq_high;
  logic [3:0]       duty_mask, duty_above, duty_below;
  logic [5:0]       tap_cycles;
  logic [WIDTH-1:0] limit_low, limit_high, gate_count;

  // divided-clock count
  ambraq_gray_counter #(.WIDTH(WIDTH)) gray_counter (.div, .presetn, .gray);
  ambraq_gray_sync    #(.WIDTH(WIDTH)) gray_sync (.refclk, .presetn, .gray, .count);

  // comparator outputs, already clocked by ref in the analog top
  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) begin
      vhi_q     <= 1'b0;
      vlo_q     <= 1'b0;
      duty_hi_q <= '0;
    end else begin
      vhi_q     <= vhi;
      vlo_q     <= vlo;
      duty_hi_q <= duty_hi;
    end

  ambraq_sequencer sequencer (
    .refclk, .presetn, .restart, .search_done, .locked, .phase, .bias_en, .vc_preset, .cp_en,
    .fast(fast_sequencer), .search_start, .timed_out
  );

  ambraq_band_search #(.WIDTH(WIDTH)) band_search (
    .refclk, .presetn, .start(search_start), .count, .band(search_band),
    .done(search_done), .count_chosen, .count_other
  );

  // Drift tracking waits for lock, or for the acquisition time if lock never comes, so that
  // it does not chase vctrl while the loop pulls in from vmid.
  always_ff @(posedge refclk or negedge presetn)
    if (!presetn)        acquire_left <= ACQUIRE_CYCLES;
    else if (!cp_en)     acquire_left <= ACQUIRE_CYCLES;
    else if (acquire_left != 0) acquire_left <= acquire_left - 1'b1;

  assign drift_enable = cp_en && (locked || acquire_left == 0) && !drift_hold && !band_force;

  ambraq_drift drift (
    .refclk, .presetn, .clear(restart), .load(search_done), .load_band(search_band),
    .enable(drift_enable), .vhi(vhi_q), .vlo(vlo_q), .track_time,
    .band(drift_band), .track, .fast(fast_drift), .refused
  );

  ambraq_lock_detect #(.WIDTH(WIDTH)) lock_detect (
    .refclk, .presetn, .enable(cp_en), .count, .vhi(vhi_q), .vlo(vlo_q), .lol_clear, .locked,
    .lol, .slips
  );

  // duty trims
  for (genvar i = 0; i < 4; i++) begin : duty
    ambraq_duty_trim trim (
      .refclk, .presetn, .restart(search_start), .enable(locked && !trim_force),
      .hold(monitor_hold), .duty_hi(duty_hi_q[i]), .settle(duty_settle),
      .code(trims_searched[6*i +: 6]),
      .done(trim_done[i]), .at_limit(trim_limit[i])
    );
  end

  assign trims = trim_force ? trims_forced : trims_searched;
  assign {trim3, trim2, trim1, trim0} = trims;

  // a refused band step stays flagged until the next search
  always_ff @(posedge refclk or negedge presetn)
    if (!presetn)          drift_failed <= 1'b0;
    else if (search_start) drift_failed <= 1'b0;
    else if (refused)      drift_failed <= 1'b1;

  // A broken comparator or a railed ladder shows as vhi and vlo set together. Once the bias has
  // settled, 16 such cycles in a row are flagged until the next search.
  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) begin
      both_cycles <= '0;
      both_failed <= 1'b0;
    end else if (search_start) begin
      both_cycles <= '0;
      both_failed <= 1'b0;
    end else if ((vc_preset || cp_en) && vhi_q && vlo_q) begin
      if (both_cycles == BOTH_PERSIST - 1'b1) both_failed <= 1'b1;
      else                                    both_cycles <= both_cycles + 1'b1;
    end else
      both_cycles <= '0;

  ambraq_monitor #(.WIDTH(WIDTH)) monitor (
    .refclk, .presetn, .enable(monitor_enable), .restart(search_start), .ready, .count,
    .duty_hi(duty_hi_q), .duty_mask, .tap_cycles, .limit_low, .limit_high, .clear(monitor_clear),
    .dsel_hi, .dsel_lo, .hold(monitor_hold), .running(monitor_running), .gate_count, .freq_low,
    .freq_high, .duty_above, .duty_below, .mon_flag
  );

  ambraq_regs regs (
    .refclk, .presetn, .ratio_pin, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .locked, .lol, .ready, .cal_fail, .band, .track, .cp_en, .trims_done(&trim_done), .phase,
    .slips, .count_chosen, .count_other, .trims, .restart, .lol_clear, .band_force, .band_value,
    .trim_force, .trims_forced, .drift_hold, .ratio, .duty_settle, .track_time, .icp,
    .monitor_running, .gate_count, .freq_low, .freq_high, .duty_above, .duty_below, .mon_flag,
    .monitor_enable, .monitor_clear, .duty_mask, .tap_cycles, .limit_low, .limit_high
  );

  assign band     = band_force ? band_value : cp_en ? drift_band : search_band;
  assign fast     = fast_sequencer || fast_drift;
  assign cal_fail = drift_failed || (|trim_limit) || timed_out || both_failed;
  assign ready    = locked && (trim_force || &trim_done);

endmodule
