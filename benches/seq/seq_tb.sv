// cesta_seq testbench around the converter model

`timescale 1ps/1fs

module seq_tb;

    localparam int PERIODS = 32;
    localparam int SKIP = 2;
    localparam int WARMUP = 6;
    localparam int TIMEOUT = 1024;
    localparam int COUNT_BITS = 20;
    localparam int FRAME_BITS = 16 + 4 * COUNT_BITS;
    localparam real CLOCK_PS = 10000.0;
    localparam real WAKE_PS = 5.0e6;
    localparam logic [COUNT_BITS-1:0] FLAG = {COUNT_BITS{1'b1}};
    localparam int DIFF_ZERO = 1 << (COUNT_BITS - 1);
    localparam int DIFF_HIGH = (1 << COUNT_BITS) - 3;
    localparam int LOG_SIZE = 256;
    localparam int MAX_PRINTS = 60;

    // Phase codes as {sel_sns2, sel_sns, sel_ref, sel_tst}
    localparam logic [3:0] OFFSET = 4'b0000;
    localparam logic [3:0] REFERENCE = 4'b0010;
    localparam logic [3:0] TEST = 4'b0001;
    localparam logic [3:0] SENSOR = 4'b0100;
    localparam logic [3:0] REFERENCE_TEST = 4'b0011;
    localparam logic [3:0] SENSOR2 = 4'b1000;

    // Frame modes
    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] TESTING = 2'b01;
    localparam logic [1:0] DIFFERENTIAL = 2'b10;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic test_mode = 1'b0;
    logic diff = 1'b0;
    logic [2:0] nsel = 3'd0;
    logic osc;
    logic en, busy, sel_sns, sel_sns2, sel_ref, sel_tst, sdo;
    logic [3:0] selects;
    logic model_en = 1'b0;
    logic model_sns = 1'b0, model_sns2 = 1'b0, model_ref = 1'b0, model_tst = 1'b0;

    assign selects = {sel_sns2, sel_sns, sel_ref, sel_tst};

    integer failures = 0;
    integer checks = 0;
    integer reset_unknowns = 0;
    integer prints = 0;
    integer seed = 20261;
    logic reset_seen = 1'b0;

    cesta_seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .test_mode(test_mode), .diff(diff), .nsel(nsel), .osc(osc),
        .en(en), .busy(busy), .sel_sns(sel_sns), .sel_sns2(sel_sns2), .sel_ref(sel_ref), .sel_tst(sel_tst), .sdo(sdo)
    );

    cesta_model model (
        .en(model_en), .sel_sns(model_sns), .sel_sns2(model_sns2), .sel_ref(model_ref), .sel_tst(model_tst), .osc(osc)
    );

    always #(CLOCK_PS / 2) clk = ~clk;

    // Record one check
    task automatic check(input logic pass, input string what);
        checks = checks + 1;
        if (!pass) begin
            failures = failures + 1;
            prints = prints + 1;
            if (prints <= MAX_PRINTS)
                $display("FAIL at %0.3f us: %s", $realtime / 1e6, what);
        end
    endtask

    // Wake the model late
    // en reaches the model WAKE_PS after it rises, the converter's longest wake-up, so the
    // first phase of every frame from idle must outlast it without a timeout.
    integer wake_token = 0;

    task automatic wake(input integer token);
        #(WAKE_PS);
        if (token == wake_token)
            model_en = 1'b1;
    endtask

    always @(en) begin
        wake_token = wake_token + 1;
        model_en = 1'b0;
        if (en === 1'b1)
            fork
                wake(wake_token);
            join_none
    end

    // Delay the selects into the model
    // A select change reaches the model at a random point of its period once skew_on is set,
    // so some changes land in the middle of a transfer. The skew stays below the shortest
    // period, inside the periods that the sequencer discards.
    logic skew_on = 1'b0;
    real skew_ps = 0.0;
    real shortest = 1.0;

    always @(selects) begin
        model_sns <= #(skew_ps) sel_sns;
        model_sns2 <= #(skew_ps) sel_sns2;
        model_ref <= #(skew_ps) sel_ref;
        model_tst <= #(skew_ps) sel_tst;
    end

    always @(model_sns or model_sns2 or model_ref or model_tst) begin
        if (skew_on)
            skew_ps = 0.8e12 * shortest * ($unsigned($random(seed)) % 1000) / 1000.0;
        else
            skew_ps = 0.0;
    end

    // Log the frames and phases that the sequencer drives
    logic [3:0] log_code [0:LOG_SIZE-1];
    real        log_period [0:LOG_SIZE-1];
    logic       log_stopped [0:LOG_SIZE-1];
    logic       log_restarted [0:LOG_SIZE-1];
    integer     log_frame [0:LOG_SIZE-1];
    integer     log_edges [0:LOG_SIZE-1];
    integer     log_skip [0:LOG_SIZE-1];
    integer     log_periods [0:LOG_SIZE-1];
    real        log_open [0:LOG_SIZE-1];
    real        log_close [0:LOG_SIZE-1];
    integer     log_open_cycle [0:LOG_SIZE-1];
    integer     log_close_cycle [0:LOG_SIZE-1];
    real        log_start [0:LOG_SIZE-1];
    real        log_last [0:LOG_SIZE-1];
    real        log_end [0:LOG_SIZE-1];
    integer     phases = 0;
    logic       phase_open = 1'b0;
    logic       osc_stopped = 1'b0;

    integer     frame_first [0:LOG_SIZE-1];
    logic [1:0] frame_mode [0:LOG_SIZE-1];
    logic       frame_forced [0:LOG_SIZE-1];
    integer     frame_forced_value [0:LOG_SIZE-1];
    integer     frame_nsel [0:LOG_SIZE-1];
    logic       frame_cold [0:LOG_SIZE-1];
    integer     started = 0;
    integer     next_decoded = 0;

    integer     en_rises = 0;
    integer     en_falls = 0;
    real        en_rise_time = 0.0;

    task automatic close_phase(input real when);
        if (phase_open)
            log_end[(phases - 1) % LOG_SIZE] = when;
        phase_open = 1'b0;
    endtask

    task automatic open_phase(input real when, input integer skip);
        integer slot, frame_slot;
        close_phase(when);
        slot = phases % LOG_SIZE;
        frame_slot = (started - 1) % LOG_SIZE;
        log_code[slot] = selects;
        log_period[slot] = 0.0;
        log_stopped[slot] = osc_stopped;
        log_restarted[slot] = 1'b0;
        log_frame[slot] = started - 1;
        log_edges[slot] = 0;
        log_skip[slot] = skip;
        log_periods[slot] = PERIODS << frame_nsel[frame_slot];
        if (frame_mode[frame_slot] == DIFFERENTIAL && selects === SENSOR)
            log_periods[slot] = log_periods[slot] / 2;
        log_open[slot] = -1.0;
        log_close[slot] = -1.0;
        log_open_cycle[slot] = -1;
        log_close_cycle[slot] = -1;
        log_start[slot] = when;
        log_last[slot] = -1.0;
        log_end[slot] = -1.0;
        phases = phases + 1;
        phase_open = 1'b1;
    endtask

    // Take the inputs that the sequencer samples as a frame starts
    // The bench changes test_mode, diff and nsel well away from frame starts, so their present
    // values are the ones that the synchronisers pass on. test_mode wins over diff.
    task automatic begin_frame(input real when, input logic cold);
        integer slot;
        slot = started % LOG_SIZE;
        frame_first[slot] = phases;
        frame_mode[slot] = test_mode ? TESTING : diff ? DIFFERENTIAL : NORMAL;
        frame_forced[slot] = 1'b0;
        frame_forced_value[slot] = 0;
        frame_nsel[slot] = nsel;
        frame_cold[slot] = cold;
        started = started + 1;
        open_phase(when, cold ? SKIP + WARMUP : SKIP);
    endtask

    // Follow en and the selects once they have settled in their time step
    logic [4:0] outputs_seen = 5'b00000;
    real change_time;

    always @(en or selects) begin
        change_time = $realtime;
        #1;
        if (rst_n === 1'b1 && {en, selects} !== outputs_seen) begin
            if (en === 1'b1 && outputs_seen[4] !== 1'b1) begin
                en_rises = en_rises + 1;
                en_rise_time = change_time;
                check(selects === OFFSET, "selects low as en rises");
                begin_frame(change_time, 1'b1);
            end else if (en === 1'b1) begin
                if (selects === OFFSET)
                    begin_frame(change_time, 1'b0);
                else
                    open_phase(change_time, SKIP);
            end else begin
                en_falls = en_falls + 1;
                check(selects === OFFSET, "selects low as en falls");
                close_phase(change_time);
            end
        end
        outputs_seen = {en, selects};
    end

    // Count rising clk edges, so that each window edge can be placed on the cycle that samples it
    integer clk_rises = 0;
    always @(posedge clk) clk_rises = clk_rises + 1;

    // Time the model's edges that open and close the count window
    // The edge that ends the period in which the selects change is the first one of a phase.
    integer slot_now;

    always @(posedge osc) begin
        if (phase_open) begin
            slot_now = (phases - 1) % LOG_SIZE;
            log_period[slot_now] = model.period;
            log_edges[slot_now] = log_edges[slot_now] + 1;
            log_last[slot_now] = $realtime;
            if (log_edges[slot_now] == log_skip[slot_now] + 1) begin
                log_open[slot_now] = $realtime;
                log_open_cycle[slot_now] = clk_rises;
            end
            if (log_edges[slot_now] == log_skip[slot_now] + 1 + log_periods[slot_now]) begin
                log_close[slot_now] = $realtime;
                log_close_cycle[slot_now] = clk_rises;
            end
        end
        if (model.period > 0.0 && model.period < shortest)
            shortest = model.period;
    end

    // Stop and restart OSC through the reference current
    // Both wait 2 ps after a select change so that they follow the phase log, which settles 1 ps
    // after the change.
    real saved_iref;

    task automatic stop_osc;
        saved_iref = model.i_ref;
        model.i_ref = 0.0;
        osc_stopped = 1'b1;
        log_stopped[(phases - 1) % LOG_SIZE] = 1'b1;
    endtask

    task automatic restart_osc;
        #2;
        model.i_ref = saved_iref;
        osc_stopped = 1'b0;
        log_stopped[(phases - 1) % LOG_SIZE] = 1'b0;
        log_restarted[(phases - 1) % LOG_SIZE] = 1'b1;
    endtask

    // Decode sdo from the pin and watch en and busy
    // The outputs change after the rising clk edge, so they are sampled on the falling edge.
    integer frames = 0;
    integer bit_index = -1;
    logic [FRAME_BITS-1:0] received;
    logic busy_seen = 1'b0;
    logic en_seen = 1'b0;

    always @(negedge rst_n) bit_index = -1;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            // Follow busy: it rises with en, stays high while en is high or a frame is shifted
            if (en === 1'b1 && busy !== 1'b1)
                check(1'b0, "busy high while en is high");
            if (busy === 1'b1 && busy_seen !== 1'b1 && !(en === 1'b1 && en_seen !== 1'b1))
                check(1'b0, "busy rises only with en");
            if (en !== 1'b1 && selects !== OFFSET)
                check(1'b0, $sformatf("selects %b while en is low", selects));
            if (sel_sns === 1'b1 && sel_sns2 === 1'b1)
                check(1'b0, "sel_sns and sel_sns2 high together");
            if (busy !== 1'b1 && sdo !== 1'b0)
                check(1'b0, "sdo low while busy is low");

            if (bit_index < 0) begin
                if (sdo === 1'b1) begin
                    bit_index = 0;
                    check(busy === 1'b1, "busy high with the start bit");
                end else if (busy === 1'b0 && busy_seen === 1'b1) begin
                    check(1'b0, "busy falls only after the last bit");
                end
            end else if (bit_index < FRAME_BITS) begin
                received = {received[FRAME_BITS-2:0], sdo};
                bit_index = bit_index + 1;
                if (busy !== 1'b1)
                    check(1'b0, $sformatf("busy high through bit %0d", bit_index));
            end else begin
                check(sdo === 1'b0, "sdo low after the last bit");
                check(busy === en, "busy falls right after the last bit unless a frame runs");
                check_frame(received);
                bit_index = -1;
            end
        end
        busy_seen = busy;
        en_seen = en;
    end

    // Check one counted phase or block against the model's edges
    // The count must equal the clk edges between the window's first and last OSC edge exactly,
    // and lie within one count of the window's length in clk cycles.
    task automatic check_count(input integer slot, input integer count, input integer periods, input string name,
                               inout string line);
        real expected, mean;
        integer exact;
        if (log_close[slot] > 0.0) begin
            mean = (log_close[slot] - log_open[slot]) / periods;
            expected = periods * mean / CLOCK_PS;
            exact = log_close_cycle[slot] - log_open_cycle[slot];
        end else begin
            mean = 0.0;
            expected = -10.0;
            exact = -10;
        end
        check(count == exact && (count - expected) <= 1.0 && (expected - count) <= 1.0,
              $sformatf("frame %0d %s reads %0d, expected %0d (%0.2f)", frames, name, count, exact, expected));
        // Hold the model's own period to its edges, loosely enough for its jitter
        check(mean > 0.995e12 * log_period[slot] && mean < 1.005e12 * log_period[slot],
              $sformatf("frame %0d %s mean period %0.1f ps, model period %0.1f ps", frames, name, mean, 1e12 * log_period[slot]));
        line = {line, $sformatf(" %s %0d (%0.2f)", name, count, expected)};

        // Count the model's edges in the phase, the partial period included
        if (!log_restarted[slot])
            check(log_edges[slot] == log_skip[slot] + 1 + periods,
                  $sformatf("frame %0d %s spans %0d OSC edges, expected %0d", frames, name, log_edges[slot], log_skip[slot] + 1 + periods));
    endtask

    // Check that a phase with OSC stopped ended on the timeout
    task automatic check_quiet(input integer slot, input string name);
        real quiet;
        // Time the phase from its last OSC edge, or from its start if it had none
        quiet = (log_end[slot] - (log_last[slot] >= 0.0 ? log_last[slot] : log_start[slot])) / CLOCK_PS;
        check(quiet > TIMEOUT - 0.01 && quiet < TIMEOUT + 4.0,
              $sformatf("frame %0d %s ended %0.2f clk cycles after its last OSC edge, expected %0d to %0d", frames, name, quiet, TIMEOUT, TIMEOUT + 4));
    endtask

    function automatic string code_name(input logic [3:0] code);
        case (code)
            OFFSET: code_name = "offset";
            REFERENCE: code_name = "reference";
            TEST: code_name = "test";
            SENSOR: code_name = "sensor";
            REFERENCE_TEST: code_name = "reference+test";
            SENSOR2: code_name = "sensor2";
            default: code_name = "unknown";
        endcase
    endfunction

    // Differences that the differential frames at rest produced
    logic seen_zero = 1'b0, seen_minus_one = 1'b0, seen_minus_two = 1'b0;
    integer largest_difference = 0, smallest_difference = 0;

    // Check a frame against its phases
    task automatic check_frame(input logic [FRAME_BITS-1:0] data);
        integer frame_slot, index, slot, phase, periods, block, last_block, signed_sum, expected_code;
        integer exact_sum, exact_difference;
        logic [15:0] status;
        logic [COUNT_BITS-1:0] count;
        logic [3:0] expected_select;
        logic [3:0] expected_timeouts;
        logic [1:0] mode;
        logic stopped;
        real expected_sum, expected_difference;
        string name, line;

        frames = frames + 1;
        frame_slot = next_decoded % LOG_SIZE;
        check(next_decoded < started, $sformatf("frame %0d was started after the last reset", frames));
        next_decoded = next_decoded + 1;
        index = frame_first[frame_slot];
        periods = PERIODS << frame_nsel[frame_slot];
        mode = frame_mode[frame_slot];
        check(phases >= index + 4, $sformatf("frame %0d has four phases logged", frames));

        // Status word: mode, nsel, seven zeros, a timeout bit per phase
        // A differential frame has no test phase, so its bit 1 stays low and bit 0 is the
        // differential interval's, set when any of its three blocks was stopped.
        status = data[FRAME_BITS-1 -: 16];
        last_block = index + 4;
        stopped = 1'b0;
        if (mode == DIFFERENTIAL) begin
            for (block = index + 2; block <= index + 4 && !stopped; block = block + 1) begin
                stopped = log_stopped[block % LOG_SIZE];
                last_block = block;
            end
            expected_timeouts = {log_stopped[index % LOG_SIZE], log_stopped[(index + 1) % LOG_SIZE], 1'b0, stopped};
        end else begin
            for (phase = 0; phase < 4; phase = phase + 1)
                expected_timeouts[3 - phase] = log_stopped[(index + phase) % LOG_SIZE];
        end
        check(status[15:14] === mode, $sformatf("frame %0d mode %b, expected %b", frames, status[15:14], mode));
        check(status[13:11] === 3'(frame_nsel[frame_slot]),
              $sformatf("frame %0d nsel %0d, expected %0d", frames, status[13:11], frame_nsel[frame_slot]));
        check(status[10:4] === 7'd0, $sformatf("frame %0d spare status bits %b", frames, status[10:4]));
        check(status[3:0] === expected_timeouts,
              $sformatf("frame %0d timeouts %b, expected %b", frames, status[3:0], expected_timeouts));
        line = $sformatf("frame %0d: N %0d", frames, periods);
        if (mode == TESTING)
            line = {line, " test"};
        if (mode == DIFFERENTIAL)
            line = {line, " differential"};
        if (frame_cold[frame_slot])
            line = {line, " from idle"};

        // Offset and reference, then test and the fourth phase or the differential interval
        for (phase = 0; phase < (mode == DIFFERENTIAL ? 2 : 4); phase = phase + 1) begin
            slot = (index + phase) % LOG_SIZE;
            count = data[4 * COUNT_BITS - 1 - COUNT_BITS * phase -: COUNT_BITS];
            case (phase)
                0: expected_select = OFFSET;
                1: expected_select = REFERENCE;
                2: expected_select = TEST;
                default: expected_select = mode == TESTING ? REFERENCE_TEST : SENSOR;
            endcase
            name = code_name(log_code[slot]);
            check(log_code[slot] === expected_select && log_frame[slot] == next_decoded - 1,
                  $sformatf("frame %0d phase %0d selects %b, expected %b", frames, phase, log_code[slot], expected_select));

            if (log_stopped[slot]) begin
                check(count === FLAG, $sformatf("frame %0d %s with OSC stopped reads %0d, expected the flag", frames, name, count));
                line = {line, $sformatf(" %s %0d (flag)", name, count)};
                check_quiet(slot, name);
            end else begin
                check_count(slot, count, periods, name, line);
            end
        end

        if (mode == DIFFERENTIAL) begin
            // C1 for N/2 periods, C2 for N, C1 for N/2, each block after its own select change
            exact_sum = 0;
            exact_difference = 0;
            expected_sum = 0.0;
            expected_difference = 0.0;
            for (block = 0; index + 2 + block <= last_block; block = block + 1) begin
                slot = (index + 2 + block) % LOG_SIZE;
                expected_select = block == 1 ? SENSOR2 : SENSOR;
                check(log_code[slot] === expected_select && log_frame[slot] == next_decoded - 1,
                      $sformatf("frame %0d block %0d selects %b, expected %b", frames, block, log_code[slot], expected_select));
                if (log_stopped[slot]) begin
                    check_quiet(slot, $sformatf("block %0d", block));
                end else if (log_close[slot] > 0.0) begin
                    exact_sum = exact_sum + log_close_cycle[slot] - log_open_cycle[slot];
                    exact_difference = exact_difference + (block == 1 ? -1 : 1) * (log_close_cycle[slot] - log_open_cycle[slot]);
                    expected_sum = expected_sum + (log_close[slot] - log_open[slot]) / CLOCK_PS;
                    expected_difference = expected_difference + (block == 1 ? -1.0 : 1.0) * (log_close[slot] - log_open[slot]) / CLOCK_PS;
                    check(log_periods[slot] == (block == 1 ? periods : periods / 2),
                          $sformatf("frame %0d block %0d logged %0d periods", frames, block, log_periods[slot]));
                    if (!log_restarted[slot])
                        check(log_edges[slot] == log_skip[slot] + 1 + log_periods[slot],
                              $sformatf("frame %0d block %0d spans %0d OSC edges, expected %0d", frames, block, log_edges[slot], log_skip[slot] + 1 + log_periods[slot]));
                end else begin
                    check(1'b0, $sformatf("frame %0d block %0d has no closed window", frames, block));
                end
            end
            check(stopped || last_block == index + 4, $sformatf("frame %0d has three blocks logged", frames));

            count = data[2 * COUNT_BITS - 1 -: COUNT_BITS];
            if (stopped) begin
                check(count === FLAG && data[COUNT_BITS-1:0] === FLAG,
                      $sformatf("frame %0d with OSC stopped in the interval reads %0d and %0d, expected the flag", frames, count, data[COUNT_BITS-1:0]));
                line = {line, $sformatf(" difference %0d sum %0d (flag)", count, data[COUNT_BITS-1:0])};
            end else begin
                // Offset binary, limited to 0 and to two codes below the flag
                signed_sum = frame_forced[frame_slot] ? frame_forced_value[frame_slot] : exact_difference;
                expected_code = signed_sum + DIFF_ZERO;
                if (expected_code < 0)
                    expected_code = 0;
                if (expected_code > DIFF_HIGH)
                    expected_code = DIFF_HIGH;
                check(count == expected_code,
                      $sformatf("frame %0d difference code %0d, expected %0d", frames, count, expected_code));
                check(count !== FLAG && count !== FLAG - 1, $sformatf("frame %0d difference reads a flag code", frames));
                if (!frame_forced[frame_slot])
                    check((expected_difference - (integer'(count) - DIFF_ZERO)) < 3.0 && ((integer'(count) - DIFF_ZERO) - expected_difference) < 3.0,
                          $sformatf("frame %0d difference %0d, window lengths give %0.2f", frames, integer'(count) - DIFF_ZERO, expected_difference));
                count = data[COUNT_BITS-1:0];
                check(count == exact_sum && (count - expected_sum) < 3.0 && (expected_sum - count) < 3.0,
                      $sformatf("frame %0d sum reads %0d, expected %0d (%0.2f)", frames, count, exact_sum, expected_sum));
                line = {line, $sformatf(" difference %0d (%0.2f) sum %0d (%0.2f)", integer'(data[2 * COUNT_BITS - 1 -: COUNT_BITS]) - DIFF_ZERO,
                                        expected_difference, count, expected_sum)};
                if (frame_forced[frame_slot]) begin
                    line = {line, $sformatf(" forced %0d", frame_forced_value[frame_slot])};
                end else begin
                    if (exact_difference == 0)
                        seen_zero = 1'b1;
                    if (exact_difference == -1)
                        seen_minus_one = 1'b1;
                    if (exact_difference == -2)
                        seen_minus_two = 1'b1;
                    if (exact_difference > largest_difference)
                        largest_difference = exact_difference;
                    if (exact_difference < smallest_difference)
                        smallest_difference = exact_difference;
                end
            end
        end
        $display("%s", line);
    endtask

    // Check every output for x or z after the first reset
    always @(negedge clk) begin
        if (reset_seen && ^{en, busy, selects, sdo} === 1'bx) begin
            reset_unknowns = reset_unknowns + 1;
            $display("FAIL at %0.3f us: unknown output en %b busy %b sel %b sdo %b",
                     $realtime / 1e6, en, busy, selects, sdo);
        end
    end

    // Check that the sequencer leaves reset on a clk edge
    real clk_rise = 0.0;
    always @(posedge clk) clk_rise = $realtime;

    always @(posedge dut.core_rst_n)
        check($realtime == clk_rise, "reset released on a clk edge");

    // Assert reset between clk edges and check that it acts at once
    task automatic assert_reset(input string when);
        #1234;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        close_phase($realtime);
        next_decoded = started;
        #1;
        if (^{en, busy, selects, sdo} === 1'bx) begin
            reset_unknowns = reset_unknowns + 1;
            $display("FAIL at %0.3f us: unknown output in reset %s", $realtime / 1e6, when);
        end
        check({en, busy, selects, sdo} === 7'b0000000, $sformatf("outputs low in reset %s", when));
    endtask

    // Release reset at an offset from a rising clk edge, then time en against it
    // With start high, en rises on the fifth clk edge after the release: two for the reset
    // synchroniser, two for start's, one to start the frame. A release on an edge, or inside
    // its recovery window, may count from that edge or the next, so five or six edges pass.
    task automatic release_reset(input real offset_ps);
        real released;
        integer edges_seen;
        @(posedge clk);
        #(2 * CLOCK_PS + offset_ps);
        rst_n = 1'b1;
        released = $realtime;
        if (start === 1'b1) begin
            edges_seen = 0;
            fork
                begin : count_edges
                    forever begin
                        @(posedge clk);
                        edges_seen = edges_seen + 1;
                    end
                end
                begin
                    wait (en === 1'b1);
                    disable count_edges;
                end
            join
            check(edges_seen == 5 || (edges_seen == 6 && offset_ps > -1.0 && offset_ps < 1.0),
                  $sformatf("en rose %0d clk edges after a release %0.0f ps from one", edges_seen, offset_ps));
        end
    endtask

    task automatic pulse_reset(input string when);
        assert_reset(when);
        release_reset(-CLOCK_PS / 2 + 500.0);
    endtask

    task automatic wait_frames(input integer count);
        integer target;
        target = frames + count;
        wait (frames >= target);
    endtask

    function automatic logic [3:0] fourth_phase;
        fourth_phase = test_mode ? REFERENCE_TEST : SENSOR;
    endfunction

    task automatic wait_phase(input logic [3:0] code);
        @(selects);
        while (selects !== code)
            @(selects);
    endtask

    // Pulse start for some clk cycles, driven from the clk domain as a host would
    task automatic pulse_start(input integer cycles);
        @(posedge clk);
        #1000;
        start = 1'b1;
        repeat (cycles) @(posedge clk);
        #1000;
        start = 1'b0;
    endtask

    // Run one frame from idle with a start pulse and check en and busy around it
    task automatic single_frame(input integer cycles);
        integer rises_before, frames_before;
        real pulse_time;
        rises_before = en_rises;
        frames_before = frames;
        check(busy === 1'b0 && en === 1'b0, "idle before a start pulse");
        fork
            pulse_start(cycles);
            begin
                @(posedge start);
                pulse_time = $realtime;
                wait (en === 1'b1);
                check($realtime - pulse_time < 3 * CLOCK_PS,
                      $sformatf("en rose %0.1f ns after start, expected within 3 clk cycles", ($realtime - pulse_time) / 1000.0));
            end
        join
        wait (busy === 1'b0);
        #(20 * CLOCK_PS);
        check(frames == frames_before + 1 && en_rises == rises_before + 1,
              $sformatf("one start gave %0d frames and %0d en pulses", frames - frames_before, en_rises - rises_before));
    endtask

    // Force the difference counter in the last block of the running differential frame
    // The force holds through the frame load, so the code shows how the sequencer limits it.
    // A force takes no automatic variable, so the value passes through a static one.
    logic [COUNT_BITS:0] forced_difference;

    task automatic force_difference(input integer value);
        wait_phase(SENSOR2);
        wait_phase(SENSOR);
        frame_forced[(started - 1) % LOG_SIZE] = 1'b1;
        frame_forced_value[(started - 1) % LOG_SIZE] = value;
        forced_difference = (COUNT_BITS + 1)'(value);
        force dut.difference = forced_difference;
        wait (dut.phase == 2'd0);
        #1;
        release dut.difference;
    endtask

    // Run differential frames with C2 just above C1 and note the differences they give
    task automatic frames_at_rest(input real step_pf, input integer steps);
        integer step;
        for (step = 0; step < steps; step = step + 1) begin
            wait_phase(REFERENCE);
            model.c_sensor2 = model.c_sensor + step * step_pf * 1e-12;
            wait_frames(2);
        end
    endtask

    // Stop the bench if it overruns
    initial begin
        #(40.0e9);
        check(1'b0, "the bench within 40 ms");
        finish_bench();
    end

    // Stop the bench if a frame never arrives
    integer watched = -1;
    always begin
        #(5.0e9);
        if (frames == watched && busy === 1'b1) begin
            check(1'b0, "a frame within 5 ms");
            finish_bench();
        end
        watched = frames;
    end

    task automatic finish_bench;
        if (prints > MAX_PRINTS)
            $display("seq_tb: %0d more failures not printed", prints - MAX_PRINTS);
        $display("RESULT frames %0d", frames);
        $display("RESULT checks %0d", checks);
        $display("RESULT failures %0d", failures);
        $display("RESULT reset_unknowns %0d", reset_unknowns);
        $display("RESULT done");
        $finish;
    endtask

    integer falls_before, rises_before, frames_before, step, index;
    real offsets [0:8];

    initial begin
        offsets[0] = -3000.0;
        offsets[1] = -300.0;
        offsets[2] = -100.0;
        offsets[3] = -1.0;
        offsets[4] = 0.0;
        offsets[5] = 1.0;
        offsets[6] = 100.0;
        offsets[7] = 300.0;
        offsets[8] = 3000.0;

        // Reset from power-up with start low
        $display("seq_tb: reset from power-up, idle");
        pulse_reset("from power-up");
        #(20 * CLOCK_PS * 100);
        check(en === 1'b0 && busy === 1'b0 && sdo === 1'b0 && en_rises == 0, "idle after reset while start is low");

        $display("seq_tb: single frames from a one-cycle start pulse");
        single_frame(1);
        test_mode = 1'b1;
        single_frame(1);
        test_mode = 1'b0;

        // Pulse start again inside the frame and while it is shifted out
        $display("seq_tb: start while busy");
        fork
            single_frame(3);
            begin
                wait_phase(REFERENCE);
                #3_000_000;
                pulse_start(5);
                wait (en === 1'b0);
                repeat (30) @(posedge clk);
                pulse_start(4);
            end
        join

        // Pulse OSC just before en rises, which must not count as the first edge of the frame
        $display("seq_tb: OSC edge two clk cycles before en rises");
        fork
            single_frame(1);
            begin
                @(posedge start);
                @(posedge clk);
                #2000;
                force osc = 1'b1;
                @(posedge clk);
                #2000;
                release osc;
            end
        join

        // Hold start high for frames back to back
        $display("seq_tb: start held high, frames back to back");
        falls_before = en_falls;
        start = 1'b1;
        wait_frames(3);

        // Change test_mode while a frame is being shifted out
        $display("seq_tb: test mode, set in the middle of a transfer");
        wait (sdo === 1'b1);
        repeat (20) @(posedge clk);
        test_mode = 1'b1;
        wait_frames(3);

        // Change nsel and test_mode in the middle of a count window
        $display("seq_tb: nsel and test_mode changed in the reference phase");
        wait_phase(REFERENCE);
        #2_000_000;
        nsel = 3'd1;
        test_mode = 1'b0;
        wait_frames(3);

        $display("seq_tb: selects reach the model at random points of its period");
        skew_on = 1'b1;
        wait_phase(TEST);
        #1_000_000;
        nsel = 3'd0;
        wait_frames(2);
        test_mode = 1'b1;
        wait_frames(2);
        test_mode = 1'b0;
        skew_on = 1'b0;
        wait_frames(2);
        check(en_falls == falls_before, $sformatf("en fell %0d times while start was held", en_falls - falls_before));

        // Drop start in the middle of a frame, which then runs to its end
        $display("seq_tb: start dropped in the test phase");
        frames_before = frames;
        wait_phase(TEST);
        start = 1'b0;
        wait (busy === 1'b0);
        #(20 * CLOCK_PS);
        check(frames == frames_before + 1 && en === 1'b0,
              $sformatf("%0d frames after start fell in the test phase, expected 1", frames - frames_before));

        // Reset in the middle of a count window
        $display("seq_tb: reset in the reference phase");
        start = 1'b1;
        wait_phase(REFERENCE);
        #8_000_000;
        pulse_reset("in the reference phase");
        wait_frames(2);

        // Reset in the middle of a transfer
        $display("seq_tb: reset while sdo shifts");
        wait (sdo === 1'b1);
        repeat (30) @(posedge clk);
        pulse_reset("while sdo shifts");
        check(bit_index == -1, "decoder idle after reset");
        wait_frames(2);

        // Release reset at offsets around a clk edge, inside the recovery window too
        for (index = 0; index < 9; index = index + 1) begin
            $display("seq_tb: reset released %0.0f ps from a clk edge", offsets[index]);
            wait_phase(TEST);
            assert_reset($sformatf("before a release at %0.0f ps", offsets[index]));
            release_reset(offsets[index]);
            frames_before = frames;
            wait_frames(1);
            check(frame_cold[(next_decoded - 1) % LOG_SIZE] === 1'b1, "first frame after reset runs from idle");
        end

        // Stop OSC in one phase
        $display("seq_tb: OSC stopped in the reference phase");
        wait_phase(REFERENCE);
        #5_000_000;
        stop_osc();
        wait_phase(TEST);
        restart_osc();
        wait_frames(2);

        // Stop OSC in one phase whose timeout bit is not in the middle of the status word
        $display("seq_tb: OSC stopped in the test phase");
        wait_phase(TEST);
        #2_000_000;
        stop_osc();
        wait_phase(fourth_phase());
        restart_osc();
        wait_frames(2);

        // Stop OSC for a whole frame
        $display("seq_tb: OSC stopped for a whole frame");
        wait_phase(OFFSET);
        #2;
        stop_osc();
        wait_phase(OFFSET);
        restart_osc();
        wait_frames(3);

        // Differential frames with C2 at C1 and up to 0.04 pF above it, which must give 0, -1 and -2
        $display("seq_tb: differential frames at rest");
        wait_phase(REFERENCE);
        diff = 1'b1;
        model.c_sensor2 = model.c_sensor;
        wait_frames(1);
        frames_at_rest(0.008, 6);
        check(seen_zero && seen_minus_one && seen_minus_two,
              $sformatf("differences at rest gave 0 %b, -1 %b, -2 %b", seen_zero, seen_minus_one, seen_minus_two));

        // Force the difference to each limit and just past it
        $display("seq_tb: differential limits");
        force_difference(DIFF_HIGH - DIFF_ZERO);
        force_difference(DIFF_HIGH - DIFF_ZERO + 1);
        force_difference(DIFF_HIGH - DIFF_ZERO - 1);
        force_difference(-DIFF_ZERO);
        force_difference(-DIFF_ZERO - 1);
        force_difference(-DIFF_ZERO + 1);
        wait_frames(2);

        // Stop OSC in the C2 block, which must flag both fields and end the interval at once
        $display("seq_tb: OSC stopped in the differential interval");
        wait_phase(SENSOR2);
        #2_000_000;
        stop_osc();
        wait_phase(OFFSET);
        restart_osc();
        wait_frames(2);

        // Stop OSC in the skipped periods of the last block
        $display("seq_tb: OSC stopped in the last block");
        wait_phase(SENSOR2);
        wait_phase(SENSOR);
        #1_000_000;
        stop_osc();
        wait_phase(OFFSET);
        restart_osc();
        wait_frames(2);

        // Raise test_mode with diff high, which must run test frames
        $display("seq_tb: test_mode and diff both high");
        wait_phase(REFERENCE);
        test_mode = 1'b1;
        wait_frames(3);
        wait_phase(REFERENCE);
        test_mode = 1'b0;
        wait_frames(2);

        // Full scale both ways, 16 pF against 1 pF, at N = 1024
        $display("seq_tb: differential full scale, N = 1024");
        start = 1'b0;
        wait (busy === 1'b0);
        #(20 * CLOCK_PS);
        nsel = 3'd5;
        model.c_sensor2 = 1e-12;
        single_frame(1);
        check(largest_difference > 30000, $sformatf("largest difference %0d at full scale", largest_difference));
        model.c_sensor2 = model.c_sensor;
        model.c_sensor = 1e-12;
        single_frame(1);
        check(smallest_difference < -30000, $sformatf("smallest difference %0d at full scale", smallest_difference));
        model.c_sensor = model.c_sensor2;
        model.c_sensor2 = 0.0;
        diff = 1'b0;
        nsel = 3'd0;
        start = 1'b1;
        wait_frames(2);

        // Count every N once, from idle
        start = 1'b0;
        wait (busy === 1'b0);
        #(20 * CLOCK_PS);
        for (step = 0; step < 6; step = step + 1) begin
            $display("seq_tb: nsel %0d, N = %0d", step, PERIODS << step);
            nsel = 3'(step);
            test_mode = !step[0];
            single_frame(2);
        end
        nsel = 3'd0;
        test_mode = 1'b0;

        check(frames >= 70, $sformatf("%0d frames decoded, expected 70 or more", frames));
        finish_bench();
    end

endmodule
