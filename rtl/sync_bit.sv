// ---------------------------------------------------------------------------
// sync_bit.sv   two-flop synchronizer for one bit
// ---------------------------------------------------------------------------
module sync_bit (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, first} <= 2'b00;
        else        {q, first} <= {first, d};

endmodule
