`timescale 1ps/1fs

// Binary search of the bank code with vctrl held at vmid. Each step counts the divided clock
// over 64 reference cycles and keeps the trial bit when the ring is still too fast (count above
// 64, the count of an exact 50 MHz). After the fourth step one more count is taken on the
// neighbour of the result, and the band whose count lies nearer 64 is chosen, so the target
// ends up within half a band step of vmid. Between searches the registers are not clocked.
module ambraq_band_search #(
  parameter int WIDTH = 10
) (
  input  logic             refclk,
  input  logic             presetn,
  input  logic             start,
  input  logic [WIDTH-1:0] count,
  output logic [3:0]       band,
  output logic             done,
  output logic [WIDTH-1:0] count_chosen,
  output logic [WIDTH-1:0] count_other
);

  localparam logic [WIDTH-1:0] TARGET = 64;
  localparam int WINDOW      = 64;
  localparam int PRESET_WAIT = 50;  // vctrl preset, six time constants
  localparam int BAND_WAIT   = 8;   // synchroniser and ring after a bank step

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} state_t;

  state_t           state;
  logic [6:0]       timer;
  logic [1:0]       bit_index;
  logic             final_count;
  logic [WIDTH-1:0] count_start, measured;
  logic [3:0]       fast_band;  // nearer-band candidates: fast_band and fast_band + 1
  logic [WIDTH-1:0] fast_count, slow_count;
  logic             fast_known;
  logic [WIDTH-1:0] faster, slower;
  logic             clock;

  assign faster = fast_known ? fast_count : measured;
  assign slower = fast_known ? measured : slow_count;

  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
    return (value > TARGET) ? value - TARGET : TARGET - value;
  endfunction

  ambraq_clock_gate gate (.clock(refclk), .enable(start || state != IDLE || done), .gated(clock));

  always_ff @(posedge clock or negedge presetn)
    if (!presetn) begin
      state        <= IDLE;
      timer        <= '0;
      bit_index    <= '0;
      final_count  <= 1'b0;
      count_start  <= '0;
      measured     <= '0;
      band         <= 4'd8;
      fast_band    <= '0;
      fast_count   <= '0;
      slow_count   <= '0;
      fast_known   <= 1'b0;
      done         <= 1'b0;
      count_chosen <= '0;
      count_other  <= '0;
    end else begin
      done <= 1'b0;

      // a start while busy begins again
      if (start) begin
        band        <= 4'd8;
        bit_index   <= 2'd3;
        final_count <= 1'b0;
        fast_known  <= 1'b0;
        timer       <= 7'(PRESET_WAIT - 1);
        state       <= SETTLE;
      end else case (state)
        IDLE: ;

        SETTLE:
          if (timer == 0) begin
            count_start <= count;
            timer       <= 7'(WINDOW - 1);
            state       <= MEASURE;
          end else
            timer <= timer - 1'b1;

        MEASURE:
          if (timer == 0) begin
            measured <= count - count_start;
            state    <= DECIDE;
          end else
            timer <= timer - 1'b1;

        DECIDE: begin
          timer <= 7'(BAND_WAIT - 1);
          state <= SETTLE;

          if (!final_count) begin
            // trial bit: keep it while the ring is too fast
            if (measured > TARGET) begin
              fast_band  <= band;
              fast_count <= measured;
              fast_known <= 1'b1;
            end else begin
              band[bit_index] <= 1'b0;
              slow_count      <= measured;
            end

            if (bit_index != 0) begin
              band[bit_index - 1'b1] <= 1'b1;
              bit_index              <= bit_index - 1'b1;
            end else if (measured > TARGET) begin
              // last trial kept: count its slower neighbour, unless it is band 15
              if (band == 4'd15) begin
                count_chosen <= measured;
                count_other  <= measured;
                done         <= 1'b1;
                state        <= IDLE;
              end else begin
                band        <= band + 1'b1;
                final_count <= 1'b1;
              end
            end else begin
              // last trial dropped: count its faster neighbour, the search result
              band[0]     <= 1'b0;
              fast_band   <= {band[3:1], 1'b0};
              fast_known  <= 1'b0;
              final_count <= 1'b1;
            end
          end else begin
            // nearer of the two
            if (distance(faster) <= distance(slower)) begin
              band         <= fast_band;
              count_chosen <= faster;
              count_other  <= slower;
            end else begin
              band         <= fast_band + 1'b1;
              count_chosen <= slower;
              count_other  <= faster;
            end
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
