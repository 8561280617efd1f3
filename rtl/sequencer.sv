// Start-up, standby and relock sequencer

module sequencer #(
    parameter int BIAS_WAIT = 16,
    parameter int START_WAIT = 512,
    parameter int SETTLE_WAIT = 256,
    parameter int RING_WAIT = 8
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       standby,
    input  logic       band_override,
    input  logic       recal_request,
    input  logic       ndiv_written,
    input  logic [4:0] ndiv_value,

    output logic       search_start,
    output logic       search_abort,
    output logic       search_load,
    input  logic       search_done,
    input  logic       search_fail,

    output logic       lock_run,
    input  logic       lock_loss,
    input  logic       lock_unlock,
    input  logic       locked,
    input  logic       ref_missing,

    output logic       bias_en,
    output logic       osc_en,
    output logic       band_fast,
    output logic       pump_en,
    output logic       preset,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic [4:0] ndiv,

    output logic       busy,
    output logic       cal_err,
    output logic       lost_event,
    output logic       ref_lost_event
);

    typedef enum logic [3:0] {
        OFF, BIAS, WAIT, SEARCH, ACQUIRE, TRACK, STANDBY, WAKE, FAILED
    } state_t;

    state_t     state, next;
    logic [9:0] timer, next_timer;
    logic       request;
    logic       pending;
    logic       calibrated;
    logic       retried;
    logic       researched;
    logic       dropped;
    logic       ref_dropped;
    logic       running;

    assign request = recal_request || ndiv_written;
    assign running = state == WAIT || state == SEARCH || state == ACQUIRE || state == TRACK || state == FAILED;
    // A stopped reference says nothing about the band, so it only sends the loop back to acquire
    assign ref_dropped = state == TRACK && ref_missing;
    assign dropped = state == TRACK && lock_loss && !ref_missing;
    assign busy = state == BIAS || state == WAIT || state == SEARCH;

    // Next state
    always_comb begin
        next = state;
        next_timer = timer == '0 ? '0 : timer - 1'b1;

        if (!enable) begin
            next = OFF;
        end else if (standby && (running || state == BIAS || state == WAKE)) begin
            // Standby wins in every state that runs the ring, the wake-up included, so a
            // standby set within the eight cycles after an exit never lets the pump start
            next = STANDBY;
        end else if (request && running) begin
            next = WAIT;
            next_timer = 10'(START_WAIT - 1);
        end else begin
            case (state)
                OFF: begin
                    next = BIAS;
                    next_timer = 10'(BIAS_WAIT - 1);
                end
                BIAS:
                    if (timer == '0) begin
                        next = WAIT;
                        next_timer = 10'(START_WAIT - 1);
                    end
                WAIT:
                    if (timer == '0) begin
                        if (band_override)
                            next = ACQUIRE;
                        else
                            next = SEARCH;
                        next_timer = 10'(SETTLE_WAIT - 1);
                    end
                SEARCH:
                    if (search_done) begin
                        if (search_fail)
                            next = FAILED;
                        else
                            next = ACQUIRE;
                        next_timer = 10'(SETTLE_WAIT - 1);
                    end
                ACQUIRE:
                    if (ref_missing)
                        next_timer = 10'(SETTLE_WAIT - 1);
                    else if (timer == '0)
                        next = TRACK;
                TRACK:
                    if (ref_dropped) begin
                        next = ACQUIRE;
                        next_timer = 10'(SETTLE_WAIT - 1);
                    end else if (dropped) begin
                        if (!retried) begin
                            next = ACQUIRE;
                            next_timer = 10'(SETTLE_WAIT - 1);
                        end else if (!researched) begin
                            next = WAIT;
                            next_timer = 10'(START_WAIT - 1);
                        end else begin
                            next = FAILED;
                        end
                    end
                STANDBY:
                    if (!standby) begin
                        next = WAKE;
                        next_timer = 10'(RING_WAIT - 1);
                    end
                WAKE:
                    if (timer == '0) begin
                        if (pending || !calibrated) begin
                            next = WAIT;
                            next_timer = 10'(START_WAIT - 1);
                        end else if (cal_err) begin
                            next = FAILED;
                        end else begin
                            next = ACQUIRE;
                            next_timer = 10'(SETTLE_WAIT - 1);
                        end
                    end
                default: ;
            endcase
        end
    end

    // State, flags and handshakes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            pending <= 1'b0;
            calibrated <= 1'b0;
            retried <= 1'b0;
            researched <= 1'b0;
            cal_err <= 1'b0;
            ndiv <= 5'd16;
            search_start <= 1'b0;
            search_abort <= 1'b0;
            search_load <= 1'b0;
            lost_event <= 1'b0;
            ref_lost_event <= 1'b0;
        end else begin
            state <= next;
            timer <= next_timer;

            search_start <= state == WAIT && next == SEARCH;
            // Load the set band through the whole wait, so its DAC settles with band_fast high
            search_load <= next == WAIT && band_override;
            search_abort <= state == SEARCH && next != SEARCH && !search_done;
            lost_event <= state == TRACK && (lock_unlock || (ref_missing && locked));
            ref_lost_event <= ref_missing;

            // Hold requests made in standby until exit
            if (request && (state == STANDBY || state == WAKE))
                pending <= 1'b1;
            else if (next == STANDBY && (state == BIAS || state == WAIT || state == SEARCH))
                pending <= 1'b1;
            else if (next == WAIT || next == OFF)
                pending <= 1'b0;

            // Take the ratio only when a calibration starts
            if (next == OFF || next == BIAS || next == WAIT)
                ndiv <= ndiv_value;

            if (next == OFF || next == WAIT)
                calibrated <= 1'b0;
            else if ((state == SEARCH && next == ACQUIRE) || (state == WAIT && next == ACQUIRE))
                calibrated <= 1'b1;

            if (next == WAIT || next == OFF)
                cal_err <= 1'b0;
            else if (next == FAILED && state != FAILED && state != WAKE)
                cal_err <= 1'b1;

            // One retry on the kept band, then one new search, then give up
            if (locked || next == OFF || request) begin
                retried <= 1'b0;
                researched <= 1'b0;
            end else if (dropped) begin
                if (!retried)
                    retried <= 1'b1;
                else
                    researched <= 1'b1;
            end
        end
    end

    // Registered outputs, so every control line changes on a ref edge without glitches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            osc_en <= 1'b0;
            band_fast <= 1'b0;
            pump_en <= 1'b0;
            preset <= 1'b0;
            pfd_rst <= 1'b1;
            div_rst <= 1'b1;
            lock_run <= 1'b0;
        end else begin
            bias_en <= next != OFF;
            osc_en <= (next == WAIT || next == SEARCH || next == ACQUIRE || next == TRACK || next == WAKE || next == FAILED);
            band_fast <= (next == BIAS || next == WAIT || next == SEARCH);
            pump_en <= (next == ACQUIRE || next == TRACK);
            preset <= (next == BIAS || next == WAIT || next == SEARCH || next == FAILED);
            pfd_rst <= !(next == ACQUIRE || next == TRACK);
            div_rst <= !(next == WAIT || next == SEARCH || next == ACQUIRE || next == TRACK || next == FAILED);
            lock_run <= next == TRACK;
        end
    end

endmodule
