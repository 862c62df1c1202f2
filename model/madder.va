// madder: behavioural model of the two-range single-balanced downconversion mixer
`include "disciplines.vams"
`include "constants.vams"

// outp and outn are the drains, ports only so that a bench can probe them
module madder(vdd, vss, rf, lop, lon, rng, ifp, ifn, outp, outn);
    inout vdd, vss, rf, lop, lon, rng, ifp, ifn, outp, outn;
    electrical vdd, vss, rf, lop, lon, rng, ifp, ifn, outp, outn;
    electrical slow, rfi, bif;

    // defaults: the tt card (model/madder_tt.spice), rounded; a card sets every one
    parameter real gin    = 0.47e-3  from [0:inf);   // S, input conductance at rf
    parameter real cin    = 0.83e-12 from [0:inf);   // F, input capacitance at rf
    parameter real tg     = 0.90     from (0:inf);   // 1, gate voltage over rf voltage at 1.9 GHz
    parameter real gm_hi  = 38.6e-3  from (0:inf);   // S, M1 transconductance, high range
    parameter real gm_lo  = 19.4e-3  from (0:inf);   // S, degenerated M1, low range
    parameter real g3_hi  = 0.067    from [0:inf);   // A/V^3, cubic term, high range
    parameter real g3_lo  = 0.047    from [0:inf);   // A/V^3, cubic term, low range
    parameter real gtr_hi = 0.101    from [0:inf);   // A/V^2, drains' coupling in triode, high range
    parameter real gtr_lo = 0.118    from [0:inf);   // A/V^2, the same, low range
    parameter real vtr_hi = 0.604    from (0:inf);   // V, switch's gate over drain at its triode edge, high range
    parameter real vtr_lo = 0.602    from (0:inf);   // V, the same, low range
    parameter real wtr_hi = 0.064    from (0:inf);   // V, width of the triode edge, high range
    parameter real wtr_lo = 0.064    from (0:inf);   // V, the same, low range
    parameter real i1_hi  = 2.57e-3  from (0:inf);   // A, M1 drain current, high range
    parameter real i1_lo  = 2.58e-3  from (0:inf);   // A, M1 drain current, low range
    parameter real vdr_hi = 0.326    from (0:inf);   // V, drains' drop below vdd at rest, high range
    parameter real vdr_lo = 0.307    from (0:inf);   // V, drains' drop below vdd at rest, low range
    parameter real idd_hi = 5.23e-3  from (0:inf);   // A, supply current, high range
    parameter real idd_lo = 4.90e-3  from (0:inf);   // A, supply current, low range
    parameter real vl     = 0.175    from (0:inf);   // V, LO steering voltage (tanh)
    parameter real tx_hi  = 59e-12   from [0:inf);   // s, converted RF current's lag, high range
    parameter real tx_lo  = 39e-12   from [0:inf);   // s, the same, low range
    parameter real kl_hi  = 1.27     from (0:inf);   // 1, LO ripple's scale at the drains, high range
    parameter real kl_lo  = 1.24     from (0:inf);   // 1, the same, low range
    parameter real k_hi   = 1.117    from (0:inf);   // 1, RF current's conversion factor, high range
    parameter real k_lo   = 0.996    from (0:inf);   // 1, the same, low range
    parameter real r_hi   = 185      from (0:inf);   // ohm, load a side, high range
    parameter real r_lo   = 179      from (0:inf);   // ohm, load a side, low range
    parameter real c      = 1.49e-12 from [0:inf);   // F, IF pole capacitance a side
    parameter real ab     = 0.809    from (0:inf);   // 1, buffer gain below its pole
    parameter real fhp    = 1.88e6   from (0:inf);   // Hz, buffer AC coupling corner
    parameter real tb     = 0.131e-9 from [0:inf);   // s, buffer's time constant (its pole near 1.2 GHz)
    parameter real vcm    = 0.641    from (-inf:inf); // V, IF output common mode
    parameter real vos    = 0.0      from (-inf:inf); // V, IF output offset
    parameter real vrng   = 0.02     from (0:inf);   // V, width of the range pin's threshold

    real high, gm, g3, gtr, vtr, wtr, i1, vdr, idd, tx, kl, k, r, vg, irf, steer, depth, ve, vout, vif;

    analog begin
        // range: rng at vdd is the high range
        high = 0.5 * (1 + tanh((V(rng, vss) - 0.5 * V(vdd, vss)) / vrng));
        gm  = high * gm_hi  + (1 - high) * gm_lo;
        g3  = high * g3_hi  + (1 - high) * g3_lo;
        gtr = high * gtr_hi + (1 - high) * gtr_lo;
        vtr = high * vtr_hi + (1 - high) * vtr_lo;
        wtr = high * wtr_hi + (1 - high) * wtr_lo;
        i1  = high * i1_hi  + (1 - high) * i1_lo;
        vdr = high * vdr_hi + (1 - high) * vdr_lo;
        idd = high * idd_hi + (1 - high) * idd_lo;
        tx  = high * tx_hi  + (1 - high) * tx_lo;
        kl  = high * kl_hi  + (1 - high) * kl_lo;
        k   = high * k_hi   + (1 - high) * k_lo;
        r   = high * r_hi   + (1 - high) * r_lo;

        // input
        I(rf, vss) <+ gin * V(rf, vss) + cin * ddt(V(rf, vss));

        // M1: i_t = I1 + i_rf, i_rf = gm v_g - g3 v_g^3
        vg = tg * V(rf, vss);
        irf = gm * vg - g3 * vg * vg * vg;

        // the converted part of i_rf lags by tx: its loss at the tail grows with the RF
        // frequency while the LO runs.  rfi holds it, in amperes as volts.
        I(rfi, vss) <+ V(rfi, vss) - irf + tx * ddt(V(rfi, vss));

        // switching pair: i_p - i_n = (kl I1 + k i_rf lagged) tanh(v_lo / VL).  The
        // running LO switches faster than the static tanh: kl scales the LO ripple that
        // I1 makes at the drains, and k what the tanh and the lag leave out of the RF
        // current's conversion.
        steer = tanh(V(lop, lon) / vl);
        I(outp, vss) <+ 0.5 * (i1 + irf) + 0.5 * (kl * i1 + k * V(rfi, vss)) * steer;
        I(outn, vss) <+ 0.5 * (i1 + irf) - 0.5 * (kl * i1 + k * V(rfi, vss)) * steer;

        // drains: a switch whose gate rises past vtr above its drain is in triode and
        // its tail follows the drain down, by depth; the swing then leaks through the
        // tail to the other drain
        depth = wtr * (ln(1 + exp((V(lop, outp) - vtr) / wtr)) + ln(1 + exp((V(lon, outn) - vtr) / wtr)));
        I(outp, outn) <+ gtr * depth * V(outp, outn);

        // loads: R(range) || C a side; R ends at ve, which holds each drain vdr below
        // vdd with I1/2 in it (RL to vdd in parallel with the pair's rds to the tail)
        ve = V(vdd, vss) - vdr + 0.5 * i1 * r;
        I(vdd, outp) <+ (ve - V(outp, vss)) / r + c * ddt(V(vdd, outp));
        I(vdd, outn) <+ (ve - V(outn, vss)) / r + c * ddt(V(vdd, outn));

        // bias and buffer current
        I(vdd, vss) <+ idd - i1;

        // buffer: A_b with a first-order AC coupling (slow follows the low-passed drains)
        // and its own pole (bif, the differential output before it)
        vout = V(outp, outn);
        I(slow, vss) <+ V(slow, vss) - vout + ddt(V(slow, vss)) / (2 * `M_PI * fhp);
        I(bif, vss) <+ V(bif, vss) - (ab * (vout - V(slow, vss)) + vos) + tb * ddt(V(bif, vss));
        vif = V(bif, vss);
        V(ifp, vss) <+ vcm + 0.5 * vif;
        V(ifn, vss) <+ vcm - 0.5 * vif;
    end
endmodule
