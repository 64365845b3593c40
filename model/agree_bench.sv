`timescale 1ps/1fs

// The model alone, started in lock at fixed codes as the transistor top of the agreement bench is.
// The ring runs free with the cp off until +settle_ps after its bias is up. At the next rising div
// edge the filter nodes take +vc1_start and +vctrl_start where given, and the reference edges of
// agree_ref.txt (ps after that div edge, one a line) then drive the PFD. The cp comes on +cp_ps
// after that div edge. Edges, C1 and vctrl are printed for scripts/agree_bench.py.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif
module agree_bench;

  logic        refclk = 1'b0, cp_en = 1'b0, bias_en = 1'b0;
  logic [3:0]  band = '0;
  logic [1:0]  ratio = 2'd1;
  logic [5:0]  icp = '0;
  logic [5:0]  trim = '0;
  logic        div, vhi, vlo, ph0;
  logic [3:0]  duty_hi;
  real         temperature = 27.0, vctrl, vc1, phase_error_ps;

  ambraq_model #(`MODEL_PARAMETERS) model (
    .refclk, .temperature, .band, .track(1'b0), .fast(1'b0), .ratio, .icp, .cp_en, .vc_preset(1'b0),
    .bias_en, .trim0(trim), .trim1(trim), .trim2(trim), .trim3(trim), .dsel_hi(1'b0), .dsel_lo(1'b0),
    .div, .vhi, .vlo, .duty_hi, .ph0, .vctrl, .vc1, .phase_error_ps);

  // edges and C1
  bit running = 1'b0;
  always @(posedge refclk) if (running) $display("ref %0.3f", $realtime);
  always @(posedge div) if (running) $display("div %0.3f", $realtime);
  always @(posedge ph0) if (running) $display("ph0 %0.3f", $realtime);

  // The filter is advanced only at events, so it is brought up to date before each sample.
  always #50 if (running) begin
    model.advance();
    $display("c1 %0.3f %0.9f %0.9f", $realtime, model.v1, model.v2);
  end

  int  band_code, icp_code, ratio_code, file, found;
  real vc0, vc1_start, vctrl_start, settle_ps, cp_ps, offset, start;
  bit  start_state;
  real edges[$];

  initial begin
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "agree_bench: no +band");
    if (!$value$plusargs("icp=%d", icp_code)) $fatal(1, "agree_bench: no +icp");
    if (!$value$plusargs("ratio=%d", ratio_code)) $fatal(1, "agree_bench: no +ratio");
    if (!$value$plusargs("vc0=%f", vc0)) $fatal(1, "agree_bench: no +vc0");
    if (!$value$plusargs("temp=%f", temperature)) $fatal(1, "agree_bench: no +temp");
    if (!$value$plusargs("settle_ps=%f", settle_ps)) settle_ps = 30000.0;
    if (!$value$plusargs("cp_ps=%f", cp_ps)) $fatal(1, "agree_bench: no +cp_ps");
    start_state = $value$plusargs("vc1_start=%f", vc1_start) && $value$plusargs("vctrl_start=%f", vctrl_start);
    file = $fopen("agree_ref.txt", "r");
    if (file == 0) $fatal(1, "agree_bench: no agree_ref.txt");
    while ($fscanf(file, "%f", offset) == 1) edges.push_back(offset);
    $fclose(file);
    if (edges.size() < 2) $fatal(1, "agree_bench: fewer than two reference edges in agree_ref.txt");
    band = 4'(band_code);
    icp = 6'(icp_code);
    ratio = 2'(ratio_code);

    // both filter nodes at the preset, after the model's own initial block
    #1;
    model.v1 = vc0;
    model.v2 = vc0;
    bias_en = 1'b1;
    wait (model.bias_ok);
    #(settle_ps);
    running = 1'b1;
    @(posedge div);
    start = $realtime;

    // the filter as the transistor record has it at this div edge
    if (start_state) begin
      model.advance();
      model.v1 = vc1_start;
      model.v2 = vctrl_start;
    end
    model.advance();
    $display("start %0.3f %0.9f %0.9f", start, model.v1, model.v2);
    fork
      begin
        #(cp_ps);
        cp_en = 1'b1;
      end
      begin
        foreach (edges[k]) begin
          #(start + edges[k] - $realtime);
          refclk = 1'b1;
          #5000;
          refclk = 1'b0;
        end
      end
    join
    #2000;
    $display("assert_errors = %0d", model.assert_errors);
    $finish;
  end

endmodule
