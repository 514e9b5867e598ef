// DUBLA RF path, source EMF to loaded output, as the half circuit of the differential LNA

`include "disciplines.vams"
`include "constants.vams"

module dubla_lna(emfp, emfn, outp, outn, code);
    inout emfp, emfn, outp, outn;
    input code;
    electrical emfp, emfn, outp, outn, code;

    // source and board
    parameter real rs = 50 from (0:inf);
    parameter real lg = 16n from (0:inf);
    parameter real qlg = 30 from (0:inf);

    // input device with its degeneration coil
    parameter real ls = 0.45n from (0:inf);
    parameter real cgs = 0.3p from (0:inf);
    parameter real gm = 30m from (0:inf);
    parameter real rg = 0;

    // load coil and the rest of the output node
    parameter real lt = 1.90n from (0:inf);
    parameter real lscale = 1 from (0:inf);
    parameter real qt = 8 from (0:inf);
    parameter real c0 = 2.95p from (0:inf);
    parameter real cu = 0.095p;
    parameter real g0 = 6.5m from (0:inf);
    parameter real gu = 0.1m;

    // frequency at which the coils' Q is stated
    parameter real fq = 1.9G from (0:inf);

    electrical ap, gp, an, gn, mp, mn;
    branch (ap, gp) lin_p;
    branch (an, gn) lin_n;
    branch (outp, mp) lout_p;
    branch (outn, mn) lout_n;

    real wt, rseries, rlg, rl, k, c, g;

    analog begin
        // omega_T * Ls is the real part that the input pair presents
        wt = gm / cgs;
        rlg = 2 * `M_PI * fq * lg / qlg;
        rseries = rs + rlg + wt * ls + rg;
        rl = 2 * `M_PI * fq * lt * lscale / qt;

        // code as a voltage, rounded and held to the bank's range
        k = floor(V(code) + 0.5);
        if (k < 0) k = 0;
        if (k > 15) k = 15;
        c = c0 + cu * k;
        g = g0 + gu * k;

        // series input: source, Lg, omega_T*Ls, then Lg + Ls and Cgs
        I(emfp, ap) <+ V(emfp, ap) / rseries;
        V(lin_p) <+ (lg + ls) * ddt(I(lin_p));
        I(gp) <+ cgs * ddt(V(gp));
        I(emfn, an) <+ V(emfn, an) / rseries;
        V(lin_n) <+ (lg + ls) * ddt(I(lin_n));
        I(gn) <+ cgs * ddt(V(gn));

        // drain current into the tank
        I(outp) <+ gm * V(gp);
        I(outn) <+ gm * V(gn);

        // tank: bank and node capacitance, losses, load coil with its series loss
        I(outp) <+ g * V(outp) + ddt(c * V(outp));
        I(outn) <+ g * V(outn) + ddt(c * V(outn));
        V(lout_p) <+ lt * lscale * ddt(I(lout_p));
        I(mp) <+ V(mp) / rl;
        V(lout_n) <+ lt * lscale * ddt(I(lout_n));
        I(mn) <+ V(mn) / rl;
    end
endmodule
