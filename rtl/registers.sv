// Register block

module registers (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       bus_sel,
    input  logic       bus_write,
    input  logic [1:0] bus_addr,
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,

    output logic       enable,
    output logic       standby,
    output logic       band_override,
    output logic       recal_request,
    output logic [4:0] ndiv_value,
    output logic       ndiv_written,
    output logic [4:0] band_value,

    input  logic       locked,
    input  logic       lost_event,
    input  logic       cal_err,
    input  logic       busy,
    input  logic       ref_lost_event,
    input  logic [4:0] band_now
);

    localparam logic [1:0] CTRL = 2'd0, NDIV = 2'd1, BAND = 2'd2, STATUS = 2'd3;
    localparam logic [4:0] NDIV_MIN = 5'd10, NDIV_MAX = 5'd16;

    logic lost, err, ref_lost;
    logic write_ctrl, write_ndiv, write_band, write_status;
    logic ndiv_good;

    assign write_ctrl   = bus_sel && bus_write && bus_addr == CTRL;
    assign write_ndiv   = bus_sel && bus_write && bus_addr == NDIV;
    assign write_band   = bus_sel && bus_write && bus_addr == BAND;
    assign write_status = bus_sel && bus_write && bus_addr == STATUS;

    // Refuse a ratio outside 10 to 16, including any upper bits
    assign ndiv_good = bus_wdata[7:5] == 3'd0 && bus_wdata[4:0] >= NDIV_MIN && bus_wdata[4:0] <= NDIV_MAX;

    // Writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            standby <= 1'b0;
            band_override <= 1'b0;
            recal_request <= 1'b0;
            ndiv_value <= 5'd16;
            ndiv_written <= 1'b0;
            band_value <= 5'd16;
        end else begin
            recal_request <= write_ctrl && bus_wdata[3];
            ndiv_written <= write_ndiv && ndiv_good;
            if (write_ctrl) begin
                enable <= bus_wdata[0];
                standby <= bus_wdata[1];
                band_override <= bus_wdata[2];
            end
            if (write_ndiv && ndiv_good)
                ndiv_value <= bus_wdata[4:0];
            if (write_band)
                band_value <= bus_wdata[4:0];
        end
    end

    // Sticky status bits; a new event wins over a clear in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost <= 1'b0;
            err <= 1'b0;
            ref_lost <= 1'b0;
        end else begin
            lost <= lost_event || (lost && !(write_status && bus_wdata[1]));
            err <= (write_ndiv && !ndiv_good) || (err && !(write_status && bus_wdata[4]));
            ref_lost <= ref_lost_event || (ref_lost && !(write_status && bus_wdata[5]));
        end
    end

    // Read data, registered on the read cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bus_rdata <= '0;
        end else if (bus_sel && !bus_write) begin
            case (bus_addr)
                CTRL:    bus_rdata <= {5'd0, band_override, standby, enable};
                NDIV:    bus_rdata <= {3'd0, ndiv_value};
                BAND:    bus_rdata <= {3'd0, band_now};
                default: bus_rdata <= {2'd0, ref_lost, err, busy, cal_err, lost, locked};
            endcase
        end
    end

endmodule
