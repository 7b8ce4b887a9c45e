`include "constants.vams"
`include "disciplines.vams"

module feedback_model(fvco, fring, en, s, temp, ffb, vss);
    inout fvco, fring, en, s, temp, ffb, vss;
    electrical fvco, fring, en, s, temp, ffb, vss;

    parameter real fvco_nom = 12.2e9 from (0:inf);
    parameter real fring_nom = 6.1e9 from (0:inf);
    parameter real fref = 400e6 from (0:inf);
    parameter real temp0 = 27.0;
    parameter real vco_tc = 0.0;
    parameter real ring_tc = 0.0;
    parameter real edge_low = 11.7e9 from (0:inf);
    parameter real edge_high = 12.7e9 from (0:inf);
    parameter real edge_ring = 6.1e9 from (0:inf);
    parameter integer m = 15 from [1:inf);
    parameter real soft = 1e6 from (0:inf);

    real warm, fv, fr, scale, centre, half, offset, beat, pulled, on, swallow, rate;

    analog begin
        // frequency nodes hold MHz from their nominal, so the solver's tolerance stays in Hz
        warm = V(temp, vss) - temp0;
        fv = (fvco_nom + 1e6 * V(fvco, vss)) * (1 + vco_tc * warm);
        fr = (fring_nom + 1e6 * V(fring, vss)) * (1 + ring_tc * warm);

        // lock range at the prescaler's output, moved with the ring from where it was measured
        scale = fr / edge_ring;
        centre = 0.25 * (edge_low + edge_high) * scale;
        half = 0.25 * (edge_high - edge_low) * scale;

        // outside the range the injected ring beats as Adler's pulled oscillator does
        offset = 0.5 * fv - centre;
        beat = sqrt(max(offset * offset - half * half, 0.0) + soft * soft) - soft;
        pulled = 0.5 * fv - tanh(offset / soft) * beat;

        on = min(max(V(en, vss), 0.0), 1.0);
        swallow = min(max(V(s, vss), 0.0), 1.0);
        rate = 2 * (on * pulled + (1 - on) * fr) / (2 * m + swallow);

        V(ffb, vss) <+ (rate - fref) / 1e6;
    end
endmodule
