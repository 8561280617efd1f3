// Banded oscillator and divider in the phase domain

`include "disciplines.vams"
`include "constants.vams"

module vco_band(vcp, vcn, band0, band1, band2, band3, band4, osc_en, band_fast,
                ndiv0, ndiv1, ndiv2, ndiv3, ndiv4, div_rst, f_scale, kvco_scale, fb, phase);
    input vcp, vcn, band0, band1, band2, band3, band4, osc_en, band_fast;
    input ndiv0, ndiv1, ndiv2, ndiv3, ndiv4, div_rst, f_scale, kvco_scale;
    output fb, phase;
    electrical vcp, vcn, band0, band1, band2, band3, band4, osc_en, band_fast;
    electrical ndiv0, ndiv1, ndiv2, ndiv3, ndiv4, div_rst, f_scale, kvco_scale, fb, phase;
    electrical lag0, lag1, lag2, lag3, lag4;

    // band frequencies at vd = -0.3, -0.1, 0, +0.1 and +0.3 V (GHz)
    parameter real fa0 = 2.0, fb0 = 2.2, fz0 = 2.5, fc0 = 2.8, fd0 = 3.0;
    parameter real fa1 = 2.0, fb1 = 2.2, fz1 = 2.5, fc1 = 2.8, fd1 = 3.0;
    parameter real fa2 = 2.0, fb2 = 2.2, fz2 = 2.5, fc2 = 2.8, fd2 = 3.0;
    parameter real fa3 = 2.0, fb3 = 2.2, fz3 = 2.5, fc3 = 2.8, fd3 = 3.0;
    parameter real fa4 = 2.0, fb4 = 2.2, fz4 = 2.5, fc4 = 2.8, fd4 = 3.0;
    parameter real fa5 = 2.0, fb5 = 2.2, fz5 = 2.5, fc5 = 2.8, fd5 = 3.0;
    parameter real fa6 = 2.0, fb6 = 2.2, fz6 = 2.5, fc6 = 2.8, fd6 = 3.0;
    parameter real fa7 = 2.0, fb7 = 2.2, fz7 = 2.5, fc7 = 2.8, fd7 = 3.0;
    parameter real fa8 = 2.0, fb8 = 2.2, fz8 = 2.5, fc8 = 2.8, fd8 = 3.0;
    parameter real fa9 = 2.0, fb9 = 2.2, fz9 = 2.5, fc9 = 2.8, fd9 = 3.0;
    parameter real fa10 = 2.0, fb10 = 2.2, fz10 = 2.5, fc10 = 2.8, fd10 = 3.0;
    parameter real fa11 = 2.0, fb11 = 2.2, fz11 = 2.5, fc11 = 2.8, fd11 = 3.0;
    parameter real fa12 = 2.0, fb12 = 2.2, fz12 = 2.5, fc12 = 2.8, fd12 = 3.0;
    parameter real fa13 = 2.0, fb13 = 2.2, fz13 = 2.5, fc13 = 2.8, fd13 = 3.0;
    parameter real fa14 = 2.0, fb14 = 2.2, fz14 = 2.5, fc14 = 2.8, fd14 = 3.0;
    parameter real fa15 = 2.0, fb15 = 2.2, fz15 = 2.5, fc15 = 2.8, fd15 = 3.0;
    parameter real fa16 = 2.0, fb16 = 2.2, fz16 = 2.5, fc16 = 2.8, fd16 = 3.0;
    parameter real fa17 = 2.0, fb17 = 2.2, fz17 = 2.5, fc17 = 2.8, fd17 = 3.0;
    parameter real fa18 = 2.0, fb18 = 2.2, fz18 = 2.5, fc18 = 2.8, fd18 = 3.0;
    parameter real fa19 = 2.0, fb19 = 2.2, fz19 = 2.5, fc19 = 2.8, fd19 = 3.0;
    parameter real fa20 = 2.0, fb20 = 2.2, fz20 = 2.5, fc20 = 2.8, fd20 = 3.0;
    parameter real fa21 = 2.0, fb21 = 2.2, fz21 = 2.5, fc21 = 2.8, fd21 = 3.0;
    parameter real fa22 = 2.0, fb22 = 2.2, fz22 = 2.5, fc22 = 2.8, fd22 = 3.0;
    parameter real fa23 = 2.0, fb23 = 2.2, fz23 = 2.5, fc23 = 2.8, fd23 = 3.0;
    parameter real fa24 = 2.0, fb24 = 2.2, fz24 = 2.5, fc24 = 2.8, fd24 = 3.0;
    parameter real fa25 = 2.0, fb25 = 2.2, fz25 = 2.5, fc25 = 2.8, fd25 = 3.0;
    parameter real fa26 = 2.0, fb26 = 2.2, fz26 = 2.5, fc26 = 2.8, fd26 = 3.0;
    parameter real fa27 = 2.0, fb27 = 2.2, fz27 = 2.5, fc27 = 2.8, fd27 = 3.0;
    parameter real fa28 = 2.0, fb28 = 2.2, fz28 = 2.5, fc28 = 2.8, fd28 = 3.0;
    parameter real fa29 = 2.0, fb29 = 2.2, fz29 = 2.5, fc29 = 2.8, fd29 = 3.0;
    parameter real fa30 = 2.0, fb30 = 2.2, fz30 = 2.5, fc30 = 2.8, fd30 = 3.0;
    parameter real fa31 = 2.0, fb31 = 2.2, fz31 = 2.5, fc31 = 2.8, fd31 = 3.0;

    parameter real vdd = 0.7;
    parameter real outer = 0.3;
    parameter real inner = 0.1;
    parameter real tau_band = 3e-6;
    parameter real tau_fast = 1e-9;
    parameter real delay = 40e-12;
    parameter real ring_wait = 0;
    parameter real sharp = 40;
    parameter real floor_ratio = 0.1;
    parameter real fine_step = 1e-12;
    // fb swings from 12% to 88% within 0.004 of a cycle of its crossing at sharp = 40
    parameter real fine_zone = 0.004;

    real code, ratio, tau, vd, f_band, freq, rate, reset, running, start, theta, gate, edge_distance;
    real target0, target1, target2, target3, target4, f0, f1, f2, f3, f4;

    analog function real bit;
        input x, vdd;
        real x, vdd;
        bit = 0.5 * (1 + tanh(200 * (x / vdd - 0.5)));
    endfunction

    analog begin
        // decode the codes
        code = bit(V(band0), vdd) + 2 * bit(V(band1), vdd) + 4 * bit(V(band2), vdd)
               + 8 * bit(V(band3), vdd) + 16 * bit(V(band4), vdd);
        ratio = bit(V(ndiv0), vdd) + 2 * bit(V(ndiv1), vdd) + 4 * bit(V(ndiv2), vdd)
                + 8 * bit(V(ndiv3), vdd) + 16 * bit(V(ndiv4), vdd);
        if (ratio < 1)
            ratio = 1;

        // look up the band
        case (floor(code + 0.5))
            0: begin target0 = fa0; target1 = fb0; target2 = fz0; target3 = fc0; target4 = fd0; end
            1: begin target0 = fa1; target1 = fb1; target2 = fz1; target3 = fc1; target4 = fd1; end
            2: begin target0 = fa2; target1 = fb2; target2 = fz2; target3 = fc2; target4 = fd2; end
            3: begin target0 = fa3; target1 = fb3; target2 = fz3; target3 = fc3; target4 = fd3; end
            4: begin target0 = fa4; target1 = fb4; target2 = fz4; target3 = fc4; target4 = fd4; end
            5: begin target0 = fa5; target1 = fb5; target2 = fz5; target3 = fc5; target4 = fd5; end
            6: begin target0 = fa6; target1 = fb6; target2 = fz6; target3 = fc6; target4 = fd6; end
            7: begin target0 = fa7; target1 = fb7; target2 = fz7; target3 = fc7; target4 = fd7; end
            8: begin target0 = fa8; target1 = fb8; target2 = fz8; target3 = fc8; target4 = fd8; end
            9: begin target0 = fa9; target1 = fb9; target2 = fz9; target3 = fc9; target4 = fd9; end
            10: begin target0 = fa10; target1 = fb10; target2 = fz10; target3 = fc10; target4 = fd10; end
            11: begin target0 = fa11; target1 = fb11; target2 = fz11; target3 = fc11; target4 = fd11; end
            12: begin target0 = fa12; target1 = fb12; target2 = fz12; target3 = fc12; target4 = fd12; end
            13: begin target0 = fa13; target1 = fb13; target2 = fz13; target3 = fc13; target4 = fd13; end
            14: begin target0 = fa14; target1 = fb14; target2 = fz14; target3 = fc14; target4 = fd14; end
            15: begin target0 = fa15; target1 = fb15; target2 = fz15; target3 = fc15; target4 = fd15; end
            16: begin target0 = fa16; target1 = fb16; target2 = fz16; target3 = fc16; target4 = fd16; end
            17: begin target0 = fa17; target1 = fb17; target2 = fz17; target3 = fc17; target4 = fd17; end
            18: begin target0 = fa18; target1 = fb18; target2 = fz18; target3 = fc18; target4 = fd18; end
            19: begin target0 = fa19; target1 = fb19; target2 = fz19; target3 = fc19; target4 = fd19; end
            20: begin target0 = fa20; target1 = fb20; target2 = fz20; target3 = fc20; target4 = fd20; end
            21: begin target0 = fa21; target1 = fb21; target2 = fz21; target3 = fc21; target4 = fd21; end
            22: begin target0 = fa22; target1 = fb22; target2 = fz22; target3 = fc22; target4 = fd22; end
            23: begin target0 = fa23; target1 = fb23; target2 = fz23; target3 = fc23; target4 = fd23; end
            24: begin target0 = fa24; target1 = fb24; target2 = fz24; target3 = fc24; target4 = fd24; end
            25: begin target0 = fa25; target1 = fb25; target2 = fz25; target3 = fc25; target4 = fd25; end
            26: begin target0 = fa26; target1 = fb26; target2 = fz26; target3 = fc26; target4 = fd26; end
            27: begin target0 = fa27; target1 = fb27; target2 = fz27; target3 = fc27; target4 = fd27; end
            28: begin target0 = fa28; target1 = fb28; target2 = fz28; target3 = fc28; target4 = fd28; end
            29: begin target0 = fa29; target1 = fb29; target2 = fz29; target3 = fc29; target4 = fd29; end
            30: begin target0 = fa30; target1 = fb30; target2 = fz30; target3 = fc30; target4 = fd30; end
            31: begin target0 = fa31; target1 = fb31; target2 = fz31; target3 = fc31; target4 = fd31; end
            default: begin target0 = fa31; target1 = fb31; target2 = fz31; target3 = fc31; target4 = fd31; end
        endcase

        // lag the band behind its gate filter
        // Each state holds the lagged value less the table value, so it is zero at the
        // operating point and a code step is seen through ddt of the table value.
        tau = tau_band + (tau_fast - tau_band) * bit(V(band_fast), vdd);
        I(lag0) <+ tau * ddt(V(lag0)) + tau * ddt(target0) + V(lag0);
        I(lag1) <+ tau * ddt(V(lag1)) + tau * ddt(target1) + V(lag1);
        I(lag2) <+ tau * ddt(V(lag2)) + tau * ddt(target2) + V(lag2);
        I(lag3) <+ tau * ddt(V(lag3)) + tau * ddt(target3) + V(lag3);
        I(lag4) <+ tau * ddt(V(lag4)) + tau * ddt(target4) + V(lag4);
        f0 = target0 + V(lag0);
        f1 = target1 + V(lag1);
        f2 = target2 + V(lag2);
        f3 = target3 + V(lag3);
        f4 = target4 + V(lag4);

        // interpolate over the control, straight beyond the table
        vd = V(vcp) - V(vcn);
        if (vd < -inner)
            f_band = f1 + (f1 - f0) * (vd + inner) / (outer - inner);
        else if (vd < 0)
            f_band = f2 + (f2 - f1) * vd / inner;
        else if (vd < inner)
            f_band = f2 + (f3 - f2) * vd / inner;
        else
            f_band = f3 + (f4 - f3) * (vd - inner) / (outer - inner);
        freq = 1e9 * V(f_scale) * (f2 + V(kvco_scale) * (f_band - f2));
        if (freq < 1e9 * floor_ratio * f2 * V(f_scale))
            freq = 1e9 * floor_ratio * f2 * V(f_scale);
        if (freq < 0)
            freq = 0;

        // integrate the divided phase
        // Reset pulls the phase within a picosecond to zero, or with the ring running to
        // ring_wait before zero, since the counter then starts on the ring's first edge
        // after the release. osc_en stops the phase. The operating point holds it at zero,
        // since a running phase has no DC solution.
        running = bit(V(osc_en), vdd);
        reset = bit(V(div_rst), vdd);
        rate = running * (1 - reset) * freq / ratio;
        start = -running * ring_wait * freq / ratio;
        if ($abstime > 0)
            I(phase) <+ ddt(V(phase)) - rate + reset * (V(phase) - start) / 1e-12;
        else
            I(phase) <+ V(phase) / 1e-12;

        // shape fb from the delayed phase
        // The gate keeps fb low until a whole divided cycle has passed since reset,
        // so the first edge comes N clock edges after release, as in the counter.
        theta = V(phase) - delay * freq * running / ratio;
        gate = 0.5 * (1 + tanh(sharp * (theta - 0.75)));
        V(fb) <+ vdd * gate * 0.5 * (1 + tanh(sharp * sin(`M_TWO_PI * theta)));

        // resolve each fb edge finely and take long steps between them
        // Outside the fine zone each step covers at most half the way to the middle of the
        // zone, so the steps shrink geometrically towards it and none jumps over an edge.
        edge_distance = abs(theta - floor(theta + 0.5));
        if (running * (1 - reset) > 0.5 && freq > 0) begin
            if (edge_distance < fine_zone)
                $bound_step(fine_step);
            else
                $bound_step(0.5 * (edge_distance - 0.5 * fine_zone) * ratio / freq + fine_step);
        end
    end
endmodule
