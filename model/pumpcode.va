`include "constants.vams"
`include "disciplines.vams"

module pumpcode_model(up, dn, iup, idn, preset, out, vmid, vss);
    inout up, dn, iup, idn, preset, out, vmid, vss;
    electrical up, dn, iup, idn, preset, out, vmid, vss;

    parameter real vth = 0.6;
    parameter real vwidth = 0.05 from (0:inf);
    parameter real vlow = 0.1;
    parameter real vhigh = 1.1;
    parameter real vsoft = 0.02 from (0:inf);
    parameter real rpreset = 2e3 from (0:inf);

    real on_up, on_dn, room_up, room_dn, held;

    analog begin
        on_up = 0.5 * (1 + tanh((V(up, vss) - vth) / vwidth));
        on_dn = 0.5 * (1 + tanh((V(dn, vss) - vth) / vwidth));
        room_up = 0.5 * (1 + tanh((vhigh - V(out, vss)) / vsoft));
        room_dn = 0.5 * (1 + tanh((V(out, vss) - vlow) / vsoft));
        held = min(max(V(preset, vss), 0.0), 1.0);

        // currents arrive in microamperes
        I(vss, out) <+ 1e-6 * (1 - held) * (V(iup, vss) * on_up * room_up - V(idn, vss) * on_dn * room_dn);
        I(out, vmid) <+ held * V(out, vmid) / rpreset;
    end
endmodule
