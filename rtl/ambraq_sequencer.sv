`timescale 1ps/1fs

// Start-up sequencer. After reset the bias is enabled and given 50 reference cycles, with fast
// held so that the tracking unit settles at its off end. Band search then runs with vctrl
// preset to vmid and the cp off, and when it is done the cp is enabled. A restart (a write of
// restart or of the ratio) goes back to band search with the bias left on. No lock within
// 2000 cycles (40 us) of reset or of a restart raises timed_out until the next restart.
module ambraq_sequencer (
  input  logic       refclk,
  input  logic       presetn,
  input  logic       restart,
  input  logic       search_done,
  input  logic       locked,
  output logic [1:0] phase,
  output logic       bias_en,
  output logic       vc_preset,
  output logic       cp_en,
  output logic       fast,
  output logic       search_start,
  output logic       timed_out
);

  localparam int          BIAS_WAIT    = 50;
  localparam logic [10:0] LOCK_TIMEOUT = 11'd2000;

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] BIAS   = 2'd1;
  localparam logic [1:0] SEARCH = 2'd2;
  localparam logic [1:0] LOOP   = 2'd3;

  logic [5:0]  timer;
  logic [10:0] lock_timer;
  logic        lock_waiting;
  logic        clock;

  // In the loop nothing moves but a restart, once lock has come or the timeout has run out.
  ambraq_clock_gate gate (.clock(refclk), .enable(restart || phase != LOOP || lock_waiting),
                          .gated(clock));

  always_ff @(posedge clock or negedge presetn)
    if (!presetn) begin
      phase        <= IDLE;
      timer        <= '0;
      bias_en      <= 1'b0;
      vc_preset    <= 1'b0;
      cp_en        <= 1'b0;
      fast         <= 1'b0;
      search_start <= 1'b0;
    end else begin
      search_start <= 1'b0;
      fast         <= 1'b0;

      case (phase)
        IDLE: begin
          phase   <= BIAS;
          timer   <= 6'(BIAS_WAIT - 1);
          bias_en <= 1'b1;
          fast    <= 1'b1;
        end

        BIAS:
          if (timer == 0) begin
            phase        <= SEARCH;
            vc_preset    <= 1'b1;
            search_start <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
            fast  <= 1'b1;
          end

        default:
          if (restart) begin
            phase        <= SEARCH;
            vc_preset    <= 1'b1;
            cp_en        <= 1'b0;
            fast         <= 1'b1;
            search_start <= 1'b1;
          end else if (phase == SEARCH && search_done) begin
            phase     <= LOOP;
            vc_preset <= 1'b0;
            cp_en     <= 1'b1;
          end
      endcase
    end

  // Lock timeout. A lock seen in the cycle after a restart is the old one, so lock counts only
  // with the cp enabled.
  always_ff @(posedge clock or negedge presetn)
    if (!presetn) begin
      lock_timer   <= '0;
      lock_waiting <= 1'b1;
      timed_out    <= 1'b0;
    end else if (restart) begin
      lock_timer   <= '0;
      lock_waiting <= 1'b1;
      timed_out    <= 1'b0;
    end else if (lock_waiting) begin
      if (locked && cp_en)
        lock_waiting <= 1'b0;
      else if (lock_timer == LOCK_TIMEOUT - 1'b1) begin
        lock_waiting <= 1'b0;
        timed_out    <= 1'b1;
      end else
        lock_timer <= lock_timer + 1'b1;
    end

endmodule
