// cesta_seq testbench around the converter model

`timescale 1ps/1fs

module seq_tb;

    localparam int PERIODS = 128;
    localparam int SKIP = 2;
    localparam int WARMUP = 6;
    localparam int TIMEOUT = 1024;
    localparam real CLOCK_PS = 10000.0;
    localparam logic [15:0] FLAG = 16'hFFFF;
    localparam int LOG_SIZE = 256;

    // Phase codes as {sel_sns, sel_ref, sel_tst}
    localparam logic [2:0] OFFSET = 3'b000;
    localparam logic [2:0] REFERENCE = 3'b010;
    localparam logic [2:0] TEST = 3'b001;
    localparam logic [2:0] SENSOR = 3'b100;
    localparam logic [2:0] REFERENCE_TEST = 3'b011;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test_mode = 1'b0;
    logic osc;
    logic sel_sns, sel_ref, sel_tst, sdo;
    logic model_sns = 1'b0, model_ref = 1'b0, model_tst = 1'b0;

    integer failures = 0;
    integer checks = 0;
    integer reset_unknowns = 0;
    integer seed = 20261;
    logic reset_seen = 1'b0;

    cesta_seq dut (
        .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .osc(osc),
        .sel_sns(sel_sns), .sel_ref(sel_ref), .sel_tst(sel_tst), .sdo(sdo)
    );

    cesta_model model (.en(1'b1), .sel_sns(model_sns), .sel_ref(model_ref), .sel_tst(model_tst), .osc(osc));

    always #(CLOCK_PS / 2) clk = ~clk;

    // Record one check
    task automatic check(input logic pass, input string what);
        checks = checks + 1;
        if (!pass) begin
            failures = failures + 1;
            $display("FAIL at %0.3f us: %s", $realtime / 1e6, what);
        end
    endtask

    // Delay the selects into the model
    // A select change reaches the model at a random point of its period once skew_on is set,
    // so some changes land in the middle of a transfer. The skew stays below the shortest
    // period, inside the periods that the sequencer discards.
    logic skew_on = 1'b0;
    real skew_ps = 0.0;
    real shortest = 1.0;

    always @(sel_sns or sel_ref or sel_tst) begin
        model_sns <= #(skew_ps) sel_sns;
        model_ref <= #(skew_ps) sel_ref;
        model_tst <= #(skew_ps) sel_tst;
    end

    always @(model_sns or model_ref or model_tst) begin
        if (skew_on)
            skew_ps = 0.8e12 * shortest * ($unsigned($random(seed)) % 1000) / 1000.0;
        else
            skew_ps = 0.0;
    end

    // Log the phases that the sequencer drives
    logic [2:0] log_code [0:LOG_SIZE-1];
    real        log_period [0:LOG_SIZE-1];
    logic       log_stopped [0:LOG_SIZE-1];
    logic       log_restarted [0:LOG_SIZE-1];
    logic       log_mode [0:LOG_SIZE-1];
    integer     log_edges [0:LOG_SIZE-1];
    integer     log_skip [0:LOG_SIZE-1];
    real        log_open [0:LOG_SIZE-1];
    real        log_close [0:LOG_SIZE-1];
    real        log_start [0:LOG_SIZE-1];
    real        log_last [0:LOG_SIZE-1];
    real        log_end [0:LOG_SIZE-1];
    integer     phases = 0;
    integer     first_phase = 0;
    logic       osc_stopped = 1'b0;

    task automatic open_phase;
        if (phases > 0)
            log_end[(phases - 1) % LOG_SIZE] = $realtime;
        log_code[phases % LOG_SIZE] = {sel_sns, sel_ref, sel_tst};
        log_period[phases % LOG_SIZE] = 0.0;
        log_stopped[phases % LOG_SIZE] = osc_stopped;
        log_restarted[phases % LOG_SIZE] = 1'b0;
        log_mode[phases % LOG_SIZE] = test_mode;
        log_edges[phases % LOG_SIZE] = 0;
        log_skip[phases % LOG_SIZE] = SKIP;
        log_open[phases % LOG_SIZE] = -1.0;
        log_close[phases % LOG_SIZE] = -1.0;
        log_start[phases % LOG_SIZE] = $realtime;
        log_last[phases % LOG_SIZE] = -1.0;
        log_end[phases % LOG_SIZE] = -1.0;
        phases = phases + 1;
    endtask

    always @(sel_sns or sel_ref or sel_tst) begin
        if (rst_n === 1'b1)
            open_phase();
    end

    // The first phase after reset skips WARMUP periods more
    always @(posedge rst_n) begin
        first_phase = phases;
        open_phase();
        log_skip[(phases - 1) % LOG_SIZE] = SKIP + WARMUP;
    end

    // Time the model's edges that open and close the count window
    // The edge that ends the period in which the selects change is the first one of a phase.
    integer slot_now;

    always @(posedge osc) begin
        if (phases > 0) begin
            slot_now = (phases - 1) % LOG_SIZE;
            log_period[slot_now] = model.period;
            log_edges[slot_now] = log_edges[slot_now] + 1;
            log_last[slot_now] = $realtime;
            if (log_edges[slot_now] == log_skip[slot_now] + 1)
                log_open[slot_now] = $realtime;
            if (log_edges[slot_now] == log_skip[slot_now] + 1 + PERIODS)
                log_close[slot_now] = $realtime;
        end
        if (model.period > 0.0 && model.period < shortest)
            shortest = model.period;
    end

    // Stop and restart OSC through the reference current
    // The restart waits 1 ps so that it follows the select change of the same time step.
    real saved_iref;

    task automatic stop_osc;
        saved_iref = model.i_ref;
        model.i_ref = 0.0;
        osc_stopped = 1'b1;
        log_stopped[(phases - 1) % LOG_SIZE] = 1'b1;
    endtask

    task automatic restart_osc;
        #1;
        model.i_ref = saved_iref;
        osc_stopped = 1'b0;
        log_stopped[(phases - 1) % LOG_SIZE] = 1'b0;
        log_restarted[(phases - 1) % LOG_SIZE] = 1'b1;
    endtask

    // Decode sdo from the pin
    // sdo changes after the rising clk edge, so it is sampled on the falling edge.
    integer frames = 0;
    integer bit_index = -1;
    logic [63:0] received;

    always @(negedge rst_n) bit_index = -1;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (bit_index < 0) begin
                if (sdo === 1'b1)
                    bit_index = 0;
            end else if (bit_index < 64) begin
                received = {received[62:0], sdo};
                bit_index = bit_index + 1;
            end else begin
                check(sdo === 1'b0, "sdo low after the 64th bit");
                check_frame(received);
                bit_index = -1;
            end
        end
    end

    // Check a frame against the last four phases
    task automatic check_frame(input logic [63:0] data);
        integer index, slot, phase;
        logic [15:0] count;
        logic [2:0] expected_code;
        real expected, mean, quiet;
        string name, line;

        frames = frames + 1;
        line = $sformatf("frame %0d:", frames);

        // The fifth phase back is the one that started with the start bit
        index = phases - 5;
        check(index >= first_phase, $sformatf("frame %0d holds four phases begun after reset", frames));
        for (phase = 0; phase < 4; phase = phase + 1) begin
            slot = (index + phase) % LOG_SIZE;
            count = data[63 - 16 * phase -: 16];
            case (phase)
                0: expected_code = OFFSET;
                1: expected_code = REFERENCE;
                2: expected_code = TEST;
                default: expected_code = log_mode[slot] ? REFERENCE_TEST : SENSOR;
            endcase
            case (log_code[slot])
                OFFSET: name = "offset";
                REFERENCE: name = "reference";
                TEST: name = "test";
                SENSOR: name = "sensor";
                REFERENCE_TEST: name = "reference+test";
                default: name = "unknown";
            endcase
            check(log_code[slot] === expected_code,
                  $sformatf("frame %0d phase %0d selects %b, expected %b", frames, phase, log_code[slot], expected_code));

            if (log_stopped[slot]) begin
                check(count === FLAG, $sformatf("frame %0d %s with OSC stopped reads %0d, expected the flag", frames, name, count));
                line = {line, $sformatf(" %s %0d (flag)", name, count)};

                // Time the phase from its last OSC edge, or from its start if it had none
                quiet = (log_end[slot] - (log_last[slot] >= 0.0 ? log_last[slot] : log_start[slot])) / CLOCK_PS;
                check(quiet > TIMEOUT - 0.01 && quiet < TIMEOUT + 4.0,
                      $sformatf("frame %0d %s ended %0.2f clk cycles after its last OSC edge, expected %0d to %0d", frames, name, quiet, TIMEOUT, TIMEOUT + 4));
            end else begin
                // Take the period as the model ran it over the window
                if (log_close[slot] > 0.0) begin
                    mean = (log_close[slot] - log_open[slot]) / PERIODS;
                    expected = PERIODS * mean / CLOCK_PS;
                end else begin
                    mean = 0.0;
                    expected = -10.0;
                end
                check(count !== FLAG && (count - expected) <= 1.0 && (expected - count) <= 1.0,
                      $sformatf("frame %0d %s reads %0d, expected %0.2f", frames, name, count, expected));
                // Hold the model's own period to its edges, loosely enough for its jitter
                check(mean > 0.995e12 * log_period[slot] && mean < 1.005e12 * log_period[slot],
                      $sformatf("frame %0d %s mean period %0.1f ps, model period %0.1f ps", frames, name, mean, 1e12 * log_period[slot]));
                line = {line, $sformatf(" %s %0d (%0.2f)", name, count, expected)};

                // Count the model's edges in the phase, the partial period included
                if (!log_restarted[slot])
                    check(log_edges[slot] == log_skip[slot] + 1 + PERIODS,
                          $sformatf("frame %0d %s spans %0d OSC edges, expected %0d", frames, name, log_edges[slot], log_skip[slot] + 1 + PERIODS));
            end
        end
        $display("%s", line);
    endtask

    // Check every output for x or z after the first reset
    always @(negedge clk) begin
        if (reset_seen && ^{sel_sns, sel_ref, sel_tst, sdo} === 1'bx) begin
            reset_unknowns = reset_unknowns + 1;
            $display("FAIL at %0.3f us: unknown output sel %b%b%b sdo %b", $realtime / 1e6, sel_sns, sel_ref, sel_tst, sdo);
        end
    end

    // Assert reset between clk edges and check that it acts at once
    task automatic pulse_reset(input string when);
        #1234;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        if (^{sel_sns, sel_ref, sel_tst, sdo} === 1'bx) begin
            reset_unknowns = reset_unknowns + 1;
            $display("FAIL at %0.3f us: unknown output in reset %s", $realtime / 1e6, when);
        end
        check({sel_sns, sel_ref, sel_tst, sdo} === 4'b0000, $sformatf("outputs low in reset %s", when));
        #(3 * CLOCK_PS + 500);
        rst_n = 1'b1;
    endtask

    task automatic wait_frames(input integer count);
        integer target;
        target = frames + count;
        wait (frames >= target);
    endtask

    task automatic wait_phase(input logic [2:0] code);
        @(sel_sns or sel_ref or sel_tst);
        while ({sel_sns, sel_ref, sel_tst} !== code)
            @(sel_sns or sel_ref or sel_tst);
    endtask

    // Stop the bench if a frame never arrives
    integer watched = -1;
    always begin
        #(3.0e9);
        if (frames == watched) begin
            check(1'b0, "a frame within 3 ms");
            finish_bench();
        end
        watched = frames;
    end

    task automatic finish_bench;
        $display("RESULT frames %0d", frames);
        $display("RESULT checks %0d", checks);
        $display("RESULT failures %0d", failures);
        $display("RESULT reset_unknowns %0d", reset_unknowns);
        $display("RESULT done");
        $finish;
    endtask

    initial begin
        // Reset from power-up
        $display("seq_tb: reset from power-up");
        pulse_reset("from power-up");

        $display("seq_tb: normal mode");
        wait_frames(2);

        // Change test_mode while a frame is being shifted out
        $display("seq_tb: test mode, set in the middle of a transfer");
        wait (sdo === 1'b1);
        repeat (20) @(posedge clk);
        test_mode = 1'b1;
        wait_frames(3);

        $display("seq_tb: selects reach the model at random points of its period");
        skew_on = 1'b1;
        wait_frames(2);
        test_mode = 1'b0;
        wait_frames(3);

        // Reset in the middle of a count window
        $display("seq_tb: reset in the reference phase");
        wait_phase(REFERENCE);
        #40_000_000;
        pulse_reset("in the reference phase");
        wait_frames(2);

        // Reset in the middle of a transfer
        $display("seq_tb: reset while sdo shifts");
        wait (sdo === 1'b1);
        repeat (30) @(posedge clk);
        pulse_reset("while sdo shifts");
        check(bit_index == -1, "decoder idle after reset");
        wait_frames(2);

        // Stop OSC in one phase
        $display("seq_tb: OSC stopped in the reference phase");
        wait_phase(REFERENCE);
        #10_000_000;
        stop_osc();
        wait_phase(TEST);
        restart_osc();
        wait_frames(2);

        // Stop OSC for a whole frame
        $display("seq_tb: OSC stopped for a whole frame");
        wait_phase(OFFSET);
        #1;
        stop_osc();
        wait_phase(OFFSET);
        restart_osc();
        wait_frames(3);

        check(frames >= 20, $sformatf("%0d frames decoded, expected 20 or more", frames));
        finish_bench();
    end

endmodule
