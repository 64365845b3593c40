`timescale 1ps/1fs

// Self-test monitor. Once enabled and ready, it counts the divided clock over gates of 256
// reference cycles and flags a count outside the window [limit_low, limit_high]. At the start
// of every gate it also sets the duty detectors to the 51.5% tap and then to the 48.5% tap for
// tap_cycles each, and flags a phase that reads above the first or below the second. A gate
// takes duty readings only if ready holds from its start, because a trim search drives trial
// codes while ready is low. Flags are sticky until cleared, and the window and tap length are
// taken at each gate start.
module ambraq_monitor #(
  parameter int WIDTH = 10
) (
  input  logic             refclk,
  input  logic             presetn,
  input  logic             enable,
  input  logic             restart,
  input  logic             ready,
  input  logic [WIDTH-1:0] count,
  input  logic [3:0]       duty_hi,
  input  logic [3:0]       duty_mask,
  input  logic [5:0]       tap_cycles,
  input  logic [WIDTH-1:0] limit_low,
  input  logic [WIDTH-1:0] limit_high,
  input  logic             clear,
  output logic             dsel_hi,
  output logic             dsel_lo,
  output logic             hold,
  output logic             running,
  output logic [WIDTH-1:0] gate_count,
  output logic             freq_low,
  output logic             freq_high,
  output logic [3:0]       duty_above,
  output logic [3:0]       duty_below,
  output logic             mon_flag
);

  // A gate of 256 cycles keeps the 10-bit count from wrapping, since div at its fastest
  // (150 MHz) gives 768.
  localparam logic [7:0] GATE_END   = 8'd255;
  localparam logic [5:0] MIN_TAP    = 6'd4;

  // A tap's reading reaches duty_hi two or three edges after the cycle that selects it (the
  // dsel register, the detector's clocked comparator, and the input register, which may catch
  // the comparator on the same edge once the logic's clock tree delays ref). Each tap is
  // therefore read one cycle after its last, which gives that tap's reading for a delay of two
  // to tap_cycles + 1 edges.
  localparam logic [7:0] READ_AFTER = 8'd1;

  // The trims stay held this many cycles after the taps return to vdd/2, which covers a delay
  // of up to four edges and a cycle of the tap divider's settling.
  localparam logic [2:0] RELEASE    = 3'd4;

  logic [7:0]       cycle;
  logic [WIDTH-1:0] count_start, measured, low_used, high_used;
  logic [5:0]       tap_used, tap_next;
  logic [7:0]       read_high, read_low;
  logic [2:0]       release_left;
  logic             high_tap, low_tap, gate_end, duty_armed, duty_on, clock;
  logic             set_freq_low, set_freq_high;
  logic [3:0]       set_above, set_below;

  assign tap_next  = (tap_cycles < MIN_TAP) ? MIN_TAP : tap_cycles;
  assign duty_on   = running && duty_armed && ready;
  assign high_tap  = duty_on && cycle < {2'd0, tap_used};
  assign low_tap   = duty_on && !high_tap && cycle < {1'b0, tap_used, 1'b0};
  assign read_high = {2'd0, tap_used} + READ_AFTER;
  assign read_low  = {1'b0, tap_used, 1'b0} + READ_AFTER;
  assign gate_end  = running && cycle == GATE_END;
  assign measured  = count - count_start;

  // Clocked only while enabled, running, clearing or releasing a tap
  ambraq_clock_gate gate (.clock(refclk), .enable(enable || running || clear || hold), .gated(clock));

  // gate and taps
  always_ff @(posedge clock or negedge presetn)
    if (!presetn) begin
      running      <= 1'b0;
      duty_armed   <= 1'b0;
      cycle        <= '0;
      count_start  <= '0;
      low_used     <= '0;
      high_used    <= '0;
      tap_used     <= MIN_TAP;
      gate_count   <= '0;
      dsel_hi      <= 1'b0;
      dsel_lo      <= 1'b0;
      release_left <= '0;
    end else begin
      if (!enable || restart) running <= 1'b0;
      else if (ready)         running <= 1'b1;

      if (!running || gate_end) begin
        duty_armed  <= 1'b1;
        count_start <= count;
        low_used    <= limit_low;
        high_used   <= limit_high;
        tap_used    <= tap_next;
      end else if (!ready)
        duty_armed <= 1'b0;

      if (gate_end) gate_count <= measured;
      cycle <= running ? cycle + 1'b1 : '0;

      dsel_hi <= high_tap;
      dsel_lo <= low_tap;
      if (dsel_hi || dsel_lo)      release_left <= RELEASE;
      else if (release_left != 0) release_left <= release_left - 1'b1;
    end

  assign hold = dsel_hi || dsel_lo || release_left != 0;

  // checks against the window and the taps
  assign set_freq_low  = gate_end && measured < low_used;
  assign set_freq_high = gate_end && measured > high_used;
  assign set_above     = (duty_on && cycle == read_high) ? duty_mask & duty_hi : '0;
  assign set_below     = (duty_on && cycle == read_low) ? duty_mask & ~duty_hi : '0;

  // A flag raised in the cycle of a clear wins, so no reading is lost to it.
  always_ff @(posedge clock or negedge presetn)
    if (!presetn) begin
      freq_low   <= 1'b0;
      freq_high  <= 1'b0;
      duty_above <= '0;
      duty_below <= '0;
    end else begin
      freq_low   <= (freq_low && !clear) || set_freq_low;
      freq_high  <= (freq_high && !clear) || set_freq_high;
      duty_above <= (clear ? 4'd0 : duty_above) | set_above;
      duty_below <= (clear ? 4'd0 : duty_below) | set_below;
    end

  assign mon_flag = freq_low || freq_high || (|duty_above) || (|duty_below);

endmodule
