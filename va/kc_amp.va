// behavioural model of kc_amp with the block's pins; va/model.tcl writes its
// parameters from the sizing dictionary and the last sign-off run

`include "disciplines.vams"
`include "constants.vams"

module kc_amp(inp, inn, outp, outn, vcm, ibias, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, vdd, vss;
    electrical ip, zp, zn, q, d1, d2;

    // network
    parameter real r1 = 20e3 from (0:inf);
    parameter real r2 = 200e3 from (0:inf);

    // open-loop gain from z to the outputs under the network's load, and its poles
    parameter real a0 = 1000 from (0:inf);
    parameter real fp1 = 2e3 from (0:inf);
    parameter real fp2 = 4e6 from (0:inf);

    // input offset, and output common mode less vcm
    parameter real vos = 0;
    parameter real vocm_err = 0;

    // each output's limits from its rail
    parameter real vdsat_p = 0.15 from (0:inf);
    parameter real vdsat_n = 0.15 from (0:inf);

    // level shifting: z common mode below vdd, icm per side there, and the
    // auxiliary loop's transconductance that holds it
    parameter real zdrop = 0.4 from (0:inf);
    parameter real icm = 20e-6 from [0:inf);
    parameter real gaux = 1e-4 from [0:inf);

    // input pair's common-mode window: lowest z, highest z below vdd
    parameter real zlow = 0.8 from (0:inf);
    parameter real zhigh = 0.25 from (0:inf);

    // bias pin and supply current of the core at the nominal bias
    parameter real ibias0 = 5e-6 from (0:inf);
    parameter real vgs_bias = 0.74 from (0:inf);
    parameter real gmid_bias = 10 from (0:inf);
    parameter real iq = 50e-6 from [0:inf);

    // limiter sharpness, output resistance and the scale of the inner nodes
    parameter real sharp = 8 from [2:inf);
    parameter real rout = 100 from (0:inf);
    localparam real gn = 1e-3;
    localparam real soft_edge = 0.01;

    real vzcm, window, feed, vod, mid, half, xp, xn, sp, sn, ip_out, in_out;
    real isrc_p, isrc_n, ib, scale;

    analog function real smoothpos;
        input x, eps;
        real x, eps;
        smoothpos = 0.5 * (x + sqrt(x * x + eps * eps));
    endfunction

    // x / (1 + |x/h|^p)^(1/p), with p even
    analog function real soft;
        input x, h, p;
        real x, h, p, u;
        begin
            u = pow((x / h) * (x / h), p / 2);
            soft = x / pow(1 + u, 1 / p);
        end
    endfunction

    analog begin
        // input offset in series with inp
        V(ip, inp) <+ vos;

        // feedback network and the sense resistors to q
        I(ip, zp) <+ V(ip, zp) / r1;
        I(inn, zn) <+ V(inn, zn) / r1;
        I(zp, outn) <+ V(zp, outn) / r2;
        I(zn, outp) <+ V(zn, outp) / r2;
        I(ip, q) <+ V(ip, q) / (20 * r1);
        I(inn, q) <+ V(inn, q) / (20 * r1);
        I(vcm, q) <+ V(vcm, q) / (5 * r2);

        // auxiliary loop: icm into each z from vdd, never negative; q follows z
        vzcm = (V(zp) + V(zn)) / 2;
        feed = smoothpos(icm + gaux * (V(vdd) - zdrop - vzcm), 1e-9);
        I(vdd, zp) <+ feed;
        I(vdd, zn) <+ feed;
        I(vdd, q) <+ gn * (vzcm - V(q));

        // gain falls where z leaves the input pair's window
        window = 1 / (1 + limexp((V(vss) + zlow - vzcm) / soft_edge)) / (1 + limexp((vzcm - V(vdd) + zhigh) / soft_edge));

        // two poles on inner nodes of conductance gn
        I(d1) <+ gn * (V(d1) - a0 * window * V(zp, zn));
        I(d1) <+ gn / (2 * `M_PI * fp1) * ddt(V(d1));
        I(d2) <+ gn * (V(d2) - V(d1));
        I(d2) <+ gn / (2 * `M_PI * fp2) * ddt(V(d2));

        // outputs about vcm, each limited between its rails
        vod = V(d2);
        mid = (V(vdd) - vdsat_p + V(vss) + vdsat_n) / 2;
        half = (V(vdd) - vdsat_p - V(vss) - vdsat_n) / 2;
        xp = V(vcm) + vocm_err + vod / 2 - mid;
        xn = V(vcm) + vocm_err - vod / 2 - mid;
        sp = mid + soft(xp, half, sharp);
        sn = mid + soft(xn, half, sharp);
        ip_out = (sp - V(outp)) / rout;
        in_out = (sn - V(outn)) / rout;

        // an output sources from vdd and sinks into vss
        isrc_p = smoothpos(ip_out, 1e-9);
        isrc_n = smoothpos(in_out, 1e-9);
        I(vdd, outp) <+ isrc_p;
        I(vss, outp) <+ ip_out - isrc_p;
        I(vdd, outn) <+ isrc_n;
        I(vss, outn) <+ in_out - isrc_n;

        // bias pin as the diode of the bias array, and the core's current scaled by it
        ib = ibias0 * limexp(gmid_bias * (V(ibias, vss) - vgs_bias));
        I(ibias, vss) <+ ib;
        scale = ib / ibias0;
        I(vdd, vss) <+ iq * scale;
    end
endmodule
