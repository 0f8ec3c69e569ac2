// ---------------------------------------------------------------------------
// band_search.sv   binary band search with neighbour check
// ---------------------------------------------------------------------------
module band_search #(
    parameter int WIDTH = 13
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,
    input  logic [7:0]       target,
    input  logic             window_done,
    input  logic [WIDTH-1:0] count,
    output logic             window_start,
    output logic [4:0]       code,
    output logic             done,
    output logic             fail
);

    typedef enum logic [1:0] {IDLE, STEP, NEIGHBOUR} phase_t;

    phase_t           phase;
    logic [4:0]       trial_bit;
    logic [4:0]       first_code;
    logic [WIDTH-1:0] first_count;

    // -----------------------------------------------------------------------
    // Count against target
    // -----------------------------------------------------------------------
    logic [WIDTH-1:0] goal;
    logic             below;
    logic             above;
    logic [4:0]       kept_code;
    logic [WIDTH-1:0] first_distance;
    logic [WIDTH-1:0] count_distance;
    logic             count_nearer;

    assign goal      = WIDTH'(target);
    assign below     = count < goal;
    assign above     = count > goal;
    assign kept_code = below ? code : code & ~trial_bit;

    assign first_distance = (first_count > goal) ? first_count - goal : goal - first_count;
    assign count_distance = above ? count - goal : goal - count;

    // On a tie the lower code is kept.
    assign count_nearer = (count_distance < first_distance) ||
                          (count_distance == first_distance && code < first_code);

    // -----------------------------------------------------------------------
    // Search steps
    // -----------------------------------------------------------------------
    // The last binary trial always has bit 0 set. Its count decides whether
    // the band below or the band above is counted as the neighbour, so band 31
    // is only ever a trial and band 0 only ever a neighbour.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= IDLE;
            trial_bit    <= '0;
            code         <= 5'd16;
            first_code   <= '0;
            first_count  <= '0;
            window_start <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;

            if (abort) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            phase        <= STEP;
                            trial_bit    <= 5'b10000;
                            code         <= 5'b10000;
                            window_start <= 1'b1;
                        end

                    STEP:
                        if (window_done) begin
                            if (!trial_bit[0]) begin
                                trial_bit    <= trial_bit >> 1;
                                code         <= kept_code | (trial_bit >> 1);
                                window_start <= 1'b1;
                            end else if (below && code == 5'd31) begin
                                phase <= IDLE;
                                done  <= 1'b1;
                                fail  <= 1'b1;
                            end else begin
                                phase        <= NEIGHBOUR;
                                first_code   <= code;
                                first_count  <= count;
                                code         <= below ? code + 1'b1 : code - 1'b1;
                                window_start <= 1'b1;
                            end
                        end

                    NEIGHBOUR:
                        if (window_done) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            if (code == 5'd0 && above) fail <= 1'b1;
                            if (!count_nearer)         code <= first_code;
                        end

                    default:
                        phase <= IDLE;
                endcase
            end
        end

endmodule
