`include "disciplines.vams"

// CDBA as measured by the block bench: each input a virtual ground behind rin and lin,
// each current path a pole and a zero, z with its conductance and capacitance, and a
// follower of gain alpha behind rout and lout. Every level is taken against ref (vref).
module cdba(p, n, z, w, ref);
    inout p, n, z, w, ref;
    electrical p, n, z, w, ref;
    electrical up, un;
    branch (p, ref) bp;
    branch (n, ref) bn;
    branch (w, ref) bw;

    parameter real beta_p = 1.0;
    parameter real beta_n = 1.0;
    parameter real tau_p = 0.0;
    parameter real tau_n = 0.0;
    parameter real zero_p = 0.0;
    parameter real zero_n = 0.0;
    parameter real alpha = 1.0;
    parameter real rin_p = 1e-3;
    parameter real lin_p = 0.0;
    parameter real rin_n = 1e-3;
    parameter real lin_n = 0.0;
    parameter real gz = 0.0;
    parameter real cpar = 0.0;
    parameter real rout = 1e-3;
    parameter real lout = 0.0;

    analog begin
        // inputs
        V(bp) <+ rin_p * I(bp) + lin_p * ddt(I(bp));
        V(bn) <+ rin_n * I(bn) + lin_n * ddt(I(bn));

        // current paths: V(up) is the p path's current into z, in amperes
        I(up) <+ V(up) + tau_p * ddt(V(up)) - beta_p * (I(bp) + zero_p * ddt(I(bp)));
        I(un) <+ V(un) + tau_n * ddt(V(un)) - beta_n * (I(bn) + zero_n * ddt(I(bn)));

        // z node
        I(z, ref) <+ V(un) - V(up) + gz * V(z, ref) + cpar * ddt(V(z, ref));

        // follower
        V(bw) <+ alpha * V(z, ref) + rout * I(bw) + lout * ddt(I(bw));
    end
endmodule
