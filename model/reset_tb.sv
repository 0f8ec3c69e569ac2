// ---------------------------------------------------------------------------
// reset_tb.sv   unknown outputs of pll_ctrl after reset
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

    logic        clk        = 1'b0;
    logic        rst_n;
    logic        divclk     = 1'b0;
    logic        bias_ready = 1'b0;
    logic        reg_write  = 1'b0;
    logic [2:0]  reg_addr   = 3'd0;
    logic [15:0] reg_wdata  = 16'd0;
    logic [15:0] reg_rdata;
    logic        en, run, charge, preset;
    logic [1:0]  psel;
    logic [4:0]  band, trim;
    logic [3:0]  nsel;
    logic        locked, cal_done, cal_fail, lol;

    pll_ctrl dut (
        .clk, .rst_n, .divclk, .bias_ready, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
        .en, .run, .charge, .preset, .psel, .band, .trim, .nsel,
        .locked, .cal_done, .cal_fail, .lol
    );

    int unknown = 0;
    int checks  = 0;

    // -----------------------------------------------------------------------
    // Output scan
    // -----------------------------------------------------------------------
    // Every register address is read, so reg_rdata is judged for all of them.
    task automatic scan(input string when);
        logic [38:0] outputs;

        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #1;
            outputs = {reg_rdata, en, run, charge, preset, psel, band, trim, nsel,
                       locked, cal_done, cal_fail, lol};
            checks++;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                    unknown++;
                    $display("UNKNOWN %s: address %0d, output bit %0d is %b", when, address, i, outputs[i]);
                end
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    // rst_n starts unknown and falls at 1 ns, before the first clock edge,
    // so the first scan sees the asynchronous reset alone.
    initial begin
        #1 rst_n = 1'b0;
        #1 scan("in reset before any clock edge");

        repeat (5) #10 clk = ~clk;
        scan("in reset with the clock running");

        rst_n = 1'b1;
        repeat (40) #10 clk = ~clk;
        scan("after reset with divclk low");

        bias_ready = 1'b1;
        repeat (40) #10 clk = ~clk;
        scan("after reset with the bias ready");

        fork
            repeat (40) #10 clk = ~clk;
            repeat (64) #3.1 divclk = ~divclk;
        join
        scan("after reset with divclk running");

        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
