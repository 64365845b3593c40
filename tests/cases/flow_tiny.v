// Two flops and a buffer, with the clock and held ports of ambraq_logic, for the OpenSTA tests
module tiny (refclk, div, presetn, ratio_pin, d, q);
  input refclk;
  input div;
  input presetn;
  input [1:0] ratio_pin;
  input d;
  output q;
  wire first_q;
  wire delayed;
  sg13g2_dfrbpq_1 first (.CLK(refclk), .D(d), .RESET_B(presetn), .Q(first_q));
  sg13g2_buf_1 chain (.A(first_q), .X(delayed));
  sg13g2_dfrbpq_1 second (.CLK(refclk), .D(delayed), .RESET_B(presetn), .Q(q));
endmodule
