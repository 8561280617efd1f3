// Gray-coded fb edge counter

module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;

    // Count every rising fb edge, never cleared once out of reset
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count + 1'b1;
            gray <= (count + 1'b1) ^ ((count + 1'b1) >> 1);
        end
    end

endmodule
