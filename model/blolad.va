// blolad_amp: Blolad's two gain stages about their bias point in one band, in place of the cells
// stage1, stage2, bias and ctl and of branch_lb's device and feedback MIM; for OpenVAF. Voltages and currents are increments about the whole
// amplifier's operating point at one corner; model/fit.py gives every parameter from block
// simulations there. The ladder, coils, coupling caps, gate feeds and the top's wires stay
// netlist elements around it. Equations: "Design Trade-offs and Limitations of a LC-Ladder and
// Capacitive Feedback LNA", eq. 9 (section 4), eq. 3 (section 3.2), eq. 11 (section 5.1).
//
// Drain current of each stage: its Taylor series about the bias in gate and drain voltage,
//     i = sum a_jk vgs^j vds^k, 1 <= j + k <= 3,  a10 = gm, a01 = go;
// a1..a3 of the gate are a10, a20, a30. Past the bias the series is taken in clamped voltages
// u = x/(1 + (x/X)^4)^(1/4) (X: xlo below the bias, xhi above; u = x + O(x^5), so the a_jk are
// still the Taylor terms at the bias) and carries higher gate terms fitted over the swing up to
// P1dB + 6 dB (model/fit.py, wide_fit):
//     i = sum a_jk u^j v^k + sum b_jk u^j v^k,  4 <= j + k <= 7, k <= 2;
// over the grid the b_jk follow cut-off and triode; beyond the clamps the current stops
// changing, never folding back as a bare polynomial does. The second-order products at f2 - f1
// and 2f that stage 1 makes at d1 reach g2 through Cc2 and mix there (design review R6): the
// network carries them.
// CF is inside cbc, fitted from the extracted stage1 cell: never added again.
// Noise: every source of the two stages, as drain currents with the gate held (eq. 11 in MOSFET
// form): each channel white, 4kT gamma gm, plus the kit's flicker term kf/f^ef, still 15 %
// of M1's channel noise at 1.6 GHz (tt); RL1, RL2 and Rd thermal. The gate feeds, RgM1,
// RgM2, the coils and the wires make their own noise as netlist elements.
// Stage 1 has one gate node, behind RgM1: the cell's bus (CF's plate) and M1's gates joined.
// RL1's current, V(d1)/rl1, returns to stage 1's supply net (sup1), not to the source net: on the
// source strap M1's drain current alone degenerates the stage. With sup1 and s1 joined, as in the
// block simulations, the current at d1 is the fitted series, unchanged.
// Two bands share d1: stage 1 is the selected band's input device (M1 on g1, or M1b on g1b), fitted
// from block simulations that hold the other branch deselected, and gx is that other branch's gate
// bus: its shunt switch on (rx, with its thermal noise, to the shunt's own return sx, which the
// top takes to that input's ground pin off stage 1's source strap), its gate capacitance (cx) and
// its capacitance to d1 (cxd: its feedback MIM and the off device's Cgd). The deselected device's
// drain junction and dummies at d1 are in cl1. The bench instantiates the module once a band,
// each with its band's fit, on that band's nodes.
`include "disciplines.vams"
`include "constants.vams"

