`timescale 1ps/1fs

// Duty trim of one phase. Once enabled, a six-step successive approximation finds the code where
// the detector at vdd/2 turns, then the code tracks by one LSB a decision. Every decision waits
// settle cycles for the detector's averaging filter, and waits on while hold is set, because the
// monitor has moved the detector off vdd/2. We search an offset-binary value (32 is code 0) and
// drive the buffer with sign and magnitude, where sign 0 raises the duty.
module ambraq_duty_trim (
  input  logic       refclk,
  input  logic       presetn,
  input  logic       restart,
  input  logic       enable,
  input  logic       hold,
  input  logic       duty_hi,
  input  logic [7:0] settle,
  output logic [5:0] code,
  output logic       done,
  output logic       at_limit
);

  localparam logic [5:0] MID = 6'd32;

  logic [5:0] value;
  logic [2:0] bit_index;
  logic [7:0] timer;
  logic       searching;
  logic [5:0] trial;

  // offset binary to sign and magnitude; the search never leaves value at 0
  assign code = value[5] ? {1'b0, value[4:0]} : {1'b1, 5'(MID - value)};

  // keep the trial bit while the duty is still low, then try the next one
  always_comb begin
    trial = value;
    if (duty_hi) trial[bit_index] = 1'b0;
    if (bit_index != 0) trial[bit_index - 1'b1] = 1'b1;
  end

  always_ff @(posedge refclk or negedge presetn)
    if (!presetn) begin
      value     <= MID;
      bit_index <= 3'd5;
      timer     <= '0;
      searching <= 1'b0;
      done      <= 1'b0;
      at_limit  <= 1'b0;
    end else if (restart) begin
      value     <= MID;
      bit_index <= 3'd5;
      timer     <= '0;
      searching <= 1'b0;
      done      <= 1'b0;
      at_limit  <= 1'b0;
    end else if (enable) begin
      if (!searching && !done) begin
        value     <= MID;
        bit_index <= 3'd5;
        timer     <= settle;
        searching <= 1'b1;
      end else if (timer != 0) begin
        timer <= timer - 1'b1;
      end else if (hold) begin
        // held while a monitor tap is selected
      end else if (searching) begin
        if (bit_index != 0) begin
          value     <= trial;
          bit_index <= bit_index - 1'b1;
        end else begin
          value     <= (trial == 0) ? 6'd1 : trial;
          searching <= 1'b0;
          done      <= 1'b1;
          if (trial <= 6'd1 || trial == 6'd63) at_limit <= 1'b1;
        end
        timer <= settle;
      end else begin
        // track by one LSB
        if (duty_hi) begin
          if (value > 6'd1) value <= value - 1'b1;
          else              at_limit <= 1'b1;
        end else begin
          if (value < 6'd63) value <= value + 1'b1;
          else               at_limit <= 1'b1;
        end
        timer <= settle;
      end
    end

endmodule
