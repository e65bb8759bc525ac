// Orceq equalizer stage model

`include "disciplines.vams"
`include "constants.vams"

module orceq_stage(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical sump, sumn, tp, tn, midp, midn, unitp, unitn, pole1, pole2;

    // stage network, one half
    parameter real ri = 4e3 from (0:inf);
    parameter real ra = 2.8e3 from (0:inf);
    parameter real rb = 1.2e3 from (0:inf);
    parameter real rt = 1e3 from (0:inf);
    parameter real c = 1e-12 from (0:inf);
    parameter real cpt = 0 from [0:inf);
    parameter real ct = 0 from [0:inf);
    parameter integer k = 0 from [0:7];
    parameter real cf = 50e-15 from [0:inf);

    // amplifier
    parameter real a0 = 50 from (0:inf);
    parameter real gbw = 2.4e9 from (0:inf);
    parameter real fp2 = 5e9 from [0:inf);
    parameter real cin = 30e-15 from [0:inf);
    parameter real rout = 10 from (0:inf);

    real tau1, tau2;

    analog begin
        tau1 = a0 / (`M_TWO_PI * gbw);
        // fp2 = 0 leaves one pole
        tau2 = fp2 > 0 ? 1 / (`M_TWO_PI * fp2) : 0;

        // input resistors
        I(inp, sump) <+ V(inp, sump) / ri;
        I(inn, sumn) <+ V(inn, sumn) / ri;

        // T networks
        I(sump, tp) <+ V(sump, tp) / ra;
        I(tp, outp) <+ V(tp, outp) / rb;
        I(sumn, tn) <+ V(sumn, tn) / ra;
        I(tn, outn) <+ V(tn, outn) / rb;

        // One unit branch per half is solved, and k of them draw k times its current.
        // Its RT carries its substrate capacitance cpt at the middle.
        I(midp, vcm) <+ V(midp, tp) * 2 / rt + cpt * ddt(V(midp, vcm)) + V(midp, unitp) * 2 / rt;
        I(midn, vcm) <+ V(midn, tn) * 2 / rt + cpt * ddt(V(midn, vcm)) + V(midn, unitn) * 2 / rt;
        I(unitp, vcm) <+ V(unitp, midp) * 2 / rt + c * ddt(V(unitp, vcm));
        I(unitn, vcm) <+ V(unitn, midn) * 2 / rt + c * ddt(V(unitn, vcm));
        I(tp, vcm) <+ k * V(tp, midp) * 2 / rt;
        I(tn, vcm) <+ k * V(tn, midn) * 2 / rt;

        // T node load of the disabled branches
        I(tp, vcm) <+ ct * ddt(V(tp, vcm));
        I(tn, vcm) <+ ct * ddt(V(tn, vcm));

        // lead capacitors
        I(outp, sump) <+ cf * ddt(V(outp, sump));
        I(outn, sumn) <+ cf * ddt(V(outn, sumn));

        // amplifier input capacitance
        I(sump, vcm) <+ cin * ddt(V(sump, vcm));
        I(sumn, vcm) <+ cin * ddt(V(sumn, vcm));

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
