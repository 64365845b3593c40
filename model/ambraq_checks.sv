`timescale 1ps/1fs

// Lock checks of the model bench: a slip seen while locked must drop lock or raise lol within
// three reference cycles. The count is sampled on the falling edge of ref, away from the edges
// that the loop aligns.
module ambraq_checks (
  input logic refclk, div, cp_en, locked, lol
);
  integer slips = 0;
  integer last_slips = 0;
  integer pending = 0;
  int     lock_errors = 0;
  int     slip_events = 0;
  logic   was_locked = 1'b0;

  always @(posedge div) if (cp_en) slips = slips + 1;
  always @(posedge refclk) if (cp_en) slips = slips - 1;
  always @(negedge cp_en) slips = 0;

  always @(negedge refclk) begin
    if (slips != last_slips && cp_en) begin
      slip_events = slip_events + 1;
      if (locked && was_locked && !lol) pending = 3;
    end
    last_slips = slips;
    was_locked = locked;

    if (pending > 0) begin
      if (!locked || lol) pending = 0;
      else begin
        pending = pending - 1;
        if (pending == 0) begin
          lock_errors = lock_errors + 1;
          $error("ambraq_checks: locked held through a slip");
        end
      end
    end
  end
endmodule
