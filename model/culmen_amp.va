// culmen_amp: the culmen_ota as fitted in place, fully differential
//   A(s)  = A0 (1 + s/wz) / ((1 + s A0/wGBP)(1 + s/wp2))       on vd = v(inp) - v(inn) + vn
//   vth   = vsat tanh(x / vsat), x the linear output of A(s)   (DM Thevenin voltage)
//   Zo(s) = Ro + (Rdc - Ro)/(1 + s/wp1) + s Lo                 per side, wp1 = wGBP/A0
//   Cin per side to ref; vn^2 = sw (1 + (fcorner/f)^ef) in V^2/Hz
`include "constants.vams"
`include "disciplines.vams"

module culmen_amp(inp, inn, outp, outn, ref);
    inout inp, inn, outp, outn, ref;
    electrical inp, inn, outp, outn, ref;
    electrical x1, x, vn, tp, tn, mp, mn, qp, qn;
    branch (qp, outp) indp;
    branch (qn, outn) indn;

    parameter real gbp = 13.7e6 from (0:inf);
    parameter real a0 = 4.87e4 from (0:inf);
    parameter real fz = 23.8e6 exclude 0;
    parameter real fp2 = 41.9e6 from (0:inf);
    parameter real ro = 1.07e3 from (0:inf);
    parameter real rdc = 33.5e3 from (0:inf);
    parameter real lo = 0.41e-6 from [0:inf);
    parameter real cin = 0.74e-12 from [0:inf);
    parameter real vsat = 1.5 from (0:inf);
    parameter real sw = 1e-16 from [0:inf);
    parameter real fcorner = 1e4 from [0:inf);
    parameter real ef = 1.0 from (0:inf);

    real wp1, wz, wp2, r1, c1, vth;

    analog begin
        wp1 = 2 * `M_PI * gbp / a0;
        wz = 2 * `M_PI * fz;
        wp2 = 2 * `M_PI * fp2;
        r1 = rdc - ro;
        c1 = 1 / (wp1 * r1);

        // input noise across 1 Ohm
        I(vn) <+ V(vn);
        I(vn) <+ white_noise(sw, "white");
        I(vn) <+ flicker_noise(sw * pow(fcorner, ef), ef, "flicker");

        // gain: first pole, then the zero and the second pole
        I(x1) <+ V(x1) + ddt(V(x1)) / wp1 - a0 * (V(inp, inn) + V(vn));
        I(x) <+ V(x) + ddt(V(x)) / wp2 - V(x1) - ddt(V(x1)) / wz;

        // output nonlinearity
        vth = vsat * tanh(V(x) / vsat);
        V(tp, ref) <+ 0.5 * vth;
        V(tn, ref) <+ -0.5 * vth;

        // output impedance per side
        I(tp, mp) <+ V(tp, mp) / ro;
        I(tn, mn) <+ V(tn, mn) / ro;
        I(mp, qp) <+ V(mp, qp) / r1 + c1 * ddt(V(mp, qp));
        I(mn, qn) <+ V(mn, qn) / r1 + c1 * ddt(V(mn, qn));
        V(indp) <+ lo * ddt(I(indp));
        V(indn) <+ lo * ddt(I(indn));

        I(inp, ref) <+ cin * ddt(V(inp, ref));
        I(inn, ref) <+ cin * ddt(V(inn, ref));
    end
endmodule
