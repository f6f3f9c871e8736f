// fixgain behavioural model: diode-loaded pairs, three stages in cascade

`include "constants.vams"
`include "disciplines.vams"

// Each device is the lump of its sixteen npn13G2 instances. A junction
// conducts i0 exp((v - vg) / (n VT)) at the temperature of its own thermal
// node, so dv/dT at fixed current is (v - vg) / T.

// junction current at the temperature of node th, the voltage limited
// from one Newton step to the next as in a SPICE diode
`define JUNCTION(v, th, i0, vg, n) \
    vt = (n) * `P_K * ($temperature + Temp(th)) / `P_Q; \
    vcrit = vt * ln(vt / (`M_SQRT2 * (i0) * exp(-(vg) / vt))); \
    vj = $limit(v, "pnjlim", vt, vcrit); \
    current = (i0) * exp((vj - (vg)) / vt) + $simparam("gmin", 1e-12) * vj;

// thermal RC of one device, heated by power p
`define THERMAL(th, p, rth, cth) \
    Pwr(th) <+ Temp(th) / (rth) + ddt((cth) * Temp(th)); \
    Pwr(th) <+ -(p);

// diode-connected device from a to k, junction then series resistance
`define DIODE(a, x, k, th, id) \
    `JUNCTION(V(a, x), th, i0_d, vg_d, n_d) \
    id = current; \
    I(a, x) <+ id + ddt(cj_d * vj + tau_d * id); \
    I(x, k) <+ V(x, k) / r_d; \
    `THERMAL(th, id * V(a, k), rth_d, cth_d)

// one side of the pair, base b, collector c, emitter path to the tail
`define PAIR_SIDE(b, c, e, tail, th, ic) \
    `JUNCTION(V(b, e), th, i0_p, vg_p, n_p) \
    ic = current; \
    I(c, e) <+ ic; \
    I(b, e) <+ ic / beta + ddt(cje_p * vj + tau_p * ic); \
    I(e, tail) <+ V(e, tail) / r_p; \
    I(b, c) <+ ddt(cbc * V(b, c)); \
    I(c, vss) <+ ddt(ccs * V(c, vss)); \
    `THERMAL(th, ic * V(c, e) + ic / beta * V(b, e), rth_p, cth_p)

// The tail gives its current once it has vknee of headroom, so a solver
// starting from zero bias can't drive the tail node far below ground.

// one stage: pair, two diodes a side, mid and output node capacitance
`define STAGE(inp, inn, outp, outn, midp, midn, tail, ep, en, xtp, xbp, xtn, xbn, tpp, tpn, ttp, tbp, ttn, tbn, cw_mid, cw_out, cn_stage) \
    `PAIR_SIDE(inp, outn, ep, tail, tpp, ic_p) \
    `PAIR_SIDE(inn, outp, en, tail, tpn, ic_n) \
    I(tail, vss) <+ itail * tanh(V(tail, vss) / vknee); \
    `DIODE(vcc, xtp, midp, ttp, id_tp) \
    `DIODE(midp, xbp, outn, tbp, id_bp) \
    `DIODE(vcc, xtn, midn, ttn, id_tn) \
    `DIODE(midn, xbn, outp, tbn, id_bn) \
    I(inp, outp) <+ ddt(cn_stage * V(inp, outp)); \
    I(inn, outn) <+ ddt(cn_stage * V(inn, outn)); \
    I(midp, vss) <+ ddt((cmid + cw_mid) * V(midp, vss)); \
    I(midn, vss) <+ ddt((cmid + cw_mid) * V(midn, vss)); \
    I(outp, vss) <+ ddt(cw_out * V(outp, vss)); \
    I(outn, vss) <+ ddt(cw_out * V(outn, vss));

