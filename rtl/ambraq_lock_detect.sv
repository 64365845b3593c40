`timescale 1ps/1fs

// Slip counter and lock detector. From cp enable we keep the difference between the
// divided-clock count, captured on the falling edge of ref, and the reference cycles. Lock is
// declared after two 32-cycle windows in which that difference holds exactly and neither window
// comparator is set. Once locked, any change of the difference is a slip: lol sets and stays
// set until it is cleared or the loop restarts, and the windows start again. The slip count
// reads zero until the cp is enabled.
module ambraq_lock_detect #(
  parameter int WIDTH = 10
) (
  input  logic             refclk,
  input  logic             presetn,
  input  logic             enable,
  input  logic [WIDTH-1:0] count,
  input  logic             vhi,
  input  logic             vlo,
  input  logic             lol_clear,
  output logic             locked,
  output logic             lol,
  output logic [7:0]       slips
);

  localparam int WINDOW = 32;

  logic [WIDTH-1:0] ref_cycles, difference, previous, origin;
  logic [4:0]       window;
  logic [1:0]       clean_windows;
  logic             clean, started, changed;

  assign difference = count - ref_cycles;
  assign changed    = difference != previous;
  assign slips      = started ? 8'(difference - origin) : '0;

  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) ref_cycles <= '0;
    else          ref_cycles <= ref_cycles + 1'b1;

  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) begin
      previous      <= '0;
      origin        <= '0;
      window        <= '0;
      clean_windows <= '0;
      clean         <= 1'b0;
      started       <= 1'b0;
      locked        <= 1'b0;
      lol           <= 1'b0;
    end else if (!enable) begin
      window        <= '0;
      clean_windows <= '0;
      clean         <= 1'b0;
      started       <= 1'b0;
      locked        <= 1'b0;
      lol           <= 1'b0;
    end else begin
      previous <= difference;
      if (lol_clear) lol <= 1'b0;

      if (!started) begin
        origin  <= difference;
        window  <= '0;
        clean   <= 1'b1;
        started <= 1'b1;
      end else if (locked) begin
        if (changed) begin
          lol           <= 1'b1;
          locked        <= 1'b0;
          window        <= '0;
          clean_windows <= '0;
          clean         <= 1'b1;
        end
      end else begin
        // acquisition windows
        window <= window + 1'b1;
        if (window == 5'(WINDOW - 1)) begin
          clean <= 1'b1;
          if (clean && !changed && !vhi && !vlo) begin
            if (clean_windows == 2'd1) locked <= 1'b1;
            clean_windows <= clean_windows + 1'b1;
          end else
            clean_windows <= '0;
        end else if (changed || vhi || vlo)
          clean <= 1'b0;
      end
    end

endmodule
