`timescale 1ps/1fs

// Unknown comparator level in lock (Icarus, four-state): vhi is X for 20 cycles, and every
// output must stay known, with band, track and icp as they were.
module unknown_tb;

  localparam int UNKNOWN_CYCLES = 20;

  logic        refclk = 1'b0, presetn = 1'b1;
  logic [1:0]  ratio_pin = 2'b01;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        vhi = 1'b0, vlo = 1'b0;
  logic [3:0]  duty_hi;

  logic [31:0] prdata;
  logic        div, pready, track, fast, cp_en, vc_preset, bias_en, dsel_hi, dsel_lo;
  logic        locked, lol, ready, cal_fail, mon_flag;
  logic [3:0]  band;
  logic [1:0]  ratio;
  logic [5:0]  icp, trim0, trim1, trim2, trim3;

  logic [80:0] outputs;
  int          failures = 0;

  ambraq_logic dut (.*);

  assign outputs = {prdata, pready, band, track, fast, ratio, icp, cp_en, vc_preset, bias_en,
                    trim0, trim1, trim2, trim3, dsel_hi, dsel_lo, locked, lol, ready, cal_fail,
                    mon_flag};

  always #10000 refclk = !refclk;

  // Plant: in band search the divided clock runs 6.5% a band faster below band 7.4, and with
  // the cp enabled it follows ref 100 ps late, as a loop in lock would.
  logic free_div = 1'b0, locked_div = 1'b0;
  real  half_ps;
  always begin
    half_ps = 10000.0 / (1.0 + 0.065 * (7.4 - band));
    #(half_ps) free_div = !free_div;
  end
  always @(refclk) locked_div <= #100 refclk;
  assign div = cp_en ? locked_div : free_div;

  // duty detectors: each phase crosses 50% four trim LSBs up
  function automatic logic above(input logic [5:0] code);
    return code[5] ? 1'b0 : code[4:0] >= 5'd4;
  endfunction
  assign duty_hi = {above(trim3), above(trim2), above(trim1), above(trim0)};

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("unknown_tb: FAIL %s", what);
    end
  endtask

  int unknown_samples = 0, lock_drops = 0;
  bit watch = 1'b0;
  always @(refclk)
    if (watch) begin
      if ($isunknown(outputs)) unknown_samples++;
      if (locked !== 1'b1) lock_drops++;
    end

  initial begin
    logic [3:0] band_before;
    logic       track_before;
    logic [5:0] icp_before;
    realtime    released;

    #500    presetn = 1'b0;
    #105000 presetn = 1'b1;
    released = $realtime;

    while (locked !== 1'b1 && $realtime - released < 30.0e6) @(posedge refclk);
    check(locked === 1'b1, "no lock within 30 us");
    repeat (200) @(posedge refclk);
    band_before  = band;
    track_before = track;
    icp_before   = icp;
    $display("unknown_tb: locked in band %0d, track %b, icp %0d", band, track, icp);

    // vhi unknown, then known and low
    watch = 1'b1;
    @(negedge refclk) vhi = 1'bx;
    repeat (UNKNOWN_CYCLES) @(negedge refclk);
    vhi = 1'b0;
    repeat (100) @(negedge refclk);
    watch = 1'b0;
    check(unknown_samples == 0, $sformatf("outputs unknown at %0d samples", unknown_samples));
    check(lock_drops == 0, $sformatf("lock dropped at %0d samples", lock_drops));
    check(band === band_before && track === track_before && icp === icp_before,
          $sformatf("band %b, track %b, icp %b after vhi was unknown; %0d, %b, %0d before", band,
                    track, icp, band_before, track_before, icp_before));

    // Drift tracking still acts on a known vhi: the unit is at its fast end, so after 16 cycles
    // the band steps and the unit jumps to its slow end.
    vhi = 1'b1;
    repeat (24) @(negedge refclk);
    vhi = 1'b0;
    check(band === band_before - 4'd1 && track === 1'b1,
          $sformatf("band %0d, track %b after 24 cycles of vhi, band %0d before", band, track,
                    band_before));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
