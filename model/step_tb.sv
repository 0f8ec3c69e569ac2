// ---------------------------------------------------------------------------
// step_tb.sv   phase and frequency steps of the core model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module step_tb;

    // Charge is held high so that the DAC gate has settled when the loop
    // closes and no start-up drift remains at the step. In the model it
    // sets only the gate's slew and time constant.
    logic       reference = 1'b0;
    logic       en        = 1'b1;
    logic       run       = 1'b0;
    logic       charge    = 1'b1;
    logic       preset    = 1'b1;
    logic [1:0] psel      = 2'b00;
    logic [4:0] band, trim;
    logic [3:0] nsel;
    logic       fout, divclk, ready;

    integer divide       = 20;
    integer band_code    = 16;
    integer trim_code    = 16;
    integer frequency    = 0;
    integer cycles       = 150;
    integer release_edge = 200;
    integer step_edge    = 450;
    real    period_ns    = 20.0;
    real    step_ns      = 1.0;
    real    stepped_ns   = 1000.0 / 50.5;

    pll_core_model core (en, run, reference, charge, band, trim, nsel, preset, psel, fout, divclk, ready);

    always @(posedge divclk) $display("DIV %.4f", $realtime);

    // =======================================================================
    // Reference with the step
    // =======================================================================

    // Edge times are accumulated as reals, so the stepped period holds
    // exactly and the phase step moves every later edge.
    initial begin
        real    edge_time;
        integer count;

        void'($value$plusargs("divide=%d", divide));
        void'($value$plusargs("band=%d", band_code));
        void'($value$plusargs("trim=%d", trim_code));
        void'($value$plusargs("frequency=%d", frequency));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("step_ns=%f", step_ns));
        band = 5'(band_code);
        trim = 5'(trim_code);
        nsel = 4'(divide - 16);

        edge_time = 10.0;
        for (count = 0; count < step_edge + cycles + 1; count++) begin
            if (count == step_edge) begin
                if (frequency != 0) edge_time = edge_time - period_ns + stepped_ns;
                else                edge_time = edge_time + step_ns;
                period_ns = frequency != 0 ? stepped_ns : period_ns;
            end
            #(edge_time - $realtime);
            reference = 1'b1;
            $display("REF %.4f", $realtime);
            if (count == step_edge)    $display("EVENT STEP %.4f", $realtime);
            if (count == release_edge) begin
                preset = 1'b0;
                run    = 1'b1;
            end
            #(period_ns / 2);
            reference = 1'b0;
            edge_time = edge_time + period_ns;
        end

        $display("EVENT END %.4f", $realtime);
        $finish;
    end

endmodule