module blolad_amp(g1, d1, s1, sup1, g2, d2, pk, s2, gx, sx);
    inout g1, d1, s1, sup1, g2, d2, pk, s2, gx, sx;
    electrical g1, d1, s1, sup1, g2, d2, pk, s2, gx, sx;

    // stage 1: M1, RL1, CF, CL1 (RL1 is in go1, to s1: vdd is AC ground)
    parameter real gm1 = 0.0;          // a10, S
    parameter real go1 = 0.0;          // a01: 1/go1 = RL1 || ro1, eq. 3's RL1 (vdd is AC ground, s1)
    parameter real a20_1 = 0.0, a11_1 = 0.0, a02_1 = 0.0;
    parameter real a30_1 = 0.0, a21_1 = 0.0, a12_1 = 0.0, a03_1 = 0.0;
    // stage 1 past the bias: gate terms to u^7, times v and v^2
    parameter real b40_1 = 0.0, b50_1 = 0.0, b60_1 = 0.0, b70_1 = 0.0;
    parameter real b31_1 = 0.0, b41_1 = 0.0, b51_1 = 0.0, b61_1 = 0.0;
    parameter real b22_1 = 0.0, b32_1 = 0.0, b42_1 = 0.0, b52_1 = 0.0;
    parameter real xlo1 = 1e3 from (0:inf), xhi1 = 1e3 from (0:inf);   // gate clamps, V
    parameter real ylo1 = 1e3 from (0:inf), yhi1 = 1e3 from (0:inf);   // drain clamps, V
    parameter real cgs1 = 0.0;         // Cpi1, F
    parameter real cbc = 0.0;          // CBC = Cgd1 + CF + drawn g1-d1 coupling
    parameter real cl1 = 0.0;          // CL1: everything at d1 to ground
    parameter real gamma1 = 0.0;       // M1's white channel noise factor
    parameter real kf1 = 0.0;          // M1's flicker noise at 1 Hz, A^2/Hz
    parameter real ef1 = 1.0;          // its frequency exponent
    parameter real rl1 = 1.0 from (0:inf);  // RL1 alone, d1 to sup1 (go1 holds it with ro1)
    // the deselected branch's gate bus
    parameter real rx = 1e9 from (0:inf);   // its shunt switch, on, to its return sx
    parameter real cx = 0.0;           // its gate bus to s1
    parameter real cxd = 0.0;          // its gate bus to d1: CF (or CFb) and the off device's Cgd
    // stage 2: M2, RL2 to pk, Rd across Lpk (pk to s2: vdd is AC ground)
    parameter real gm2 = 0.0;
    parameter real go2 = 0.0;          // 1/ro2
    parameter real a20_2 = 0.0, a11_2 = 0.0, a02_2 = 0.0;
    parameter real a30_2 = 0.0, a21_2 = 0.0, a12_2 = 0.0, a03_2 = 0.0;
    parameter real b40_2 = 0.0, b50_2 = 0.0, b60_2 = 0.0, b70_2 = 0.0;
    parameter real b31_2 = 0.0, b41_2 = 0.0, b51_2 = 0.0, b61_2 = 0.0;
    parameter real b22_2 = 0.0, b32_2 = 0.0, b42_2 = 0.0, b52_2 = 0.0;
    parameter real xlo2 = 1e3 from (0:inf), xhi2 = 1e3 from (0:inf);
    parameter real ylo2 = 1e3 from (0:inf), yhi2 = 1e3 from (0:inf);
    parameter real cgs2 = 0.0;         // Cpi2
    parameter real cgd2 = 0.0;         // Cmu2
    parameter real cd2 = 0.0;          // at d2 to ground
    parameter real cpk = 0.0;          // at pk to ground
    parameter real rl2 = 1.0 from (0:inf);
    parameter real rd = 1.0 from (0:inf);
    parameter real gamma2 = 0.0;       // M2's white channel noise factor
    parameter real kf2 = 0.0;          // M2's flicker noise at 1 Hz, A^2/Hz
    parameter real ef2 = 1.0;

    analog function real taylor3;      // sum a_jk x^j y^k, 1 <= j + k <= 3
        input x, y, a10, a01, a20, a11, a02, a30, a21, a12, a03;
        real x, y, a10, a01, a20, a11, a02, a30, a21, a12, a03;
        taylor3 = a10*x + a01*y + a20*x*x + a11*x*y + a02*y*y
                  + a30*x*x*x + a21*x*x*y + a12*x*y*y + a03*y*y*y;
    endfunction

    analog function real beyond;       // sum b_jk x^j y^k, 4 <= j + k <= 7, k <= 2
        input x, y, b40, b50, b60, b70, b31, b41, b51, b61, b22, b32, b42, b52;
        real x, y, b40, b50, b60, b70, b31, b41, b51, b61, b22, b32, b42, b52;
        beyond = x*x*x*(x*(b40 + x*(b50 + x*(b60 + x*b70)))
                        + y*(b31 + x*(b41 + x*(b51 + x*b61))))
                 + x*x*y*y*(b22 + x*(b32 + x*(b42 + x*b52)));
    endfunction

    analog function real clamp;        // x + O(x^5), to lo below 0 and hi above
        input x, lo, hi;
        real x, lo, hi, r;
        begin
            r = x/((x < 0) ? lo : hi);
            clamp = x/pow(1 + r*r*r*r, 0.25);
        end
    endfunction

    real vg1, vd1, vg2, vd2, u1, v1, u2, v2;

    analog begin
        vg1 = V(g1, s1);
        vd1 = V(d1, s1);
        vg2 = V(g2, s2);
        vd2 = V(d2, s2);
        u1 = clamp(vg1, xlo1, xhi1);
        v1 = clamp(vd1, ylo1, yhi1);
        u2 = clamp(vg2, xlo2, xhi2);
        v2 = clamp(vd2, ylo2, yhi2);

        // stage 1: gm1 into RL1 || ro1 with CL1, the pole of eq. 3 (1/(RL1 (CBC + CL1)))
        I(d1, s1) <+ taylor3(u1, v1, gm1, go1, a20_1, a11_1, a02_1, a30_1, a21_1, a12_1, a03_1)
                     + beyond(u1, v1, b40_1, b50_1, b60_1, b70_1, b31_1, b41_1, b51_1, b61_1,
                              b22_1, b32_1, b42_1, b52_1);
        I(d1, s1) <+ cl1*ddt(vd1);
        // RL1 to its own return: its share of go1 leaves the source net
        I(d1, s1) <+ -vd1/rl1;
        I(d1, sup1) <+ V(d1, sup1)/rl1;
        // eq. 9: the Miller branch CBC from g1 to d1, Cpi1 in parallel at the gate
        I(g1, d1) <+ cbc*ddt(V(g1, d1));
        I(g1, s1) <+ cgs1*ddt(vg1);
        // noise at d1: M1's channel (eq. 11: input noise 4kT gamma/gm1), RL1
        I(d1, s1) <+ white_noise(4*`P_K*$temperature*gamma1*gm1, "m1");
        I(d1, s1) <+ flicker_noise(kf1, ef1, "m1_flicker");
        I(d1, sup1) <+ white_noise(4*`P_K*$temperature/rl1, "rl1");
        // the deselected branch: held by its shunt, a capacitance to d1
        I(gx, sx) <+ V(gx, sx)/rx;
        I(gx, s1) <+ cx*ddt(V(gx, s1));
        I(gx, d1) <+ cxd*ddt(V(gx, d1));
        I(gx, sx) <+ white_noise(4*`P_K*$temperature/rx, "rx");

        // stage 2: gm2 into the shunt-peaked load, RL2 to pk, Lpk (netlist) || Rd to AC ground
        I(d2, s2) <+ taylor3(u2, v2, gm2, go2, a20_2, a11_2, a02_2, a30_2, a21_2, a12_2, a03_2)
                     + beyond(u2, v2, b40_2, b50_2, b60_2, b70_2, b31_2, b41_2, b51_2, b61_2,
                              b22_2, b32_2, b42_2, b52_2);
        I(d2, s2) <+ cd2*ddt(vd2);
        I(g2, d2) <+ cgd2*ddt(V(g2, d2));
        I(g2, s2) <+ cgs2*ddt(vg2);
        I(d2, pk) <+ V(d2, pk)/rl2;
        I(pk, s2) <+ V(pk, s2)/rd + cpk*ddt(V(pk, s2));
        // noise at d2 and pk: M2's channel, RL2, Rd
        I(d2, s2) <+ white_noise(4*`P_K*$temperature*gamma2*gm2, "m2");
        I(d2, s2) <+ flicker_noise(kf2, ef2, "m2_flicker");
        I(d2, pk) <+ white_noise(4*`P_K*$temperature/rl2, "rl2");
        I(pk, s2) <+ white_noise(4*`P_K*$temperature/rd, "rd");
    end
endmodule
