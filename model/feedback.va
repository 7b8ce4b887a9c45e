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
    parameter real edge_low_tc = 0.0;
    parameter real edge_high_tc = 0.0;
    parameter real edge_ring = 6.1e9 from (0:inf);
    parameter integer m = 15 from [1:inf);
    parameter real soft = 1e6 from (0:inf);

    real warm, fv, coded, fr, scale, low, high, centre, half, offset, beat, pulled, on, swallow, rate;

    analog begin
        // frequency nodes hold MHz from their nominal, so the solver's tolerance stays in Hz
        warm = V(temp, vss) - temp0;
        fv = (fvco_nom + 1e6 * V(fvco, vss)) * (1 + vco_tc * warm);
        coded = fring_nom + 1e6 * V(fring, vss);
        fr = coded * (1 + ring_tc * warm);

        // lock range at the prescaler's output: the PTRIM code moves it with the ring at temp0, while the
        // temperature moves each edge by its own drift, measured on the block at two temperatures
        scale = coded / edge_ring;
        low = edge_low * (1 + edge_low_tc * warm) * scale;
        high = edge_high * (1 + edge_high_tc * warm) * scale;
        centre = 0.25 * (low + high);
        half = 0.25 * max(high - low, 0.0);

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
