// abipulse: the pulse-shaping mixer as its equations, continuous time only

`include "constants.vams"
`include "disciplines.vams"

module abipulse(vdd, vddl, vss, lo_p, lo_n, prf_clk, pol, en, rst_n, rf_out);
    inout vdd, vddl, vss, lo_p, lo_n, prf_clk, pol, en, rst_n, rf_out;
    electrical vdd, vddl, vss, lo_p, lo_n, prf_clk, pol, en, rst_n, rf_out;
    electrical clk_rate, up, ramp, en_q, pol_q, x_p, x_n;
    electrical out_p, out_n, il_p, il_n, e, il_2;

    // triangle, in units of 2kT/q: a linear ramp, turned at r_turn, seen
    // through the transconductor's soft ceiling r_top
    parameter real slope_up = 2.5 from (0:inf);         // per ns
    parameter real slope_down = 2.5 from (0:inf);       // per ns
    parameter real r_rest = -4.7;
    parameter real r_turn = 0;
    parameter real r_top = -0.45;
    parameter real w_top = 0.3 from (0:inf);

    // pairs
    parameter real voff_p = 1.0;
    parameter real voff_n = 1.0;
    parameter real ree_p = 4.0 from [0:inf);            // ohm
    parameter real ree_n = 4.0 from [0:inf);

    // tails and LO
    parameter real i_b = 3e-3 from (0:inf);             // A
    parameter real g_lo = 6e-3 from [0:inf);            // A per V of lo_p - lo_n
    parameter real g_term = 0.02 from [0:inf);          // S, each LO input
    parameter real c_term = 110e-15 from [0:inf);       // F, each LO input

    // collector tanks
    parameter real r_tank_p = 150 from (0:inf);
    parameter real l_tank_p = 2e-9 from (0:inf);
    parameter real c_tank_p = 0.8e-12 from (0:inf);
    parameter real r_tank_n = 150 from (0:inf);
    parameter real l_tank_n = 2e-9 from (0:inf);
    parameter real c_tank_n = 0.8e-12 from (0:inf);

    // driver
    parameter real g_ef = 0.9;
    parameter real r_ef = 5 from (0:inf);
    parameter real c1 = 1.6e-12 from (0:inf);
    parameter real l2 = 3.0e-9 from (0:inf);
    parameter real r_l2 = 7.53 from [0:inf);            // Q = 10 at 3993.6 MHz
    parameter real c_rf = 100e-15 from [0:inf);         // pad and wire

    // state equations
    parameter real k_set = 20;          // set strength, integrated over one clock edge
    parameter real tau_up = 20e-12;     // bistable direction state
    parameter real theta = 0.8;         // its unstable point
    parameter real w_turn = 0.01;       // turn detector width, in r
    parameter real w_rest = 0.05;       // rest clamp width, in r
    parameter real w_in = 0.05;         // input threshold width, V
    parameter real tau_hold = 1e-3;     // register leak, only so that DC is defined

    real vt2, vddl_v, clk_step, rise, turn, u, rst, d_en, d_pol;
    real q_en, sign, i_lo, i_tail_p, i_tail_n, y_p, y_n, fall, r, bend;
    real g0, r0;

    analog begin
        g0 = 1e-3;
        r0 = 100;
        vt2 = 2 * $vt;
        vddl_v = max(V(vddl, vss), 0.1);

        // rising clock edge
        // V(clk_rate) is 100 ps times the clock's slope; rise integrates to 1 over one rising edge
        I(clk_rate) <+ g0 * (V(clk_rate) - 100e-12 * ddt(V(prf_clk, vss)));
        clk_step = 0.5 * (V(clk_rate) + sqrt(V(clk_rate) * V(clk_rate) + 1e-12));
        rise = clk_step / (100e-12 * vddl_v);

        // inputs
        d_en = 0.5 * (1 + tanh((V(en, vss) - 0.5 * vddl_v) / w_in));
        d_pol = 0.5 * (1 + tanh((V(pol, vss) - 0.5 * vddl_v) / w_in));
        rst = 0.5 * (1 - tanh((V(rst_n, vss) - 0.5 * vddl_v) / w_in));

        // ramp direction: bistable, set by the edge, reset at the turn level
        // theta above 1/2 leaves rest (up = 0) as the only DC solution.
        // clamped so that a wild Newton step meets no cubic or ramp rate without bound
        u = min(max(V(up), -0.2), 1.2);
        turn = 0.5 * (1 + tanh((V(ramp) - r_turn) / w_turn));
        I(up) <+ g0 * 1e-9 * (ddt(V(up))
            + (16 * u * (u - theta) * (u - 1) + 10 * turn * u) / tau_up
            - k_set * rise * (1 - u));

        // ramp integrator
        // The small pull to rest keeps the DC solution unique while up is still unknown.
        fall = tanh((V(ramp) - r_rest) / w_rest);
        I(ramp) <+ g0 * (1e-9 * ddt(V(ramp)) - (slope_up * u - slope_down * (1 - u) * fall)
            + 1e-4 * (V(ramp) - r_rest));

        // soft ceiling: r = smooth min(ramp, r_top)
        bend = (r_top - V(ramp)) / w_top;
        if (bend > 30)
            r = V(ramp);
        else
            r = r_top - w_top * ln(1 + exp(bend));

        // symbol register: en and pol sampled on the rising edge
        I(en_q) <+ g0 * 1e-9 * (ddt(V(en_q)) - k_set * rise * (d_en - V(en_q))
            + 1e11 * rst * V(en_q) + (V(en_q) - d_en) / tau_hold);
        I(pol_q) <+ g0 * 1e-9 * (ddt(V(pol_q)) - k_set * rise * (d_pol - V(pol_q))
            + (V(pol_q) - d_pol) / tau_hold);

        // steering: g_pos puts LO+ into P, g_neg into N, off sends both tails to the dump
        q_en = min(max(V(en_q), 0), 1);
        sign = q_en * (2 * min(max(V(pol_q), 0), 1) - 1);
        i_lo = g_lo * V(lo_p, lo_n);
        i_tail_p = q_en * i_b + sign * i_lo;
        i_tail_n = q_en * i_b - sign * i_lo;

        // LO terminations
        I(lo_p, vss) <+ g_term * V(lo_p, vss) + c_term * ddt(V(lo_p, vss));
        I(lo_n, vss) <+ g_term * V(lo_n, vss) + c_term * ddt(V(lo_n, vss));

        // pairs: 2VT atanh(y) + I R_ee y = vd
        // x_p and x_n hold atanh(y), which keeps |y| < 1 through every Newton step.
        I(x_p) <+ g0 * (vt2 * V(x_p) + max(i_tail_p, 0) * ree_p * tanh(V(x_p)) - (r + voff_p) * vt2) / vt2;
        I(x_n) <+ g0 * (vt2 * V(x_n) + max(i_tail_n, 0) * ree_n * tanh(V(x_n)) - (r - voff_n) * vt2) / vt2;
        y_p = tanh(V(x_p));
        y_n = tanh(V(x_n));

        // collectors: out_p = P.a + N.a, out_n = P.b + N.b + dump
        I(out_p, vss) <+ 0.5 * i_tail_p * (1 + y_p) + 0.5 * i_tail_n * (1 + y_n);
        I(out_n, vss) <+ 0.5 * i_tail_p * (1 - y_p) + 0.5 * i_tail_n * (1 - y_n) + 2 * i_b * (1 - q_en);

        // tanks to vdd; V(il_*) is the inductor current times r0
        I(out_p, vdd) <+ V(out_p, vdd) / r_tank_p + c_tank_p * ddt(V(out_p, vdd)) + V(il_p) / r0;
        I(il_p) <+ g0 * (l_tank_p / r0 * ddt(V(il_p)) - V(out_p, vdd));
        I(out_n, vdd) <+ V(out_n, vdd) / r_tank_n + c_tank_n * ddt(V(out_n, vdd)) + V(il_n) / r0;
        I(il_n) <+ g0 * (l_tank_n / r0 * ddt(V(il_n)) - V(out_n, vdd));

        // driver: follower gain, then C1 and L2 into rf_out
        I(e, vss) <+ (V(e, vss) - g_ef * V(out_p, vdd)) / r_ef;
        I(e, rf_out) <+ c1 * ddt(V(e, rf_out));
        I(rf_out, vss) <+ V(il_2) / r0 + c_rf * ddt(V(rf_out, vss));
        I(il_2) <+ g0 * (l2 / r0 * ddt(V(il_2)) + r_l2 / r0 * V(il_2) - V(rf_out, vss));
    end
endmodule
