`timescale 1ps/1fs

// Divided-clock count brought into the reference domain on the falling edge of ref
module ambraq_gray_sync #(
  parameter int WIDTH = 10
) (
  input  logic             refclk,
  input  logic             presetn,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] capture, stable;

  // The capture flop samples an asynchronous bus. Gray code moves one bit a div edge, so a
  // metastable bit only decides between two neighbouring counts. The falling edge sits half a
  // period from the edges the loop aligns, so in lock nothing moves near the sampling instant.
  always_ff @(negedge refclk or negedge presetn)
    if (!presetn) begin
      capture <= '0;
      stable  <= '0;
    end else begin
      capture <= gray;
      stable  <= capture;
    end

  // gray to binary
  always_comb
    for (int i = 0; i < WIDTH; i++)
      count[i] = ^(stable >> i);

endmodule
