// ---------------------------------------------------------------------------
// lock_monitor.sv   lock, cycle slip and closure timeout detection
// ---------------------------------------------------------------------------
module lock_monitor #(
    parameter int WINDOW_CYCLES  = 32,
    parameter int LOCK_WINDOWS   = 4,
    parameter int TIMEOUT_CYCLES = 400,
    parameter int SLIP_LIMIT     = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic divclk,
    input  logic track,
    output logic locked,
    output logic lost,
    output logic timeout
);

    // The counts are 8 bits wide, so a window or a slip limit of 128 cycles
    // or more would alias.
    if (WINDOW_CYCLES < 2 || WINDOW_CYCLES > 127 || SLIP_LIMIT < 1 || SLIP_LIMIT > 127 ||
        LOCK_WINDOWS < 1 || TIMEOUT_CYCLES < 1) begin : parameter_check
        $error("lock_monitor: a window, slip limit or count out of range");
    end

    // -----------------------------------------------------------------------
    // Divided clock count
    // -----------------------------------------------------------------------
    logic [7:0] divided_binary;
    logic [7:0] divided_next;
    logic [7:0] divided_gray;

    assign divided_next = divided_binary + 1'b1;

    always_ff @(posedge divclk or negedge rst_n)
        if (!rst_n) begin
            divided_binary <= '0;
            divided_gray   <= '0;
        end else begin
            divided_binary <= divided_next;
            divided_gray   <= divided_next ^ (divided_next >> 1);
        end

    // -----------------------------------------------------------------------
    // Gray count into the reference domain
    // -----------------------------------------------------------------------
    // The first stage samples on the falling reference edge. In lock the
    // divided edges sit on the rising reference edges, so the sample is
    // taken half a period away from every change and the difference stays
    // exact instead of flickering by one.
    logic [7:0] gray_half;
    logic [7:0] gray_first;
    logic [7:0] gray_seen;
    logic [7:0] divided_seen;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) gray_half <= '0;
        else        gray_half <= divided_gray;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {gray_seen, gray_first} <= '0;
        else        {gray_seen, gray_first} <= {gray_first, gray_half};

    for (genvar i = 0; i < 8; i++) begin : gray_to_binary
        assign divided_seen[i] = ^(gray_seen >> i);
    end

    // -----------------------------------------------------------------------
    // Count difference
    // -----------------------------------------------------------------------
    localparam logic signed [7:0] SLIP = 8'(SLIP_LIMIT);

    logic [7:0] reference_count;
    logic [7:0] difference;
    logic [7:0] window_difference;
    logic [7:0] lock_difference;
    logic [7:0] slip;
    logic       slipped;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reference_count <= '0;
        else        reference_count <= reference_count + 1'b1;

    assign difference = reference_count - divided_seen;
    assign slip       = difference - lock_difference;
    assign slipped    = $signed(slip) >= SLIP || $signed(slip) <= -SLIP;

    // -----------------------------------------------------------------------
    // Windows, lock and loss of lock
    // -----------------------------------------------------------------------
    localparam int WINDOW_BITS  = $clog2(WINDOW_CYCLES);
    localparam int TIMEOUT_BITS = $clog2(TIMEOUT_CYCLES + 1);
    localparam int EXACT_BITS   = $clog2(LOCK_WINDOWS + 1);

    logic                    tracking;
    logic [WINDOW_BITS-1:0]  window_timer;
    logic [EXACT_BITS-1:0]   exact_windows;
    logic [TIMEOUT_BITS-1:0] closure_timer;
    logic                    waiting;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tracking          <= 1'b0;
            window_timer      <= '0;
            exact_windows     <= '0;
            window_difference <= '0;
            lock_difference   <= '0;
            closure_timer     <= '0;
            waiting           <= 1'b0;
            locked            <= 1'b0;
            lost              <= 1'b0;
            timeout           <= 1'b0;
        end else begin
            tracking <= track;
            lost     <= 1'b0;
            timeout  <= 1'b0;

            if (!track) begin
                locked  <= 1'b0;
                waiting <= 1'b0;
            end else if (!tracking) begin
                window_timer      <= '0;
                exact_windows     <= '0;
                window_difference <= difference;
                closure_timer     <= '0;
                waiting           <= 1'b1;
            end else begin
                window_timer <= window_timer + 1'b1;

                if (locked) begin
                    if (slipped) begin
                        locked            <= 1'b0;
                        lost              <= 1'b1;
                        exact_windows     <= '0;
                        window_timer      <= '0;
                        window_difference <= difference;
                    end
                end else if (window_timer == WINDOW_BITS'(WINDOW_CYCLES - 1)) begin
                    window_difference <= difference;
                    if (difference == window_difference) begin
                        if (exact_windows == EXACT_BITS'(LOCK_WINDOWS - 1)) begin
                            locked          <= 1'b1;
                            waiting         <= 1'b0;
                            lock_difference <= difference;
                        end else begin
                            exact_windows <= exact_windows + 1'b1;
                        end
                    end else begin
                        exact_windows <= '0;
                    end
                end

                if (waiting && !locked) begin
                    closure_timer <= closure_timer + 1'b1;
                    if (closure_timer == TIMEOUT_BITS'(TIMEOUT_CYCLES - 1)) begin
                        waiting <= 1'b0;
                        timeout <= 1'b1;
                    end
                end
            end
        end

endmodule
