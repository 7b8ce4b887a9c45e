`include "constants.vams"
`include "disciplines.vams"

module vcodiv_model(vt, fb, ph, vdd, vss);
    inout vt, fb, ph, vdd, vss;
    electrical vt, fb, ph, vdd, vss;

    parameter real f0 = 12.4e9 from (0:inf);
    parameter real kvco = 450e6;
    parameter real kvco2 = 0.0;
    parameter real v0 = 0.575;
    parameter real fmin = 1e9 from (0:inf);
    parameter integer n = 31 from [1:inf);
    parameter real fnom = 12.4e9 from (0:inf);
    parameter real phase0 = 0.0;
    parameter real delay = 0.4e-9 from [0:inf);
    parameter real high = 0.6 from (0:1);
    parameter real trise = 30e-12 from (0:inf);
    parameter real hold = -1e6;
    parameter real rout = 10 from (0:inf);
    parameter real cload = 0.1e-12 from [0:inf);
    parameter real cphase = 1e-12 from (0:inf);

    real dv, f, cycles, divided, offset, sharpness, gate, level;

    analog begin
        dv = V(vt, vss) - v0;
        f = max(f0 + kvco * dv + kvco2 * dv * dv, fmin);

        // the node holds only the phase gained beyond fnom, so it stays within a few cycles
        // and the solver's relative tolerance does not swamp it
        I(ph, vss) <+ cphase * ddt(V(ph, vss)) - cphase * (f - fnom);
        cycles = phase0 + fnom * $abstime + V(ph, vss);

        // path delay as a phase lag at the present frequency
        divided = (cycles - f * delay) / n;

        // rises at every whole divided cycle and stays high for the share high
        offset = sin(`M_PI * (high - 0.5));
        sharpness = 2.197 / (`M_TWO_PI * fnom / n * cos(`M_PI * (high - 0.5)) * trise);
        level = 0.5 * V(vdd, vss) * (1 + tanh(sharpness
                * (sin(`M_TWO_PI * divided - `M_PI * (high - 0.5)) + offset)));

        // held low until the divided phase passes hold, so that a run starts on a chosen edge
        gate = 0.5 * (1 + tanh(40 * (divided - hold)));
        level = gate * level;
        I(fb, vss) <+ (V(fb, vss) - level) / rout;

        // varactor network seen from VTUNE
        I(vt, vss) <+ cload * ddt(V(vt, vss));
    end
endmodule
