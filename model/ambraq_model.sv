`timescale 1ps/1fs

// Real-number model of the Ambraq analog top, one block a loop equation.
// The ring period follows its node capacitance, the dividers count ph0, and the PFD and cp are
// piecewise-constant currents into the two filter states, which are advanced exactly between
// events. Defaults are design-point values at tt, 27 C, 1.2 V; the model bench overrides every
// corner parameter from its own block runs.
module ambraq_model #(
  // ring: f = RING_FACTOR / (2 pi RL (C0 + band CU + Cv(vctrl) + Ctrack))
  parameter real RL_OHM       = 1556.0,
  parameter real C0_F         = 120.0e-15,
  parameter real CU_F         = 14.0e-15,
  // Cv at 13 vctrl points from CV_START_V in steps of CV_STEP_V, zero at VMID
  parameter real CV_START_V   = 0.33,
  parameter real CV_STEP_V    = 0.045,
  parameter real CV_AT_0  =  13.5e-15, parameter real CV_AT_1  =  11.25e-15,
  parameter real CV_AT_2  =   9.0e-15, parameter real CV_AT_3  =   6.75e-15,
  parameter real CV_AT_4  =   4.5e-15, parameter real CV_AT_5  =   2.25e-15,
  parameter real CV_AT_6  =   0.0,     parameter real CV_AT_7  =  -2.25e-15,
  parameter real CV_AT_8  =  -4.5e-15, parameter real CV_AT_9  =  -6.75e-15,
  parameter real CV_AT_10 =  -9.0e-15, parameter real CV_AT_11 = -11.25e-15,
  parameter real CV_AT_12 = -13.5e-15,
  parameter real RING_FACTOR  = 1.0,
  parameter real T_NOM_C      = 27.0,       // temperature of the values above
  parameter real TC_R         = 0.0,        // 1/K
  parameter real TC_C0        = 2.5e-4,     // 1/K
  parameter real TC_CU        = 0.0,        // 1/K
  parameter real CV_SHIFT_V_PER_K = 0.0,    // varactor curve moves along vctrl with temperature

  // tracking unit: full capacitance, and its fraction at each tenth of the ramp
  parameter real TRACK_C_F       = 14.0e-15,
  parameter real TRACK_RAMP_US   = 20.0,
  parameter real TRACK_AT_0  = 0.0,  parameter real TRACK_AT_1  = 0.0,
  parameter real TRACK_AT_2  = 0.0,  parameter real TRACK_AT_3  = 0.0,
  parameter real TRACK_AT_4  = 0.0,  parameter real TRACK_AT_5  = 0.37,
  parameter real TRACK_AT_6  = 0.95, parameter real TRACK_AT_7  = 1.0,
  parameter real TRACK_AT_8  = 1.0,  parameter real TRACK_AT_9  = 1.0,
  parameter real TRACK_AT_10 = 1.0,
  parameter real TRACK_FAST_NS   = 2.0,

  // window and supply
  parameter real VDD    = 1.2,
  parameter real VLO    = 0.35,
  parameter real VMID   = 0.60,
  parameter real VHI    = 0.85,
  parameter real PRESET_TAU_NS = 20.0,

  // charge pump and PFD
  parameter real ICP_LSB_A    = 1.25e-6,
  parameter real ICP_MISMATCH = 0.0,        // (up - down) / mean
  // measured up and down current of each code; a negative entry falls back to ICP_LSB_A and ICP_MISMATCH
  parameter real ICP_UP_A [0:63] = '{default: -1.0},
  parameter real ICP_DN_A [0:63] = '{default: -1.0},
  parameter real ICP_LEAK_A   = 0.0,        // into vctrl while the cp is enabled
  parameter real ICP_VSAT     = 0.15,       // compliance: current falls to zero this close to a rail
  parameter real PFD_RESET_PS = 400.0,

  // filter
  parameter real R_OHM     = 20.0e3,
  parameter real C1_F      = 32.0e-12,
  parameter real C2_F      = 0.3e-12,       // drawn
  parameter real CLOAD_LO_F  = 0.95e-12,    // vctrl load of varactors, comparators and cp at VLO, VMID, VHI
  parameter real CLOAD_MID_F = 0.85e-12,
  parameter real CLOAD_HI_F  = 0.75e-12,

  // buffers and duty detectors, duty in percent
  parameter real TRIM_LSB_PCT  = 0.14,
  parameter real DUTY0_PCT     = 0.0,       // duty offset of ph0..ph270 at trim 0
  parameter real DUTY90_PCT    = 0.0,
  parameter real DUTY180_PCT   = 0.0,
  parameter real DUTY270_PCT   = 0.0,
  parameter real DET_OFFSET_PCT = 0.0,

  parameter real BIAS_SETTLE_NS = 1000.0,

  // knobs of the logic bench
  parameter real BAND0_SCALE   = 1.0,       // frequency scale of band 0
  parameter bit  FORCE_VHI     = 1'b0,      // vhi held while band is 0
  parameter real REF_JITTER_PS = 0.0,       // rms, on the ref edges seen by the PFD
  parameter int  JITTER_SEED   = 1
) (
  input  logic        refclk,
  input  real         temperature,
  input  logic [3:0]  band,
  input  logic        track, fast,
  input  logic [1:0]  ratio,
  input  logic [5:0]  icp,
  input  logic        cp_en, vc_preset, bias_en,
  input  logic [5:0]  trim0, trim1, trim2, trim3,
  input  logic        dsel_hi, dsel_lo,
  output logic        div,
  output logic        vhi, vlo,
  output logic [3:0]  duty_hi,
  output logic        ph0,
  output real         vctrl, vc1,
  output real         phase_error_ps
);

  localparam real PI = 3.14159265358979;

  // state
  real    v2, v1;                 // vctrl and C1 node
  real    t_last;                 // time of the last filter update, ps
  real    gate;                   // tracking unit ramp position, 0 off .. 1 on
  logic   up, dn;
  real    t_ref, t_div;
  real    jitter_base_ps;
  int     rng;
  int     assert_errors;
  logic   bias_ok;

  initial begin
    v2 = 0.0;
    v1 = 0.0;
    t_last = 0.0;
    gate = 0.0;
    up = 1'b0;
    dn = 1'b0;
    t_ref = 0.0;
    t_div = 0.0;
    rng = JITTER_SEED;
    assert_errors = 0;
    bias_ok = 1'b0;
    ph0 = 1'b0;
    div = 1'b0;
    vhi = 1'b0;
    vlo = 1'b0;
    duty_hi = 4'b0;
    phase_error_ps = 0.0;
    jitter_base_ps = 4.0 * REF_JITTER_PS;
  end

  assign vctrl = v2;
  assign vc1 = v1;

  function automatic real dtemp();
    return temperature - T_NOM_C;
  endfunction

  // varactor: straight lines between the table points, the end segments carried on beyond
  function automatic real cv_at(input int k);
    case (k)
      0: return CV_AT_0;    1: return CV_AT_1;    2: return CV_AT_2;    3: return CV_AT_3;
      4: return CV_AT_4;    5: return CV_AT_5;    6: return CV_AT_6;    7: return CV_AT_7;
      8: return CV_AT_8;    9: return CV_AT_9;    10: return CV_AT_10;  11: return CV_AT_11;
      default: return CV_AT_12;
    endcase
  endfunction

  function automatic real cv_of(input real v);
    real position;
    int k;
    position = (v - CV_SHIFT_V_PER_K * dtemp() - CV_START_V) / CV_STEP_V;
    k = $rtoi(position);
    if (position < 0.0) k = 0;
    if (k > 11) k = 11;
    return cv_at(k) + (cv_at(k + 1) - cv_at(k)) * (position - k);
  endfunction

  // tracking unit: capacitance against ramp position, a straight line between tenths
  function automatic real track_at(input int k);
    case (k)
      0: return TRACK_AT_0;   1: return TRACK_AT_1;   2: return TRACK_AT_2;
      3: return TRACK_AT_3;   4: return TRACK_AT_4;   5: return TRACK_AT_5;
      6: return TRACK_AT_6;   7: return TRACK_AT_7;   8: return TRACK_AT_8;
      9: return TRACK_AT_9;   default: return TRACK_AT_10;
    endcase
  endfunction

  function automatic real ctrack_of(input real g);
    int k;
    real frac;
    k = $rtoi(g * 10.0);
    if (k > 9) k = 9;
    if (k < 0) k = 0;
    frac = g * 10.0 - k;
    return TRACK_C_F * (track_at(k) + (track_at(k + 1) - track_at(k)) * frac);
  endfunction

  // vctrl load, a straight line between the window points
  function automatic real cload_of(input real v);
    if (v < VMID)
      return CLOAD_MID_F + (CLOAD_LO_F - CLOAD_MID_F) * (VMID - v) / (VMID - VLO);
    return CLOAD_MID_F + (CLOAD_HI_F - CLOAD_MID_F) * (v - VMID) / (VHI - VMID);
  endfunction

  // ring frequency, Hz
  function automatic real ring_hz(input real v);
    real r, c, cv, f;
    r = RL_OHM * (1.0 + TC_R * dtemp());
    cv = cv_of(v);
    c = C0_F * (1.0 + TC_C0 * dtemp()) + band * CU_F * (1.0 + TC_CU * dtemp()) + cv + ctrack_of(gate);
    f = RING_FACTOR / (2.0 * PI * r * c);
    if (band == 4'd0) f = f * BAND0_SCALE;
    return f;
  endfunction

  function automatic real icp_amps();
    return icp * ICP_LSB_A;
  endfunction

  // cp current into vctrl, with the output's compliance near each rail
  function automatic real cp_current(input real v);
    real iup, idn, kup, kdn;
    if (!cp_en || !bias_ok) return 0.0;
    kup = (VDD - v) / ICP_VSAT;
    kdn = v / ICP_VSAT;
    if (kup > 1.0) kup = 1.0;
    if (kup < 0.0) kup = 0.0;
    if (kdn > 1.0) kdn = 1.0;
    if (kdn < 0.0) kdn = 0.0;
    if (ICP_UP_A[icp] >= 0.0 && ICP_DN_A[icp] >= 0.0) begin
      iup = ICP_UP_A[icp] * kup;
      idn = ICP_DN_A[icp] * kdn;
    end else begin
      iup = icp_amps() * (1.0 + 0.5 * ICP_MISMATCH) * kup;
      idn = icp_amps() * (1.0 - 0.5 * ICP_MISMATCH) * kdn;
    end
    return (up ? iup : 0.0) - (dn ? idn : 0.0) + ICP_LEAK_A * (up ? kup : kdn);
  endfunction

  // Filter: C2 on vctrl, R to C1. With a constant current the difference of the two nodes
  // relaxes with tau = R C1 C2 / (C1 + C2) while the total charge ramps, so each step is exact.
  task automatic advance();
    real dt, i, c2, tau, q, d, dinf, tnow, e, gate_rate;
    tnow = $realtime;
    dt = (tnow - t_last) * 1.0e-12;
    t_last = tnow;
    if (dt <= 0.0) return;

    // tracking gate
    gate_rate = fast ? 1.0e9 / TRACK_FAST_NS : 1.0e6 / TRACK_RAMP_US;
    if (!bias_ok) gate_rate = 0.0;
    if (track) gate = gate + dt * gate_rate;
    else gate = gate - dt * gate_rate;
    if (gate > 1.0) gate = 1.0;
    if (gate < 0.0) gate = 0.0;

    if (vc_preset) begin
      e = $exp(-dt / (PRESET_TAU_NS * 1.0e-9));
      v2 = VMID + (v2 - VMID) * e;
      v1 = VMID + (v1 - VMID) * e;
      return;
    end

    i = cp_current(v2);
    c2 = C2_F + cload_of(v2);
    tau = R_OHM * C1_F * c2 / (C1_F + c2);
    q = C1_F * v1 + c2 * v2 + i * dt;
    dinf = i * R_OHM * C1_F / (C1_F + c2);
    d = dinf + (v2 - v1 - dinf) * $exp(-dt / tau);
    v1 = (q - c2 * d) / (C1_F + c2);
    v2 = v1 + d;
  endtask

  // bias start
  always begin
    wait (bias_en === 1'b1);
    #(BIAS_SETTLE_NS * 1.0e3);
    if (bias_en === 1'b1) begin
      bias_ok = 1'b1;
      wait (bias_en !== 1'b1);
    end
    bias_ok = 1'b0;
  end

  // ring, ph0
  always begin
    if (!bias_ok) begin
      ph0 = 1'b0;
      wait (bias_ok);
    end
    advance();
    #(0.5e12 / ring_hz(v2));
    ph0 = ~ph0;
  end

  // div2 and div456: div rises once every N ph0 cycles, high for N/2
  int count = 0;
  int ratio_n;
  always_comb begin
    case (ratio)
      2'd0: ratio_n = 8;
      2'd1: ratio_n = 10;
      default: ratio_n = 12;
    endcase
  end

  always @(posedge ph0) begin
    count = count + 1;
    if (count >= ratio_n) count = 0;
    div = (count < ratio_n / 2);
  end

  // seeded gaussian for the ref edges (Box-Muller on a 31-bit LCG)
  function automatic real uniform01();
    rng = (rng * 1103515245 + 12345) & 32'h7fffffff;
    return (rng + 1.0) / 2147483649.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform01();
    u2 = uniform01();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // PFD: ref edge as the PFD sees it
  real jitter_now;
  always @(posedge refclk) begin
    jitter_now = jitter_base_ps + REF_JITTER_PS * gauss();
    if (jitter_now < 0.0) jitter_now = 0.0;
    if (jitter_now > 0.0) #(jitter_now);
    advance();
    t_ref = $realtime - jitter_base_ps;
    up = 1'b1;
  end

  always @(posedge div) begin
    advance();
    t_div = $realtime;
    dn = 1'b1;
  end

  // AND reset through the reset delay
  always @(posedge (up & dn)) begin
    #(PFD_RESET_PS);
    advance();
    up = 1'b0;
    dn = 1'b0;
    phase_error_ps = t_div - t_ref;
  end

  // window comparators, clocked by ref
  always @(posedge refclk) begin
    advance();
    vhi <= (v2 > VHI) || (FORCE_VHI && band == 4'd0);
    vlo <= (v2 < VLO);
  end

  // buffers' duty and the detectors
  function automatic real duty_of(input logic [5:0] trim, input real offset);
    real step;
    step = trim[4:0] * TRIM_LSB_PCT;
    return 50.0 + offset + (trim[5] ? -step : step);
  endfunction

  real tap;
  always @(posedge refclk) begin
    tap = dsel_hi ? 51.5 : (dsel_lo ? 48.5 : 50.0);
    tap = tap + DET_OFFSET_PCT;
    duty_hi <= {duty_of(trim3, DUTY270_PCT) > tap, duty_of(trim2, DUTY180_PCT) > tap,
                duty_of(trim1, DUTY90_PCT) > tap, duty_of(trim0, DUTY0_PCT) > tap};
  end

  // assertions
  always @(posedge refclk) begin
    if (v2 < -0.01 || v2 > VDD + 0.01) begin
      assert_errors = assert_errors + 1;
      $error("ambraq_model: vctrl %f V outside the rails", v2);
    end
    if ($isunknown(band)) begin
      assert_errors = assert_errors + 1;
      $error("ambraq_model: band code unknown");
    end
  end
endmodule
