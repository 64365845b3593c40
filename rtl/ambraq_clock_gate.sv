`timescale 1ps/1fs

// Latch clock gate: the kit's sg13g2_lgcp_1 in synthesis, its latch and AND in simulation
module ambraq_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;

  always_latch
    if (!clock) enable_latched <= enable;

  assign gated = clock && enable_latched;
`endif

endmodule
