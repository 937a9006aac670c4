// Ladlux behavioural model
`include "disciplines.vams"
`include "constants.vams"

module ladlux(AVDD, AVSS, IN_P, IN_N, OUT_P, OUT_N, IREF, RANGE);
  inout AVDD, AVSS, IN_P, IN_N, OUT_P, OUT_N, IREF, RANGE;
  electrical AVDD, AVSS, IN_P, IN_N, OUT_P, OUT_N, IREF, RANGE;

  // Internal states hold currents as volts across SCALE.
  electrical rgc1, rgc2, sens1, sens2, fast1, fast2, follower, vc;

  // trim code and range threshold
  (* type="instance" *) parameter integer code = 14 from [0:31];
  parameter real range_threshold = 0.6;

  // inputs: RGC input resistance, bias level and pads
  parameter real rin = 100 from (0:inf);
  parameter real vin = 1.15;
  parameter real cpad = 150e-15 from [0:inf);

  // RGC current gain: a zero and a complex pole pair
  parameter real h0 = 1;
  parameter real fz = 40e6 from (0:inf);
  parameter real fp = 45e6 from (0:inf);
  parameter real qp = 0.8 from (0:inf);

  // closed-loop transimpedance at code 14 and the trim law, per range
  parameter real zt_sens = 1e5 from (0:inf);
  parameter real fn_sens = 15e6 from (0:inf);
  parameter real zeta_sens = 0.7 from (0:inf);
  parameter real rf_sens = 50e3 from (0:inf);
  parameter real step_sens = 560 from [0:inf);
  parameter real zt_fast = 1e4 from (0:inf);
  parameter real fn_fast = 50e6 from (0:inf);
  parameter real zeta_fast = 0.7 from (0:inf);
  parameter real rf_fast = 5e3 from (0:inf);
  parameter real step_fast = 56 from [0:inf);

  // rejection loop: error amplifier per range, integrator, rejection pair
  parameter real gm_sens = 0.1e-6;
  parameter real gm_fast = 1e-6;
  parameter real cint = 20e-12 from (0:inf);
  parameter real grej = 100e-6;

  // followers: gain, pole, output resistance, common mode and swing
  parameter real abuf = 0.97 from (0:inf);
  parameter real tbuf = 0.4e-9 from [0:inf);
  parameter real rout = 400 from (0:inf);
  parameter real vout_cm = 0.9;
  parameter real vout_high = 1.5;
  parameter real vout_low = 0.4;

  // input noise density per range, supply current, reference load
  parameter real noise_sens = 2e-12 from [0:inf);
  parameter real noise_fast = 5e-12 from [0:inf);
  parameter real idd = 1.6e-3 from [0:inf);
  parameter real riref = 100e3 from (0:inf);

  localparam real SCALE = 1e4;
  localparam real VC_SCALE = 1e6;

  real fast, scale, zt, wn, wz, wpp;
  real iin, irgc, iy, vsens, vfast, vd, half, swing, density;

  analog begin
    // range select, smooth so that a range change stays continuous
    fast = 0.5 * (1 + tanh((V(RANGE, AVSS) - range_threshold) / 0.02));

    // inputs
    I(IN_P, AVSS) <+ (V(IN_P, AVSS) - vin) / rin + cpad * ddt(V(IN_P, AVSS));
    I(IN_N, AVSS) <+ (V(IN_N, AVSS) - vin) / rin + cpad * ddt(V(IN_N, AVSS));
    iin = ((V(IN_N, AVSS) - vin) - (V(IN_P, AVSS) - vin)) / (2 * rin);
    density = sqrt((1 - fast) * noise_sens * noise_sens + fast * noise_fast * noise_fast);
    I(IN_P, IN_N) <+ white_noise(density * density, "input");

    // rejection pair steered by the integrator
    irgc = iin + grej / h0 * V(vc);

    // RGC current gain: x'' / wp^2 + x' / (qp wp) + x = u, out = h0 (x + x' / wz)
    wz = `M_TWO_PI * fz;
    wpp = `M_TWO_PI * fp;
    I(rgc1) <+ ddt(V(rgc1)) / wpp - V(rgc2);
    I(rgc2) <+ ddt(V(rgc2)) / wpp + V(rgc1) + V(rgc2) / qp - SCALE * irgc;
    iy = h0 * (V(rgc1) + V(rgc2) * wpp / wz) / SCALE;

    // sensitive range: Zt (1 + 2 zeta s / wn + s^2 / wn^2) = zt Rf / Rf14, wn^2 in proportion to 1 / Rf
    // Each code multiplies Rf by the ratio of code 15 to code 14.
    scale = pow((rf_sens + step_sens) / rf_sens, code - 14);
    zt = zt_sens * scale;
    wn = `M_TWO_PI * fn_sens / sqrt(scale);
    I(sens1) <+ ddt(V(sens1)) / wn - V(sens2);
    I(sens2) <+ ddt(V(sens2)) / wn + V(sens1) + 2 * zeta_sens * V(sens2) - SCALE * iy;
    vsens = -zt * V(sens1) / SCALE;

    // fast range, the same equations
    scale = pow((rf_fast + step_fast) / rf_fast, code - 14);
    zt = zt_fast * scale;
    wn = `M_TWO_PI * fn_fast / sqrt(scale);
    I(fast1) <+ ddt(V(fast1)) / wn - V(fast2);
    I(fast2) <+ ddt(V(fast2)) / wn + V(fast1) + 2 * zeta_fast * V(fast2) - SCALE * iy;
    vfast = -zt * V(fast1) / SCALE;

    // followers with their swing limits
    I(follower) <+ tbuf * ddt(V(follower)) + V(follower) - abuf * ((1 - fast) * vsens + fast * vfast);
    vd = V(follower);
    swing = min(vout_high - vout_cm, vout_cm - vout_low);
    half = swing * tanh(0.5 * vd / swing);
    I(OUT_P, AVSS) <+ (V(OUT_P, AVSS) - (vout_cm + half)) / rout;
    I(OUT_N, AVSS) <+ (V(OUT_N, AVSS) - (vout_cm - half)) / rout;

    // integrator: Cint dVC/dt = Gm (OUT_P - OUT_N), scaled to microamps
    I(vc) <+ VC_SCALE * (cint * ddt(V(vc)) - ((1 - fast) * gm_sens + fast * gm_fast) * V(OUT_P, OUT_N));

    // supply and reference
    I(AVDD, AVSS) <+ idd;
    I(IREF, AVSS) <+ V(IREF, AVSS) / riref;
  end
endmodule
