// ---------------------------------------------------------------------------
// ctrl_registers.sv   register block of the PLL control
// ---------------------------------------------------------------------------
module ctrl_registers #(
    parameter logic [15:0] TRIM_TARGET_RESET = 16'd413
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        codes_valid,
    input  logic        lol_event,
    input  logic [3:0]  state,
    input  logic [4:0]  band_now,
    input  logic [4:0]  trim_now,
    input  logic [12:0] count,

    output logic        enable,
    output logic        standby,
    output logic        auto_recal,
    output logic        restart,
    output logic        ndiv_accepted,
    output logic [4:0]  ndiv,
    output logic        band_override,
    output logic [4:0]  band_override_code,
    output logic        trim_override,
    output logic [4:0]  trim_override_code,
    output logic [15:0] trim_target
);

    // -----------------------------------------------------------------------
    // Addresses
    // -----------------------------------------------------------------------
    localparam logic [2:0] ADDR_CTRL        = 3'd0;
    localparam logic [2:0] ADDR_NDIV        = 3'd1;
    localparam logic [2:0] ADDR_STATUS      = 3'd2;
    localparam logic [2:0] ADDR_BAND        = 3'd3;
    localparam logic [2:0] ADDR_TRIM        = 3'd4;
    localparam logic [2:0] ADDR_TRIM_TARGET = 3'd5;
    localparam logic [2:0] ADDR_COUNT       = 3'd6;

    localparam int STATUS_LOL_STICKY = 3;
    localparam int STATUS_ERR        = 5;
    localparam int OVERRIDE          = 15;

    logic write_ctrl;
    logic write_ndiv;
    logic write_status;
    logic ndiv_in_range;
    logic lol_sticky;
    logic err;

    assign write_ctrl    = reg_write && reg_addr == ADDR_CTRL;
    assign write_ndiv    = reg_write && reg_addr == ADDR_NDIV;
    assign write_status  = reg_write && reg_addr == ADDR_STATUS;
    assign ndiv_in_range = reg_wdata >= 16'd16 && reg_wdata <= 16'd24;

    // -----------------------------------------------------------------------
    // Writable registers
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable             <= 1'b0;
            standby            <= 1'b0;
            auto_recal         <= 1'b0;
            restart            <= 1'b0;
            ndiv               <= 5'd16;
            ndiv_accepted      <= 1'b0;
            band_override      <= 1'b0;
            band_override_code <= 5'd16;
            trim_override      <= 1'b0;
            trim_override_code <= 5'd16;
            trim_target        <= TRIM_TARGET_RESET;
        end else begin
            restart       <= write_ctrl && reg_wdata[2];
            ndiv_accepted <= write_ndiv && ndiv_in_range;

            if (write_ctrl) begin
                enable     <= reg_wdata[0];
                standby    <= reg_wdata[1];
                auto_recal <= reg_wdata[3];
            end

            if (write_ndiv && ndiv_in_range)
                ndiv <= reg_wdata[4:0];

            if (reg_write && reg_addr == ADDR_BAND) begin
                band_override      <= reg_wdata[OVERRIDE];
                band_override_code <= reg_wdata[4:0];
            end

            if (reg_write && reg_addr == ADDR_TRIM) begin
                trim_override      <= reg_wdata[OVERRIDE];
                trim_override_code <= reg_wdata[4:0];
            end

            if (reg_write && reg_addr == ADDR_TRIM_TARGET)
                trim_target <= reg_wdata;
        end

    // -----------------------------------------------------------------------
    // Sticky flags
    // -----------------------------------------------------------------------
    // A new event wins over a clear written in the same cycle.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lol_sticky <= 1'b0;
            err        <= 1'b0;
        end else begin
            if (lol_event)                                     lol_sticky <= 1'b1;
            else if (write_status && reg_wdata[STATUS_LOL_STICKY]) lol_sticky <= 1'b0;

            if (write_ndiv && !ndiv_in_range)                  err <= 1'b1;
            else if (write_status && reg_wdata[STATUS_ERR])    err <= 1'b0;
        end

    // -----------------------------------------------------------------------
    // Read data
    // -----------------------------------------------------------------------
    always_comb
        case (reg_addr)
            ADDR_CTRL:        reg_rdata = {12'd0, auto_recal, 1'b0, standby, enable};
            ADDR_NDIV:        reg_rdata = {11'd0, ndiv};
            ADDR_STATUS:      reg_rdata = {4'd0, state, 2'd0, err, codes_valid,
                                           lol_sticky, cal_fail, cal_done, locked};
            ADDR_BAND:        reg_rdata = {band_override, 10'd0, band_now};
            ADDR_TRIM:        reg_rdata = {trim_override, 10'd0, trim_now};
            ADDR_TRIM_TARGET: reg_rdata = trim_target;
            ADDR_COUNT:       reg_rdata = {3'd0, count};
            default:          reg_rdata = 16'd0;
        endcase

endmodule
