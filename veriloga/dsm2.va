// Behavioural model of the second-order 1-bit fully differential SC delta-sigma modulator
// (CIFB, Boser-Wooley: two delaying SC integrators), same equations as
// src/icicle/analysis/dsm.py, as an analog block driven by its clock pin.
//
//   v[n]    = sgn(y2[n] - comp_offset)   (hysteresis comp_hyst: keeps v[n-1] inside the band)
//   y1[n+1] = p1*y1[n] + g1*a1*(u[n] + e1[n] - v[n]*(1+d1))          - settling error
//   y2[n+1] = p2*y2[n] + g2*(a2*(y1[n] + e2[n]) - b2*v[n]*(1+d2))     - settling error
//
// u = (V(inp)-V(inn)) / (V(vrefp)-V(vrefn)): all states are in units of the differential
// reference Vref.  e1, e2: white input-referred noise per sample (kT/C of the sampling and DAC
// caps + sampled OTA white noise), variance computed from the parameters exactly as in dsm.py.
//
// Why no events / no Verilog-A variables as memory: OpenVAF evaluates the module without
// persistent variables between timepoints and does not implement @(cross) or $rdist_*.  The
// loop state therefore lives in internal nodes, as charge on a capacitor (master-slave
// track-and-hold pairs switched by the clock):
//   clk high (phase A): masters y1m, y2m, bm track the next state computed from the slaves;
//   clk low  (phase B): slaves y1s, y2s, bs track the masters.
// The random numbers are a counter-based generator: a nonlinear hash of (clock index, seed,
// stream), the clock index being floor($abstime*fs + 0.25) (the clock starts at t = 0).
// Output: bit = vdd when v = +1, vss when v = -1; it follows the slave, i.e. bit of cycle n
// is valid from (n+0.5)/fs to (n+1.5)/fs.
`include "constants.vams"
`include "disciplines.vams"

module dsm2(vdd, vss, inp, inn, clk, bit, vrefp, vrefn, vcm);
inout vdd, vss, inp, inn, clk, bit, vrefp, vrefn, vcm;
electrical vdd, vss, inp, inn, clk, bit, vrefp, vrefn, vcm;
electrical y1m, y2m, bm, y1s, y2s, bs;

// loop coefficients
parameter real fs = 2.56e6 from (0:inf);
parameter real a1 = 0.25;
parameter real a2 = 0.5;
parameter real b2 = 0.25;
// capacitors (F); 0 = no kT/C noise from that integrator / DAC cap
parameter real cs1 = 0 from [0:inf);
parameter real cd1 = 0 from [0:inf);
parameter real cs2 = 0 from [0:inf);
parameter real cd2 = 0 from [0:inf);
parameter real cp1 = 0 from [0:inf);
parameter real cp2 = 0 from [0:inf);
parameter real temp_k = 300.15 from (0:inf);
// OTAs: DC gain (0 = infinite), GBW (Hz, 0 = infinite), feedback factor, differential slew
// rate (V/s, 0 = infinite), white input-referred density (V^2/Hz, differential)
parameter real gain1 = 0 from [0:inf);
parameter real gain2 = 0 from [0:inf);
parameter real gbw1 = 0 from [0:inf);
parameter real gbw2 = 0 from [0:inf);
parameter real beta1 = 1 from (0:inf);
parameter real beta2 = 1 from (0:inf);
parameter real sr1 = 0 from [0:inf);
parameter real sr2 = 0 from [0:inf);
parameter real t_settle = 0 from [0:inf);   // 0: 0.4/fs
parameter real ota_psd1 = 0 from [0:inf);
parameter real ota_psd2 = 0 from [0:inf);
// comparator (Vref units at y2), DAC mismatch, integrator clipping (0 = none)
parameter real comp_offset = 0;
parameter real comp_hyst = 0 from [0:inf);
parameter real d1 = 0;
parameter real d2 = 0;
parameter real y_clip = 0 from [0:inf);
// noise generator
parameter real seed = 1 from [0:1e6];
parameter real noise_on = 1 from [0:1];
// track-and-hold of the state nodes: C (F), on conductance (S), hold leak (S)
parameter real c_hold = 1e-12 from (0:inf);
parameter real g_on = 1e-2 from (0:inf);
parameter real g_leak = 1e-18 from [0:inf);

