`include "constants.vams"
`include "disciplines.vams"

module lf_model(vcp, vt, vss);
    inout vcp, vt, vss;
    electrical vcp, vt, vss;
    electrical n1;

    parameter real r1 = 8985 from (0:inf);
    parameter real c1 = 11.07e-12 from (0:inf);
    parameter real c2 = 0.1386e-12 from [0:inf);
    parameter real r3 = 4974 from (0:inf);
    parameter real c3 = 0.1e-12 from [0:inf);
    parameter real vinit = 0.575;
    parameter real gleak = 1e-12 from (0:inf);

    analog begin
        I(vcp, n1) <+ V(vcp, n1) / r1;
        I(vcp, vt) <+ V(vcp, vt) / r3;

        // the leaks only set the operating point, their time constant is seconds
        I(n1, vss) <+ c1 * ddt(V(n1, vss)) + gleak * (V(n1, vss) - vinit);
        I(vcp, vss) <+ c2 * ddt(V(vcp, vss)) + gleak * (V(vcp, vss) - vinit);
        I(vt, vss) <+ c3 * ddt(V(vt, vss)) + gleak * (V(vt, vss) - vinit);
    end
endmodule
