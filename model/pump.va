`include "constants.vams"
`include "disciplines.vams"

module pump_model(up, dn, out, vss);
    inout up, dn, out, vss;
    electrical up, dn, out, vss;

    parameter real icp = 400e-6 from [0:inf);
    parameter real mismatch = 0.0;
    parameter real vth = 0.6;
    parameter real vwidth = 0.05 from (0:inf);
    parameter real vlow = 0.1;
    parameter real vhigh = 1.1;
    parameter real vsoft = 0.02 from (0:inf);

    real on_up, on_dn, room_up, room_dn;

    analog begin
        on_up = 0.5 * (1 + tanh((V(up, vss) - vth) / vwidth));
        on_dn = 0.5 * (1 + tanh((V(dn, vss) - vth) / vwidth));

        // compliance, far outside the tuning window
        room_up = 0.5 * (1 + tanh((vhigh - V(out, vss)) / vsoft));
        room_dn = 0.5 * (1 + tanh((V(out, vss) - vlow) / vsoft));

        I(vss, out) <+ icp * (on_up * room_up - (1 + mismatch) * on_dn * room_dn);
    end
endmodule
