`include "constants.vams"
`include "disciplines.vams"

module vco_model(vt, outp, outn, ph, vss);
    inout vt, outp, outn, ph, vss;
    electrical vt, outp, outn, ph, vss;

    parameter real f0 = 12.4e9 from (0:inf);
    parameter real kvco = 450e6;
    parameter real v0 = 0.575;
    parameter real fmin = 1e9 from (0:inf);
    parameter real amplitude = 0.6 from (0:inf);
    parameter real common = 2.45;
    parameter real sharpness = 2.0 from (0:inf);
    parameter real rout = 50 from (0:inf);
    parameter real cload = 0.15e-12 from [0:inf);
    parameter real cphase = 1e-12 from (0:inf);

    real f, wave;

    analog begin
        f = max(f0 + kvco * (V(vt, vss) - v0), fmin);

        // phase in cycles on an external node, so that a deck can set it with .ic
        I(ph, vss) <+ cphase * ddt(V(ph, vss)) - cphase * f;

        wave = amplitude * tanh(sharpness * sin(`M_TWO_PI * V(ph, vss))) / tanh(sharpness);
        I(outp, vss) <+ (V(outp, vss) - common - 0.5 * wave) / rout;
        I(outn, vss) <+ (V(outn, vss) - common + 0.5 * wave) / rout;

        // varactor network seen from VTUNE
        I(vt, vss) <+ cload * ddt(V(vt, vss));
    end
endmodule
