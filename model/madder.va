// madder: behavioural model of the two-range single-balanced downconversion mixer
`include "disciplines.vams"
`include "constants.vams"

module madder(vdd, vss, rf, lop, lon, rng, ifp, ifn);
    inout vdd, vss, rf, lop, lon, rng, ifp, ifn;
    electrical vdd, vss, rf, lop, lon, rng, ifp, ifn;
    electrical outp, outn, slow;

    // defaults: the tt card (model/madder_tt.spice), rounded; a card sets every one
    parameter real gin    = 0.47e-3  from [0:inf);   // S, input conductance at rf
    parameter real cin    = 0.83e-12 from [0:inf);   // F, input capacitance at rf
    parameter real tg     = 0.90     from (0:inf);   // 1, gate voltage over rf voltage at 1.9 GHz
    parameter real gm_hi  = 38.6e-3  from (0:inf);   // S, M1 transconductance, high range
    parameter real gm_lo  = 19.4e-3  from (0:inf);   // S, degenerated M1, low range
    parameter real g3_hi  = 0.064    from [0:inf);   // A/V^3, cubic term, high range
    parameter real g3_lo  = 0.044    from [0:inf);   // A/V^3, cubic term, low range
    parameter real gd3_hi = 0.0      from [0:inf);   // A/V^3, drains' cubic, high range
    parameter real gd3_lo = 0.0      from [0:inf);   // A/V^3, drains' cubic, low range
    parameter real i1_hi  = 2.57e-3  from (0:inf);   // A, M1 drain current, high range
    parameter real i1_lo  = 2.58e-3  from (0:inf);   // A, M1 drain current, low range
    parameter real idd_hi = 5.23e-3  from (0:inf);   // A, supply current, high range
    parameter real idd_lo = 4.90e-3  from (0:inf);   // A, supply current, low range
    parameter real vl     = 0.175    from (0:inf);   // V, LO steering voltage (tanh)
    parameter real k_hi   = 0.894    from (0:inf);   // 1, conversion loss, high range
    parameter real k_lo   = 0.888    from (0:inf);   // 1, conversion loss, low range
    parameter real r_hi   = 185      from (0:inf);   // ohm, load a side, high range
    parameter real r_lo   = 179      from (0:inf);   // ohm, load a side, low range
    parameter real c      = 1.49e-12 from [0:inf);   // F, IF pole capacitance a side
    parameter real ab     = 0.807    from (0:inf);   // 1, buffer gain at 100 MHz
    parameter real fhp    = 1.88e6   from (0:inf);   // Hz, buffer AC coupling corner
    parameter real vcm    = 0.641    from (-inf:inf); // V, IF output common mode
    parameter real vos    = 0.0      from (-inf:inf); // V, IF output offset
    parameter real vrng   = 0.02     from (0:inf);   // V, width of the range pin's threshold

    real high, gm, g3, gd3, i1, idd, k, r, vg, it, steer, vd, vout, vif;

    analog begin
        // range: rng at vdd is the high range
        high = 0.5 * (1 + tanh((V(rng, vss) - 0.5 * V(vdd, vss)) / vrng));
        gm  = high * gm_hi  + (1 - high) * gm_lo;
        g3  = high * g3_hi  + (1 - high) * g3_lo;
        gd3 = high * gd3_hi + (1 - high) * gd3_lo;
        i1  = high * i1_hi  + (1 - high) * i1_lo;
        idd = high * idd_hi + (1 - high) * idd_lo;
        k   = high * k_hi   + (1 - high) * k_lo;
        r   = high * r_hi   + (1 - high) * r_lo;

        // input
        I(rf, vss) <+ gin * V(rf, vss) + cin * ddt(V(rf, vss));

        // M1: i_t = I1 + gm v_g - g3 v_g^3
        vg = tg * V(rf, vss);
        it = i1 + gm * vg - g3 * vg * vg * vg;

        // switching pair: i_d = k i_t tanh(v_lo / VL)
        steer = k * tanh(V(lop, lon) / vl);
        I(outp, vss) <+ 0.5 * it * (1 + steer);
        I(outn, vss) <+ 0.5 * it * (1 - steer);

        // drains: the switch on the low drain enters triode and lets the swing
        // through the tail to the other drain
        vd = V(outp, outn);
        I(outp, outn) <+ gd3 * vd * vd * vd;

        // loads: R(range) || C a side
        I(vdd, outp) <+ V(vdd, outp) / r + c * ddt(V(vdd, outp));
        I(vdd, outn) <+ V(vdd, outn) / r + c * ddt(V(vdd, outn));

        // bias and buffer current
        I(vdd, vss) <+ idd - i1;

        // buffer: A_b with a first-order AC coupling (slow follows the low-passed drains)
        vout = V(outp, outn);
        I(slow, vss) <+ V(slow, vss) - vout + ddt(V(slow, vss)) / (2 * `M_PI * fhp);
        vif = ab * (vout - V(slow, vss)) + vos;
        V(ifp, vss) <+ vcm + 0.5 * vif;
        V(ifn, vss) <+ vcm - 0.5 * vif;
    end
endmodule
