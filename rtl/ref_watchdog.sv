// Reference watchdog in the fb domain

module ref_watchdog #(
    parameter int LIMIT = 15
) (
    input  logic fb,
    input  logic rst_n,
    input  logic ref_toggle,
    output logic ref_missing
);

    logic       toggle_sync;
    logic       toggle_last;
    logic [3:0] quiet;

    sync2 u_sync (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (ref_toggle),
        .q    (toggle_sync)
    );

    // Count fb cycles since the ref toggle last moved
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            quiet <= '0;
            ref_missing <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last) begin
                quiet <= '0;
                ref_missing <= 1'b0;
            end else if (quiet != 4'(LIMIT)) begin
                quiet <= quiet + 1'b1;
            end else begin
                ref_missing <= 1'b1;
            end
        end
    end

endmodule
