// yarnel biquad behavioural model

`include "disciplines.vams"

module yarnel_va(inp, inn, outp, outn, f0_5, f0_4, f0_3, f0_2, f0_1, f0_0,
                 q_4, q_3, q_2, q_1, q_0, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    input f0_5, f0_4, f0_3, f0_2, f0_1, f0_0, q_4, q_3, q_2, q_1, q_0;
    electrical inp, inn, outp, outn, f0_5, f0_4, f0_3, f0_2, f0_1, f0_0;
    electrical q_4, q_3, q_2, q_1, q_0, vdd, vss;

    // differential filter states, each referred to ground
    electrical bp, lp;

    // integrator nodes, per side
    parameter real c_bp = 4.57e-12 from (0:inf);
    parameter real c_lp = 4.57e-12 from (0:inf);

    // f0 law
    parameter real gm_ref = 7.18e-6 from (0:inf);
    parameter real f0_ref = 28 from [0:63];
    parameter real n0 = 94 from (0:inf);
    parameter real alpha_below = 1.16;
    parameter real alpha_above = 1.16;

    // Q law
    parameter real gq_ref = 7.18e-6 from (0:inf);
    parameter real q_ref = 19 from [0:31];
    parameter real nq0 = 33 from (0:inf);
    parameter real beta_below = 2.0;
    parameter real beta_above = 2.0;
    parameter real kappa = 1.0;

    // unit
    parameter real a_vo = 115 from (0:inf);
    // Excess phase as a delay at gm_ref, negative for a lead. The degenerated unit leads
    // at 2 MHz, so a lag pole cannot hold it, and the delay is taken as a zero.
    parameter real tau = -0.5e-9;
    parameter real k3 = -2.0;
    parameter real k3_q = -2.0;

    // output buffer
    parameter real a_buf = 0.85;
    parameter real k3_buf = -0.5;
    parameter real vocm = 0.45;
    parameter real r_out = 5e3 from (0:inf);
    parameter real voff = 0;

    // input bias and supply
    parameter real r_in = 36e3 from (0:inf);
    parameter real vcmi = 0.85;
    parameter real idd = 170e-6;

    // Code bits switch over this span of pin voltage. Rails sit 50 spans or more away,
    // so a bit held at a rail is exactly 0 or 1.
    localparam real span = 0.01;

    // A cubic with k < 0 is held flat beyond its fold, at |x| = 1/sqrt(-3 k). A folding
    // cubic gives the loop spurious operating points near 0.7 V, which ngspice finds
    // when an analysis starts from the solution of the one before.
    analog function real cubic;
        input x, k;
        real x, k, fold, y;
        begin
            y = x;
            if (k < 0) begin
                fold = 1 / sqrt(-3 * k);
                if (y > fold)
                    y = fold;
                else if (y < -fold)
                    y = -fold;
            end
            cubic = y + k * y * y * y;
        end
    endfunction

    real half, code, qcode, ratio, gm, gq, g, tau_g, tau_q, f_in, f_1, f_q, f_2, out;

    analog begin
        // decode the trim pins
        half = 0.5 * V(vdd, vss);
        code = 32 * 0.5 * (1 + tanh((V(f0_5, vss) - half) / span))
             + 16 * 0.5 * (1 + tanh((V(f0_4, vss) - half) / span))
             + 8 * 0.5 * (1 + tanh((V(f0_3, vss) - half) / span))
             + 4 * 0.5 * (1 + tanh((V(f0_2, vss) - half) / span))
             + 2 * 0.5 * (1 + tanh((V(f0_1, vss) - half) / span))
             + 0.5 * (1 + tanh((V(f0_0, vss) - half) / span));
        qcode = 16 * 0.5 * (1 + tanh((V(q_4, vss) - half) / span))
              + 8 * 0.5 * (1 + tanh((V(q_3, vss) - half) / span))
              + 4 * 0.5 * (1 + tanh((V(q_2, vss) - half) / span))
              + 2 * 0.5 * (1 + tanh((V(q_1, vss) - half) / span))
              + 0.5 * (1 + tanh((V(q_0, vss) - half) / span));

        // transconductances from the codes
        ratio = (n0 + code) / (n0 + f0_ref);
        if (code < f0_ref)
            gm = gm_ref * pow(ratio, alpha_below);
        else
            gm = gm_ref * pow(ratio, alpha_above);
        if (qcode < q_ref)
            gq = gq_ref * pow(ratio, kappa) * pow((nq0 + qcode) / (nq0 + q_ref), beta_below);
        else
            gq = gq_ref * pow(ratio, kappa) * pow((nq0 + qcode) / (nq0 + q_ref), beta_above);
        g = 8 * gm;

        // Excess delay of each unit, inversely with its transconductance
        tau_g = tau * gm_ref / gm;
        tau_q = tau * gm_ref / gq;

        // Cubic unit outputs, each with its delay as a zero. The input unit has none: its
        // delay only turns the phase of the drive, and a ddt of the pins stalls the time step.
        f_in = cubic(V(inp, inn), k3);
        f_1 = cubic(V(bp), k3) - tau_g * ddt(V(bp));
        f_q = cubic(V(bp), k3_q) - tau_q * ddt(V(bp));
        f_2 = cubic(V(lp), k3) - tau_g * ddt(V(lp));

        // integrator nodes
        I(bp) <+ c_bp * ddt(V(bp)) - gm * f_in + gq * f_q + g * f_2 + (gm + gq + g) / a_vo * V(bp);
        I(lp) <+ c_lp * ddt(V(lp)) - g * f_1 + g / a_vo * V(lp);

        // output followers
        out = a_buf * cubic(V(bp), k3_buf) + voff;
        I(outp, vss) <+ (V(outp, vss) - vocm - 0.5 * out) / r_out;
        I(outn, vss) <+ (V(outn, vss) - vocm + 0.5 * out) / r_out;

        // input bias resistors and supply
        I(inp, vss) <+ (V(inp, vss) - vcmi) / r_in;
        I(inn, vss) <+ (V(inn, vss) - vcmi) / r_in;
        I(vdd, vss) <+ idd;
    end
endmodule
