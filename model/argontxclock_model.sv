// ---------------------------------------------------------------------------
// argontxclock_model.sv   control logic around the core model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module argontxclock_model (
    input  logic        \ref ,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        fout,
    output logic        divclk,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        lol
);

    logic       en, run, charge, preset;
    logic [1:0] psel;
    logic [4:0] band, trim;
    logic [3:0] nsel;
    logic       divclk_seen;
    wire        bias_ready;

    // =======================================================================
    // Logic and core
    // =======================================================================

    // Bench control. Divided cycles can be hidden from the logic alone, so
    // its lock monitor sees a slip while the loop itself stays locked.
    bit hide_divided = 0;

    assign divclk_seen = divclk && !hide_divided;

    pll_ctrl control (
        .clk       (\ref ),
        .rst_n     (rst_n),
        .divclk    (divclk_seen),
        .bias_ready(bias_ready),
        .reg_write (reg_write),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .en        (en),
        .run       (run),
        .charge    (charge),
        .preset    (preset),
        .psel      (psel),
        .band      (band),
        .trim      (trim),
        .nsel      (nsel),
        .locked    (locked),
        .cal_done  (cal_done),
        .cal_fail  (cal_fail),
        .lol       (lol)
    );

    pll_core_model core (
        .en      (en),
        .run     (run),
        .\ref    (\ref ),
        .charge  (charge),
        .band    (band),
        .trim    (trim),
        .nsel    (nsel),
        .preset  (preset),
        .psel    (psel),
        .fout    (fout),
        .divclk  (divclk),
        .ready   (bias_ready)
    );

    // =======================================================================
    // Lock checks
    // =======================================================================

    localparam real control_low    = 0.50;
    localparam real control_high   = 1.20;
    localparam real lock_window_ns = 2.0;

    real reference_time   = -1.0;
    real reference_period = 20.0;
    real offset_ns;
    bit  range_fault    = 0;
    bit  offset_fault   = 0;
    bit  flag_fault     = 0;

    always @(posedge \ref ) begin
        if (reference_time >= 0.0) reference_period = $realtime - reference_time;
        reference_time = $realtime;
    end

    // vctrl inside the control range while locked
    always @(posedge \ref ) begin
        if (locked === 1'b1 && (core.vctrl < control_low || core.vctrl > control_high)) begin
            if (!range_fault)
                $display("ERROR argontxclock_model: locked with vctrl %.3f V outside %.2f to %.2f V at %.3f ns",
                         core.vctrl, control_low, control_high, $realtime);
            range_fault = 1;
        end else begin
            range_fault = 0;
        end
    end

    // divided edge near the reference edge while locked
    always @(posedge divclk) begin
        if (locked === 1'b1 && reference_time >= 0.0) begin
            offset_ns = $realtime - reference_time;
            if (offset_ns > reference_period / 2.0) offset_ns = offset_ns - reference_period;
            if (offset_ns > lock_window_ns || offset_ns < -lock_window_ns) begin
                if (!offset_fault)
                    $display("ERROR argontxclock_model: locked with divclk %.3f ns from ref at %.3f ns",
                             offset_ns, $realtime);
                offset_fault = 1;
            end else begin
                offset_fault = 0;
            end
        end
    end

    // flags that exclude each other, codes known while enabled

    // locked is registered in the logic and may trail a change of en by one
    // reference cycle, so a fault counts only when it holds on two edges.
    bit flag_suspect = 0;

    always @(posedge \ref ) begin
        if ((locked === 1'b1 && (cal_fail === 1'b1 || en !== 1'b1))
            || (en === 1'b1 && (^{band, trim, nsel} === 1'bx))) begin
            if (flag_suspect && !flag_fault) begin
                $display("ERROR argontxclock_model: locked %b cal_fail %b en %b band %b trim %b nsel %b at %.3f ns",
                         locked, cal_fail, en, band, trim, nsel, $realtime);
                flag_fault = 1;
            end
            flag_suspect = 1;
        end else begin
            flag_suspect = 0;
            flag_fault   = 0;
        end
    end

endmodule
