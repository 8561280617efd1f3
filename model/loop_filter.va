// Differential loop filter with common-mode feedback

`include "disciplines.vams"

module loop_filter(vcp, vcn, zero_p, zero_n, pump_en, preset);
    inout vcp, vcn, zero_p, zero_n;
    input pump_en, preset;
    electrical vcp, vcn, zero_p, zero_n, pump_en, preset;

    parameter real r = 10e3;
    parameter real c1 = 9.1e-12;
    parameter real c2 = 0.30e-12;
    parameter real r_cm = 2e6;
    parameter real r_preset = 20e3;
    parameter real g_leak = 0;
    parameter real cm_gain = 30;
    parameter real vdd = 0.7;

    real enable, present, vref, drive, standby;

    analog function real bit;
        input x, vdd;
        real x, vdd;
        bit = 0.5 * (1 + tanh(200 * (x / vdd - 0.5)));
    endfunction

    analog begin
        // add the series zero and the shunt capacitor of each side
        I(vcp, zero_p) <+ V(vcp, zero_p) / r;
        I(zero_p) <+ c1 * ddt(V(zero_p));
        I(vcp) <+ c2 * ddt(V(vcp));
        I(vcn, zero_n) <+ V(vcn, zero_n) / r;
        I(zero_n) <+ c1 * ddt(V(zero_n));
        I(vcn) <+ c2 * ddt(V(vcn));

        // drive the common mode to vref
        // The amplifier output is clipped at the rails, and it reaches the outputs through
        // the resistor pair while the pump is enabled, or directly under preset.
        vref = 0.5 * vdd;
        drive = vref + cm_gain * (vref - 0.5 * (V(vcp) + V(vcn)));
        if (drive > vdd)
            drive = vdd;
        if (drive < 0)
            drive = 0;
        enable = bit(V(pump_en), vdd);
        present = bit(V(preset), vdd);
        I(vcp) <+ (enable / r_cm + present / r_preset) * (V(vcp) - drive);
        I(vcn) <+ (enable / r_cm + present / r_preset) * (V(vcn) - drive);

        // leak the differential in standby
        standby = (1 - enable) * (1 - present);
        I(vcp, vcn) <+ standby * g_leak * V(vcp, vcn);
    end
endmodule