// fitted parameters, shared by both modules
`define PARAMETERS \
    parameter real itail = 4.4e-3 from (0:inf); \
    parameter real vknee = 0.02 from (0:inf); \
    parameter real n_p = 1.0 from (0:inf); \
    parameter real vg_p = 1.15; \
    parameter real i0_p = 1e2 from (0:inf); \
    parameter real r_p = 1.0 from (0:inf); \
    parameter real beta = 500 from (0:inf); \
    parameter real cje_p = 50e-15 from [0:inf); \
    parameter real tau_p = 1e-12 from [0:inf); \
    parameter real rth_p = 500 from (0:inf); \
    parameter real cth_p = 1e-11 from [0:inf); \
    parameter real cbc = 20e-15 from [0:inf); \
    parameter real ccs = 20e-15 from [0:inf); \
    parameter real n_d = 1.0 from (0:inf); \
    parameter real vg_d = 1.15; \
    parameter real i0_d = 1e2 from (0:inf); \
    parameter real r_d = 1.0 from (0:inf); \
    parameter real cj_d = 50e-15 from [0:inf); \
    parameter real tau_d = 1e-12 from [0:inf); \
    parameter real rth_d = 500 from (0:inf); \
    parameter real cth_d = 1e-11 from [0:inf); \
    parameter real cn = 78e-15 from [0:inf); \
    parameter real cmid = 10e-15 from [0:inf);

// one gain stage, for checks against one transistor stage
module fixgain_stage(vcc, vss, inp, inn, outp, outn);
    inout vcc, vss, inp, inn, outp, outn;
    electrical vcc, vss, inp, inn, outp, outn;
    electrical midp, midn, tail, ep, en, xtp, xbp, xtn, xbn;
    thermal tpp, tpn, ttp, tbp, ttn, tbn;

    `PARAMETERS
    parameter real cw_mid = 0 from [0:inf);
    parameter real cw_out = 0 from [0:inf);

    real ic_p, ic_n, id_tp, id_bp, id_tn, id_bn;
    real vt, vcrit, vj, current;

    analog begin
        `STAGE(inp, inn, outp, outn, midp, midn, tail, ep, en, xtp, xbp, xtn, xbn, tpp, tpn, ttp, tbp, ttn, tbn, cw_mid, cw_out, cn)
    end
endmodule

// the macro: three stages, wiring capacitance of the drawn nets
module fixgain(vcc, vss, inp, inn, outp, outn);
    inout vcc, vss, inp, inn, outp, outn;
    electrical vcc, vss, inp, inn, outp, outn;
    electrical m1p, m1n, m2p, m2n;
    electrical mid1p, mid1n, tail1, ep1, en1, xtp1, xbp1, xtn1, xbn1;
    electrical mid2p, mid2n, tail2, ep2, en2, xtp2, xbp2, xtn2, xbn2;
    electrical mid3p, mid3n, tail3, ep3, en3, xtp3, xbp3, xtn3, xbn3;
    thermal tpp1, tpn1, ttp1, tbp1, ttn1, tbn1;
    thermal tpp2, tpn2, ttp2, tbp2, ttn2, tbn2;
    thermal tpp3, tpn3, ttp3, tbp3, ttn3, tbn3;

    `PARAMETERS
    // the first stage faces the source and carries less neutralisation
    parameter real cn_first = 30e-15 from [0:inf);
    parameter real cw_in = 0 from [0:inf);
    parameter real cw_mid1 = 0 from [0:inf);
    parameter real cw_mid2 = 0 from [0:inf);
    parameter real cw_mid3 = 0 from [0:inf);
    parameter real cw_out1 = 0 from [0:inf);
    parameter real cw_out2 = 0 from [0:inf);
    parameter real cw_out3 = 0 from [0:inf);

    real ic_p, ic_n, id_tp, id_bp, id_tn, id_bn;
    real vt, vcrit, vj, current;

    analog begin
        `STAGE(inp, inn, m1p, m1n, mid1p, mid1n, tail1, ep1, en1, xtp1, xbp1, xtn1, xbn1, tpp1, tpn1, ttp1, tbp1, ttn1, tbn1, cw_mid1, cw_out1, cn_first)
        `STAGE(m1p, m1n, m2p, m2n, mid2p, mid2n, tail2, ep2, en2, xtp2, xbp2, xtn2, xbn2, tpp2, tpn2, ttp2, tbp2, ttn2, tbn2, cw_mid2, cw_out2, cn)
        `STAGE(m2p, m2n, outp, outn, mid3p, mid3n, tail3, ep3, en3, xtp3, xbp3, xtn3, xbn3, tpp3, tpn3, ttp3, tbp3, ttn3, tbn3, cw_mid3, cw_out3, cn)

        // Input wiring. Placed ahead of the stages, these two lines stop
        // ngspice's operating point with OpenVAF's build of this file.
        I(inp, vss) <+ ddt(cw_in * V(inp, vss));
        I(inn, vss) <+ ddt(cw_in * V(inn, vss));
    end
endmodule
