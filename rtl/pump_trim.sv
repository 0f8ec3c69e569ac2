// ---------------------------------------------------------------------------
// pump_trim.sv   pump current trim from the oscillator gain
// ---------------------------------------------------------------------------
module pump_trim #(
    parameter int WIDTH = 13
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,
    input  logic [4:0]       ndiv,
    input  logic [15:0]      target,
    input  logic             window_done,
    input  logic [WIDTH-1:0] count,
    output logic             window_start,
    output logic [1:0]       psel,
    output logic [4:0]       code,
    output logic             done,
    output logic             fail
);

    localparam logic [1:0] PSEL_MID = 2'b00;
    localparam logic [1:0] PSEL_LOW = 2'b01;
    localparam logic [1:0] PSEL_HIGH = 2'b10;

    localparam int PRODUCT = WIDTH + 11;

    typedef enum logic [2:0] {IDLE, COUNT_LOW, COUNT_HIGH, CHECK, APPROXIMATE, ROUND} phase_t;

    phase_t             phase;
    logic [WIDTH-1:0]   low_count;
    logic [WIDTH-1:0]   slope;
    logic [4:0]         trial_bit;
    logic [PRODUCT-1:0] goal;

    // -----------------------------------------------------------------------
    // Products
    // -----------------------------------------------------------------------
    // The pump carries (code + 4) units. Every product is taken times 16
    // because the target holds four fractional bits.
    logic [4:0]         trial_code;
    logic [PRODUCT-1:0] trial_product;
    logic [PRODUCT-1:0] round_product;
    logic [PRODUCT-1:0] slope_wide;

    assign trial_code    = code | trial_bit;
    assign slope_wide    = PRODUCT'(slope);
    assign trial_product = (PRODUCT'(trial_code) + PRODUCT'(4)) * slope_wide * PRODUCT'(16);
    assign round_product = (PRODUCT'(code) * PRODUCT'(2) + PRODUCT'(9)) * slope_wide * PRODUCT'(16);

    // -----------------------------------------------------------------------
    // Trim steps
    // -----------------------------------------------------------------------
    // The goal must lie within half a step of the code range (3.5 to 35.5
    // units), otherwise the trim is saturated and fails.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= IDLE;
            low_count    <= '0;
            slope        <= '0;
            trial_bit    <= '0;
            goal         <= '0;
            code         <= 5'd16;
            psel         <= PSEL_MID;
            window_start <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;

            if (abort) begin
                phase <= IDLE;
                psel  <= PSEL_MID;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            phase        <= COUNT_LOW;
                            psel         <= PSEL_LOW;
                            goal         <= PRODUCT'(target) * PRODUCT'(ndiv);
                            window_start <= 1'b1;
                        end

                    COUNT_LOW:
                        if (window_done) begin
                            phase        <= COUNT_HIGH;
                            psel         <= PSEL_HIGH;
                            low_count    <= count;
                            window_start <= 1'b1;
                        end

                    COUNT_HIGH:
                        if (window_done) begin
                            phase <= CHECK;
                            psel  <= PSEL_MID;
                            slope <= (count > low_count) ? count - low_count : '0;
                        end

                    CHECK:
                        if (slope == '0 ||
                            goal * PRODUCT'(2) < slope_wide * PRODUCT'(112) ||
                            goal * PRODUCT'(2) > slope_wide * PRODUCT'(1136)) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end else begin
                            phase     <= APPROXIMATE;
                            code      <= '0;
                            trial_bit <= 5'b10000;
                        end

                    APPROXIMATE: begin
                        if (trial_product <= goal) code <= trial_code;
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0]) phase <= ROUND;
                    end

                    ROUND: begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        if (code != 5'd31 && goal * PRODUCT'(2) > round_product) code <= code + 1'b1;
                    end

                    default:
                        phase <= IDLE;
                endcase
            end
        end

endmodule
