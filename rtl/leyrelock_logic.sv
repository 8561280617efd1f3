// leyrelock control logic

module leyrelock_logic (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,

    input  logic       bus_sel,
    input  logic       bus_write,
    input  logic [1:0] bus_addr,
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,

    output logic       bias_en,
    output logic       osc_en,
    output logic [4:0] band,
    output logic       band_fast,
    output logic [4:0] ndiv,
    output logic [4:0] icp,
    output logic       pump_en,
    output logic       preset,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic       locked
);

    localparam int WIDTH = 10;

    logic             ref_rst_n, fb_rst_n;
    logic [WIDTH-1:0] gray, sample;
    logic [1:0]       ref_divider;
    logic             ref_toggle, ref_missing, ref_missing_sync;

    logic       enable, standby, band_override, recal_request, ndiv_written;
    logic [4:0] ndiv_value, band_value;
    logic       search_start, search_abort, search_load, search_done, search_fail;
    logic       lock_run, lock_loss, lock_unlock, lock_locked, locked_status;
    logic       busy, cal_err, lost_event, ref_lost_event;

    // Reset in each clock domain
    reset_sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync u_fb_reset  (.clk(fb),      .rst_n(rst_n), .rst_n_sync(fb_rst_n));

    // fb domain
    fb_counter #(.WIDTH(WIDTH)) u_counter (.fb(fb), .rst_n(fb_rst_n), .gray(gray));

    ref_watchdog u_watchdog (
        .fb         (fb),
        .rst_n      (fb_rst_n),
        .ref_toggle (ref_toggle),
        .ref_missing(ref_missing)
    );

    // ref domain

    // Flip the watchdog's toggle on every second ref edge. In lock the fb edges fall on the ref
    // edges, so a toggle that moved on every edge was always sampled on its transition and could
    // read the same value for many fb cycles.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_divider <= '0;
        else
            ref_divider <= ref_divider + 1'b1;
    end

    assign ref_toggle = ref_divider[1];

    sync2 u_missing_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_missing), .q(ref_missing_sync));

    fb_sampler #(.WIDTH(WIDTH)) u_sampler (.clk(ref_clk), .rst_n(ref_rst_n), .gray(gray), .sample(sample));

    registers u_registers (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .bus_sel       (bus_sel),
        .bus_write     (bus_write),
        .bus_addr      (bus_addr),
        .bus_wdata     (bus_wdata),
        .bus_rdata     (bus_rdata),
        .enable        (enable),
        .standby       (standby),
        .band_override (band_override),
        .recal_request (recal_request),
        .ndiv_value    (ndiv_value),
        .ndiv_written  (ndiv_written),
        .band_value    (band_value),
        .locked        (locked_status),
        .lost_event    (lost_event),
        .cal_err       (cal_err),
        .busy          (busy),
        .ref_lost_event(ref_lost_event),
        .band_now      (band)
    );

    sequencer u_sequencer (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .standby       (standby),
        .band_override (band_override),
        .recal_request (recal_request),
        .ndiv_written  (ndiv_written),
        .ndiv_value    (ndiv_value),
        .search_start  (search_start),
        .search_abort  (search_abort),
        .search_load   (search_load),
        .search_done   (search_done),
        .search_fail   (search_fail),
        .lock_run      (lock_run),
        .lock_loss     (lock_loss),
        .lock_unlock   (lock_unlock),
        .locked        (lock_locked),
        .ref_missing   (ref_missing_sync),
        .bias_en       (bias_en),
        .osc_en        (osc_en),
        .band_fast     (band_fast),
        .pump_en       (pump_en),
        .preset        (preset),
        .pfd_rst       (pfd_rst),
        .div_rst       (div_rst),
        .ndiv          (ndiv),
        .busy          (busy),
        .cal_err       (cal_err),
        .lost_event    (lost_event),
        .ref_lost_event(ref_lost_event)
    );

    band_search #(.WIDTH(WIDTH)) u_search (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .start     (search_start),
        .abort     (search_abort),
        .load      (search_load),
        .load_value(band_value),
        .sample    (sample),
        .band      (band),
        .busy      (),
        .done      (search_done),
        .fail      (search_fail)
    );

    lock_detector #(.WIDTH(WIDTH)) u_lock (
        .clk     (ref_clk),
        .rst_n   (ref_rst_n),
        .run     (lock_run),
        .sample  (sample),
        .locked  (lock_locked),
        .loss    (lock_loss),
        .unlock  (lock_unlock),
        .boundary()
    );

    // The pump current follows the ratio, so the loop gain does not depend on N
    assign icp = ndiv;

    // lock_run falls on the ref edge where the sequencer stops the ring or the pump, one edge
    // before the detector clears, so locked falls with the lines that it describes. The STATUS
    // read flop takes only ref-domain terms: the watchdog's flag through its synchroniser.
    assign locked_status = lock_locked && lock_run && !ref_missing_sync;

    // The pin also drops at once when the reference stops, since no ref edge will come to
    // clear it. It is a status output, read through the user's own synchroniser.
    assign locked = locked_status && !ref_missing;

endmodule
