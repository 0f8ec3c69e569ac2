// ---------------------------------------------------------------------------
// ctrl_sequencer.sv   start-up, calibration, closure and standby sequence
// ---------------------------------------------------------------------------
module ctrl_sequencer #(
    parameter int BIAS_WAIT_CYCLES = 1000,
    parameter int CHARGE_CYCLES    = 75,
    parameter int OSC_SETTLE       = 25,
    parameter int CLOSE_CYCLES     = 10,
    parameter int WAKE_CYCLES      = 10,
    parameter int REOPEN_CYCLES    = 32
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       bias_ready,
    input  logic       enable,
    input  logic       standby,
    input  logic       auto_recal,
    input  logic       restart,
    input  logic       ndiv_accepted,
    input  logic [4:0] ndiv,
    input  logic       band_override,
    input  logic [4:0] band_override_code,
    input  logic       trim_override,
    input  logic [4:0] trim_override_code,

    input  logic       search_done,
    input  logic       search_fail,
    input  logic [4:0] search_code,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic [4:0] trim_code,
    input  logic       locked,
    input  logic       lost,
    input  logic       timeout,

    output logic       en,
    output logic       run,
    output logic       charge,
    output logic       preset,
    output logic [3:0] nsel,
    output logic       track,
    output logic       searching,
    output logic       trimming,
    output logic       search_start,
    output logic       trim_start,
    output logic       abort,
    output logic [4:0] band_found,
    output logic [4:0] trim_found,
    output logic       codes_valid,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       lol,
    output logic       brown_out,
    output logic [3:0] state
);

    // -----------------------------------------------------------------------
    // States
    // -----------------------------------------------------------------------
    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] START   = 4'd1;
    localparam logic [3:0] SEARCH  = 4'd2;
    localparam logic [3:0] TRIM    = 4'd3;
    localparam logic [3:0] CLOSE   = 4'd4;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] LOCKED  = 4'd6;
    localparam logic [3:0] STANDBY = 4'd7;
    localparam logic [3:0] WAKE    = 4'd8;
    localparam logic [3:0] FAIL    = 4'd9;

    localparam logic [4:0] MID_CODE = 5'd16;

    // -----------------------------------------------------------------------
    // Timer
    // -----------------------------------------------------------------------
    function automatic int longer(input int first, input int second);
        return first > second ? first : second;
    endfunction

    localparam int START_CYCLES = CHARGE_CYCLES + OSC_SETTLE;
    localparam int LONGEST      = longer(longer(BIAS_WAIT_CYCLES, START_CYCLES),
                                         longer(REOPEN_CYCLES, longer(CLOSE_CYCLES, WAKE_CYCLES)));
    localparam int TIMER_BITS   = $clog2(LONGEST + 1);

    // The timer is loaded with a step's length less one, so a zero length
    // would wrap to the longest wait.
    if (BIAS_WAIT_CYCLES < 1 || CHARGE_CYCLES < 1 || OSC_SETTLE < 1 || CLOSE_CYCLES < 1 ||
        WAKE_CYCLES < 1 || REOPEN_CYCLES < 1) begin : cycles_check
        $error("ctrl_sequencer: every step must last at least one cycle");
    end

    // -----------------------------------------------------------------------
    // State groups
    // -----------------------------------------------------------------------
    localparam logic [15:0] RUNNING_SET     = 16'd1 << SEARCH | 16'd1 << TRIM | 16'd1 << CLOSE |
                                              16'd1 << ACQUIRE | 16'd1 << LOCKED |
                                              16'd1 << WAKE | 16'd1 << FAIL;
    localparam logic [15:0] CALIBRATING_SET = 16'd1 << START | 16'd1 << SEARCH | 16'd1 << TRIM;
    localparam logic [15:0] CLOSED_SET      = 16'd1 << ACQUIRE | 16'd1 << LOCKED;
    localparam logic [15:0] ENGINE_SET      = 16'd1 << SEARCH | 16'd1 << TRIM;
    localparam logic [15:0] FRESH_SET       = 16'd1 << START | 16'd1 << SEARCH;
    localparam logic [15:0] QUIET_SET       = 16'd1 << LOCKED | 16'd1 << IDLE | 16'd1 << STANDBY;
    localparam logic [15:0] OFF_SET         = 16'd1 << IDLE | 16'd1 << STANDBY;
    localparam logic [15:0] RUN_SET         = 16'd1 << SEARCH | 16'd1 << TRIM |
                                              16'd1 << ACQUIRE | 16'd1 << LOCKED;
    localparam logic [15:0] DIVIDE_SET      = 16'd1 << CLOSE | 16'd1 << WAKE |
                                              16'd1 << ACQUIRE | 16'd1 << LOCKED;
    localparam logic [15:0] BIASED_SET      = 16'd1 << SEARCH | 16'd1 << TRIM | 16'd1 << CLOSE |
                                              16'd1 << ACQUIRE | 16'd1 << LOCKED | 16'd1 << WAKE;

    logic [3:0]            next_state;
    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] next_timer;
    logic                  biased;
    logic                  next_biased;
    logic                  bias_proven;
    logic                  started;
    logic                  launch;
    logic                  launching;
    logic                  running;
    logic                  calibrating;
    logic                  closed;
    logic                  recalibrate;
    logic                  entering;
    logic                  search_over;
    logic                  trim_over;
    logic                  search_passed;
    logic                  trim_passed;
    logic                  skip_search;
    logic                  skip_trim;
    logic                  bias_lost;
    logic                  bias_restart;
    logic                  bias_missing;

    assign running     = RUNNING_SET[state];
    assign calibrating = CALIBRATING_SET[state];
    assign closed      = CLOSED_SET[state];

    // Commands and loss of lock restart the calibration without the start
    // step, because the bias and the band DAC gate are already settled. The
    // first search window then waits REOPEN_CYCLES longer, because vctrl may
    // sit at a rail when the loop is reopened. A start step that never saw
    // the bias is run again instead.
    assign recalibrate = running && (restart || ndiv_accepted) ||
                         closed && auto_recal && (lost || timeout);

    // A fall of ready after the start step means the band DAC gate has
    // collapsed with the bias, so every running state returns to START and
    // calibrates cold, whatever auto_recal says. Standby only drops the
    // codes, and the wake then runs the start step. IDLE and FAIL hold no
    // codes and flag nothing, but a restart from FAIL runs the start step.
    // A fall during the start step's own count starts its wait again.
    assign bias_lost    = !bias_ready && BIASED_SET[state];
    assign bias_restart = bias_lost || state == START && biased && !bias_ready;
    assign brown_out    = bias_lost || state == STANDBY && codes_valid && !bias_ready;

    // Only an enable whose bias never comes ends in FAIL. Once ready has
    // been seen since the enable, the start step waits for it without a
    // limit, because a brown-out longer than BIAS_WAIT_CYCLES would
    // otherwise be reported as cal_fail and hold the loop open until a
    // register write.
    assign bias_missing = state == START && !biased && !bias_ready && !bias_proven && timer == 0;

    assign launching   = launch && timer == 0;
    assign skip_search = state == SEARCH && launching && band_override;
    assign skip_trim   = state == TRIM && launching && trim_override;

    // A window that ends on the edge of a restart reports on the next edge,
    // while abort is high. That result belongs to the aborted step and is
    // dropped, so every restart runs a whole search.
    assign search_over   = state == SEARCH && search_done && !abort;
    assign trim_over     = state == TRIM && trim_done && !abort;
    assign search_passed = search_over && !search_fail;
    assign trim_passed   = trim_over && !trim_fail;

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------
    always_comb begin
        next_state = state;

        if (!enable) begin
            next_state = IDLE;
        end else if (state == IDLE) begin
            next_state = standby ? STANDBY : START;
        end else if (state == STANDBY) begin
            if (!standby)
                next_state = (codes_valid && !restart && !ndiv_accepted) ? WAKE : START;
        end else if (bias_restart) begin
            next_state = START;
        end else if (standby) begin
            next_state = STANDBY;
        end else if (recalibrate) begin
            next_state = started ? SEARCH : START;
        end else begin
            case (state)
                START:   if (biased && timer == 0) next_state = SEARCH;
                         else if (bias_missing)    next_state = FAIL;
                SEARCH:  if (skip_search || search_passed) next_state = TRIM;
                         else if (search_over)             next_state = FAIL;
                TRIM:    if (skip_trim || trim_passed)     next_state = CLOSE;
                         else if (trim_over)               next_state = FAIL;
                CLOSE,
                WAKE:    if (timer == 0) next_state = ACQUIRE;
                ACQUIRE: if (locked)  next_state = LOCKED;
                LOCKED:  if (!locked) next_state = ACQUIRE;
                default: next_state = state;
            endcase
        end
    end

    assign entering = next_state != state || recalibrate || bias_restart;

    // A cold start step waits up to BIAS_WAIT_CYCLES for the bias, then
    // counts CHARGE_CYCLES with charge held and OSC_SETTLE more for the ring.
    always_comb begin
        next_timer  = (timer == 0) ? '0 : timer - 1'b1;
        next_biased = biased;
        if (entering) begin
            next_biased = 1'b0;
            case (next_state)
                START:   next_timer = TIMER_BITS'(BIAS_WAIT_CYCLES - 1);
                SEARCH:  next_timer = recalibrate ? TIMER_BITS'(REOPEN_CYCLES - 1) : '0;
                CLOSE:   next_timer = TIMER_BITS'(CLOSE_CYCLES - 1);
                WAKE:    next_timer = TIMER_BITS'(WAKE_CYCLES - 1);
                default: next_timer = '0;
            endcase
        end else if (state == START && !biased && bias_ready) begin
            next_biased = 1'b1;
            next_timer  = TIMER_BITS'(START_CYCLES - 1);
        end
    end

    // -----------------------------------------------------------------------
    // State, engine control and flags
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            biased       <= 1'b0;
            bias_proven  <= 1'b0;
            started      <= 1'b0;
            launch       <= 1'b0;
            search_start <= 1'b0;
            trim_start   <= 1'b0;
            abort        <= 1'b0;
            band_found   <= MID_CODE;
            trim_found   <= MID_CODE;
            codes_valid  <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            lol          <= 1'b0;
        end else begin
            state        <= next_state;
            timer        <= next_timer;
            biased       <= next_biased;
            abort        <= entering;
            launch       <= entering ? ENGINE_SET[next_state] : launch && !launching;
            search_start <= state == SEARCH && launching && !band_override && next_state == SEARCH;
            trim_start   <= state == TRIM && launching && !trim_override && next_state == TRIM;

            // bias seen since the enable
            if (next_state == IDLE)
                bias_proven <= 1'b0;
            else if (bias_ready)
                bias_proven <= 1'b1;

            // start step completed
            if (entering && next_state == START || !bias_ready)
                started <= 1'b0;
            else if (state == START && next_state == SEARCH)
                started <= 1'b1;

            // calibration start
            if (entering && FRESH_SET[next_state]) begin
                codes_valid <= 1'b0;
                cal_done    <= 1'b0;
                cal_fail    <= 1'b0;
                trim_found  <= MID_CODE;
            end

            // A skipped step keeps the forced code as its result, so the
            // codes stay put when the override is cleared later.
            if (search_passed && next_state == TRIM)
                band_found <= search_code;
            else if (skip_search && next_state == TRIM)
                band_found <= band_override_code;

            if (trim_passed && next_state == CLOSE)
                trim_found <= trim_code;
            else if (skip_trim && next_state == CLOSE)
                trim_found <= trim_override_code;

            if (state == TRIM && next_state == CLOSE) begin
                codes_valid <= 1'b1;
                cal_done    <= 1'b1;
            end

            if (entering && next_state == FAIL) begin
                cal_fail   <= 1'b1;
                band_found <= MID_CODE;
                trim_found <= MID_CODE;
            end

            if (entering && next_state == IDLE) begin
                band_found <= MID_CODE;
                trim_found <= MID_CODE;
            end

            // invalidation
            if (ndiv_accepted || next_state == IDLE || brown_out ||
                (state == STANDBY && restart) ||
                (calibrating && next_state == STANDBY))
                codes_valid <= 1'b0;

            // loss of lock
            if (closed && (lost || timeout) || bias_lost)
                lol <= 1'b1;
            else if (QUIET_SET[next_state] || restart || ndiv_accepted)
                lol <= 1'b0;
        end

    // -----------------------------------------------------------------------
    // Core controls
    // -----------------------------------------------------------------------
    // Every control comes from a flop decoded from the next state, so run
    // and the preset release change together on one reference edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en        <= 1'b0;
            run       <= 1'b0;
            charge    <= 1'b0;
            preset    <= 1'b1;
            nsel      <= 4'd0;
            track     <= 1'b0;
            searching <= 1'b0;
            trimming  <= 1'b0;
        end else begin
            en        <= !OFF_SET[next_state];
            run       <= RUN_SET[next_state];
            charge    <= next_state == START && (!next_biased || next_timer >= TIMER_BITS'(OSC_SETTLE));
            preset    <= !CLOSED_SET[next_state];
            nsel      <= DIVIDE_SET[next_state] ? 4'(ndiv - 5'd16) : 4'd0;
            track     <= CLOSED_SET[next_state];
            searching <= next_state == SEARCH;
            trimming  <= next_state == TRIM;
        end

endmodule
