`timescale 1ps/1fs

// Reset test: every output bit that is X or Z at any sample from the first reset on is counted
module reset_tb;

  logic        refclk = 1'b0, div = 1'b0, presetn = 1'b1;
  logic [1:0]  ratio_pin = 2'b01;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        vhi = 1'b0, vlo = 1'b0;
  logic [3:0]  duty_hi = 4'b0101;

  logic [31:0] prdata;
  logic        pready, track, fast, cp_en, vc_preset, bias_en, dsel_hi, dsel_lo;
  logic        locked, lol, ready, cal_fail, mon_flag;
  logic [3:0]  band;
  logic [1:0]  ratio;
  logic [5:0]  icp, trim0, trim1, trim2, trim3;

  logic [80:0] outputs, unknown;
  int          samples = 0;

  ambraq_logic dut (.*);

  assign outputs = {prdata, pready, band, track, fast, ratio, icp, cp_en, vc_preset, bias_en,
                    trim0, trim1, trim2, trim3, dsel_hi, dsel_lo, locked, lol, ready, cal_fail,
                    mon_flag};

  // 50 MHz reference, divided clock near 52 MHz
  always #10000 refclk = !refclk;
  always #9600  div = !div;

  // X and Z per bit, at both clock edges
  initial unknown = '0;
  always @(refclk)
    if ($time > 1000) begin
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      samples++;
    end

  task automatic apb_read(input logic [5:0] address);
    @(posedge refclk) begin psel <= 1'b1; paddr <= address; pwrite <= 1'b0; end
    @(posedge refclk) penable <= 1'b1;
    @(posedge refclk) begin psel <= 1'b0; penable <= 1'b0; end
  endtask

  // An asynchronous reset acts on its edge in simulation, so presetn falls just after time 0.
  initial begin
    #500    presetn = 1'b0;
    #105000 presetn = 1'b1;

    // every address while the sequencer runs
    repeat (20) @(posedge refclk);
    for (int address = 0; address < 64; address += 4) apb_read(6'(address));
    repeat (600) @(posedge refclk);

    // a second reset in the middle of a run
    #3000 presetn = 1'b0;
    #50000 presetn = 1'b1;
    repeat (100) @(posedge refclk);
    for (int address = 0; address < 64; address += 4) apb_read(6'(address));

    if (samples < 1000) $fatal(1, "reset_tb: only %0d samples", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    for (int i = 0; i < $bits(outputs); i++)
      if (unknown[i]) $display("reset_tb: output bit %0d was unknown", i);
    $finish;
  end

endmodule
