// Logic around an ideal loop
`timescale 1ps/1ps

module ideal_loop_tb;

    // Band frequency at zero control (GHz), and how far the control can pull it
    parameter real BASE = 2.3;
    parameter real STEP = 0.07;
    parameter real PULL = 0.15;
    parameter real ACQUIRE_NS = 300.0;

    reg        ref_clk = 1'b0;
    reg        fb = 1'b0;
    reg        ref_run = 1'b1;
    reg        fb_run = 1'b1;
    real       scale = 1.0;
    real       skew_ps = 2.0;
    reg        stuck = 1'b0;

    wire bias_en, osc_en, band_fast, pump_en, preset, pfd_rst, div_rst, locked;
    wire band0, band1, band2, band3, band4, ndiv0, ndiv1, ndiv2, ndiv3, ndiv4;
    wire icp0, icp1, icp2, icp3, icp4;
    wire [4:0] band = {band4, band3, band2, band1, band0};
    wire [4:0] ndiv = {ndiv4, ndiv3, ndiv2, ndiv1, ndiv0};

    cosim_top host (
        .ref_clk(ref_clk), .fb(fb),
        .bias_en(bias_en), .osc_en(osc_en), .band_fast(band_fast), .pump_en(pump_en),
        .preset(preset), .pfd_rst(pfd_rst), .div_rst(div_rst),
        .band0(band0), .band1(band1), .band2(band2), .band3(band3), .band4(band4),
        .ndiv0(ndiv0), .ndiv1(ndiv1), .ndiv2(ndiv2), .ndiv3(ndiv3), .ndiv4(ndiv4),
        .icp0(icp0), .icp1(icp1), .icp2(icp2), .icp3(icp3), .icp4(icp4),
        .locked(locked)
    );

    real   stop_us;
    real   free_ghz, target_ghz, fb_period;
    time   pumped_since;
    reg    tracking;

    // 250 MHz reference, stopped while ref_run is low
    always begin
        #2000;
        if (ref_run)
            ref_clk = !ref_clk;
        else
            ref_clk = 1'b0;
    end

    // The loop pulls the band to target when the control reaches it, else runs at the window edge
    always @(*) begin
        free_ghz = (BASE + STEP * band) * scale;
        target_ghz = 0.25 * ndiv;
    end

    always @(posedge pump_en or negedge pump_en or band or ndiv)
        pumped_since = $time;

    always @(*)
        tracking = pump_en && !stuck && free_ghz - PULL <= target_ghz && target_ghz <= free_ghz + PULL;

    // fb locked to ref with a small skew, or free-running at its own frequency
    always begin
        if (osc_en !== 1'b1 || div_rst !== 1'b0 || !fb_run) begin
            fb = 1'b0;
            #100;
        end else if (tracking === 1'b1 && ref_run && $time - pumped_since > ACQUIRE_NS * 1000) begin
            // Fall back to free-running as soon as the reference stops
            @(posedge ref_clk or negedge ref_run);
            if (ref_run) begin
                #(skew_ps);
                fb = 1'b1;
                #2000 fb = 1'b0;
            end
        end else begin
            if (stuck)
                fb_period = 1000.0 * ndiv / (0.9875 * target_ghz);
            else if (!pump_en)
                fb_period = 1000.0 * ndiv / free_ghz;
            else if (target_ghz > free_ghz)
                fb_period = 1000.0 * ndiv / (free_ghz + PULL * scale);
            else
                fb_period = 1000.0 * ndiv / (free_ghz - PULL * scale);
            #(fb_period / 2) fb = 1'b1;
            #(fb_period / 2) fb = 1'b0;
        end
    end

    // Events from plusargs
    real ref_stop, ref_again, fb_stop, stuck_at, scale_at, scale_value;
    initial begin
        if (!$value$plusargs("stop_us=%f", stop_us))
            stop_us = 20.0;
        if ($value$plusargs("scale=%f", scale_value))
            scale = scale_value;
        if ($value$plusargs("ref_stop_us=%f", ref_stop))
            fork
                begin
                    #(ref_stop * 1e6) ref_run = 1'b0;
                    #1000000 ref_run = 1'b1;
                end
            join_none
        if ($value$plusargs("ref_again_us=%f", ref_again))
            fork
                begin
                    #(ref_again * 1e6) ref_run = 1'b0;
                    #300000 ref_run = 1'b1;
                    #1300000 ref_run = 1'b0;
                    #300000 ref_run = 1'b1;
                end
            join_none
        if ($value$plusargs("fb_stop_us=%f", fb_stop))
            fork
                #(fb_stop * 1e6) fb_run = 1'b0;
            join_none
        if ($value$plusargs("stuck_us=%f", stuck_at))
            fork
                begin
                    #(stuck_at * 1e6);
                    stuck = 1'b1;
                end
            join_none
        if ($value$plusargs("scale_at_us=%f", scale_at) && $value$plusargs("scale_to=%f", scale_value))
            fork
                begin
                    #(scale_at * 1e6);
                    scale = scale_value;
                end
            join_none
        #(stop_us * 1e6);
        $display("testbench stop at %0.3f us, band %0d, ndiv %0d, locked %0b", $realtime / 1e6, band, ndiv, locked);
        $finish;
    end

    // Trace the control lines
    always @(band or osc_en or pump_en or preset or band_fast or pfd_rst or div_rst or locked or bias_en)
        if (!$test$plusargs("quiet"))
            $display("trace %0.3f us band %0d bias %0b osc %0b fast %0b preset %0b pump %0b pfd_rst %0b div_rst %0b locked %0b",
                     $realtime / 1e6, band, bias_en, osc_en, band_fast, preset, pump_en, pfd_rst, div_rst, locked);

endmodule
