// ============================================================================
// stride_channel.va   behavioural model of the Stride channel
// ============================================================================
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and
// absdelay, and gets them wrong. Every parameter is fitted from block runs by
// scripts/model_fit.py at one corner and holds at that corner only.

`include "constants.vams"
`include "disciplines.vams"

// gp and gn, the OTA inputs, are ports so that benches can watch the input
// common mode after an electrode step.
module stride_channel(inp, inn, out, ref, vdd, vss, gp, gn);
    inout inp, inn, out, ref, vdd, vss, gp, gn;
    electrical inp, inn, out, ref, vdd, vss, gp, gn;
    electrical a, x1, x2;

    // ------------------------------------------------------------------------
    // capacitors
    // ------------------------------------------------------------------------
    parameter real c_in   = 30e-12  from (0:inf);   // input capacitor Cin
    parameter real c_f    = 600e-15 from (0:inf);   // feedback capacitor Cf
    parameter real c_p    = 50e-15  from [0:inf);   // OTA input and wiring, each input

    // ------------------------------------------------------------------------
    // pseudo-resistors, current from g to f with both ends taken from ref
    // ------------------------------------------------------------------------
    // i = a_n (exp(-f / UT) - exp(-g / UT)) + a_p exp(f / (n_p UT)) (exp((g - f) / UT) - 1)
    // The nfet's gate and body are fixed, and the pfet's body follows f, so
    // the law needs both terminals and not only the voltage across it.
    parameter real a_n = 1e-15 from (0:inf);
    parameter real a_p = 1e-15 from (0:inf);
    parameter real n_p = 1.3   from (0:inf);

    // ------------------------------------------------------------------------
    // gate current of the OTA inputs, into gp and gn
    // ------------------------------------------------------------------------
    parameter real i_gate_p = 0.0;
    parameter real i_gate_n = 0.0;

    // ------------------------------------------------------------------------
    // OTA, A(s) = a0 (1 + s / wz) (1 - s / wr) / ((1 + s / wp1) (1 + s / (q w0) + s^2 / w0^2))
    // ------------------------------------------------------------------------
    parameter real a0     = 1e4     from (1:inf);   // open-loop DC gain
    parameter real f_p1   = 10.0    from (0:inf);   // dominant pole
    parameter real f_z    = 1e6     from (0:inf);   // left-half-plane zero
    parameter real f_rz   = 1e9     from (0:inf);   // right-half-plane zero, feed-forward through Cc
    parameter real f_0    = 1e6     from (0:inf);   // non-dominant pole pair
    parameter real q      = 0.5     from (0:inf);
    parameter real v_os   = 0.0;                    // input offset, out - inp as a follower
    parameter real v_lin  = 0.07    from (0:inf);   // pair linear range, sets the slew rate
    parameter real v_cm_knee  = 0.6;               // lower input where the tails lose half their current
    parameter real v_cm_slope = 0.035 from (0:inf); // e-fold of tail current beyond the knee
    parameter real v_out_min  = 0.02;
    parameter real v_out_max  = 0.98;
    parameter real v_out_mid  = 0.36;               // output with no input

    // ------------------------------------------------------------------------
    // OTA input noise, s_white + k_flicker / f^alpha_flicker in V^2/Hz
    // ------------------------------------------------------------------------
    parameter real s_white        = 0.0 from [0:inf);
    parameter real k_flicker      = 0.0 from [0:inf);
    parameter real alpha_flicker  = 1.0 from (0:3);

    // ------------------------------------------------------------------------
    // reference divider, supply current
    // ------------------------------------------------------------------------
    parameter real ref_ratio = 0.36   from (0:1);
    parameter real r_ref     = 2.3e6  from (0:inf);
    parameter real c_ref     = 10e-12 from [0:inf);
    parameter real i_supply  = 0.0    from [0:inf);

    // internal state capacitance, only scales the state currents
    parameter real c_state = 1e-12 from (0:inf);

    real i_fwd_p, i_rev_p, i_fwd_n, i_rev_n, ut;
    real v_diff, v_low, tail, drive, w_p1, w_t, w_z, w_rz, w_0, a_lo, a_hi, y;

    // smooth max(x, 0) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // smooth clamp of x into [lo, hi], corners rounded over width w
    analog function real clamp;
        input x, lo, hi, w;
        real x, lo, hi, w;
        begin
            clamp = lo + w * softplus((x - lo) / w) - w * softplus((x - hi) / w);
        end
    endfunction

    analog begin
        w_p1 = `M_TWO_PI * f_p1;
        w_t  = a0 * w_p1;
        w_z  = `M_TWO_PI * f_z;
        w_rz = `M_TWO_PI * f_rz;
        w_0  = `M_TWO_PI * f_0;

        // ---------------------------------------------------------------------
        // input and feedback networks, inverting side to out, other to ref
        // ---------------------------------------------------------------------
        I(inn, gn) <+ c_in * ddt(V(inn, gn));
        I(inp, gp) <+ c_in * ddt(V(inp, gp));
        I(gn, out) <+ c_f * ddt(V(gn, out));
        I(gp, ref) <+ c_f * ddt(V(gp, ref));
        I(gn, vss) <+ c_p * ddt(V(gn, vss));
        I(gp, vss) <+ c_p * ddt(V(gp, vss));

        // forward and reverse components, each with its own shot noise
        ut = $vt;
        i_fwd_n = a_n * limexp(-V(out, ref) / ut)
                  + a_p * limexp(V(out, ref) / (n_p * ut)) * limexp(V(gn, out) / ut);
        i_rev_n = a_n * limexp(-V(gn, ref) / ut) + a_p * limexp(V(out, ref) / (n_p * ut));
        i_fwd_p = a_n + a_p * limexp(V(gp, ref) / ut);
        i_rev_p = a_n * limexp(-V(gp, ref) / ut) + a_p;
        I(gn, out) <+ i_fwd_n - i_rev_n;
        I(gp, ref) <+ i_fwd_p - i_rev_p;
        I(gn, out) <+ white_noise(2.0 * `P_Q * (i_fwd_n + i_rev_n), "pseudo_resistor");
        I(gp, ref) <+ white_noise(2.0 * `P_Q * (i_fwd_p + i_rev_p), "pseudo_resistor");

        // gate current and its shot noise
        I(vss, gp) <+ i_gate_p + white_noise(2.0 * `P_Q * abs(i_gate_p), "gate_shot");
        I(vss, gn) <+ i_gate_n + white_noise(2.0 * `P_Q * abs(i_gate_n), "gate_shot");

        // ---------------------------------------------------------------------
        // OTA first stage and dominant pole
        // ---------------------------------------------------------------------
        // The lower input sets the tail node, so the tails starve when it
        // rises past the knee, as after a positive electrode step.
        v_diff = V(gp, gn) - v_os;
        v_low  = V(gn, vss) - v_cm_slope * softplus(V(gn, gp) / v_cm_slope);
        tail   = 1.0 / (1.0 + limexp((v_low - v_cm_knee) / v_cm_slope));
        drive  = w_t * tail * v_lin * tanh(v_diff / v_lin);

        // The state is clamped to the output range, so that the stage
        // recovers from the rail without wind-up.
        a_lo = v_out_min - v_out_mid;
        a_hi = v_out_max - v_out_mid;
        I(a, vss) <+ c_state * (ddt(V(a, vss)) + w_p1 * V(a, vss) - drive);
        I(a, vss) <+ c_state * 100.0 * w_t * (V(a, vss) - clamp(V(a, vss), a_lo, a_hi, 0.005));
        I(a, vss) <+ white_noise(pow(c_state * w_t, 2) * s_white, "ota_white");
        I(a, vss) <+ flicker_noise(pow(c_state * w_t, 2) * k_flicker, alpha_flicker, "ota_flicker");

        // ---------------------------------------------------------------------
        // non-dominant pole pair and both zeros
        // ---------------------------------------------------------------------
        // x1 is the pole pair's output and w_0 x2 its slope, so the zeros
        // (1 + s / wz) (1 - s / wr) are read from the states without ddt.
        I(x1, vss) <+ c_state * (ddt(V(x1, vss)) / w_0 - V(x2, vss));
        I(x2, vss) <+ c_state * (ddt(V(x2, vss)) / w_0 - V(a, vss) + V(x1, vss) + V(x2, vss) / q);
        y = V(x1, vss) + w_0 * (1.0 / w_z - 1.0 / w_rz) * V(x2, vss)
            - w_0 * w_0 / (w_z * w_rz) * (V(a, vss) - V(x1, vss) - V(x2, vss) / q);

        // output stage
        V(out, vss) <+ clamp(v_out_mid + y, v_out_min, v_out_max, 0.005);

        // ---------------------------------------------------------------------
        // reference divider and supply
        // ---------------------------------------------------------------------
        I(ref, vss) <+ (V(ref, vss) - ref_ratio * V(vdd, vss)) / r_ref + c_ref * ddt(V(ref, vss));
        I(ref, vss) <+ white_noise(4.0 * `P_K * $temperature / r_ref, "reference");
        I(vdd, vss) <+ i_supply;
    end
endmodule
