`timescale 1ps/1fs

// APB register block. pready is always high, so every access takes two cycles. The Icp table is
// reached through an index register, and the self-test monitor has its words from 0x24.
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
  localparam logic [5:0] ICP_INDEX  = 6'h0C;
  localparam logic [5:0] ICP_DATA   = 6'h10;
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

  logic       write;
  logic       ratio_loaded;
  logic [1:0] ratio_stored, ratio_written;
  logic [5:0] icp_index;
  logic [5:0] icp_entries [0:47];
  logic [5:0] entry;
  logic [31:0] trim_word, trim_forced_word;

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

  // control, ratio and settings
  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) begin
      restart        <= 1'b0;
      lol_clear      <= 1'b0;
      band_force     <= 1'b0;
      band_value     <= '0;
      trim_force     <= 1'b0;
      drift_hold     <= 1'b0;
      trims_forced   <= '0;
      ratio_loaded   <= 1'b0;
      ratio_stored   <= '0;
      icp_index      <= '0;
      duty_settle    <= 8'd32;
      track_time     <= 12'd1000;
      monitor_enable <= 1'b0;
      monitor_clear  <= 1'b0;
      duty_mask      <= 4'hF;
      tap_cycles     <= 6'd8;
      limit_low      <= LIMIT_LOW_RESET;
      limit_high     <= LIMIT_HIGH_RESET;
    end else begin
      restart       <= 1'b0;
      lol_clear     <= 1'b0;
      monitor_clear <= 1'b0;

      if (!ratio_loaded) begin
        ratio_stored <= legal_ratio(ratio_pin);
        ratio_loaded <= 1'b1;
      end

      if (write)
        case (paddr)
          CONTROL: begin
            restart    <= pwdata[0];
            lol_clear  <= pwdata[1];
            band_force <= pwdata[2];
            trim_force <= pwdata[3];
            drift_hold <= pwdata[4];
            band_value <= pwdata[11:8];
          end
          RATIO: begin
            ratio_stored <= ratio_written;
            ratio_loaded <= 1'b1;
            restart      <= 1'b1;
          end
          ICP_INDEX:  icp_index <= pwdata[5:0];
          TRIM_FORCE: trims_forced <= {pwdata[29:24], pwdata[21:16], pwdata[13:8], pwdata[5:0]};
          TIMING: begin
            duty_settle <= pwdata[7:0];
            track_time  <= pwdata[19:8];
          end
          MONITOR: begin
            monitor_enable <= pwdata[0];
            monitor_clear  <= pwdata[1];
            duty_mask      <= pwdata[7:4];
            tap_cycles     <= pwdata[13:8];
          end
          MON_WINDOW: begin
            limit_low  <= pwdata[9:0];
            limit_high <= pwdata[25:16];
          end
          default: ;
        endcase
    end

  // Icp table, band * 3 + ratio
  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) begin
      for (int i = 0; i < 48; i++) icp_entries[i] <= icp_table(i);
    end else if (write && paddr == ICP_DATA && icp_index < 6'd48)
      icp_entries[icp_index] <= pwdata[5:0];

  assign icp   = icp_entries[{2'd0, band} * 6'd3 + {4'd0, ratio}];
  assign entry = (icp_index < 6'd48) ? icp_entries[icp_index] : '0;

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
        ICP_INDEX:  prdata = {26'd0, icp_index};
        ICP_DATA:   prdata = {26'd0, entry};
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
