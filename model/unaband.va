// UNABAND behavioural models: bias, input stage, active-inductor tanks and output, as equations
`include "constants.vams"
`include "disciplines.vams"

// Both filters' blocks, parameters and equations
`define BLOCK_PARAMETERS \
  // bias: Iref = (n_s/n_b) VT ln K / R(T), I0 = Iref (7 + 3 code)/7 \
  parameter real ratio_lnk = 2.64 from (0:inf);        // (n_s/n_b) ln K, K = 8 \
  parameter real r_bias = 270e3 from (0:inf);          // bias resistor at tnom \
  parameter real tc_bias = 0.51e-3;                    // its first-order tempco, 1/K \
  parameter real tnom = 27; \
  parameter real i_self = 1.1e-6 from [0:inf);         // the bias's own supply current \
  // conveyors: RX = k VT / Id, with k, beta and gzx from the conveyor bench \
  parameter real beta = 0.822 from (0:inf);            // follower's Y to X gain \
  parameter real gzx = 0.995 from (0:inf);             // |iZ/iX| \
  parameter real x_sink = 0.5 from [0:inf);            // conveyor 2's X sink over the core's bias, at IN's level \
  parameter real nc_sink = 1.25 from (0:inf);          // I3 over the core's bias \
  // buffer: c' into C1, and the output gain g \
  parameter real cp = 1.295 from (0:inf); \
  parameter real gout = 3.19 from (0:inf); \
  // input stage: PIN held at vpin through zin, a fraction r of the input into the tank, and a \
  // copy of copy_dc I0 that the tank's node sinks \
  parameter real vpin0 = 0.51; \
  parameter real vpin1 = 0.012;                        // change of vpin per code \
  parameter real zin0 = 2.26e3 from (0:inf);           // zin = zin0 Iref / I0 \
  parameter real r0 = 0.327 from (0:inf); \
  parameter real r1 = -0.0004;                         // change of r per code \
  parameter real copy_dc = 0.49 from [0:inf); \
  // capacitors: units of the core's MIM array and the drawn wiring on C1 (NC) and C2 (IN) \
  parameter real c_unit = 1.11e-12 from (0:inf); \
  parameter real n_c1 = 2 from (0:inf); \
  parameter real n_c2 = 50 from (0:inf); \
  parameter real c_wire1 = 0.1e-12 from [0:inf); \
  parameter real c_wire2 = 0.57e-12 from [0:inf); \
  // TUNE pins' logic threshold is VDD/2; vs sets how sharp the smooth decode is \
  parameter real vs = 0.02 from (0:inf); \
  localparam real rn = 1e6;

// TUNE decode and bias
`define BIAS \
  tk = $temperature; \
  vt = `P_K * tk / `P_Q; \
  b0 = 0.5 * (1 + tanh((V(TUNE0, VSS) - 0.5 * V(VDD, VSS)) / vs)); \
  b1 = 0.5 * (1 + tanh((V(TUNE1, VSS) - 0.5 * V(VDD, VSS)) / vs)); \
  b2 = 0.5 * (1 + tanh((V(TUNE2, VSS) - 0.5 * V(VDD, VSS)) / vs)); \
  code = b0 + 2 * b1 + 4 * b2; \
  iref = ratio_lnk * vt / (r_bias * (1 + tc_bias * (tk - tnom - `P_CELSIUS0))); \
  i0 = iref * (7 + 3 * code) / 7; \
  c1 = n_c1 * c_unit + c_wire1; \
  c2 = n_c2 * c_unit + c_wire2;

// One core on bias current ib, whose IN the stage in front sinks isx more, with its followers'
// k. Conveyor 2 carries what keeps C1's node at I3, conveyor 1 the rest of IN's sinks: its own of
// twice the X sink's units, conveyor 2's X sink and isx. The tank is C2 at IN against the
// grounded active inductor L = RX1 RX2 C1 / (beta gzx c').
`define CORE(ib, isx, k, rx1, rx2, ind, g, f0, q) \
  id2 = nc_sink * (ib) / (gzx * cp); \
  id1 = 3 * x_sink * (ib) + (isx) - id2; \
  rx1 = (k) * vt / id1; \
  rx2 = (k) * vt / id2; \
  ind = rx1 * rx2 * c1 / (beta * gzx * cp); \
  g = 1 / rx1 + 1 / rx2; \
  f0 = 1 / (`M_TWO_PI * sqrt(ind * c2)); \
  q = sqrt(c2 / ind) / g;

// The core's tank and inductor, driven by iin; coil's voltage is the inductor's current times rn
`define TANK(tank, coil, ind, g, iin) \
  I(tank) <+ c2 * ddt(V(tank)) + (g) * V(tank) + V(coil) / rn - (iin); \
  I(coil) <+ ddt((ind) * V(coil) / rn) / rn - V(tank) / rn;

// The core's output: the standing current, and the signal through conveyor 2, the buffer and
// the output gain
`define CORE_OUT(ib, tank, rx2) (gout * nc_sink * (ib) / cp + gout * gzx * V(tank) / (rx2))

// Input stage: PIN held at vpin through zin; iin is the input current
`define INPUT_STAGE \
  r = r0 + r1 * code; \
  vpin = vpin0 + vpin1 * code; \
  zin = zin0 * iref / i0; \
  I(PIN, VSS) <+ (V(PIN, VSS) - vpin) / zin; \
  iin = (V(PIN, VSS) - vpin) / zin;

module unaband(VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2);
  inout VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2;
  electrical VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2;
  electrical tank, coil;

  `BLOCK_PARAMETERS
  parameter real n_supply = 17.5 from [0:inf);         // supply current in units of I0, OUT's standing current included
  // followers' k, a straight line in I0 over the conveyor bench's codes
  parameter real k0 = 1.22 from (0:inf);
  parameter real k1 = 0.11;                            // change of k per uA of I0

  (* desc = "decoded TUNE code" *) real code;
  (* desc = "core bias current I0", units = "A" *) real i0;
  (* desc = "centre frequency", units = "Hz" *) real f0;
  (* desc = "quality factor" *) real q;
  (* desc = "peak gain Iout/Iin" *) real h0;

  real vt, tk, iref, b0, b1, b2, k, id1, id2, rx1, rx2, c1, c2, ind, g, r, vpin, zin, iin;

  analog begin
    `BIAS
    `INPUT_STAGE

    // the core on I0, its IN sunk by the input stage's copy
    k = k0 + k1 * i0 / 1e-6;
    `CORE(i0, copy_dc * i0, k, rx1, rx2, ind, g, f0, q)
    `TANK(tank, coil, ind, g, r * iin)
    h0 = r * gout * gzx / (rx2 * g);

    I(VDD, OUT) <+ `CORE_OUT(i0, tank, rx2);
    I(VDD, VSS) <+ i_self + n_supply * i0 - gout * nc_sink * i0 / cp;
  end
endmodule

// Fourth order: core 1 on IBA = n_a I0, tuned above fc, and core 2 on IBB = n_b I0, tuned below.
// Core 1's IN is sunk by the input stage's copy on I0, whatever IBA is. The link takes core 1's
// output into a diode and copies it into core 2's IN. A slow sink shares the diode's current
// below its pole fp, so the link passes its gain above fp and link_share of core 1's output
// at DC, which is also the DC that it sinks from core 2's IN.
module unaband4(VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2);
  inout VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2;
  electrical VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2;
  electrical tank1, coil1, tank2, coil2, slow;

  `BLOCK_PARAMETERS
  parameter real n_supply = 30 from [0:inf);           // supply current in units of I0, OUT's standing current included
  // the two cores' bias currents over I0
  parameter real n_a = 1.3 from (0:inf);
  parameter real n_b = 0.8 from (0:inf);
  // followers' k = k_1ua + k_slope ln(I / 1 uA) at each core's bias current I. The cores run at
  // 0.8 and 1.3 I0, beyond the conveyor bench's span, where unaband's straight line in I0 moved
  // their f0 apart by 3 % from TUNE=0 to 7 at tt; the logarithm follows the bench within 0.2 %.
  parameter real k_1ua = 1.32 from (0:inf);
  parameter real k_slope = 0.059;
  // link: DC share of core 1's output, signal gain above fp, and fp = link_fp (I0 / 1 uA)^link_n
  parameter real link_share = 0.108 from (0:inf);
  parameter real link_gain0 = 1.19 from (0:inf);
  parameter real link_gain1 = 0.007;                   // change of the gain per code
  parameter real link_fp = 28e3 from (0:inf);          // the slow sink's pole at I0 = 1 uA
  parameter real link_n = 0.67 from [0:inf);

  (* desc = "decoded TUNE code" *) real code;
  (* desc = "bias current I0", units = "A" *) real i0;
  (* desc = "core 1's centre frequency", units = "Hz" *) real f0a;
  (* desc = "core 1's quality factor" *) real qa;
  (* desc = "core 2's centre frequency", units = "Hz" *) real f0b;
  (* desc = "core 2's quality factor" *) real qb;
  (* desc = "link's pole", units = "Hz" *) real fp;

  real vt, tk, iref, b0, b1, b2, id1, id2, c1, c2, r, vpin, zin, iin;
  real iba, ibb, rx1a, rx2a, inda, ga, rx1b, rx2b, indb, gb, gain, i1;

  analog begin
    `BIAS
    `INPUT_STAGE
    iba = n_a * i0;
    ibb = n_b * i0;

    // core 1
    `CORE(iba, copy_dc * i0, k_1ua + k_slope * ln(iba / 1e-6), rx1a, rx2a, inda, ga, f0a, qa)
    `TANK(tank1, coil1, inda, ga, r * iin)
    i1 = gout * gzx * V(tank1) / rx2a;

    // link: slow's voltage is core 1's output signal below fp, times rn
    gain = link_gain0 + link_gain1 * code;
    fp = link_fp * pow(i0 / 1e-6, link_n);
    I(slow) <+ (V(slow) / rn - i1) + ddt(V(slow) / rn) / (`M_TWO_PI * fp);

    // core 2, its IN sunk by the link's copy of core 1's standing output
    `CORE(ibb, link_share * gout * nc_sink * iba / cp, k_1ua + k_slope * ln(ibb / 1e-6),
          rx1b, rx2b, indb, gb, f0b, qb)
    `TANK(tank2, coil2, indb, gb, gain * (i1 - (1 - link_share / gain) * V(slow) / rn))

    I(VDD, OUT) <+ `CORE_OUT(ibb, tank2, rx2b);
    I(VDD, VSS) <+ i_self + n_supply * i0 - gout * nc_sink * ibb / cp;
  end
endmodule
