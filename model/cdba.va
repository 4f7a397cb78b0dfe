`include "disciplines.vams"

// CDBA as the block bench measures it. Every level is taken against ref (vref).
module cdba(p, n, z, w, ref);
    inout p, n, z, w, ref;
    electrical p, n, z, w, ref;
    electrical up, un, aw, lw;
    branch (p, ref) bp;
    branch (n, ref) bn;
    branch (w, ref) bw;

    // small signal
    parameter real beta_p = 1.0;
    parameter real beta_n = 1.0;
    parameter real tau_p = 0.0;
    parameter real tau_n = 0.0;
    parameter real zero_p = 0.0;
    parameter real zero_n = 0.0;
    parameter real alpha = 1.0;
    parameter real alpha_pole = 0.0;
    parameter real alpha_zero = 0.0;
    parameter real rin_p = 1e-3;
    parameter real lin_p = 0.0;
    parameter real rin_n = 1e-3;
    parameter real lin_n = 0.0;
    parameter real gz = 0.0;
    parameter real cpar = 0.0;
    parameter real rout = 1e-3;
    parameter real lout = 0.0;
    parameter real rout_hf = 1e6;

    // large signal: each gain's change per V of z, each delay's and input inductance's change per A
    // of input, curvature per A or V of input, and the input at which each transfer clips
    parameter real beta_p_z = 0.0;
    parameter real beta_n_z = 0.0;
    parameter real tau_p_slope = 0.0;
    parameter real tau_n_slope = 0.0;
    parameter real lin_p_slope = 0.0;
    parameter real lin_n_slope = 0.0;
    parameter real h2_in_p = 0.0;
    parameter real h3_in_p = 0.0;
    parameter real h2_in_n = 0.0;
    parameter real h3_in_n = 0.0;
    parameter real h2_p = 0.0;
    parameter real h3_p = 0.0;
    parameter real clip_low_p = -1.0;
    parameter real clip_high_p = 1.0;
    parameter real h2_n = 0.0;
    parameter real h3_n = 0.0;
    parameter real clip_low_n = -1.0;
    parameter real clip_high_n = 1.0;
    parameter real h2_w = 0.0;
    parameter real h3_w = 0.0;
    parameter real clip_low_w = -10.0;
    parameter real clip_high_w = 10.0;
    parameter real h2_out = 0.0;
    parameter real clip_low_out = -1.0;
    parameter real clip_high_out = 1.0;
    parameter real r_clip = 0.0;
    parameter real knee_i = 0.3e-6;
    parameter real knee_v = 10e-3;

    real path_p, path_n, follow;

    // a smooth clip between low and high, with a knee of the given width
    analog function real limit;
        input x, low, high, knee;
        real x, low, high, knee, over, under;
        begin
            over = (x - high) / knee;
            under = (low - x) / knee;
            limit = x - knee * (max(over, 0) + ln(1 + exp(-abs(over))))
                      + knee * (max(under, 0) + ln(1 + exp(-abs(under))));
        end
    endfunction

    analog begin
        // inputs
        V(bp) <+ rin_p * (I(bp) + h2_in_p * I(bp) * I(bp) + h3_in_p * I(bp) * I(bp) * I(bp))
                 + (lin_p + lin_p_slope * I(bp)) * ddt(I(bp));
        V(bn) <+ rin_n * (I(bn) + h2_in_n * I(bn) * I(bn) + h3_in_n * I(bn) * I(bn) * I(bn))
                 + (lin_n + lin_n_slope * I(bn)) * ddt(I(bn));

        // current paths: V(up) is the p path's current into z, in amperes
        path_p = limit(I(bp) + h2_p * I(bp) * I(bp) + h3_p * I(bp) * I(bp) * I(bp), clip_low_p, clip_high_p, knee_i);
        path_n = limit(I(bn) + h2_n * I(bn) * I(bn) + h3_n * I(bn) * I(bn) * I(bn), clip_low_n, clip_high_n, knee_i);
        I(up) <+ V(up) + tau_p * ddt(V(up))
                 - beta_p * (1 + beta_p_z * V(z, ref)) * (path_p + (zero_p - tau_p_slope * I(bp)) * ddt(I(bp)));
        I(un) <+ V(un) + tau_n * ddt(V(un))
                 - beta_n * (1 + beta_n_z * V(z, ref)) * (path_n + (zero_n - tau_n_slope * I(bn)) * ddt(I(bn)));

        // z node
        I(z, ref) <+ V(un) - V(up) + gz * V(z, ref) + cpar * ddt(V(z, ref));

        // follower: V(aw) is its open-circuit output against ref
        follow = limit(V(z, ref) + h2_w * V(z, ref) * V(z, ref) + h3_w * V(z, ref) * V(z, ref) * V(z, ref),
                       clip_low_w, clip_high_w, knee_v);
        I(aw) <+ V(aw) + alpha_pole * ddt(V(aw)) - alpha * (follow + alpha_zero * ddt(V(z, ref)));
        // output impedance: rout, then lout in parallel with rout_hf, and r_clip beyond the output's current
        // limits; V(lw) is the current in lout
        I(lw) <+ V(lw) - I(bw) + lout / rout_hf * ddt(V(lw));
        V(bw) <+ V(aw) + rout * (I(bw) + h2_out * I(bw) * I(bw)) + lout * ddt(V(lw))
                 + r_clip * (I(bw) - limit(I(bw), clip_low_out, clip_high_out, knee_i));
    end
endmodule
