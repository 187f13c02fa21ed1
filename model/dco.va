// dco: the ring as a phase integral, with the divider, converter and detector edges it sets
`include "disciplines.vams"

// Inputs are levels 0..1 (en, rst, g2) or numbers as voltages: tp the period (ns), cn the
// divider's next edge count, cj the count of the edge the detector judges, dj that edge's delay
// to the detector (ns). Phases and counts are in ring cycles.
module dco(en, rst, g2, tp, cn, cj, dj, phi, base, fdiv, pre, adv, ck, late, clk2);
    inout en, rst, g2, tp, cn, cj, dj, phi, base, fdiv, pre, adv, ck, late, clk2;
    electrical en, rst, g2, tp, cn, cj, dj, phi, base, fdiv, pre, adv, ck, late, clk2;

    parameter real tfirst = 0.3 from (0:inf);     // enable to the first rise (ns)
    parameter real tpark = 0.5 from (0:inf);      // a stopped ring's phase settles in this (ns)
    parameter real tbase = 0.2 from (0:inf);      // base follows the phase in reset (ns)
    parameter real w = 2e-3 from (0:inf);         // edge width (cycles)
    parameter real wl = 1e-6 from (0:inf);        // detector decision width (cycles)
    parameter real wc = 0.05 from (0:inf);        // clk2 edge width
    parameter real hstep = 0.1 from (0:inf);      // finest step at an edge (ps)
    parameter real vdd = 1.8;

    real t, p, x, e, ren, rrst, rate, u, dist;

    analog function real s;
        input a;
        real a;
        s = 0.5 + 0.5 * tanh(a);
    endfunction

    analog begin
        t = max(V(tp), 1e-3);
        ren = min(max(V(en), 0.0), 1.0);
        rrst = min(max(V(rst), 0.0), 1.0);
        p = V(phi);
        // ---- phase: 1/T while enabled, parked just below a rise while stopped
        rate = ren / t - (1.0 - ren) * (p + tfirst / t) / tpark;
        I(phi) <+ 1e-9 * ddt(V(phi)) - rate;
        // ---- divider base: follows the phase in reset, held while the divider runs
        I(base) <+ 1e-9 * ddt(V(base)) - rrst * (p - V(base)) / tbase + 1e-15 * V(base);
        x = p - V(base) - V(cn);
        e = p - V(base) - V(cj) - V(dj) / t;
        V(fdiv) <+ vdd * s(x / w);
        V(pre) <+ vdd * s((x + 4.0) / w);
        V(adv) <+ vdd * s((x - 1.0) / w);                 // the count moves on: a one-cycle pulse
        V(ck) <+ vdd * s(e / w);
        V(late) <+ vdd * s(-e / wl);
        V(clk2) <+ vdd * min(max(V(g2), 0.0), 1.0) * s(sin(3.14159265358979 * (p - V(base))) / wc);
        // ---- steps: half the time to the next divider, converter or clk2 edge, so that the
        // edge is resolved (the others are levels until the logic answers, and the detector
        // is sampled at the reference's breakpoint)
        u = p - V(base);
        dist = 1e3;
        if (x < 0.0) dist = -x;
        if (e < 0.0) dist = min(dist, -e);
        if (V(g2) > 0.5) dist = min(dist, 1.0 - (u - floor(u)));
        if (ren > 0.5)
            $bound_step(1e-12 * max(hstep, 0.5 * dist * t * 1e3));
    end
endmodule