`define HP 67108859.0

analog function real hashp;
  input x;
  real x;
  real z;
  begin
    z = x - floor(x / `HP) * `HP;
    z = z * z + 1234567.0;  z = z - floor(z / `HP) * `HP;
    z = z * 40503.0 + 1234567.0;  z = z - floor(z / `HP) * `HP;
    z = z * z + 7654321.0;  z = z - floor(z / `HP) * `HP;
    z = z * 40503.0 + 7654321.0;  z = z - floor(z / `HP) * `HP;
    z = z * z + 3141592.0;  z = z - floor(z / `HP) * `HP;
    z = z * 40503.0 + 3141592.0;  z = z - floor(z / `HP) * `HP;
    z = z * z + 2718281.0;  z = z - floor(z / `HP) * `HP;
    z = z * 40503.0 + 2718281.0;  z = z - floor(z / `HP) * `HP;
    hashp = z;
  end
endfunction

analog function real gauss;   // standard normal from (index, seed, stream), Box-Muller
  input k, sd, stream;
  real k, sd, stream;
  real b, u1, u2;
  begin
    b = k * 4.0 + stream * 2.0 + sd * 1000003.0;
    u1 = (hashp(b) + 0.5) / `HP;
    u2 = (hashp(b + 1.0) + 0.5) / `HP;
    gauss = sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2);
  end
endfunction

// settling error of a demanded step dy (Vref units): linear / slew-then-linear / slew only
analog function real settle_err;
  input dy, tau, srv, ts;
  real dy, tau, srv, ts;
  real a, knee, tsl, e;
  begin
    a = abs(dy);
    if (tau <= 0 && srv <= 0)
      e = 0.0;
    else begin
      knee = (srv > 0) ? srv * tau : 1e300;
      if (a <= knee)
        e = (tau > 0) ? a * exp(-ts / tau) : 0.0;
      else begin
        tsl = (a - knee) / srv;
        if (tsl >= ts)
          e = a - srv * ts;
        else
          e = (tau > 0) ? knee * exp(-(ts - tsl) / tau) : 0.0;
      end
    end
    settle_err = (dy > 0) ? e : -e;
  end
endfunction

real vr, u, y1, y2, vp, v, d, hh, kidx, kt, var1, var2, e1, e2;
real r, p1, g1, p2, g2, ci1, ci2, ts, tau1, tau2, srv1, srv2, dy1, dy2, n1, n2;
real sa, clkmid;

analog begin
  kt = `P_K * temp_k;
  vr = V(vrefp, vrefn);
  if (vr < 1e-3) vr = 1e-3;   // first Newton iterate (all nodes 0): no division by 0
  u = V(inp, inn) / vr;
  y1 = V(y1s);
  y2 = V(y2s);
  vp = (V(bs) >= 0) ? 1.0 : -1.0;
  // comparator with offset and hysteresis
  hh = comp_hyst / 2;
  d = y2 - comp_offset;
  if (d > hh) v = 1.0;
  else if (d < -hh) v = -1.0;
  else v = vp;
  // integrator leakage and gain error (finite OTA gain)
  ci1 = (cs1 > 0) ? cs1 / a1 : 1.0;
  ci2 = (cs2 > 0) ? cs2 / a2 : 1.0;
  if (gain1 > 0) begin
    r = (1 + (((cs1 > 0) ? cs1 : a1) + cp1) / ci1) / gain1;
    p1 = (1 + 1 / gain1) / (1 + r);  g1 = 1 / (1 + r);
  end else begin p1 = 1; g1 = 1; end
  if (gain2 > 0) begin
    r = (1 + (((cs2 > 0) ? cs2 : a2) + cp2) / ci2) / gain2;
    p2 = (1 + 1 / gain2) / (1 + r);  g2 = 1 / (1 + r);
  end else begin p2 = 1; g2 = 1; end
  // white noise per sample (Vref^2): kT/C + sampled OTA white noise
  var1 = 0; var2 = 0;
  if (cs1 > 0) var1 = (4 * kt / cs1 + ((cd1 > 0) ? 4 * kt * cd1 / (cs1 * cs1) : 0)) / (vr * vr);
  if (cs2 > 0) var2 = (4 * kt / cs2 + ((cd2 > 0) ? 4 * kt * cd2 / (cs2 * cs2) : 0)) / (vr * vr);
  if (ota_psd1 > 0 && gbw1 > 0 && cs1 > 0)
    var1 = var1 + ota_psd1 * `M_PI / 2 * beta1 * gbw1 * pow((cs1 + cp1) / cs1, 2) / (vr * vr);
  if (ota_psd2 > 0 && gbw2 > 0 && cs2 > 0)
    var2 = var2 + ota_psd2 * `M_PI / 2 * beta2 * gbw2 * pow((cs2 + cp2) / cs2, 2) / (vr * vr);
  kidx = floor($abstime * fs + 0.25);
  n1 = 0; n2 = 0;
  if (noise_on > 0.5) begin
    if (var1 > 0) n1 = sqrt(var1) * gauss(kidx, seed, 0.0);
    if (var2 > 0) n2 = sqrt(var2) * gauss(kidx, seed, 1.0);
  end
  // next state
  dy1 = a1 * g1 * (u + n1) - a1 * g1 * (1 + d1) * v + (p1 - 1) * y1;
  dy2 = a2 * g2 * (y1 + n2) - b2 * g2 * (1 + d2) * v + (p2 - 1) * y2;
  ts = (t_settle > 0) ? t_settle : 0.4 / fs;
  tau1 = (gbw1 > 0) ? 1 / (2 * `M_PI * beta1 * gbw1) : 0;
  tau2 = (gbw2 > 0) ? 1 / (2 * `M_PI * beta2 * gbw2) : 0;
  srv1 = (sr1 > 0) ? sr1 / vr : 0;
  srv2 = (sr2 > 0) ? sr2 / vr : 0;
  dy1 = dy1 - settle_err(dy1, tau1, srv1, ts);
  dy2 = dy2 - settle_err(dy2, tau2, srv2, ts);
  e1 = y1 + dy1;
  e2 = y2 + dy2;
  if (y_clip > 0) begin
    e1 = min(max(e1, -y_clip), y_clip);
    e2 = min(max(e2, -y_clip), y_clip);
  end
  // master-slave track-and-hold of the state (phase A: clk high, phase B: clk low)
  clkmid = (V(vdd) + V(vss)) / 2;
  sa = (V(clk) > clkmid) ? 1.0 : 0.0;
  I(y1m) <+ c_hold * ddt(V(y1m)) + g_leak * V(y1m) + sa * g_on * (V(y1m) - e1);
  I(y2m) <+ c_hold * ddt(V(y2m)) + g_leak * V(y2m) + sa * g_on * (V(y2m) - e2);
  I(bm)  <+ c_hold * ddt(V(bm))  + g_leak * V(bm)  + sa * g_on * (V(bm) - v);
  I(y1s) <+ c_hold * ddt(V(y1s)) + g_leak * V(y1s) + (1 - sa) * g_on * (V(y1s) - V(y1m));
  I(y2s) <+ c_hold * ddt(V(y2s)) + g_leak * V(y2s) + (1 - sa) * g_on * (V(y2s) - V(y2m));
  I(bs)  <+ c_hold * ddt(V(bs))  + g_leak * V(bs)  + (1 - sa) * g_on * (V(bs) - V(bm));
  V(bit) <+ (V(bs) >= 0) ? V(vdd) : V(vss);
end
endmodule
