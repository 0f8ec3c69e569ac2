// ---------------------------------------------------------------------------
// logic_tb.sv   control logic closed around the loop model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    // =======================================================================
    // Constants
    // =======================================================================
    localparam real REFERENCE_NS    = 20.0;
    localparam real VMID_V          = 0.85;
    localparam real RESIDUAL_V      = 0.21;     // 0.9 band step at 150 MHz/V
    localparam real FREQUENCY_TOL   = 1e-3;
    localparam real PHASE_WINDOW_NS = 0.1;
    localparam int  PHASE_HOLD      = 8;

    localparam logic [2:0] CTRL        = 3'd0;
    localparam logic [2:0] NDIV        = 3'd1;
    localparam logic [2:0] STATUS      = 3'd2;
    localparam logic [2:0] BAND        = 3'd3;
    localparam logic [2:0] TRIM        = 3'd4;
    localparam logic [2:0] TRIM_TARGET = 3'd5;

    localparam logic [15:0] ENABLE     = 16'h0001;
    localparam logic [15:0] STANDBY    = 16'h0002;
    localparam logic [15:0] RESTART    = 16'h0004;
    localparam logic [15:0] AUTO_RECAL = 16'h0008;

    localparam int STATUS_LOCKED      = 0;
    localparam int STATUS_CAL_DONE    = 1;
    localparam int STATUS_CAL_FAIL    = 2;
    localparam int STATUS_LOL_STICKY  = 3;
    localparam int STATUS_CODES_VALID = 4;
    localparam int STATUS_ERR         = 5;

    localparam int S_IDLE    = 0;
    localparam int S_START   = 1;
    localparam int S_SEARCH  = 2;
    localparam int S_TRIM    = 3;
    localparam int S_CLOSE   = 4;
    localparam int S_ACQUIRE = 5;
    localparam int S_LOCKED  = 6;
    localparam int S_STANDBY = 7;
    localparam int S_WAKE    = 8;
    localparam int S_FAIL    = 9;

    localparam int TRIM_TARGET_DEFAULT   = 413;
    localparam real TIMEOUT_US           = 400 * REFERENCE_NS / 1000.0;
    localparam int BIAS_WAIT_CYCLES      = 1000;
    localparam int CHARGE_CYCLES         = 75;
    localparam int OSC_SETTLE            = 25;
    localparam int LOCK_WINDOW           = 32;
    localparam int LOCK_WINDOWS          = 4;
    localparam int SYNC_EDGES            = 3;     // two synchroniser flops and the state
    localparam int BROWN_OUT_CYCLES      = 40;
    localparam int STANDBY_DROP_CYCLES   = 500;
    localparam int LONG_BROWN_OUT_CYCLES = 1100;

    // =======================================================================
    // Model and clocks
    // =======================================================================
    logic        reference = 1'b0;
    logic        rst_n     = 1'b1;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        fout, divclk, locked, cal_done, cal_fail, lol;

    always #(REFERENCE_NS / 2.0) reference = ~reference;

    argontxclock_model dut (
        reference, rst_n, reg_write, reg_addr, reg_wdata, reg_rdata,
        fout, divclk, locked, cal_done, cal_fail, lol
    );

    // =======================================================================
    // Bookkeeping
    // =======================================================================
    bit    verbose  = 0;
    int    failures = 0;
    int    cases    = 0;
    int    case_failures;
    string case_name = "setup";

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s at %.3f us", case_name, what, $realtime / 1000.0);
        end
    endtask

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        $display("CASE %s begins at %.3f us", name, $realtime / 1000.0);
    endtask

    task automatic end_case();
        cases++;
        $display("CASE %s %s", case_name, case_failures == 0 ? "passed" : "FAILED");
    endtask

    // =======================================================================
    // Register access
    // =======================================================================
    // The bus is driven on the falling reference edge, away from the edge
    // on which the logic samples it.
    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge reference);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge reference);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] data);
        @(negedge reference);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    function automatic int state_now();
        return int'(dut.control.state);
    endfunction

    // =======================================================================
    // Model controls
    // =======================================================================
    // The model's drift runs from time zero, as f (1 + d t). The scale is
    // corrected whenever the drift starts or stops to keep the frequency
    // continuous, and d is chosen for the wanted relative rate at this time.
    real scale_now = 1.0;
    real drift_now = 0.0;

    task automatic set_scale(input real scale);
        scale_now = scale;
        dut.core.freq_scale = scale_now / (1.0 + drift_now * $realtime / 1000.0);
    endtask

    task automatic set_drift(input real rate_per_us);
        real now_us;
        now_us    = $realtime / 1000.0;
        scale_now = dut.core.freq_scale * (1.0 + drift_now * now_us);
        drift_now = rate_per_us / (1.0 - rate_per_us * now_us);
        dut.core.drift_per_us = drift_now;
        dut.core.freq_scale   = scale_now / (1.0 + drift_now * now_us);
    endtask

    // =======================================================================
    // Observers
    // =======================================================================
    int  visits [0:15];
    real entered_us [0:15];

    always @(dut.control.state) begin
        visits[dut.control.state]++;
        entered_us[dut.control.state] = $realtime / 1000.0;
    end

    task automatic clear_visits();
        for (int i = 0; i < 16; i++) visits[i] = 0;
    endtask

    // search windows
    int search_codes  [0:7];
    int search_counts [0:7];
    int search_trials = 0;
    int search_starts = 0;

    always @(posedge reference)
        if (dut.control.search_start) begin
            search_trials = 0;
            search_starts++;
        end

    // The injected count error is forced as soon as its window ends, so the
    // search reads the altered value on the next reference edge.
    int inject_band  = -1;
    int inject_error = 0;
    int forced_count;

    always @(posedge dut.control.window_done)
        if (dut.control.searching && dut.control.band == inject_band && inject_error != 0) begin
            forced_count = dut.control.count + inject_error;
            force dut.control.count = forced_count;
            inject_error = 0;
            @(posedge reference);
            #1 release dut.control.count;
        end

    always @(posedge reference)
        if (dut.control.window_done && dut.control.searching) begin
            if (search_trials < 8) begin
                search_codes[search_trials]  = dut.control.band;
                search_counts[search_trials] = dut.control.count;
            end
            search_trials++;
        end

    // trim windows
    int trim_counts [0:1];
    int trim_windows = 0;

    always @(posedge reference) begin
        if (dut.control.trim_start) trim_windows = 0;
        if (dut.control.window_done && dut.control.trimming) begin
            if (trim_windows < 2) trim_counts[trim_windows] = dut.control.count;
            trim_windows++;
        end
    end

    // Between a deliberate loss of lock and its detection the model's lock
    // checks fire by design, because two slipped cycles lie far outside its
    // 2 ns window. They are listed there and counted everywhere else.
    bit expect_loss = 0;

    always @(posedge dut.range_fault or posedge dut.offset_fault or posedge dut.flag_fault)
        if (expect_loss)
            $display("NOTE %s: model check fired during the expected loss of lock at %.3f us",
                     case_name, $realtime / 1000.0);
        else
            check(0, "model check fired (range, offset or flags)");

    // phase lock: |error| within the window for 8 reference cycles
    int  phase_hold  = 0;
    real phase_since = -1.0;
    real phase_locked_us;

    always @(posedge reference) begin
        if (dut.control.run === 1'b1 && dut.control.preset === 1'b0 &&
            dut.core.phase_error_ns < PHASE_WINDOW_NS && dut.core.phase_error_ns > -PHASE_WINDOW_NS) begin
            if (phase_hold == 0) phase_since = $realtime / 1000.0;
            phase_hold++;
            if (phase_hold == PHASE_HOLD) phase_locked_us = phase_since;
        end else begin
            phase_hold = 0;
        end
    end

    // Reference edges. Each event keeps the number of the edge on which
    // its flop was set.
    int edge_count   = 0;
    int enabled_edge = 0;
    int search_end_edge;
    int trim_end_edge;
    int lock_edge;
    int lost_edge;
    int bias_edge;
    int charge_end_edge;
    int window_edge;
    int state_edge [0:15];

    always @(posedge reference) edge_count++;

    always @(posedge dut.control.window_done) begin
        if (dut.control.searching) search_end_edge = edge_count;
        if (dut.control.trimming)  trim_end_edge   = edge_count;
    end

    always @(posedge dut.control.locked)         lock_edge       = edge_count;
    always @(posedge dut.control.monitor.lost)   lost_edge       = edge_count;
    always @(posedge dut.control.bias_seen)      bias_edge       = edge_count;
    always @(negedge dut.control.charge)         charge_end_edge = edge_count;
    always @(posedge dut.control.window)         window_edge     = edge_count;
    always @(dut.control.state)                  state_edge[dut.control.state] = edge_count;

    // =======================================================================
    // Reference rules
    // =======================================================================
    // The binary steps are replayed from the logged counts, and the kept
    // band must be the nearer of the last two counted.
    task automatic check_search(input int n, output int band, output bit fail);
        int code, trial_bit, target, expected_windows;
        bit below;

        if (verbose)
            for (int i = 0; i < search_trials && i < 8; i++)
                $display("TRACE %s: search window %0d band %0d count %0d target %0d",
                         case_name, i, search_codes[i], search_counts[i], 4 * n);

        target    = 4 * n;
        code      = 16;
        trial_bit = 16;
        below     = 0;
        fail      = 0;

        for (int i = 0; i < 5; i++) begin
            check(search_trials > i && search_codes[i] == code,
                  $sformatf("search trial %0d at band %0d, expected %0d", i, search_codes[i], code));
            below = search_counts[i] < target;
            if (!below) code = code & ~trial_bit;
            trial_bit = trial_bit >> 1;
            code = code | trial_bit;
        end

        if (below && search_codes[4] == 31) begin
            fail             = 1;
            band             = 16;
            expected_windows = 5;
        end else begin
            int neighbour, first_distance, neighbour_distance;
            neighbour = below ? search_codes[4] + 1 : search_codes[4] - 1;
            check(search_codes[5] == neighbour,
                  $sformatf("neighbour band %0d, expected %0d", search_codes[5], neighbour));
            first_distance     = search_counts[4] > target ? search_counts[4] - target : target - search_counts[4];
            neighbour_distance = search_counts[5] > target ? search_counts[5] - target : target - search_counts[5];
            if (neighbour_distance < first_distance ||
                (neighbour_distance == first_distance && neighbour < search_codes[4]))
                band = neighbour;
            else
                band = search_codes[4];
            fail             = neighbour == 0 && search_counts[5] > target;
            expected_windows = 6;
        end

        check(search_trials == expected_windows,
              $sformatf("%0d search windows, expected %0d", search_trials, expected_windows));
    endtask

    task automatic check_trim(input int n, input int target, output int code, output bit fail);
        longint slope, goal, product, best, distance;

        if (verbose)
            $display("TRACE %s: trim counts %0d at Vlo, %0d at Vhi", case_name, trim_counts[0], trim_counts[1]);

        slope = trim_counts[1] - trim_counts[0];
        goal  = longint'(target) * n;
        check(trim_windows == 2, $sformatf("%0d trim windows, expected 2", trim_windows));

        fail = slope <= 0 || goal < 56 * slope || goal > 568 * slope;
        code = 16;
        if (!fail) begin
            best = -1;
            for (int t = 0; t < 32; t++) begin
                product  = 16 * (t + 4) * slope;
                distance = product > goal ? product - goal : goal - product;
                if (best < 0 || distance < best) begin
                    best = distance;
                    code = t;
                end
            end
        end
    endtask

    // =======================================================================
    // Waiting
    // =======================================================================
    localparam int UNTIL_LOCKED = 0;
    localparam int UNTIL_FAIL   = 1;
    localparam int UNTIL_STATE  = 2;
    localparam int UNTIL_LOL    = 3;
    localparam int UNTIL_TRIALS = 4;
    localparam int UNTIL_SEARCH = 5;

    function automatic bit holds(input int kind, input int value);
        case (kind)
            UNTIL_LOCKED: return locked === 1'b1;
            UNTIL_FAIL:   return cal_fail === 1'b1;
            UNTIL_STATE:  return state_now() == value;
            UNTIL_LOL:    return lol === 1'b1;
            UNTIL_TRIALS: return search_trials >= value;
            UNTIL_SEARCH: return search_starts >= value;
            default:      return 1'b0;
        endcase
    endfunction

    task automatic wait_until(input int kind, input int value, input real limit_us,
                              output bit seen, output real waited_us);
        real start;
        start = $realtime;
        seen  = 0;
        while (($realtime - start) < limit_us * 1000.0) begin
            @(posedge reference);
            if (holds(kind, value)) begin
                seen = 1;
                break;
            end
        end
        waited_us = ($realtime - start) / 1000.0;
    endtask

    task automatic settle();
        @(posedge reference);
        #1;
    endtask

    task automatic idle(input real span_us);
        #(span_us * 1000.0);
    endtask

    // =======================================================================
    // Steps shared by the cases
    // =======================================================================
    // The reset is always driven through a falling edge, because flops in
    // the divclk domain see no clock while it is held.
    task automatic reset_all();
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        inject_band  = -1;
        inject_error = 0;
        drift_now    = 0.0;
        dut.core.drift_per_us = 0.0;
        set_scale(1.0);
        repeat (3) @(posedge reference);
        @(negedge reference);
        rst_n = 1'b1;
        clear_visits();
    endtask

    task automatic start_pll(input int n, input logic [15:0] extra);
        search_trials = 0;
        trim_windows  = 0;
        write_register(NDIV, 16'(n));
        clear_visits();
        write_register(CTRL, ENABLE | extra);
        enabled_edge = edge_count;
    endtask

    // flags, frequency and residual in lock
    task automatic check_locked(input int n);
        logic [15:0] status;
        real expected;

        read_register(STATUS, status);
        check(locked === 1'b1 && status[STATUS_LOCKED], "locked");
        check(cal_done === 1'b1 && status[STATUS_CAL_DONE], "cal_done");
        check(cal_fail === 1'b0 && !status[STATUS_CAL_FAIL], "no cal_fail");
        check(lol === 1'b0, "lol low");
        check(status[STATUS_CODES_VALID], "codes_valid");
        check(status[11:8] == S_LOCKED, $sformatf("state %0d, expected LOCKED", status[11:8]));
        check(dut.control.nsel == n - 16, $sformatf("nsel %0d for N = %0d", dut.control.nsel, n));

        expected = n * 50e6;
        check(dut.core.frequency_hz > expected * (1.0 - FREQUENCY_TOL) &&
              dut.core.frequency_hz < expected * (1.0 + FREQUENCY_TOL),
              $sformatf("fout %.4f GHz, expected %.4f GHz", dut.core.frequency_hz / 1e9, expected / 1e9));
        check(dut.core.vctrl > VMID_V - RESIDUAL_V && dut.core.vctrl < VMID_V + RESIDUAL_V,
              $sformatf("vctrl %.3f V further than 0.9 band step from Vmid", dut.core.vctrl));
    endtask

    // calibration against the rules, then lock
    int  last_band;
    int  last_trim;

    task automatic calibrate_and_lock(input int n, input int target, input real limit_us);
        bit  seen, fail;
        real waited;
        int  band, code;

        wait_until(UNTIL_STATE, S_TRIM, limit_us, seen, waited);
        check(seen, "search finished");
        if (!seen) return;
        check_search(n, band, fail);
        check(!fail, "search passed");
        settle();
        check(dut.control.band == band, $sformatf("band %0d after search, expected %0d", dut.control.band, band));

        wait_until(UNTIL_STATE, S_CLOSE, limit_us, seen, waited);
        check(seen, "trim finished");
        if (!seen) return;
        check_trim(n, target, code, fail);
        check(!fail, "trim passed");
        settle();
        settle();
        check(dut.control.trim == code, $sformatf("trim %0d, expected %0d", dut.control.trim, code));

        wait_until(UNTIL_LOCKED, 0, 8.0, seen, waited);
        check(seen, "lock within 8 us of closure");
        @(posedge reference);
        if (seen) check_locked(n);
        last_band = dut.control.band;
        last_trim = dut.control.trim;
    endtask

    // =======================================================================
    // Cases
    // =======================================================================
    task automatic case_cold_lock(input int n);
        real enabled_us;
        begin_case($sformatf("cold_lock_N%0d", n));
        reset_all();
        start_pll(n, 16'h0000);
        enabled_us      = $realtime / 1000.0;
        phase_locked_us = -1.0;
        calibrate_and_lock(n, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_START] == 1 && visits[S_SEARCH] == 1 && visits[S_TRIM] == 1,
              "one start step, one search, one trim");
        $display("TIME N %0d band %0d trim %0d: start %.0f, search %.0f, trim %.0f, close %.0f, locked flag %.0f cycles after enable; phase within 0.1 ns held 8 cycles at %.2f us",
                 n, last_band, last_trim,
                 (entered_us[S_SEARCH] - entered_us[S_START]) * 50.0,
                 (entered_us[S_TRIM] - entered_us[S_SEARCH]) * 50.0,
                 (entered_us[S_CLOSE] - entered_us[S_TRIM]) * 50.0,
                 (entered_us[S_ACQUIRE] - entered_us[S_CLOSE]) * 50.0,
                 (entered_us[S_LOCKED] - enabled_us) * 50.0,
                 phase_locked_us - enabled_us);
        end_case();
    endtask

    task automatic case_relock_standby();
        int  band, trim;
        bit  seen;
        real waited, wake_us;
        logic [15:0] status;

        begin_case("relock_standby");
        band = dut.control.band;
        trim = dut.control.trim;
        write_register(CTRL, ENABLE | STANDBY);
        repeat (3) @(posedge reference);
        check(dut.control.en === 1'b0 && dut.control.run === 1'b0, "oscillator, pump and divider off");
        check(dut.control.preset === 1'b1 && dut.control.psel === 2'b00, "filter preset at Vmid");
        check(locked === 1'b0, "locked low in standby");
        idle(4.0);
        check(dut.control.band == band && dut.control.trim == trim, "codes held in standby");
        check(dut.core.vctrl > VMID_V - 0.01 && dut.core.vctrl < VMID_V + 0.01,
              $sformatf("vctrl %.3f V at Vmid in standby", dut.core.vctrl));
        read_register(STATUS, status);
        check(status[STATUS_CODES_VALID] && status[11:8] == S_STANDBY, "codes valid in standby");

        clear_visits();
        phase_locked_us = -1.0;
        write_register(CTRL, ENABLE);
        wake_us = $realtime / 1000.0;
        wait_until(UNTIL_LOCKED, 0, 8.0, seen, waited);
        check(seen, "lock within 8 us of wake");
        check(visits[S_SEARCH] == 0 && visits[S_TRIM] == 0 && visits[S_START] == 0, "no search on wake");
        check(visits[S_WAKE] == 1, "wake step");
        check(dut.control.band == band && dut.control.trim == trim, "codes kept after wake");
        @(posedge reference);
        check_locked(20);
        $display("TIME relock: locked flag %.0f cycles, phase within 0.1 ns held 8 cycles at %.2f us after wake",
                 waited * 50.0, phase_locked_us - wake_us);
        end_case();
    endtask

    task automatic case_ndiv_standby();
        bit  seen;
        real waited;

        begin_case("ndiv_in_standby");
        write_register(CTRL, ENABLE | STANDBY);
        idle(1.0);
        write_register(NDIV, 16'd24);
        settle();
        settle();
        check(!dut.control.codes_valid, "codes invalid after NDIV write in standby");
        check(dut.control.en === 1'b0, "still in standby");
        clear_visits();
        write_register(CTRL, ENABLE);
        wait_until(UNTIL_STATE, S_START, 1.0, seen, waited);
        check(seen, "wake runs a cold start");
        calibrate_and_lock(24, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_WAKE] == 0, "no wake with retained codes");
        end_case();
    endtask

    task automatic case_ndiv_range();
        logic [15:0] value;
        begin_case("ndiv_out_of_range");
        clear_visits();
        write_register(NDIV, 16'd25);
        write_register(NDIV, 16'd15);
        write_register(NDIV, 16'h0110);
        read_register(NDIV, value);
        check(value == 16, $sformatf("NDIV reads %0d, expected the old 16", value));
        read_register(STATUS, value);
        check(value[STATUS_ERR], "err set");
        check(value[STATUS_CODES_VALID], "codes still valid");
        idle(1.0);
        check(visits[S_SEARCH] == 0 && locked === 1'b1, "loop undisturbed");
        write_register(STATUS, 16'd1 << STATUS_ERR);
        read_register(STATUS, value);
        check(!value[STATUS_ERR], "err cleared by writing 1");
        end_case();
    endtask

    task automatic case_ndiv_running();
        bit  seen;
        real waited;
        begin_case("ndiv_while_running");
        clear_visits();
        write_register(NDIV, 16'd24);
        settle();
        settle();
        check(!dut.control.codes_valid, "codes invalid after NDIV write");
        wait_until(UNTIL_STATE, S_SEARCH, 0.2, seen, waited);
        check(seen, "NDIV write starts a calibration");
        calibrate_and_lock(24, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_START] == 0, "no start step while running");
        end_case();
    endtask

    task automatic case_ndiv_calibrating();
        bit  seen;
        real waited;
        begin_case("ndiv_during_calibration");
        reset_all();
        start_pll(16, 16'h0000);
        search_starts = 0;
        wait_until(UNTIL_TRIALS, 2, 10.0, seen, waited);
        check(seen, "search under way");
        write_register(NDIV, 16'd22);
        wait_until(UNTIL_TRIALS, 1, 2.0, seen, waited);
        check(seen && search_codes[0] == 16, "search restarted from band 16");
        calibrate_and_lock(22, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_START] == 1, "start step not repeated");
        check(search_starts == 2, $sformatf("%0d searches, expected 2", search_starts));
        end_case();
    endtask

    task automatic case_one_off();
        begin_case("search_count_one_off");
        reset_all();
        inject_band  = 11;
        inject_error = -1;
        start_pll(20, 16'h0000);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        check(inject_error == 0, "count error injected");
        check(last_band == 11, $sformatf("band %0d with one count off, expected 11", last_band));
        end_case();
    endtask

    task automatic check_failed(input string what);
        logic [15:0] status;
        repeat (2) @(posedge reference);
        read_register(STATUS, status);
        check(cal_fail === 1'b1 && status[STATUS_CAL_FAIL], {what, ": cal_fail"});
        check(cal_done === 1'b0 && !status[STATUS_CODES_VALID], {what, ": no valid codes"});
        check(status[11:8] == S_FAIL, {what, ": state FAIL"});
        check(locked === 1'b0, {what, ": not locked"});
        check(dut.control.band == 16, {what, ": band 16"});
        check(dut.control.preset === 1'b1 && dut.control.psel == 2'b00 && dut.control.run === 1'b0,
              {what, ": loop open at Vmid"});
        idle(2.0);
        check(locked === 1'b0 && cal_fail === 1'b1 && state_now() == S_FAIL, {what, ": stays open"});
    endtask

    task automatic case_search_top();
        bit  seen, fail;
        real waited;
        int  band;
        begin_case("cal_fail_top_band");
        reset_all();
        set_scale(0.5);
        start_pll(24, 16'h0000);
        wait_until(UNTIL_FAIL, 0, 15.0, seen, waited);
        check(seen, "cal_fail raised");
        check_search(24, band, fail);
        check(fail && search_codes[4] == 31, "search ended at band 31 below target");
        check(visits[S_TRIM] == 0, "no trim after a failed search");
        check_failed("top band");
        end_case();
    endtask

    task automatic case_search_bottom();
        bit  seen, fail;
        real waited;
        int  band;
        begin_case("cal_fail_bottom_band");
        reset_all();
        set_scale(1.6);
        start_pll(16, 16'h0000);
        wait_until(UNTIL_FAIL, 0, 15.0, seen, waited);
        check(seen, "cal_fail raised");
        check_search(16, band, fail);
        check(fail && search_codes[5] == 0, "search ended at band 0 above target");
        check_failed("bottom band");
        end_case();
    endtask

    task automatic case_trim_saturated();
        bit  seen, fail;
        real waited;
        int  code;
        begin_case("cal_fail_trim_saturated");
        reset_all();
        write_register(TRIM_TARGET, 16'hffff);
        start_pll(20, 16'h0000);
        wait_until(UNTIL_FAIL, 0, 20.0, seen, waited);
        check(seen, "cal_fail raised");
        check_trim(20, 16'hffff, code, fail);
        check(fail, "trim rule says saturated");
        check_failed("trim");

        write_register(TRIM_TARGET, 16'(TRIM_TARGET_DEFAULT));
        clear_visits();
        write_register(CTRL, ENABLE | RESTART);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        check(cal_fail === 1'b0, "restart clears cal_fail");
        end_case();
    endtask

    task automatic case_drift();
        bit  seen;
        real waited;
        int  band;
        logic [15:0] status;

        begin_case("drift_auto_recal");
        reset_all();
        start_pll(20, AUTO_RECAL);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        band = last_band;

        clear_visits();
        expect_loss = 1;
        set_drift(0.004);
        wait_until(UNTIL_LOL, 0, 40.0, seen, waited);
        check(seen, "loss of lock from drift");
        set_drift(0.0);
        expect_loss = 0;
        $display("TIME drift: loss of lock %.2f us after the drift began, fout %.4f GHz", waited,
                 dut.core.frequency_hz / 1e9);
        check(locked === 1'b0, "locked low at loss of lock");

        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 25.0);
        check(visits[S_SEARCH] == 1 && visits[S_START] == 0, "auto_recal ran one calibration");
        check(last_band < band, $sformatf("new band %0d below old %0d", last_band, band));
        read_register(STATUS, status);
        check(status[STATUS_LOL_STICKY], "lol_sticky kept");
        write_register(STATUS, 16'd1 << STATUS_LOL_STICKY);
        read_register(STATUS, status);
        check(!status[STATUS_LOL_STICKY], "lol_sticky cleared by writing 1");
        end_case();
    endtask

    task automatic case_wake_cooled();
        bit  seen;
        real waited;
        int  band;

        begin_case("wake_after_cooling");
        reset_all();
        start_pll(20, AUTO_RECAL);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        band = last_band;

        write_register(CTRL, ENABLE | STANDBY | AUTO_RECAL);
        idle(1.0);
        set_scale(1.10);
        clear_visits();
        expect_loss = 1;
        write_register(CTRL, ENABLE | AUTO_RECAL);
        wait_until(UNTIL_LOL, 0, 10.0, seen, waited);
        expect_loss = 0;
        check(seen, "loss of lock after a wake that cannot lock");
        check(visits[S_LOCKED] == 0, "no lock with the old codes");
        check(waited > TIMEOUT_US - 0.5 && waited < TIMEOUT_US + 1.0,
              $sformatf("loss of lock %.2f us after wake, expected %.1f us", waited, TIMEOUT_US));
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 25.0);
        check(last_band < band, $sformatf("new band %0d below old %0d", last_band, band));
        end_case();
    endtask

    task automatic case_standby_calibrating();
        bit  seen;
        real waited;
        logic [15:0] status;

        begin_case("standby_during_calibration");
        reset_all();
        start_pll(20, 16'h0000);
        wait_until(UNTIL_STATE, S_TRIM, 15.0, seen, waited);
        check(seen, "trim reached");
        idle(1.0);
        write_register(CTRL, ENABLE | STANDBY);
        repeat (2) @(posedge reference);
        read_register(STATUS, status);
        check(status[11:8] == S_STANDBY, "calibration aborted into standby");
        check(!status[STATUS_CODES_VALID] && !status[STATUS_CAL_DONE], "codes invalid");
        check(dut.control.en === 1'b0 && dut.control.run === 1'b0 && dut.control.preset === 1'b1 &&
              dut.control.psel == 2'b00, "core off with the filter at Vmid");
        idle(2.0);
        clear_visits();
        write_register(CTRL, ENABLE);
        wait_until(UNTIL_STATE, S_START, 1.0, seen, waited);
        check(seen, "wake runs a cold start");
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        end_case();
    endtask

    task automatic case_reset_search();
        bit  seen;
        real waited;
        logic [15:0] value;

        begin_case("reset_during_search");
        reset_all();
        start_pll(20, AUTO_RECAL);
        wait_until(UNTIL_TRIALS, 3, 10.0, seen, waited);
        check(seen, "search under way");
        #3 rst_n = 1'b0;
        #1;
        check(dut.control.en === 1'b0 && dut.control.run === 1'b0 && dut.control.charge === 1'b0,
              "en, run and charge low in reset");
        check(dut.control.preset === 1'b1 && dut.control.psel === 2'b00, "preset at Vmid in reset");
        check(dut.control.band === 5'd16 && dut.control.trim === 5'd16 && dut.control.nsel === 4'd0,
              "mid codes and N = 16 in reset");
        check(locked === 1'b0 && cal_done === 1'b0 && cal_fail === 1'b0 && lol === 1'b0,
              "flags low in reset");
        repeat (3) @(posedge reference);
        @(negedge reference);
        rst_n = 1'b1;
        read_register(CTRL, value);
        check(value == 16'd0, "CTRL at reset value");
        read_register(NDIV, value);
        check(value == 16'd16, "NDIV at reset value");
        read_register(STATUS, value);
        check(value == 16'd0, "STATUS at reset value");
        idle(1.0);
        check(state_now() == S_IDLE && dut.control.en === 1'b0, "idle after reset");
        start_pll(20, 16'h0000);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        end_case();
    endtask

    task automatic case_override();
        bit  seen;
        real waited;
        logic [15:0] value;

        begin_case("override_codes");
        reset_all();
        write_register(BAND, 16'h8000 | 16'd11);
        write_register(TRIM, 16'h8000 | 16'd10);
        start_pll(20, 16'h0000);
        wait_until(UNTIL_LOCKED, 0, 12.0, seen, waited);
        check(seen, "lock with both codes forced");
        check(search_trials == 0 && trim_windows == 0, "search and trim skipped");
        check(dut.control.band == 11 && dut.control.trim == 10, "forced codes driven");
        read_register(BAND, value);
        check(value == (16'h8000 | 16'd11), $sformatf("BAND reads %h", value));
        if (seen) begin
            settle();
            check_locked(20);
        end

        write_register(BAND, 16'd0);
        write_register(TRIM, 16'd0);
        settle();
        settle();
        check(dut.control.band == 11 && dut.control.trim == 10, "forced codes kept after the override is cleared");
        idle(1.0);
        check(locked === 1'b1, "lock kept after the override is cleared");

        write_register(CTRL, 16'h0000);
        settle();
        settle();
        check(state_now() == S_IDLE && dut.control.en === 1'b0 && dut.control.run === 1'b0 &&
              dut.control.preset === 1'b1 && locked === 1'b0, "disable returns to idle");
        check(!dut.control.codes_valid && dut.control.band == 16 && dut.control.trim == 16,
              "codes dropped when disabled");
        end_case();
    endtask

    // =======================================================================
    // Start step and bias
    // =======================================================================
    // Calibration at N = 20 started with the bias held not ready
    task automatic start_without_bias(input string name);
        begin_case(name);
        reset_all();
        force dut.bias_ready = 1'b0;
        start_pll(20, 16'h0000);
    endtask

    task automatic case_bias_wait();
        bit  seen;
        real waited;
        int  held;

        start_without_bias("start_waits_for_bias");
        idle(4.0);
        check(state_now() == S_START && visits[S_SEARCH] == 0, "start step waits for the bias");
        check(dut.control.en === 1'b1 && dut.control.charge === 1'b1, "en and charge held while waiting");

        @(negedge reference);
        release dut.bias_ready;
        wait_until(UNTIL_STATE, S_SEARCH, 4.0, seen, waited);
        check(seen, "search after the bias");
        wait_until(UNTIL_TRIALS, 1, 2.0, seen, waited);
        check(seen, "first search window");

        // The sequencer takes the synchronised ready one edge after it is set.
        held = charge_end_edge - bias_edge - 1;
        check(held == CHARGE_CYCLES, $sformatf("charge held %0d cycles after ready, expected %0d",
                                              held, CHARGE_CYCLES));
        check(state_edge[S_SEARCH] - charge_end_edge == OSC_SETTLE,
              $sformatf("search %0d cycles after charge, expected %0d",
                        state_edge[S_SEARCH] - charge_end_edge, OSC_SETTLE));
        $display("TIME start: charge held %0d cycles, search %0d cycles later, first window open %0d cycles after the synchronised ready",
                 held, state_edge[S_SEARCH] - charge_end_edge, window_edge - bias_edge);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        end_case();
    endtask

    task automatic case_bias_missing();
        bit  seen;
        real waited;
        int  waited_cycles;

        start_without_bias("bias_never_ready");
        wait_until(UNTIL_FAIL, 0, 25.0, seen, waited);
        check(seen, "cal_fail raised");
        waited_cycles = state_edge[S_FAIL] - state_edge[S_START];
        check(waited_cycles == BIAS_WAIT_CYCLES,
              $sformatf("start step failed after %0d cycles, expected %0d", waited_cycles, BIAS_WAIT_CYCLES));
        check(visits[S_SEARCH] == 0, "no search without the bias");
        check_failed("no bias");

        release dut.bias_ready;
        clear_visits();
        write_register(CTRL, ENABLE | RESTART);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_START] == 1, "restart runs the start step again");
        check(cal_fail === 1'b0, "restart clears cal_fail");
        end_case();
    endtask

    // =======================================================================
    // Brown-out
    // =======================================================================
    int bias_off_edge;

    // Ready low for a number of reference cycles, with the gate share
    // reached at its end
    task automatic brown_out(input int cycles, output real gate);
        @(negedge reference);
        dut.core.set_bias(1'b0);
        bias_off_edge = edge_count;
        repeat (cycles) @(negedge reference);
        gate = dut.core.gate;
        dut.core.set_bias(1'b1);
    endtask

    task automatic check_lol_sticky_clears();
        logic [15:0] status;
        write_register(STATUS, 16'd1 << STATUS_LOL_STICKY);
        read_register(STATUS, status);
        check(!status[STATUS_LOL_STICKY], "lol_sticky cleared by writing 1");
    endtask

    // Brown-out after lock at N = 20, then a cold calibration
    task automatic case_brown_out_locked(input logic [15:0] extra);
        bit  seen;
        real waited, gate_low, gate_search;
        int  held;
        logic [15:0] status;

        begin_case(extra[3] ? "brown_out_locked_auto_recal" : "brown_out_locked");
        reset_all();
        start_pll(20, extra);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        idle(1.0);
        read_register(STATUS, status);
        check(!status[STATUS_LOL_STICKY], "lol_sticky clear before the brown-out");

        clear_visits();
        fork
            brown_out(BROWN_OUT_CYCLES, gate_low);
            begin
                wait_until(UNTIL_STATE, S_START, 1.0, seen, waited);
                check(seen, "brown-out returns to START");
                check(state_edge[S_START] - bias_off_edge == SYNC_EDGES,
                      $sformatf("START %0d edges after ready fell, expected %0d",
                                state_edge[S_START] - bias_off_edge, SYNC_EDGES));
                settle();
                read_register(STATUS, status);
                check(!status[STATUS_CODES_VALID] && !status[STATUS_CAL_DONE], "codes invalid");
                check(status[STATUS_LOL_STICKY] && lol === 1'b1, "lol_sticky and lol raised");
                check(locked === 1'b0 && dut.control.run === 1'b0 && dut.control.charge === 1'b1,
                      "loop open with charge held");
            end
        join
        check(state_now() == S_START && visits[S_SEARCH] == 0, "start step waits for the bias");
        check(gate_low < 0.1, $sformatf("band DAC gate at %.2f after the brown-out", gate_low));

        wait_until(UNTIL_STATE, S_SEARCH, 4.0, seen, waited);
        check(seen, "search after the bias returns");
        gate_search = dut.core.gate;
        held = charge_end_edge - bias_edge - 1;
        check(held == CHARGE_CYCLES, $sformatf("charge held %0d cycles after ready, expected %0d",
                                              held, CHARGE_CYCLES));
        check(gate_search > 0.98, $sformatf("band DAC gate at %.3f when the search starts", gate_search));
        check(lol === 1'b1, "lol held through the calibration");
        $display("TIME %s: gate %.2f after %0d cycles without bias, %.3f at the search",
                 case_name, gate_low, BROWN_OUT_CYCLES, gate_search);

        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_START] == 1 && visits[S_SEARCH] == 1 && visits[S_TRIM] == 1,
              "one start step, one search, one trim");
        read_register(STATUS, status);
        check(status[STATUS_LOL_STICKY], "lol_sticky kept after lock");
        check_lol_sticky_clears();
        end_case();
    endtask

    // The bias stays on in standby, so a brown-out there drops the codes
    // and the wake calibrates cold.
    task automatic case_brown_out_standby();
        bit  seen;
        real waited, gate_low;
        int  held;
        logic [15:0] status;

        begin_case("brown_out_in_standby");
        reset_all();
        start_pll(20, 16'h0000);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        write_register(CTRL, ENABLE | STANDBY);
        idle(1.0);
        read_register(STATUS, status);
        check(status[STATUS_CODES_VALID] && status[11:8] == S_STANDBY, "codes valid in standby");

        clear_visits();
        brown_out(STANDBY_DROP_CYCLES, gate_low);
        read_register(STATUS, status);
        check(status[11:8] == S_STANDBY && dut.control.en === 1'b0, "still in standby");
        check(!status[STATUS_CODES_VALID], "codes invalid");
        check(status[STATUS_LOL_STICKY] && lol === 1'b0, "lol_sticky raised, lol low");
        idle(2.0);
        read_register(STATUS, status);
        check(!status[STATUS_CODES_VALID] && visits[S_START] == 0, "codes stay invalid with the bias back");

        write_register(CTRL, ENABLE);
        wait_until(UNTIL_STATE, S_START, 1.0, seen, waited);
        check(seen, "wake runs the start step");
        wait_until(UNTIL_STATE, S_SEARCH, 4.0, seen, waited);
        check(seen, "search after the start step");
        held = charge_end_edge - state_edge[S_START] - 1;
        check(held == CHARGE_CYCLES, $sformatf("charge held %0d cycles after the wake, expected %0d",
                                              held, CHARGE_CYCLES));
        $display("TIME %s: gate %.2f after %0d cycles without bias, %.3f at the search",
                 case_name, gate_low, STANDBY_DROP_CYCLES, dut.core.gate);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_WAKE] == 0 && visits[S_START] == 1 && visits[S_SEARCH] == 1,
              "cold calibration instead of a wake");
        check_lol_sticky_clears();
        end_case();
    endtask

    // A brown-out in FAIL is not flagged, but the restart runs the start step.
    task automatic case_brown_out_fail();
        bit  seen;
        real waited, gate_low;
        logic [15:0] status;

        begin_case("brown_out_in_fail");
        reset_all();
        set_scale(0.5);
        start_pll(24, 16'h0000);
        wait_until(UNTIL_FAIL, 0, 15.0, seen, waited);
        check(seen, "cal_fail raised");
        brown_out(BROWN_OUT_CYCLES, gate_low);
        settle();
        read_register(STATUS, status);
        check(status[11:8] == S_FAIL && status[STATUS_CAL_FAIL], "stays in FAIL");
        check(!status[STATUS_LOL_STICKY] && lol === 1'b0, "no loss of lock flagged");

        set_scale(1.0);
        clear_visits();
        write_register(CTRL, ENABLE | RESTART);
        calibrate_and_lock(24, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_START] == 1, "restart runs the start step");
        end_case();
    endtask

    // =======================================================================
    // Long brown-out
    // =======================================================================
    // Ready stays low past the start step's BIAS_WAIT_CYCLES limit. The bias
    // had been ready since the enable, so the start step keeps waiting and a
    // cold calibration follows without a register write.
    task automatic drop_bias();
        @(negedge reference);
        dut.core.set_bias(1'b0);
        bias_off_edge = edge_count;
    endtask

    task automatic restore_bias();
        @(negedge reference);
        dut.core.set_bias(1'b1);
    endtask

    task automatic hold_bias_off(input int from_edge, input int cycles);
        while (edge_count < from_edge + cycles) @(negedge reference);
    endtask

    // start step still waiting after its limit has run out
    task automatic check_bias_wait();
        logic [15:0] status;
        int          waited_cycles;

        read_register(STATUS, status);
        waited_cycles = edge_count - state_edge[S_START];
        check(waited_cycles > BIAS_WAIT_CYCLES,
              $sformatf("START entered %0d cycles ago, not past the %0d cycle limit",
                        waited_cycles, BIAS_WAIT_CYCLES));
        check(status[11:8] == S_START && visits[S_FAIL] == 0, "start step waits for the bias");
        check(cal_fail === 1'b0 && !status[STATUS_CAL_FAIL], "no cal_fail");
        check(!status[STATUS_CODES_VALID] && !status[STATUS_CAL_DONE], "codes invalid");
        check(dut.control.run === 1'b0 && dut.control.charge === 1'b1, "loop open with charge held");
    endtask

    // cold calibration once ready is back
    task automatic relock_after_bias(input int n);
        bit  seen;
        real waited;
        int  held;

        wait_until(UNTIL_STATE, S_SEARCH, 4.0, seen, waited);
        check(seen, "search after the bias returns");
        held = charge_end_edge - bias_edge - 1;
        check(held == CHARGE_CYCLES, $sformatf("charge held %0d cycles after ready, expected %0d",
                                              held, CHARGE_CYCLES));
        calibrate_and_lock(n, TRIM_TARGET_DEFAULT, 20.0);
        check(visits[S_FAIL] == 0 && cal_fail === 1'b0, "no cal_fail on the way");
    endtask

    task automatic check_lol_sticky_set();
        logic [15:0] status;
        read_register(STATUS, status);
        check(status[STATUS_LOL_STICKY], "lol_sticky kept after lock");
    endtask

    // Brown-out in lock, restarted whatever auto_recal says
    task automatic case_brown_out_long(input logic [15:0] extra);
        real gate_low;

        begin_case(extra[3] ? "brown_out_long_auto_recal" : "brown_out_long");
        reset_all();
        start_pll(20, extra);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        idle(1.0);

        clear_visits();
        brown_out(LONG_BROWN_OUT_CYCLES, gate_low);
        check(state_edge[S_START] - bias_off_edge == SYNC_EDGES,
              $sformatf("START %0d edges after ready fell, expected %0d",
                        state_edge[S_START] - bias_off_edge, SYNC_EDGES));
        check_bias_wait();
        check(lol === 1'b1, "lol held through the brown-out");

        relock_after_bias(20);
        check(visits[S_START] == 1 && visits[S_SEARCH] == 1 && visits[S_TRIM] == 1,
              "one start step, one search, one trim");
        $display("TIME %s: gate %.2f after %0d cycles without bias, locked %.2f us after ready",
                 case_name, gate_low, LONG_BROWN_OUT_CYCLES,
                 $realtime / 1000.0 - (bias_off_edge + LONG_BROWN_OUT_CYCLES) * REFERENCE_NS / 1000.0);
        check_lol_sticky_set();
        end_case();
    endtask

    // Standby released with ready low: the codes were dropped in standby,
    // so the release runs the start step, which waits for the bias.
    task automatic case_standby_release_without_bias();
        bit  seen;
        real waited;
        logic [15:0] status;

        begin_case("standby_release_without_bias");
        reset_all();
        start_pll(20, 16'h0000);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        write_register(CTRL, ENABLE | STANDBY);
        idle(1.0);

        clear_visits();
        drop_bias();
        hold_bias_off(bias_off_edge, STANDBY_DROP_CYCLES);
        read_register(STATUS, status);
        check(status[11:8] == S_STANDBY && !status[STATUS_CODES_VALID], "codes dropped in standby");

        write_register(CTRL, ENABLE);
        wait_until(UNTIL_STATE, S_START, 1.0, seen, waited);
        check(seen, "release runs the start step");
        check(dut.control.en === 1'b1, "oscillator enabled while waiting");
        hold_bias_off(state_edge[S_START], BIAS_WAIT_CYCLES + 100);
        check_bias_wait();
        restore_bias();

        relock_after_bias(20);
        check(visits[S_WAKE] == 0 && visits[S_START] == 1 && visits[S_SEARCH] == 1,
              "cold calibration instead of a wake");
        check_lol_sticky_set();
        end_case();
    endtask

    // The bias falls three edges into the WAKE count, before ACQUIRE
    task automatic case_brown_out_wake();
        bit  seen;
        real waited;

        begin_case("brown_out_in_wake");
        reset_all();
        start_pll(20, 16'h0000);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        write_register(CTRL, ENABLE | STANDBY);
        idle(1.0);

        clear_visits();
        write_register(CTRL, ENABLE);
        wait_until(UNTIL_STATE, S_WAKE, 1.0, seen, waited);
        check(seen, "wake step");
        drop_bias();
        wait_until(UNTIL_STATE, S_START, 1.0, seen, waited);
        check(seen && visits[S_ACQUIRE] == 0, "WAKE returns to START");
        check(state_edge[S_START] - bias_off_edge == SYNC_EDGES,
              $sformatf("START %0d edges after ready fell, expected %0d",
                        state_edge[S_START] - bias_off_edge, SYNC_EDGES));
        settle();
        check(lol === 1'b1, "lol raised");
        hold_bias_off(bias_off_edge, LONG_BROWN_OUT_CYCLES);
        check_bias_wait();
        restore_bias();

        relock_after_bias(20);
        check(visits[S_WAKE] == 1 && visits[S_START] == 1 && visits[S_SEARCH] == 1,
              "one wake, then a cold calibration");
        check_lol_sticky_set();
        end_case();
    endtask

    // Brown-out in the first calibration, in SEARCH or in TRIM
    task automatic case_brown_out_calibrating(input int stage);
        bit  seen;
        real waited, gate_low;

        begin_case(stage == S_SEARCH ? "brown_out_in_search" : "brown_out_in_trim");
        reset_all();
        start_pll(20, 16'h0000);
        if (stage == S_SEARCH) wait_until(UNTIL_TRIALS, 2, 10.0, seen, waited);
        else                   wait_until(UNTIL_STATE, S_TRIM, 15.0, seen, waited);
        check(seen, "calibration under way");

        clear_visits();
        brown_out(LONG_BROWN_OUT_CYCLES, gate_low);
        check(state_edge[S_START] - bias_off_edge == SYNC_EDGES,
              $sformatf("START %0d edges after ready fell, expected %0d",
                        state_edge[S_START] - bias_off_edge, SYNC_EDGES));
        check(visits[S_TRIM] == 0 && visits[S_CLOSE] == 0, "no step after the one interrupted");
        check_bias_wait();
        check(lol === 1'b1, "lol raised");

        relock_after_bias(20);
        check(visits[S_START] == 1 && visits[S_SEARCH] == 1 && visits[S_TRIM] == 1,
              "one start step, one search, one trim");
        end_case();
    endtask

    // =======================================================================
    // Lock rule
    // =======================================================================
    // The logic alone misses one divided cycle, so the difference it keeps
    // moves by one while the loop stays locked.
    task automatic remove_divided_cycle();
        @(negedge dut.divclk);
        dut.hide_divided = 1;
        @(negedge dut.divclk);
        #0.1 dut.hide_divided = 0;
    endtask

    task automatic case_one_slip();
        logic [15:0] status;

        begin_case("one_slip_kept");
        reset_all();
        start_pll(20, 16'h0000);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        idle(1.0);
        clear_visits();
        remove_divided_cycle();
        idle(2 * LOCK_WINDOWS * LOCK_WINDOW * REFERENCE_NS / 1000.0);
        read_register(STATUS, status);
        check(locked === 1'b1 && lol === 1'b0 && !status[STATUS_LOL_STICKY], "no loss of lock after one slip");
        check(visits[S_ACQUIRE] == 0, "stays in LOCKED");
        end_case();
    endtask

    task automatic case_two_slips();
        int removed;

        begin_case("two_slips_lost");
        lost_edge = -1;
        remove_divided_cycle();
        removed = edge_count;
        wait (lol === 1'b1 || edge_count > removed + 4 * LOCK_WINDOW);
        check(lol === 1'b1 && lost_edge > 0, "loss of lock after the second slip");
        if (lost_edge < 0) begin
            end_case();
            return;
        end
        check(lost_edge - removed <= LOCK_WINDOW,
              $sformatf("loss of lock %0d cycles after the second slip, expected within %0d",
                        lost_edge - removed, LOCK_WINDOW));

        check_relock(lost_edge, "the loss");
        end_case();
    endtask

    // Lock again exactly LOCK_WINDOWS exact windows after from_edge
    task automatic check_relock(input int from_edge, input string after);
        wait (locked === 1'b1 || edge_count > from_edge + 8 * LOCK_WINDOW);
        check(locked === 1'b1, "lock again");
        check(lock_edge - from_edge == LOCK_WINDOWS * LOCK_WINDOW,
              $sformatf("lock %0d cycles after %s, expected %0d",
                        lock_edge - from_edge, after, LOCK_WINDOWS * LOCK_WINDOW));
        @(posedge reference);
        check_locked(20);
    endtask

    // A cycle removed in the middle of the second window after a loss of
    // lock makes that window inexact, and lock comes four exact windows
    // after it.
    task automatic case_inexact_window();
        int removed, window_end;

        begin_case("inexact_window_delays_lock");
        lost_edge = -1;
        remove_divided_cycle();
        remove_divided_cycle();
        removed = edge_count;
        wait (lost_edge > 0 || edge_count > removed + 4 * LOCK_WINDOW);
        check(lost_edge > 0, "loss of lock");
        if (lost_edge < 0) begin
            end_case();
            return;
        end
        window_end = lost_edge + 2 * LOCK_WINDOW;
        while (edge_count < window_end - LOCK_WINDOW / 2) @(posedge reference);
        remove_divided_cycle();
        check(edge_count < window_end - 4, "cycle removed inside the second window");

        check_relock(window_end, "the inexact window");
        end_case();
    endtask

    // =======================================================================
    // Write races
    // =======================================================================
    localparam int RACE_SEARCH = 0;
    localparam int RACE_TRIM   = 1;
    localparam int RACE_LOCK   = 2;

    function automatic int race_edge(input int kind);
        case (kind)
            RACE_SEARCH: return search_end_edge;
            RACE_TRIM:   return trim_end_edge;
            default:     return lock_edge;
        endcase
    endfunction

    // The bus is driven on the falling edge before the wanted rising edge,
    // which samples it.
    task automatic write_on_edge(input int wanted, input logic [2:0] address, input logic [15:0] data);
        while (edge_count < wanted - 1) begin
            @(posedge reference);
            #1;
        end
        check(edge_count == wanted - 1, $sformatf("write edge %0d already passed", wanted));
        write_register(address, data);
        check(edge_count == wanted, $sformatf("write sampled on edge %0d, expected %0d", edge_count, wanted));
    endtask

    // A cold calibration at N = 20 in which a write lands on the edge that
    // ends the last search window, the last trim window or the lock count,
    // moved by offset. The event's edge after enable comes from an
    // undisturbed run, and the model repeats it exactly from reset.
    task automatic race_write(input string name, input int kind, input int event_edge, input int offset,
                              input bit ndiv_write, input int n);
        bit    seen;
        real   waited;
        int    searches, wanted;
        string register_name;

        register_name = ndiv_write ? "ndiv" : "restart";
        case_name     = $sformatf("%s/%s%+0d", name, register_name, offset);
        reset_all();
        start_pll(20, 16'h0000);
        wanted = enabled_edge + event_edge + offset;
        if (ndiv_write) write_on_edge(wanted, NDIV, 16'(n));
        else            write_on_edge(wanted, CTRL, ENABLE | RESTART);
        searches = search_starts;
        if (offset >= 0)
            check(race_edge(kind) - enabled_edge == event_edge,
                  $sformatf("event on edge %0d after enable, expected %0d",
                            race_edge(kind) - enabled_edge, event_edge));

        wait_until(UNTIL_SEARCH, searches + 1, 3.0, seen, waited);
        check(seen, "calibration restarted by the write");
        if (!seen) return;
        calibrate_and_lock(n, TRIM_TARGET_DEFAULT, 20.0);
    endtask

    task automatic case_race(input int kind, input string name);
        int event_edge;

        // Run alone, the sweep starts at power-up, where the start step
        // waits for the bias. Every write run starts with the bias up, so
        // the undisturbed run does too.
        begin_case(name);
        wait (dut.bias_ready === 1'b1);
        reset_all();
        start_pll(20, 16'h0000);
        calibrate_and_lock(20, TRIM_TARGET_DEFAULT, 20.0);
        event_edge = race_edge(kind) - enabled_edge;
        $display("TIME %s: event on edge %0d after enable", name, event_edge);

        for (int offset = -3; offset <= 3; offset++)
            race_write(name, kind, event_edge, offset, 1, 23);
        race_write(name, kind, event_edge, 0, 0, 20);
        case_name = name;
        end_case();
    endtask

    // =======================================================================
    // Sequence
    // =======================================================================
    // The race sweeps take most of the run and each starts from reset, so
    // +part=NAME runs one group alone and the bench runs the groups at once.
    string part;

    function automatic bit runs(input string group);
        return part == "all" || part == group;
    endfunction

    initial begin
        verbose = $test$plusargs("verbose");
        if (!$value$plusargs("part=%s", part)) part = "all";
        if (!(runs("main") || runs("race_search") || runs("race_trim") || runs("race_lock")))
            $fatal(1, "logic_tb: unknown +part=%s", part);
        for (int i = 0; i < 16; i++) begin
            visits[i]     = 0;
            entered_us[i] = 0.0;
        end

        if (runs("main")) begin
            case_cold_lock(20);
            case_relock_standby();
            case_ndiv_standby();

            case_cold_lock(16);
            case_ndiv_range();
            case_ndiv_running();

            case_cold_lock(24);
            case_one_off();
            case_search_top();
            case_search_bottom();
            case_trim_saturated();
            case_drift();
            case_wake_cooled();
            case_ndiv_calibrating();
            case_standby_calibrating();
            case_reset_search();
            case_override();

            case_bias_wait();
            case_bias_missing();
            case_one_slip();
            case_two_slips();
            case_inexact_window();

            case_brown_out_locked(16'h0000);
            case_brown_out_locked(AUTO_RECAL);
            case_brown_out_standby();
            case_brown_out_fail();

            case_brown_out_long(16'h0000);
            case_brown_out_long(AUTO_RECAL);
            case_standby_release_without_bias();
            case_brown_out_wake();
            case_brown_out_calibrating(S_SEARCH);
            case_brown_out_calibrating(S_TRIM);
        end

        if (runs("race_search")) case_race(RACE_SEARCH, "restart_race_search");
        if (runs("race_trim"))   case_race(RACE_TRIM, "restart_race_trim");
        if (runs("race_lock"))   case_race(RACE_LOCK, "restart_race_lock");

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
