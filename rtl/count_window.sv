// ---------------------------------------------------------------------------
// count_window.sv   settle, count and read one divclk window
// ---------------------------------------------------------------------------
module count_window #(
    parameter int WIDTH      = 12,
    parameter int TIMER_BITS = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic [TIMER_BITS-1:0] settle_cycles,
    input  logic [TIMER_BITS-1:0] window_cycles,
    input  logic                  busy,
    input  logic [WIDTH-1:0]      rise_count,
    input  logic [WIDTH-1:0]      fall_count,
    output logic                  window,
    output logic                  done,
    output logic [WIDTH:0]        count
);

    typedef enum logic [1:0] {IDLE, SETTLE, OPEN, DRAIN} phase_t;

    localparam logic [4:0] DRAIN_LIMIT = 5'd31;

    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;
    logic [4:0]            drain_timer;
    logic [1:0]            quiet;
    logic                  alive;
    logic                  busy_seen;

    sync_bit busy_sync (.clk, .rst_n, .d(busy), .q(busy_seen));

    // -----------------------------------------------------------------------
    // Window phases
    // -----------------------------------------------------------------------
    // The count is taken once the stopped counter has been seen idle for
    // three reference cycles. A window in which divclk never answered reads
    // zero, because its counter was never cleared.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            drain_timer <= '0;
            quiet       <= '0;
            alive       <= 1'b0;
            window      <= 1'b0;
            done        <= 1'b0;
            count       <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase  <= IDLE;
                window <= 1'b0;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            phase <= SETTLE;
                            timer <= settle_cycles;
                            alive <= 1'b0;
                        end

                    SETTLE:
                        if (timer == 0) begin
                            phase  <= OPEN;
                            window <= 1'b1;
                            timer  <= window_cycles - 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    OPEN: begin
                        alive <= alive | busy_seen;
                        if (timer == 0) begin
                            phase       <= DRAIN;
                            window      <= 1'b0;
                            quiet       <= '0;
                            drain_timer <= '0;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    DRAIN: begin
                        alive       <= alive | busy_seen;
                        drain_timer <= drain_timer + 1'b1;
                        quiet       <= busy_seen ? 2'd0 : quiet + 1'b1;

                        if ((!busy_seen && quiet == 2'd2) || drain_timer == DRAIN_LIMIT) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            count <= (alive | busy_seen) ? rise_count + fall_count : '0;
                        end
                    end

                    default:
                        phase <= IDLE;
                endcase
            end
        end

endmodule
