// Orceq equalizer stage model

`include "disciplines.vams"
`include "constants.vams"

// One shunt branch of weight w: RT/w in three equal parts with half its substrate capacitance
// at each inner node, the top
// node's own load (hold switches and wiring, the same in every weight), the enabled parts through their switches' on-resistance, and the off parts
// in series with their switches' junctions. Both bottom nodes keep a floor conductance, so
// that a branch with no part on one side still has a DC solution.
`define BRANCH(t, near, far, top, bon, boff, w, enable) \
    I(t, near) <+ V(t, near) * 3 * (w) / rt; \
    I(near, far) <+ V(near, far) * 3 * (w) / rt; \
    I(far, top) <+ V(far, top) * 3 * (w) / rt; \
    I(near, vcm) <+ (w) * cpt / 2 * ddt(V(near, vcm)); \
    I(far, vcm) <+ (w) * cpt / 2 * ddt(V(far, vcm)); \
    I(top, vcm) <+ ctop * ddt(V(top, vcm)); \
    I(top, bon) <+ (enable) * (w) * con * ddt(V(top, bon)); \
    I(bon, vcm) <+ V(bon, vcm) * ((enable) * (w) * con / tsw + gfloor) + (enable) * (w) * con * cjr * ddt(V(bon, vcm)); \
    I(top, boff) <+ (w) * (cfull - (enable) * con) * ddt(V(top, boff)); \
    I(boff, vcm) <+ V(boff, vcm) * ((w) * (cfull - (enable) * con) * rleak + gfloor) + (w) * (cfull - (enable) * con) * cjr * ddt(V(boff, vcm));

module orceq_stage(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical sump, sumn, tp, tn, pole1, pole2;
    electrical near1p, far1p, top1p, on1p, off1p, near2p, far2p, top2p, on2p, off2p, near4p, far4p, top4p, on4p, off4p;
    electrical near1n, far1n, top1n, on1n, off1n, near2n, far2n, top2n, on2n, off2n, near4n, far4n, top4n, on4n, off4n;

    // codes of this instance
    (*type="instance"*) parameter integer code = 16 from [0:31];
    (*type="instance"*) parameter integer k = 0 from [0:7];

    // stage network, one half
    parameter real ri = 4e3 from (0:inf);
    parameter real ra = 2.8e3 from (0:inf);
    parameter real rb = 1.2e3 from (0:inf);
    parameter real cf = 50e-15 from [0:inf);
    parameter real cs = 0 from [0:inf);
    parameter real ct = 0 from [0:inf);

    // unit branch of weight 1
    parameter real rt = 1e3 from (0:inf);
    parameter real cpt = 0 from [0:inf);
    parameter real cfix = 0.72e-12 from (0:inf);
    parameter real cstep = 0.75e-12 / 31 from (0:inf);
    parameter real tsw = 20e-12 from (0:inf);
    parameter real cjr = 0.1 from [0:inf);
    parameter real rleak = 0 from [0:inf);
    parameter real ctop = 0 from [0:inf);
    parameter real gfloor = 1e-12 from (0:inf);

    // amplifier
    parameter real a0 = 50 from (0:inf);
    parameter real gbw = 2.4e9 from (0:inf);
    parameter real fp2 = 5e9 from [0:inf);
    parameter real cin = 30e-15 from [0:inf);
    parameter real rout = 10 from (0:inf);

    real tau1, tau2, con, cfull;
    integer enable1, enable2, enable4;

    analog begin
        tau1 = a0 / (`M_TWO_PI * gbw);
        // fp2 = 0 leaves one pole
        tau2 = fp2 > 0 ? 1 / (`M_TWO_PI * fp2) : 0;

        // bank of a unit branch as the code maps it
        con = cfix + cstep * code;
        cfull = cfix + 31 * cstep;
        enable1 = k % 2;
        enable2 = (k / 2) % 2;
        enable4 = (k / 4) % 2;

        // input resistors
        I(inp, sump) <+ V(inp, sump) / ri;
        I(inn, sumn) <+ V(inn, sumn) / ri;

        // T networks
        I(sump, tp) <+ V(sump, tp) / ra;
        I(tp, outp) <+ V(tp, outp) / rb;
        I(sumn, tn) <+ V(sumn, tn) / ra;
        I(tn, outn) <+ V(tn, outn) / rb;
        I(tp, vcm) <+ ct * ddt(V(tp, vcm));
        I(tn, vcm) <+ ct * ddt(V(tn, vcm));

        // shunt branches, enabled or not by the k code
        `BRANCH(tp, near1p, far1p, top1p, on1p, off1p, 1, enable1)
        `BRANCH(tp, near2p, far2p, top2p, on2p, off2p, 2, enable2)
        `BRANCH(tp, near4p, far4p, top4p, on4p, off4p, 4, enable4)
        `BRANCH(tn, near1n, far1n, top1n, on1n, off1n, 1, enable1)
        `BRANCH(tn, near2n, far2n, top2n, on2n, off2n, 2, enable2)
        `BRANCH(tn, near4n, far4n, top4n, on4n, off4n, 4, enable4)

        // lead capacitors
        I(outp, sump) <+ cf * ddt(V(outp, sump));
        I(outn, sumn) <+ cf * ddt(V(outn, sumn));

        // summing nodes, amplifier input and wiring
        I(sump, vcm) <+ (cin + cs) * ddt(V(sump, vcm));
        I(sumn, vcm) <+ (cin + cs) * ddt(V(sumn, vcm));

        // two poles of the differential gain
        I(pole1) <+ V(pole1) - a0 * V(sumn, sump);
        I(pole1) <+ tau1 * ddt(V(pole1));
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ tau2 * ddt(V(pole2));

        // outputs about vcm through rout
        I(outp, vcm) <+ (V(outp, vcm) - V(pole2) / 2) / rout;
        I(outn, vcm) <+ (V(outn, vcm) + V(pole2) / 2) / rout;
    end
endmodule
