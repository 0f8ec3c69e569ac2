// ---------------------------------------------------------------------------
// pll_ctrl.sv   control logic of the transmit clock PLL
// ---------------------------------------------------------------------------
module pll_ctrl #(
    parameter int          BIAS_WAIT_CYCLES  = 1000,
    parameter int          CHARGE_CYCLES     = 75,
    parameter int          OSC_SETTLE        = 25,
    parameter int          SEARCH_SETTLE     = 10,
    parameter int          SEARCH_WINDOW     = 32,
    parameter int          TRIM_SETTLE       = 16,
    parameter int          TRIM_WINDOW       = 96,
    parameter int          CLOSE_CYCLES      = 10,
    parameter int          WAKE_CYCLES       = 10,
    parameter int          REOPEN_CYCLES     = 32,
    parameter int          LOCK_WINDOW       = 32,
    parameter int          LOCK_WINDOWS      = 4,
    parameter int          TIMEOUT_CYCLES    = 400,
    parameter logic [15:0] TRIM_TARGET_RESET = 16'd413
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        divclk,
    input  logic        bias_ready,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        en,
    output logic        run,
    output logic        charge,
    output logic        preset,
    output logic [1:0]  psel,
    output logic [4:0]  band,
    output logic [4:0]  trim,
    output logic [3:0]  nsel,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        lol
);

    function automatic int longer(input int first, input int second);
        return first > second ? first : second;
    endfunction

    localparam int COUNT_BITS        = 12;
    localparam int WINDOW_TIMER_BITS = $clog2(longer(longer(SEARCH_SETTLE, SEARCH_WINDOW),
                                                     longer(TRIM_SETTLE, TRIM_WINDOW)) + 1);

    // Each edge counter sees at most 4 divclk edges a reference cycle, which
    // is a 3.2 GHz output and beyond the divider's limit, so the longest
    // window must hold 4 counts a cycle.
    localparam int MOST_EDGES = 4;

    if (SEARCH_WINDOW < 1 || TRIM_WINDOW < 1 || SEARCH_SETTLE < 0 || TRIM_SETTLE < 0) begin : window_check
        $error("pll_ctrl: a window must last at least one cycle");
    end

    if (longer(SEARCH_WINDOW, TRIM_WINDOW) * MOST_EDGES >= 2 ** COUNT_BITS) begin : count_check
        $error("pll_ctrl: a window is longer than the edge counters hold");
    end

    // -----------------------------------------------------------------------
    // Bias ready
    // -----------------------------------------------------------------------
    logic bias_seen;

    sync_bit bias_sync (.clk, .rst_n, .d(bias_ready), .q(bias_seen));

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------
    logic        enable;
    logic        standby;
    logic        auto_recal;
    logic        restart;
    logic        ndiv_accepted;
    logic [4:0]  ndiv;
    logic        band_override;
    logic [4:0]  band_override_code;
    logic        trim_override;
    logic [4:0]  trim_override_code;
    logic [15:0] trim_target;
    logic        codes_valid;
    logic [3:0]  state;
    logic [12:0] count;
    logic        lost;
    logic        timeout;
    logic        brown_out;

    ctrl_registers #(
        .TRIM_TARGET_RESET(TRIM_TARGET_RESET)
    ) registers (
        .clk, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
        .locked, .cal_done, .cal_fail, .codes_valid,
        .lol_event          (lost | timeout | brown_out),
        .state,
        .band_now           (band),
        .trim_now           (trim),
        .count,
        .enable, .standby, .auto_recal, .restart, .ndiv_accepted, .ndiv,
        .band_override, .band_override_code, .trim_override, .trim_override_code,
        .trim_target
    );

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------
    logic       track;
    logic       searching;
    logic       trimming;
    logic       search_start;
    logic       trim_start;
    logic       abort;
    logic [4:0] band_found;
    logic [4:0] trim_found;
    logic       search_done;
    logic       search_fail;
    logic [4:0] search_code;
    logic       trim_done;
    logic       trim_fail;
    logic [4:0] trim_code;
    logic [1:0] trim_psel;

    ctrl_sequencer #(
        .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES),
        .CHARGE_CYCLES   (CHARGE_CYCLES),
        .OSC_SETTLE      (OSC_SETTLE),
        .CLOSE_CYCLES    (CLOSE_CYCLES),
        .WAKE_CYCLES     (WAKE_CYCLES),
        .REOPEN_CYCLES   (REOPEN_CYCLES)
    ) sequencer (
        .clk, .rst_n,
        .bias_ready   (bias_seen),
        .enable, .standby, .auto_recal, .restart, .ndiv_accepted, .ndiv,
        .band_override, .band_override_code, .trim_override, .trim_override_code,
        .search_done, .search_fail, .search_code,
        .trim_done, .trim_fail, .trim_code,
        .locked, .lost, .timeout,
        .en, .run, .charge, .preset, .nsel, .track, .searching, .trimming,
        .search_start, .trim_start, .abort,
        .band_found, .trim_found, .codes_valid, .cal_done, .cal_fail, .lol, .brown_out, .state
    );

    // -----------------------------------------------------------------------
    // Window counter
    // -----------------------------------------------------------------------
    logic                  window;
    logic                  window_start;
    logic                  window_done;
    logic                  search_window_start;
    logic                  trim_window_start;
    logic                  busy;
    logic [COUNT_BITS-1:0] rise_count;
    logic [COUNT_BITS-1:0] fall_count;

    assign window_start = search_window_start | trim_window_start;

    divclk_counter #(
        .WIDTH(COUNT_BITS)
    ) edge_counter (
        .divclk, .rst_n, .window, .rise_count, .fall_count, .busy
    );

    count_window #(
        .WIDTH     (COUNT_BITS),
        .TIMER_BITS(WINDOW_TIMER_BITS)
    ) counter_control (
        .clk, .rst_n,
        .start         (window_start),
        .abort,
        .settle_cycles (WINDOW_TIMER_BITS'(trimming ? TRIM_SETTLE : SEARCH_SETTLE)),
        .window_cycles (WINDOW_TIMER_BITS'(trimming ? TRIM_WINDOW : SEARCH_WINDOW)),
        .busy, .rise_count, .fall_count,
        .window,
        .done          (window_done),
        .count
    );

    // -----------------------------------------------------------------------
    // Band search and pump trim
    // -----------------------------------------------------------------------
    band_search #(
        .WIDTH(COUNT_BITS + 1)
    ) search (
        .clk, .rst_n,
        .start        (search_start),
        .abort,
        .target       ({1'b0, ndiv, 2'b00}),
        .window_done  (window_done && searching),
        .count,
        .window_start (search_window_start),
        .code         (search_code),
        .done         (search_done),
        .fail         (search_fail)
    );

    pump_trim #(
        .WIDTH(COUNT_BITS + 1)
    ) trimmer (
        .clk, .rst_n,
        .start        (trim_start),
        .abort,
        .ndiv,
        .target       (trim_target),
        .window_done  (window_done && trimming),
        .count,
        .window_start (trim_window_start),
        .psel         (trim_psel),
        .code         (trim_code),
        .done         (trim_done),
        .fail         (trim_fail)
    );

    // -----------------------------------------------------------------------
    // Lock detection
    // -----------------------------------------------------------------------
    lock_monitor #(
        .WINDOW_CYCLES (LOCK_WINDOW),
        .LOCK_WINDOWS  (LOCK_WINDOWS),
        .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
    ) monitor (
        .clk, .rst_n, .divclk, .track, .locked, .lost, .timeout
    );

    // -----------------------------------------------------------------------
    // Code outputs
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band <= 5'd16;
            trim <= 5'd16;
            psel <= 2'b00;
        end else begin
            band <= band_override ? band_override_code : searching ? search_code : band_found;
            trim <= trim_override ? trim_override_code : trim_found;
            psel <= trimming ? trim_psel : 2'b00;
        end

endmodule
