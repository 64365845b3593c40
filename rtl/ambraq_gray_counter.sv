`timescale 1ps/1fs

// Free-running count of the divided clock, in Gray code
module ambraq_gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             div,
  input  logic             presetn,
  output logic [WIDTH-1:0] gray
);

  logic [1:0]       release_sync;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;

  // reset released in the div domain
  always_ff @(posedge div or negedge presetn)
    if (!presetn) release_sync <= '0;
    else          release_sync <= {release_sync[0], 1'b1};

  assign next = count + 1'b1;

  // gray is a register of its own, so no decoding glitch reaches the reference domain
  always_ff @(posedge div or negedge presetn)
    if (!presetn) begin
      count <= '0;
      gray  <= '0;
    end else if (release_sync[1]) begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
