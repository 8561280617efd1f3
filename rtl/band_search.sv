// Binary band search with neighbour comparison

module band_search #(
    parameter int WIDTH = 10,
    parameter int SETTLE = 8,
    parameter int COARSE = 64,
    parameter int FINE = 256,
    parameter int RANGE = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,
    input  logic             load,
    input  logic [4:0]       load_value,
    input  logic [WIDTH-1:0] sample,
    output logic [4:0]       band,
    output logic             busy,
    output logic             done,
    output logic             fail
);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} phase_t;

    phase_t           phase;
    logic [2:0]       step;
    logic [8:0]       timer;
    logic [WIDTH-1:0] mark;
    logic [WIDTH-1:0] count;
    logic [4:0]       band_saved;
    logic [4:0]       best_band;
    logic [WIDTH-1:0] best_error;
    logic [WIDTH-1:0] error;
    logic [4:0]       neighbour;
    logic             fine;
    logic             faster;
    logic             edge_band;

    assign count = sample - mark;
    assign fine = step >= 3'd5;
    assign error = count >= WIDTH'(FINE) ? count - WIDTH'(FINE) : WIDTH'(FINE) - count;
    assign faster = count > WIDTH'(FINE);
    assign neighbour = faster ? band - 5'd1 : band + 5'd1;
    assign edge_band = faster ? band == 5'd0 : band == 5'd31;
    assign busy = phase != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            step <= '0;
            timer <= '0;
            mark <= '0;
            band <= 5'd16;
            band_saved <= 5'd16;
            best_band <= '0;
            best_error <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                // Try the top bit first
                phase <= SETTLING;
                step <= '0;
                timer <= 9'(SETTLE - 1);
                band_saved <= band;
                band <= 5'b10000;
                fail <= 1'b0;
            end else if (abort) begin
                // Put back the band from before the search
                phase <= IDLE;
                if (busy)
                    band <= band_saved;
            end else if (load) begin
                band <= load_value;
            end else begin
                case (phase)
                    SETTLING: begin
                        if (timer == '0 && step == 3'd7) begin
                            phase <= IDLE;
                            done <= 1'b1;
                        end else if (timer == '0) begin
                            phase <= COUNTING;
                            mark <= sample;
                            timer <= fine ? 9'(FINE - 1) : 9'(COARSE - 1);
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    COUNTING: begin
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else if (count == '0) begin
                            // A window that saw no fb edge means a stopped fb: give up and put the band back
                            phase <= IDLE;
                            band <= band_saved;
                            done <= 1'b1;
                            fail <= 1'b1;
                        end else if (!fine) begin
                            // Keep the bit unless the band ran fast, then try the next bit
                            if (count > WIDTH'(COARSE))
                                band[4 - step] <= 1'b0;
                            if (step != 3'd4)
                                band[3 - step] <= 1'b1;
                            phase <= SETTLING;
                            timer <= 9'(SETTLE - 1);
                            step <= step + 1'b1;
                        end else if (step == 3'd5 && edge_band) begin
                            // No band beyond the last one
                            step <= 3'd7;
                            phase <= SETTLING;
                            timer <= 9'(SETTLE - 1);
                            fail <= error > WIDTH'(RANGE);
                        end else if (step == 3'd5) begin
                            // Measure the neighbour on the side of the target over a long window
                            best_band <= band;
                            best_error <= error;
                            band <= neighbour;
                            step <= 3'd6;
                            phase <= SETTLING;
                            timer <= 9'(SETTLE - 1);
                        end else begin
                            // Keep the nearer band, and let it settle before the pump takes over
                            step <= 3'd7;
                            phase <= SETTLING;
                            timer <= 9'(SETTLE - 1);
                            if (error < best_error) begin
                                fail <= error > WIDTH'(RANGE);
                            end else begin
                                band <= best_band;
                                fail <= best_error > WIDTH'(RANGE);
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
