// Reference watchdog against fb
`timescale 1ps/1ps

module watchdog_tb;

    // fb range with margin: band 0 at -0.3 V over N = 16 at ss and 0.7 of the tt table,
    // up to band 31 at +0.3 V over N = 10 at ff
    parameter real FB_LOW_MHZ = 70.0;
    parameter real FB_HIGH_MHZ = 700.0;
    parameter integer SWEEP_STEPS = 240;
    parameter integer LOCK_CYCLES = 256;
    parameter integer PATTERNS = 8;

    reg        ref_clk = 1'b0, fb = 1'b0, rst_n = 1'b1, ref_run = 1'b1;
    wire [7:0] rdata;
    wire [4:0] band, ndiv, icp;
    wire       bias_en, osc_en, band_fast, pump_en, preset, pfd_rst, div_rst, locked;

    leyrelock_logic dut (
        .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n),
        .bus_sel(1'b0), .bus_write(1'b0), .bus_addr(2'd0), .bus_wdata(8'd0), .bus_rdata(rdata),
        .bias_en(bias_en), .osc_en(osc_en), .band(band), .band_fast(band_fast), .ndiv(ndiv),
        .icp(icp), .pump_en(pump_en), .preset(preset), .pfd_rst(pfd_rst), .div_rst(div_rst),
        .locked(locked)
    );

    // 250 MHz reference rising at 2 ns + k * 4 ns, held low while ref_run is low
    always begin
        #2000;
        if (ref_run)
            ref_clk = !ref_clk;
        else
            ref_clk = 1'b0;
    end

    // fb locked to ref with a per-cycle offset, or free-running
    // The divider holds fb high for two oscillator cycles, so the high time is 2/N of the period.
    reg        locked_mode = 1'b0;
    integer    pattern = 0, ratio = 16, cycle = 0;
    real       period_ps = 4000.0;
    reg [15:0] lfsr = 16'hace1;
    integer    offset;
    longint    now, ref_next;

    function integer offset_of(input integer pattern, input integer cycle, input [15:0] lfsr);
        case (pattern)
            0: offset_of = 0;
            1: offset_of = 1;
            2: offset_of = -1;
            3: offset_of = cycle % 2 ? 1 : 0;
            4: offset_of = cycle % 2 ? 0 : 1;
            5: offset_of = cycle % 2 ? 1 : -1;
            6: offset_of = cycle % 2 ? -1 : 1;
            default: offset_of = integer'(lfsr % 7) - 3;
        endcase
    endfunction

    always begin
        if (locked_mode) begin
            now = $time;
            ref_next = ((now - 2000) / 4000 + 1) * 4000 + 2000;
            offset = offset_of(pattern, cycle, lfsr);
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            cycle = cycle + 1;
            #(ref_next + offset - now) fb = 1'b1;
            #(8000 / ratio) fb = 1'b0;
            #(2000 - 8000 / ratio - 10);
        end else begin
            #(period_ps * (1.0 - 2.0 / ratio)) fb = 1'b1;
            #(period_ps * 2.0 / ratio) fb = 1'b0;
        end
    end

    // Record every rise of the watchdog flag while it must stay low
    integer checks = 0, failures = 0, rises = 0;
    reg     watching = 1'b0;
    time    stopped_at, missing_at;

    always @(posedge dut.ref_missing)
        if (watching) begin
            rises = rises + 1;
            if (rises <= 3)
                $display("ref_missing rose at %0.3f us: %0s, pattern %0d, N = %0d, fb period %0.1f ps",
                         $realtime / 1e6, locked_mode ? "locked" : "free-running", pattern, ratio, period_ps);
        end

    task report(input string name, input ok, input string detail);
        begin
            checks = checks + 1;
            if (!ok)
                failures = failures + 1;
            $display("check ref_watchdog.%0s %0s (%0s)", name, ok ? "pass" : "fail", detail);
        end
    endtask

    // Time from a reference stop to the flag
    task stop_reference(input string name, input integer limit_ns);
        begin
            watching = 1'b0;
            @(posedge ref_clk);
            #100 ref_run = 1'b0;
            stopped_at = $time;
            fork
                @(posedge dut.ref_missing);
                #(1000000);
            join_any
            disable fork;
            missing_at = $time;
            report(name, dut.ref_missing === 1'b1 && missing_at - stopped_at <= limit_ns * 1000,
                   $sformatf("flag after %0d ns, limit %0d ns", (missing_at - stopped_at) / 1000, limit_ns));
            ref_run = 1'b1;
            #1000000;
            report({name, "_cleared"}, dut.ref_missing === 1'b0, "flag low 1 us after the reference returns");
        end
    endtask

    integer step;

    initial begin
        // Reset with fb running, as the divider does once released
        #1 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        #50000;

        // Locked at 250 MHz, fb edges on the ref edges to within 3 ps
        $display("watchdog: locked fb, %0d offset patterns, N = 10 to 16", PATTERNS);
        rises = 0;
        watching = 1'b1;
        locked_mode = 1'b1;
        for (pattern = 0; pattern < PATTERNS; pattern = pattern + 1)
            for (ratio = 10; ratio <= 16; ratio = ratio + 1)
                #(LOCK_CYCLES * 4000);
        pattern = PATTERNS - 1;
        report("quiet_in_lock", rises == 0 && dut.ref_missing === 1'b0, $sformatf("%0d rises", rises));

        // Free-running from the lowest to the highest fb, 1 us a step
        $display("watchdog: free-running fb, %0d steps from %0.0f to %0.0f MHz", SWEEP_STEPS, FB_LOW_MHZ, FB_HIGH_MHZ);
        rises = 0;
        locked_mode = 1'b0;
        for (step = 0; step < SWEEP_STEPS; step = step + 1) begin
            period_ps = 1e6 / (FB_LOW_MHZ * (FB_HIGH_MHZ / FB_LOW_MHZ) ** (step / (SWEEP_STEPS - 1.0)));
            ratio = 10 + step % 7;
            #1000000;
        end
        report("quiet_free_running", rises == 0 && dut.ref_missing === 1'b0, $sformatf("%0d rises", rises));

        // Reference stopped with fb locked, and with the slowest fb
        $display("watchdog: reference stops");
        locked_mode = 1'b1;
        pattern = 1;
        ratio = 16;
        #100000;
        stop_reference("stop_locked", 100);
        locked_mode = 1'b0;
        period_ps = 1e6 / FB_LOW_MHZ;
        #100000;
        stop_reference("stop_slow_fb", 300);

        $display("watchdog done: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
