// Oscillator and divider in the phase domain

`include "disciplines.vams"
`include "constants.vams"

module vco_div(vcp, vcn, fb);
    inout vcp, vcn, fb;
    electrical vcp, vcn, fb, excess;

    parameter real fnom = 4e9;
    parameter real f0 = 4e9;
    parameter real kvco = 0.8e9;
    parameter real vd0 = 0.0;
    parameter integer n = 16;
    parameter real vdd = 0.7;
    parameter real sharp = 40;

    real cycles;

    analog begin
        // Integrate the excess phase (cycles) against fnom on an internal node, so it stays small
        I(excess) <+ ddt(V(excess));
        I(excess) <+ -(f0 + kvco * (V(vcp) - V(vcn) - vd0) - fnom);

        cycles = fnom * $abstime + V(excess);
        V(fb) <+ 0.5 * vdd * (1 + tanh(sharp * sin(`M_TWO_PI * cycles / n)));
    end
endmodule
