// culmen_amp: the culmen_ota as fitted in place, fully differential
//   A(s)  = A0 (1 + s/wz) / ((1 + s A0/wGBP)(1 + s/wp2))       on vd = v(inp) - v(inn) + vn
//   vth   = x / (1 + |x/vsat|^knee)^(1/knee), x = A(s) vd     (DM Thevenin voltage, Rapp)
//   Zo(s) = Ro + (Rdc - Ro)/(1 + s/wp1) + s Lo                 per side, wp1 = wGBP/A0
//   Cin per side to ref; vn^2 = sw (1 + (fcorner/f)^ef) in V^2/Hz
`include "constants.vams"
`include "disciplines.vams"

module culmen_amp(inp, inn, outp, outn, ref);
    inout inp, inn, outp, outn, ref;
    electrical inp, inn, outp, outn, ref;
    electrical x1, x, vn, tp, tn, mp, mn, qp, qn, gp, gn;

    parameter real gbp = 13.7e6 from (0:inf);
    parameter real a0 = 4.87e4 from (0:inf);
    parameter real fz = 23.8e6 exclude 0;
    parameter real fp2 = 41.9e6 from (0:inf);
    parameter real ro = 1.07e3 from (0:inf);
    parameter real rdc = 33.5e3 from (0:inf);
    parameter real lo = 0.41e-6 from [0:inf);
    parameter real cin = 0.74e-12 from [0:inf);
    parameter real vsat = 1.5 from (0:inf);
    parameter real knee = 3.8 from [1:inf);
    parameter real sw = 1e-16 from [0:inf);
    parameter real fcorner = 1e4 from [0:inf);
    parameter real ef = 1.0 from (0:inf);

    real wp1, wz, wp2, r1, c1, u, vth, rg;

    analog begin
        wp1 = 2 * `M_PI * gbp / a0;
        wz = 2 * `M_PI * fz;
        wp2 = 2 * `M_PI * fp2;
        r1 = rdc - ro;
        c1 = 1 / (wp1 * r1);
        rg = ro;

        // input noise across 1 Ohm
        I(vn) <+ V(vn);
        I(vn) <+ white_noise(sw, "white");
        I(vn) <+ flicker_noise(sw * pow(fcorner, ef), ef, "flicker");

        // gain: first pole, then the zero and the second pole
        I(x1) <+ V(x1) + ddt(V(x1)) / wp1 - a0 * (V(inp, inn) + V(vn));
        I(x) <+ V(x) + ddt(V(x)) / wp2 - V(x1) - ddt(V(x1)) / wz;

        // output nonlinearity
        // u is kept off zero: at u = 0 the compiled derivative of pow is wrong, and the
        // filter's cutoff moved by 0.17% against the linear amplifier
        u = abs(V(x)) / vsat + 1e-12;
        vth = V(x) / pow(1 + pow(u, knee), 1 / knee);
        V(tp, ref) <+ 0.5 * vth;
        V(tn, ref) <+ -0.5 * vth;

        // output impedance per side
        I(tp, mp) <+ V(tp, mp) / ro;
        I(tn, mn) <+ V(tn, mn) / ro;
        I(mp, qp) <+ V(mp, qp) / r1 + c1 * ddt(V(mp, qp));
        I(mn, qn) <+ V(mn, qn) / r1 + c1 * ddt(V(mn, qn));
        // Lo as a gyrator: v(gp) = rg i, so that every state is a node voltage
        I(qp, outp) <+ V(gp) / rg;
        I(qn, outn) <+ V(gn) / rg;
        I(gp) <+ (V(qp, outp) - lo / rg * ddt(V(gp))) / rg;
        I(gn) <+ (V(qn, outn) - lo / rg * ddt(V(gn))) / rg;

        I(inp, ref) <+ cin * ddt(V(inp, ref));
        I(inn, ref) <+ cin * ddt(V(inn, ref));
    end
endmodule
