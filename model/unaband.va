// UNABAND behavioural model: bias, input stage, active-inductor tank and output, as equations
`include "constants.vams"
`include "disciplines.vams"

module unaband(VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2);
  inout VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2;
  electrical VDD, VSS, VMID, PIN, OUT, TUNE0, TUNE1, TUNE2;
  electrical tank, coil;

  // bias: Iref = (n_s/n_b) VT ln K / R(T), I0 = Iref (7 + 3 code)/7
  parameter real ratio_lnk = 2.64 from (0:inf);        // (n_s/n_b) ln K, K = 8
  parameter real r_bias = 270e3 from (0:inf);          // bias resistor at tnom
  parameter real tc_bias = 0.51e-3;                    // its first-order tempco, 1/K
  parameter real tnom = 27;
  parameter real i_self = 1.1e-6 from [0:inf);         // the bias's own supply current
  parameter real n_supply = 17.5 from [0:inf);         // supply current in units of I0, OUT's standing current included

  // conveyors: RX = k VT / Id, with k, beta and gzx from the conveyor bench
  parameter real k0 = 1.22 from (0:inf);
  parameter real k1 = 0.11;                            // change of k per uA of I0
  parameter real beta = 0.822 from (0:inf);            // follower's Y to X gain
  parameter real gzx = 0.995 from (0:inf);             // |iZ/iX|
  parameter real x_sink = 0.5 from [0:inf);            // conveyor 2's X sink over I0, at IN's level
  parameter real nc_sink = 1.25 from (0:inf);          // I3 over I0
  // buffer: c' into C1, and the output gain g
  parameter real cp = 1.295 from (0:inf);
  parameter real gout = 3.19 from (0:inf);
  // input stage: PIN held at vpin through zin, a fraction r of the input into the tank, and a copy
  // of copy_dc I0 that the tank's node sinks
  parameter real vpin0 = 0.51;
  parameter real vpin1 = 0.012;                        // change of vpin per code
  parameter real zin0 = 2.26e3 from (0:inf);           // zin = zin0 Iref / I0
  parameter real r0 = 0.327 from (0:inf);
  parameter real r1 = -0.0004;                         // change of r per code
  parameter real copy_dc = 0.49 from [0:inf);
  // capacitors: units of the core's MIM array and the drawn wiring on C1 (NC) and C2 (IN)
  parameter real c_unit = 1.11e-12 from (0:inf);
  parameter real n_c1 = 2 from (0:inf);
  parameter real n_c2 = 50 from (0:inf);
  parameter real c_wire1 = 0.1e-12 from [0:inf);
  parameter real c_wire2 = 0.57e-12 from [0:inf);
  // TUNE pins' logic threshold is VDD/2; vs sets how sharp the smooth decode is
  parameter real vs = 0.02 from (0:inf);
  localparam real rn = 1e6;

  (* desc = "decoded TUNE code" *) real code;
  (* desc = "core bias current I0", units = "A" *) real i0;
  (* desc = "centre frequency", units = "Hz" *) real f0;
  (* desc = "quality factor" *) real q;
  (* desc = "peak gain Iout/Iin" *) real h0;

  real vt, tk, iref, b0, b1, b2, k, id1, id2, rx1, rx2, c1, c2, ind, g, r, vpin, zin, iin, ix2;

  analog begin
    tk = $temperature;
    vt = `P_K * tk / `P_Q;

    // TUNE decode
    b0 = 0.5 * (1 + tanh((V(TUNE0, VSS) - 0.5 * V(VDD, VSS)) / vs));
    b1 = 0.5 * (1 + tanh((V(TUNE1, VSS) - 0.5 * V(VDD, VSS)) / vs));
    b2 = 0.5 * (1 + tanh((V(TUNE2, VSS) - 0.5 * V(VDD, VSS)) / vs));
    code = b0 + 2 * b1 + 4 * b2;

    // bias
    iref = ratio_lnk * vt / (r_bias * (1 + tc_bias * (tk - tnom - `P_CELSIUS0)));
    i0 = iref * (7 + 3 * code) / 7;

    // follower currents: conveyor 2 carries what keeps C1's node at I3, conveyor 1 the rest of
    // IN's sinks, conveyor 1's of twice the X sink's units and the input stage's copy
    id2 = nc_sink * i0 / (gzx * cp);
    id1 = (3 * x_sink + copy_dc) * i0 - id2;
    k = k0 + k1 * i0 / 1e-6;
    rx1 = k * vt / id1;
    rx2 = k * vt / id2;

    // tank: C2 at IN against the grounded active inductor L = RX1 RX2 C1 / (beta gzx c')
    c1 = n_c1 * c_unit + c_wire1;
    c2 = n_c2 * c_unit + c_wire2;
    ind = rx1 * rx2 * c1 / (beta * gzx * cp);
    g = 1 / rx1 + 1 / rx2;
    f0 = 1 / (`M_TWO_PI * sqrt(ind * c2));
    q = sqrt(c2 / ind) / g;

    // input stage
    r = r0 + r1 * code;
    vpin = vpin0 + vpin1 * code;
    zin = zin0 * iref / i0;
    h0 = r * gout * gzx / (rx2 * g);

    I(PIN, VSS) <+ (V(PIN, VSS) - vpin) / zin;
    iin = (V(PIN, VSS) - vpin) / zin;

    // tank and inductor; coil's voltage is the inductor's current times rn
    I(tank) <+ c2 * ddt(V(tank)) + g * V(tank) + V(coil) / rn - r * iin;
    I(coil) <+ ddt(ind * V(coil) / rn) / rn - V(tank) / rn;
    ix2 = V(tank) / rx2;

    // output: standing current and the signal through conveyor 2, the buffer and the output gain
    I(VDD, OUT) <+ gout * nc_sink * i0 / cp + gout * gzx * ix2;
    I(VDD, VSS) <+ i_self + n_supply * i0 - gout * nc_sink * i0 / cp;
  end
endmodule
