// ---------------------------------------------------------------------------
// lock_tb.sv   cold lock and relock of the loop model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module lock_tb;

    localparam real period_ns = 20.0;

    logic        reference = 1'b0;
    logic        rst_n     = 1'b1;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        fout, divclk, locked, cal_done, cal_fail, lol;

    integer divide     = 20;
    integer relock     = 0;
    real    limit_us   = 30.0;
    real    hold_us    = 1.5;
    real    standby_us = 2.0;

    argontxclock_model dut (
        reference, rst_n, reg_write, reg_addr, reg_wdata, reg_rdata,
        fout, divclk, locked, cal_done, cal_fail, lol
    );

    // =======================================================================
    // Reference and edge log
    // =======================================================================

    always #(period_ns / 2) reference = ~reference;

    always @(posedge reference) $display("REF %.4f", $realtime);
    always @(posedge divclk)    $display("DIV %.4f", $realtime);

    // =======================================================================
    // Register writes and lock waits
    // =======================================================================

    // The bus moves on the falling edge, so the write lands on the rising
    // edge between, which is the time logged for the event.
    task automatic write_register(input logic [2:0] address, input logic [15:0] data, input string name);
        @(negedge reference);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge reference);
        if (name != "") $display("EVENT %s %.4f", name, $realtime);
        @(negedge reference);
        reg_write = 1'b0;
    endtask

    task automatic wait_lock(input string name);
        real limit;
        limit = $realtime + limit_us * 1000.0;
        while (locked !== 1'b1 && $realtime < limit) @(posedge reference);
        if (locked !== 1'b1) begin
            $display("ERROR lock_tb: no lock within %.1f us of %s (cal_done %b, cal_fail %b, band %0d, trim %0d)",
                     limit_us, name, cal_done, cal_fail, dut.band, dut.trim);
            $finish;
        end
        $display("EVENT %s_LOCKED %.4f", name, $realtime);
        #(hold_us * 1000.0);
        if (locked !== 1'b1 || cal_done !== 1'b1 || cal_fail !== 1'b0) begin
            $display("ERROR lock_tb: %s lost lock or calibration (locked %b, cal_done %b, cal_fail %b)",
                     name, locked, cal_done, cal_fail);
            $finish;
        end
    endtask

    task automatic report_codes(input string name);
        $display("VALUE %s_band %0d", name, dut.band);
        $display("VALUE %s_trim %0d", name, dut.trim);
        $display("VALUE %s_vctrl %.6f", name, dut.core.vctrl);
    endtask

    // =======================================================================
    // Sequence
    // =======================================================================

    initial begin
        void'($value$plusargs("divide=%d", divide));
        void'($value$plusargs("relock=%d", relock));
        void'($value$plusargs("limit_us=%f", limit_us));

        // Cold lock from reset and enable. Reset falls after time zero, so
        // the flip-flops with an asynchronous reset see its edge.
        #1 rst_n = 1'b0;
        #50;
        @(negedge reference);
        rst_n = 1'b1;
        write_register(3'd1, 16'(divide), "");
        write_register(3'd0, 16'h0001, "COLD");
        wait_lock("COLD");
        report_codes("COLD");

        // Standby with the codes kept, then wake
        if (relock != 0) begin
            write_register(3'd0, 16'h0003, "STANDBY");
            #(standby_us * 1000.0);
            write_register(3'd0, 16'h0001, "WAKE");
            wait_lock("WAKE");
            report_codes("WAKE");
        end

        $display("EVENT END %.4f", $realtime);
        $finish;
    end

endmodule
