// fb count sampled in the ref domain

module fb_sampler #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] sample
);

    logic [WIDTH-1:0] gray_sync;

    // Sample every ref edge; one Gray bit moves at a time, so a late edge reads as the old count
    sync2 #(.WIDTH(WIDTH)) u_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (gray),
        .q    (gray_sync)
    );

    // Convert to binary
    for (genvar i = 0; i < WIDTH; i++) begin : g_binary
        assign sample[i] = ^gray_sync[WIDTH-1:i];
    end

endmodule
