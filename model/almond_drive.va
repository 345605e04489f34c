// almond_drive: behavioural model of the op-amp, fitted at each corner by
// almond/model_fit.py from simulations of the transistors in the standard network.
// Ports as the cell's. Continuous-time constructs only, for OpenVAF.

`include "disciplines.vams"
`include "constants.vams"

module almond_drive(vdd, vss, ibias, inp, inn, out, pd);
    inout vdd, vss, ibias, inp, inn, out, pd;
    electrical vdd, vss, ibias, inp, inn, out, pd;
    electrical x, y2, g, w, s, r;

    // input capacitances
    parameter real cin_p = 0.2e-12 from [0:inf);
    parameter real cin_n = 0.2e-12 from [0:inf);
    parameter real cin_d = 0.2e-12 from [0:inf);

    // first stage: transconductance limited to i_rise or i_fall with a knee n.
    // The input pair's tail node follows the lower input, and the current of
    // its capacitance c_tail adds to the limit while it falls and takes from
    // it while it rises.
    parameter real gm1 = 360e-6 from (0:inf);
    parameter real i_rise = 30e-6 from (0:inf);
    parameter real i_fall = 30e-6 from (0:inf);
    parameter real n = 2.5 from [2:64];
    parameter real c_tail = 0 from [0:inf);

    // second pole, and a pole-zero doublet near the unity-gain frequency that
    // stands for the mirror and folding nodes, in the first stage's current
    parameter real fp2 = 50e6 from (0:inf);
    parameter real fd = 20e6 from (0:inf);
    parameter real fz = 20e6 from (0:inf);

    // gate node, its quiescent level and the Miller capacitance from out
    parameter real r1 = 10e6 from (0:inf);
    parameter real c1 = 1e-12 from (0:inf);
    parameter real vg0 = 0.9;
    parameter real cc = 3.6e-12 from (0:inf);

    // The Miller capacitance grows as an output device nears triode and its
    // gate-drain capacitance rises: cc (1 + rise) with y = V(out) - vq and
    // rise = exp(mh0 + mh1 yh + mh2 yh^2) + exp(ml0 + ml1 yl + ml2 yl^2), less
    // its value at y = 0, where yh is y above vq and yl is y below, each held
    // inside the fitted levels ymin to ymax.
    parameter real vq = 0.9;
    parameter real mh0 = -50;
    parameter real mh1 = 0;
    parameter real mh2 = 0;
    parameter real ml0 = -50;
    parameter real ml1 = 0;
    parameter real ml2 = 0;
    parameter real ymin = -0.8;
    parameter real ymax = 0.8;

    // output stage: current into out as a polynomial of the gate node with out at
    // vq, on x = (V(g) - vg0)/vscale, plus a polynomial of out for its output
    // conductance and the triode near each rail, on z = (V(out) - vq)/qscale.
    // Straight lines beyond |x| = 1 and |z| = 1, the first never rising.
    parameter real qscale = 0.8 from (0:inf);
    parameter real vscale = 0.1 from (0:inf);
    parameter real p0 = 0;
    parameter real p1 = -1e-3;
    parameter real p2 = 0;
    parameter real p3 = 0;
    parameter real p4 = 0;
    parameter real p5 = 0;
    parameter real p6 = 0;
    parameter real p7 = 0;
    parameter real q0 = 0;
    parameter real q1 = 0;
    parameter real q2 = 0;
    parameter real q3 = 0;
    parameter real q4 = 0;
    parameter real q5 = 0;
    parameter real q6 = 0;
    parameter real q7 = 0;

    // output limits, and the quiescent supply current
    parameter real vout_lo = 0.05;
    parameter real vout_hi = 1.75;
    parameter real iq = 450e-6 from [0:inf);

    // the reference input sinks its 10 uA at about 0.6 V
    parameter real r_ibias = 60e3 from (0:inf);

    // power-down: the bias generator's restart as a first-order state with time
    // constant tau_wake, and the supply's leakage i_off with pd high
    parameter real tau_wake = 1e-6 from (0:inf);
    parameter real i_off = 0 from [0:inf);

    // fixed scales of the model, not fitted
    parameter real r_x = 10e3 from (0:inf);
    parameter real v_tail = 50e-3 from (0:inf);
    parameter real v_soft = 10e-3 from (0:inf);
    parameter real g_clip = 0.1 from (0:inf);
    parameter real v_pd = 25e-3 from (0:inf);
    parameter real s_on = 0.5 from (0:1);
    parameter real w_on = 20e-3 from (0:inf);
    parameter real tau_r = 0.1e-9 from (0:inf);

    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 30)
                softplus = z;
            else if (z < -30)
                softplus = exp(z);
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    analog function real poly;
        input x, a0, a1, a2, a3, a4, a5, a6, a7;
        real x, a0, a1, a2, a3, a4, a5, a6, a7;
        poly = a0 + x*(a1 + x*(a2 + x*(a3 + x*(a4 + x*(a5 + x*(a6 + x*a7))))));
    endfunction

    analog function real dpoly;
        input x, a1, a2, a3, a4, a5, a6, a7;
        real x, a1, a2, a3, a4, a5, a6, a7;
        dpoly = a1 + x*(2*a2 + x*(3*a3 + x*(4*a4 + x*(5*a5 + x*(6*a6 + x*7*a7)))));
    endfunction

    real vd, vt, i_tail, i1, u, i_edge, iout, z, y, rise, on, k;

    analog begin
        // V(s) relaxes over tau_wake toward on, which is 1 with pd low and 0 with
        // pd high. The branches carry the share k of their current, which turns on
        // once V(s) passes s_on, as the transistors' do once pbias has fallen a
        // threshold below vdd. With pd low both are 1 to the last bit.
        on = 0.5 - 0.5*tanh((V(pd, vss) - V(vdd, vss)/2)/v_pd);
        I(s, vss) <+ (V(s, vss) - on)/r_x + ddt(tau_wake*V(s, vss)/r_x);
        k = 0.5 + 0.5*tanh((V(s, vss) - s_on)/w_on);

        I(inp, vss) <+ ddt(cin_p*V(inp, vss));
        I(inn, vss) <+ ddt(cin_n*V(inn, vss));
        I(inp, inn) <+ ddt(cin_d*V(inp, inn));

        // The tail node vt sits a fixed drop above the lower input, smoothed over
        // v_tail; V(w) is r_x times the current that its capacitance draws.
        vd = V(inp, inn);
        vt = (V(inp, vss) + V(inn, vss))/2 - sqrt(vd*vd/4 + v_tail*v_tail);
        I(w, vss) <+ V(w, vss)/r_x - ddt(c_tail*vt);
        i_tail = V(w, vss)/r_x;

        // i1 = (I - i_tail) u/(1 + |u|^n)^(1/n) with u = gm1 vd/I, of slope gm1 at vd = 0
        if (vd >= 0) begin
            u = gm1*vd/i_rise;
            i1 = (i_rise - i_tail)*u/pow(1 + pow(abs(u), n), 1/n);
        end else begin
            u = gm1*vd/i_fall;
            i1 = (i_fall - i_tail)*u/pow(1 + pow(abs(u), n), 1/n);
        end

        // V(x) is r_x times the first stage's current after the second pole
        I(x, vss) <+ V(x, vss)/r_x - k*i1;
        I(x, vss) <+ ddt(V(x, vss)/(`M_TWO_PI*fp2*r_x));

        // V(y2) is the same after the doublet's pole; its zero is the ddt term below
        I(y2, vss) <+ V(y2, vss)/r_x - V(x, vss)/r_x;
        I(y2, vss) <+ ddt(V(y2, vss)/(`M_TWO_PI*fd*r_x));

        // The stage pulls its current out of the gate node, which the inverting
        // output stage turns into a rising output.
        I(g, vss) <+ V(y2, vss)/r_x + ddt(V(y2, vss)/(`M_TWO_PI*fz*r_x));
        I(g, vss) <+ (V(g, vss) - vg0)/r1 + ddt(c1*V(g, vss));
        y = min(max(V(out, vss) - vq, ymin), ymax);
        rise = exp(mh0 + max(y, 0)*(mh1 + max(y, 0)*mh2)) + exp(ml0 + min(y, 0)*(ml1 + min(y, 0)*ml2))
               - exp(mh0) - exp(ml0);
        // The rise term takes the slope of V(g, out) from V(r), which follows it
        // within tau_r. Written as rise times ddt(V(g, out)), it needs an implicit
        // node that rings under trapezoidal integration until the step collapses.
        I(r, vss) <+ (V(r, vss) - V(g, out))/r_x + ddt(tau_r*V(r, vss)/r_x);
        I(g, out) <+ ddt(cc*V(g, out)) + cc*rise*(V(g, out) - V(r, vss))/tau_r;
        // keeps the gate node between the rails in overload
        I(g, vss) <+ g_clip*v_soft*(softplus((V(g, vss) - V(vdd, vss))/v_soft)
                                    - softplus(-V(g, vss)/v_soft));

        z = (V(out, vss) - vq)/qscale;
        u = (V(g, vss) - vg0)/vscale;
        if (u > 1) begin
            i_edge = poly(1, p0, p1, p2, p3, p4, p5, p6, p7);
            iout = i_edge + (u - 1)*min(dpoly(1, p1, p2, p3, p4, p5, p6, p7), 0);
        end else if (u < -1) begin
            i_edge = poly(-1, p0, p1, p2, p3, p4, p5, p6, p7);
            iout = i_edge + (u + 1)*min(dpoly(-1, p1, p2, p3, p4, p5, p6, p7), 0);
        end else
            iout = poly(u, p0, p1, p2, p3, p4, p5, p6, p7);
        if (z > 1)
            iout = iout + poly(1, q0, q1, q2, q3, q4, q5, q6, q7)
                   + (z - 1)*dpoly(1, q1, q2, q3, q4, q5, q6, q7);
        else if (z < -1)
            iout = iout + poly(-1, q0, q1, q2, q3, q4, q5, q6, q7)
                   + (z + 1)*dpoly(-1, q1, q2, q3, q4, q5, q6, q7);
        else
            iout = iout + poly(z, q0, q1, q2, q3, q4, q5, q6, q7);
        I(vdd, out) <+ k*iout;

        // smooth clipping at the output limits
        I(out, vss) <+ k*g_clip*v_soft*(softplus((V(out, vss) - vout_hi)/v_soft)
                                        - softplus((vout_lo - V(out, vss))/v_soft));

        I(vdd, vss) <+ k*iq + (1 - k)*i_off;
        I(ibias, vss) <+ V(ibias, vss)/r_ibias;
    end
endmodule
