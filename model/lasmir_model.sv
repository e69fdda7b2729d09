// Real-number model of the Lasmir converter's analog blocks, one conversion per REF edge.
`timescale 1ns / 1ps

module lasmir_model (
  input  logic        ref_clk,    // REF, one rising edge per conversion
  input  logic        enable,
  output logic [15:0] therm,      // sampler flops, tap 1 in bit 0
  output logic        cmp_l,      // V1 above VREF - VT
  output logic        cmp_m,      // V1 above VREF
  output logic        cmp_h,      // V1 above VREF + VT
  output logic [3:0]  d1_select,  // one-hot B leg of the P2 pair: tap 7, 8, 9 or 10
  output logic        d2,
  output logic        hold
);

  // DELAY LINE AND FLOPS
  real tap_ps        = 106.8;  // mean tap delay
  real tap_sigma     = 0.0;    // per-tap delay spread, share of a tap
  real replica_error = 0.0;    // 8-unit replica against 8 line units, share of a tap
  real aperture_ps   = 0.0;    // a flop reads its tap as crossed when FB comes this much after it

  // STAGE 1
  real unit1_mv      = 18.5;   // V1 step of a one-tap P2 pair
  real gain_error    = 0.0;    // one-tap residual step over the unit step, less one
  real offset_c      = 0.5;    // effective residual offset, units
  real vt_mv         = 46.0;   // VREFH - VREF and VREF - VREFL
  real leak1         = 0.0;    // share of V1 - VREF lost in a cycle with the pump firing
  real range1_mv     = 200.0;  // linear range of the pump about VREF
  real offset_l_mv   = 0.0;    // comparator input offsets
  real offset_m_mv   = 0.0;
  real offset_h_mv   = 0.0;
  real noise1_mv     = 0.0;    // rms pump noise of one P0 or P2 event, on V1

  // STAGE 2
  real offset_follower_mv = 0.0;
  real ratio_cs_cf   = 0.5;    // V2 step per volt of V1F - VREF sampled
  real stage2_sign   = 1.0;    // 1 where XFER lowers V2 by the sample, as built
  real unit2_mv      = 18.5;   // V2 step of pump 2
  real constant2_mv  = 0.0;    // constant charge of a stage 2 cycle, on V2
  real leak2         = 0.0;    // share of V2 - VREF lost in a cycle
  real range2_mv     = 300.0;  // linear range of the integrator about VREF
  real offset_ota_mv = 0.0;
  real offset_cmp2_mv = 0.0;
  real ktc_mv        = 0.0;    // rms sampled noise on Cs, as V1F
  real noise2_mv     = 0.0;    // rms pump 2 noise of one event, on V2

  // SEQUENCE AND DRAWS
  integer hold_cycles = 16;
  integer seed = 1;
  real    interval = 8.0;      // FB after REF in tap delays, set by the bench each cycle

  // STATE
  real tap_time [0:24];        // tap crossings after REF, ps
  real replica_ps;
  real v1, v2, sampled;
  integer held_cycles;
  integer d1_removed;          // D1 whose units the last P2 pair removed
  logic d2_decided;

  // Unit normal draw from the model's own seeded sequence
  function real gauss;
    input integer unused;
    gauss = $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  // Draw the line once, at the first enable.
  task automatic build_line;
    integer tap;
    tap_time[0] = 0.0;
    for (tap = 1; tap <= 24; tap++)
      tap_time[tap] = tap_time[tap-1] + tap_ps * (1.0 + tap_sigma * gauss(0));
    replica_ps = 8.0 * tap_ps * (1.0 + replica_error / 8.0);
  endtask

  function automatic real clip(input real value, input real limit);
    clip = value > limit ? limit : (value < -limit ? -limit : value);
  endfunction

  initial begin
    therm = '0;
    {cmp_l, cmp_m, cmp_h} = 3'b110;
    d1_select = 4'b0100;
    d2 = 1'b0;
    d2_decided = 1'b0;
    hold = 1'b1;
    v1 = 0.0;
    v2 = 0.0;
    sampled = 0.0;
    held_cycles = 0;
    d1_removed = 0;
  end

  always @(negedge enable) begin
    hold = 1'b1;
    held_cycles = 0;
    therm = '0;
    d2 = 1'b0;
  end

  always @(posedge enable) build_line;

  always @(posedge ref_clk) if (enable) begin : conversion
    real fb_ps, pulse_ps, removed_ps;
    integer coarse, d1, tap;

    // P3 of the last cycle ends with D2
    d2 = d2_decided;

    // HOLD
    if (held_cycles < hold_cycles) begin
      held_cycles++;
      hold = 1'b1;
    end else begin
      hold = 1'b0;
    end

    // P0: COARSE CODE AND RESIDUAL
    fb_ps = interval * tap_ps;
    coarse = 0;
    for (tap = 1; tap <= 16; tap++) begin
      therm[tap-1] = fb_ps > tap_time[tap] + aperture_ps;
      if (therm[tap-1]) coarse = tap;
    end
    // A is tap k+8, B is FB through the replica, so the segment against the replica adds to the pulse.
    pulse_ps = fb_ps - tap_time[coarse] - (tap_time[coarse+8] - tap_time[coarse] - replica_ps);
    v1 += unit1_mv * ((1.0 + gain_error) * pulse_ps / tap_ps + offset_c) + noise1_mv * gauss(0);
    v1 = clip(v1, range1_mv);

    // P1: COMPARATORS L, M AND H
    cmp_l = v1 > -vt_mv + offset_l_mv;
    cmp_m = v1 > offset_m_mv;
    cmp_h = v1 > vt_mv + offset_h_mv;
    d1_select = {cmp_m & cmp_h, cmp_m & !cmp_h, !cmp_m & cmp_l, !cmp_m & !cmp_l};
    case (d1_select)
      4'b0001: d1 = -1;
      4'b0100: d1 = 1;
      4'b1000: d1 = 2;
      default: d1 = 0;
    endcase
    d1_removed = d1;

    // P2: REMOVAL, A = tap 16 and B = tap 8 + D1 through the replica
    removed_ps = tap_time[8+d1] - tap_time[8] + replica_ps - (tap_time[16] - tap_time[8]);
    v1 -= unit1_mv * removed_ps / tap_ps + noise1_mv * gauss(0);
    v1 = clip(v1 * (1.0 - leak1), range1_mv);

    // P2: STAGE 2 TAKES CS AND ITS OWN PUMP
    v2 -= stage2_sign * ratio_cs_cf * sampled;
    v2 += (d2 ? -unit2_mv : unit2_mv) + constant2_mv + noise2_mv * gauss(0);
    v2 = clip(v2 * (1.0 - leak2), range2_mv);

    // P3: CS SAMPLES V1F, COMPARATOR 2 DECIDES
    // The OTA's offset moves the summing node, so Cs delivers V1F less that offset.
    sampled = v1 + offset_follower_mv - offset_ota_mv + ktc_mv * gauss(0);
    d2_decided = v2 > offset_cmp2_mv;

    if (hold) begin
      v1 = 0.0;
      v2 = 0.0;
      sampled = offset_follower_mv - offset_ota_mv;
    end
  end

endmodule
