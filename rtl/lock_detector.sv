// Lock detector over contiguous count windows

module lock_detector #(
    parameter int WIDTH = 10,
    parameter int WINDOW = 64,
    parameter int QUALIFY = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic [WIDTH-1:0] sample,
    output logic             locked,
    output logic             loss,
    output logic             unlock,
    output logic             boundary
);

    logic             running;
    logic [6:0]       timer;
    logic [WIDTH-1:0] mark;
    logic [WIDTH-1:0] count;
    logic signed [7:0] difference;
    logic signed [7:0] accumulated;
    logic signed [7:0] total;
    logic [2:0]       good;

    assign count = sample - mark;
    assign boundary = running && timer == '0;

    // Clamp the window's difference from target to the accumulator's range
    always_comb begin
        if (count >= WIDTH'(WINDOW + 64))
            difference = 8'sd64;
        else if (count == '0)
            difference = -8'sd64;
        else
            difference = 8'(count) - 8'(WINDOW);
    end

    // Carry the difference across windows so a sampling error of one edge is returned in the next
    assign total = accumulated + difference;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            timer <= '0;
            mark <= '0;
            accumulated <= '0;
            good <= '0;
            locked <= 1'b0;
            loss <= 1'b0;
            unlock <= 1'b0;
        end else begin
            loss <= 1'b0;
            unlock <= 1'b0;

            if (!run) begin
                running <= 1'b0;
                accumulated <= '0;
                good <= '0;
                locked <= 1'b0;
            end else if (!running) begin
                // Open the first window on this edge's sample
                running <= 1'b1;
                mark <= sample;
                timer <= 7'(WINDOW - 1);
            end else if (timer != '0) begin
                timer <= timer - 1'b1;
            end else begin
                mark <= sample;
                timer <= 7'(WINDOW - 1);
                if (total >= 8'sd2 || total <= -8'sd2) begin
                    loss <= 1'b1;
                    unlock <= locked;
                    locked <= 1'b0;
                    running <= 1'b0;
                    accumulated <= '0;
                    good <= '0;
                end else begin
                    accumulated <= total;
                    if (good == 3'(QUALIFY - 1))
                        locked <= 1'b1;
                    else
                        good <= good + 1'b1;
                end
            end
        end
    end

endmodule
