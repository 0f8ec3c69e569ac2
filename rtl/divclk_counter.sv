// ---------------------------------------------------------------------------
// divclk_counter.sv   window counter on both edges of divclk
// ---------------------------------------------------------------------------
module divclk_counter #(
    parameter int WIDTH = 12
) (
    input  logic             divclk,
    input  logic             rst_n,
    input  logic             window,
    output logic [WIDTH-1:0] rise_count,
    output logic [WIDTH-1:0] fall_count,
    output logic             busy
);

    // -----------------------------------------------------------------------
    // Rising edges
    // -----------------------------------------------------------------------
    // Each edge polarity synchronizes the window on its own, so the sum of
    // both counts resolves half a divclk period.
    logic [1:0] rise_sync;

    always_ff @(posedge divclk or negedge rst_n)
        if (!rst_n) rise_sync <= 2'b00;
        else        rise_sync <= {rise_sync[0], window};

    always_ff @(posedge divclk or negedge rst_n)
        if (!rst_n)                          rise_count <= '0;
        else if (rise_sync == 2'b01)         rise_count <= '0;
        else if (rise_sync[1])               rise_count <= rise_count + 1'b1;

    // -----------------------------------------------------------------------
    // Falling edges
    // -----------------------------------------------------------------------
    logic [1:0] fall_sync;

    always_ff @(negedge divclk or negedge rst_n)
        if (!rst_n) fall_sync <= 2'b00;
        else        fall_sync <= {fall_sync[0], window};

    always_ff @(negedge divclk or negedge rst_n)
        if (!rst_n)                          fall_count <= '0;
        else if (fall_sync == 2'b01)         fall_count <= '0;
        else if (fall_sync[1])               fall_count <= fall_count + 1'b1;

    assign busy = rise_sync[1] | fall_sync[1];

endmodule
