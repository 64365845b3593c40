`timescale 1ps/1fs

// Drift tracking. When vhi or vlo has been set for 16 consecutive cycles we first ramp the
// tracking unit toward the need (track 0 makes the ring faster, track 1 slower) and give the
// ramp track_time cycles. If the need is still there with the unit at its end, the bank steps
// one code toward it while track flips and fast pulses for that cycle, so the unit jumps back
// and the total capacitance holds. A step past band 0 or 15 is refused and reported. The need
// is taken from known levels only: an unknown vhi or vlo fails both branch tests, so the state
// holds.
module ambraq_drift (
  input  logic        refclk,
  input  logic        presetn,
  input  logic        clear,
  input  logic        load,
  input  logic [3:0]  load_band,
  input  logic        enable,
  input  logic        vhi,
  input  logic        vlo,
  input  logic [11:0] track_time,
  output logic [3:0]  band,
  output logic        track,
  output logic        fast,
  output logic        refused
);

  localparam int PERSIST = 16;

  logic [4:0]  persist;
  logic        faster, slower, last_faster;
  logic [11:0] ramp_left;

  assign faster = vhi && !vlo;
  assign slower = vlo && !vhi;

  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) begin
      persist     <= '0;
      last_faster <= 1'b0;
      ramp_left   <= '0;
      band        <= 4'd8;
      track       <= 1'b0;
      fast        <= 1'b0;
      refused     <= 1'b0;
    end else begin
      fast    <= 1'b0;
      refused <= 1'b0;
      if (ramp_left != 0) ramp_left <= ramp_left - 1'b1;

      if (clear) begin
        track     <= 1'b0;
        ramp_left <= '0;
        persist   <= '0;
      end else if (load) begin
        band      <= load_band;
        track     <= 1'b0;
        ramp_left <= '0;
        persist   <= '0;
      end else if (enable && (faster || slower)) begin
        if (persist == 0 || faster != last_faster) begin
          persist     <= 5'd1;
          last_faster <= faster;
        end else if (persist != 5'(PERSIST - 1)) begin
          persist <= persist + 1'b1;
        end else begin
          persist <= '0;
          if (track == faster) begin
            // unit still on the wrong side: ramp it over
            track     <= !faster;
            ramp_left <= track_time;
          end else if (ramp_left == 0) begin
            // unit at its end: step the bank, the unit jumps back
            if (faster ? band == 4'd0 : band == 4'd15)
              refused <= 1'b1;
            else begin
              band  <= faster ? band - 1'b1 : band + 1'b1;
              track <= faster;
              fast  <= 1'b1;
            end
          end
        end
      end else if (!enable || !(faster || slower)) begin
        persist <= '0;
      end
    end

endmodule
