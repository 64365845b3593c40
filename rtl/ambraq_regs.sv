`timescale 1ps/1fs

// APB register block. pready is always high, so every access takes two cycles. Settings are
// clocked only when they are written. Icp comes from a constant table of band and ratio unless
// the ICP register overrides it, and the self-test monitor has its words from 0x24.
module ambraq_regs (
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

  input  logic        locked,
  input  logic        lol,
  input  logic        ready,
  input  logic        cal_fail,
  input  logic [3:0]  band,
  input  logic        track,
  input  logic        cp_en,
  input  logic        trims_done,
  input  logic [1:0]  phase,
  input  logic [7:0]  slips,
  input  logic [9:0]  count_chosen,
  input  logic [9:0]  count_other,
  input  logic [23:0] trims,
  input  logic        monitor_running,
  input  logic [9:0]  gate_count,
  input  logic        freq_low,
  input  logic        freq_high,
  input  logic [3:0]  duty_above,
  input  logic [3:0]  duty_below,
  input  logic        mon_flag,

  output logic        restart,
  output logic        lol_clear,
  output logic        band_force,
  output logic [3:0]  band_value,
  output logic        trim_force,
  output logic [23:0] trims_forced,
  output logic        drift_hold,
  output logic [1:0]  ratio,
  output logic [7:0]  duty_settle,
  output logic [11:0] track_time,
  output logic [5:0]  icp,
  output logic        monitor_enable,
  output logic        monitor_clear,
  output logic [3:0]  duty_mask,
  output logic [5:0]  tap_cycles,
  output logic [9:0]  limit_low,
  output logic [9:0]  limit_high
);

  `include "icp_table.svh"

  localparam logic [5:0] CONTROL    = 6'h00;
  localparam logic [5:0] RATIO      = 6'h04;
  localparam logic [5:0] STATUS     = 6'h08;
  localparam logic [5:0] ICP        = 6'h0C;
  localparam logic [5:0] TRIM       = 6'h14;
  localparam logic [5:0] TRIM_FORCE = 6'h18;
  localparam logic [5:0] TIMING     = 6'h1C;
  localparam logic [5:0] SEARCH     = 6'h20;
  localparam logic [5:0] MONITOR    = 6'h24;
  localparam logic [5:0] MON_WINDOW = 6'h28;
  localparam logic [5:0] MON_STATUS = 6'h2C;

  // A locked loop counts exactly 256 divided-clock cycles a gate.
  localparam logic [9:0] LIMIT_LOW_RESET  = 10'd254;
  localparam logic [9:0] LIMIT_HIGH_RESET = 10'd258;

  logic        write;
  logic        ratio_loaded;
  logic [1:0]  ratio_stored, ratio_written;
  logic        icp_override;
  logic [5:0]  icp_code, icp_default;
  logic [31:0] trim_word, trim_forced_word;
  logic        control_clock, ratio_clock, icp_clock, trim_clock, timing_clock, monitor_clock,
               window_clock;

  assign pready = 1'b1;
  assign write  = psel && penable && pwrite;

  // ratio code 3 is taken as N=12
  function automatic logic [1:0] legal_ratio(input logic [1:0] code);
    return (code == 2'b11) ? 2'b10 : code;
  endfunction

  // The ratio register takes the pin's value on the first clock after reset and reads the
  // pin until then, so no reset value depends on a pin.
  assign ratio         = ratio_loaded ? ratio_stored : legal_ratio(ratio_pin);
  assign ratio_written = legal_ratio(pwdata[1:0]);

  // pulses
  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) begin
      restart       <= 1'b0;
      lol_clear     <= 1'b0;
      monitor_clear <= 1'b0;
    end else begin
      restart       <= write && (paddr == CONTROL ? pwdata[0] : paddr == RATIO);
      lol_clear     <= write && paddr == CONTROL && pwdata[1];
      monitor_clear <= write && paddr == MONITOR && pwdata[1];
    end

  // Settings are clocked only on their own write, through one clock gate a register.
  ambraq_clock_gate control_gate (.clock(refclk), .enable(write && paddr == CONTROL), .gated(control_clock));
  ambraq_clock_gate ratio_gate (.clock(refclk), .enable(write && paddr == RATIO || !ratio_loaded),
                                .gated(ratio_clock));
  ambraq_clock_gate icp_gate (.clock(refclk), .enable(write && paddr == ICP), .gated(icp_clock));
  ambraq_clock_gate trim_gate (.clock(refclk), .enable(write && paddr == TRIM_FORCE), .gated(trim_clock));
  ambraq_clock_gate timing_gate (.clock(refclk), .enable(write && paddr == TIMING), .gated(timing_clock));
  ambraq_clock_gate monitor_gate (.clock(refclk), .enable(write && paddr == MONITOR), .gated(monitor_clock));
  ambraq_clock_gate window_gate (.clock(refclk), .enable(write && paddr == MON_WINDOW), .gated(window_clock));

  always_ff @(posedge control_clock or negedge presetn)
    if (!presetn) begin
      band_force <= 1'b0;
      trim_force <= 1'b0;
      drift_hold <= 1'b0;
      band_value <= '0;
    end else begin
      band_force <= pwdata[2];
      trim_force <= pwdata[3];
      drift_hold <= pwdata[4];
      band_value <= pwdata[11:8];
    end

  always_ff @(posedge ratio_clock or negedge presetn)
    if (!presetn) begin
      ratio_loaded <= 1'b0;
      ratio_stored <= '0;
    end else begin
      ratio_loaded <= 1'b1;
      ratio_stored <= (write && paddr == RATIO) ? ratio_written : legal_ratio(ratio_pin);
    end

  always_ff @(posedge icp_clock or negedge presetn)
    if (!presetn) begin
      icp_override <= 1'b0;
      icp_code     <= '0;
    end else begin
      icp_override <= pwdata[8];
      icp_code     <= pwdata[5:0];
    end

  always_ff @(posedge trim_clock or negedge presetn)
    if (!presetn) trims_forced <= '0;
    else          trims_forced <= {pwdata[29:24], pwdata[21:16], pwdata[13:8], pwdata[5:0]};

  always_ff @(posedge timing_clock or negedge presetn)
    if (!presetn) begin
      duty_settle <= 8'd32;
      track_time  <= 12'd1000;
    end else begin
      duty_settle <= pwdata[7:0];
      track_time  <= pwdata[19:8];
    end

  always_ff @(posedge monitor_clock or negedge presetn)
    if (!presetn) begin
      monitor_enable <= 1'b0;
      duty_mask      <= 4'hF;
      tap_cycles     <= 6'd8;
    end else begin
      monitor_enable <= pwdata[0];
      duty_mask      <= pwdata[7:4];
      tap_cycles     <= pwdata[13:8];
    end

  always_ff @(posedge window_clock or negedge presetn)
    if (!presetn) begin
      limit_low  <= LIMIT_LOW_RESET;
      limit_high <= LIMIT_HIGH_RESET;
    end else begin
      limit_low  <= pwdata[9:0];
      limit_high <= pwdata[25:16];
    end

  // Icp from the constant table at band * 3 + ratio, unless overridden
  assign icp_default = icp_table({28'd0, band} * 3 + {30'd0, ratio});
  assign icp         = icp_override ? icp_code : icp_default;

  // read back, one byte a trim
  assign trim_word        = {2'd0, trims[23:18], 2'd0, trims[17:12], 2'd0, trims[11:6], 2'd0, trims[5:0]};
  assign trim_forced_word = {2'd0, trims_forced[23:18], 2'd0, trims_forced[17:12], 2'd0,
                             trims_forced[11:6], 2'd0, trims_forced[5:0]};

  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        CONTROL:    prdata = {20'd0, band_value, 3'd0, drift_hold, trim_force, band_force, 2'd0};
        RATIO:      prdata = {30'd0, ratio};
        STATUS:     prdata = {8'd0, slips, 2'd0, phase, 1'b0, trims_done, cp_en, track, band,
                              cal_fail, ready, lol, locked};
        ICP:        prdata = {10'd0, icp, 7'd0, icp_override, 2'd0, icp_code};
        TRIM:       prdata = trim_word;
        TRIM_FORCE: prdata = trim_forced_word;
        TIMING:     prdata = {12'd0, track_time, duty_settle};
        SEARCH:     prdata = {6'd0, count_other, 6'd0, count_chosen};
        MONITOR:    prdata = {18'd0, tap_cycles, duty_mask, 3'd0, monitor_enable};
        MON_WINDOW: prdata = {6'd0, limit_high, 6'd0, limit_low};
        MON_STATUS: prdata = {8'd0, duty_below, duty_above, mon_flag, monitor_running, freq_high,
                              freq_low, 2'd0, gate_count};
        default:    prdata = '0;
      endcase
  end

endmodule
