// cesta-cap sequencer

// A whole nanosecond of precision, because under d_cosim ngspice steps back within a rejected
// time step, and Icarus reports a time reversal for any step back longer than one tick.
`timescale 1ns / 1ns

module cesta_seq #(
    // N = PERIODS x 2^nsel periods are counted a phase
    parameter int PERIODS = 32,
    parameter int SKIP = 2,
    // The converter's periods settle for about six periods after power-up (offset period 313,
    // 303, 304.18, 304.38, then 304.24 ns at tt), so the first phase after en rises skips more.
    parameter int WARMUP = 6,
    // The longest legal period is 2.5 us (250 clk cycles). 1024 cycles (10.24 us) is four of
    // those, and it also covers the first OSC edge after en rises, which the converter's 5 us
    // wake-up limit places within 5 us plus one period, so a live OSC never times out.
    parameter int TIMEOUT = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test_mode,
    input  logic       diff,
    input  logic [2:0] nsel,
    input  logic       osc,
    output logic       en,
    output logic       busy,
    output logic       sel_sns,
    output logic       sel_sns2,
    output logic       sel_ref,
    output logic       sel_tst,
    output logic       sdo
);

    // 20 bits, because a phase at N = 1024 that does not time out lasts under N x TIMEOUT = 2^20
    // clk cycles. A full-scale phase (2.5 us periods) counts 256,000.
    localparam int COUNT_BITS = 20;
    localparam int STATUS_BITS = 16;
    localparam int FRAME_BITS = STATUS_BITS + 4 * COUNT_BITS;
    localparam logic [COUNT_BITS-1:0] FLAG = {COUNT_BITS{1'b1}};
    localparam logic [COUNT_BITS-1:0] FULL = {{(COUNT_BITS - 1){1'b1}}, 1'b0};
    localparam logic [1:0] MODE_NORMAL = 2'b00;
    localparam logic [1:0] MODE_TEST = 2'b01;
    localparam logic [1:0] MODE_DIFF = 2'b10;
    localparam int EDGE_BITS = $clog2(PERIODS * 32 + SKIP + WARMUP + 1);
    localparam int GAP_BITS = $clog2(TIMEOUT + 1);
    localparam logic [EDGE_BITS-1:0] SKIP_EDGES = EDGE_BITS'(SKIP);
    localparam logic [EDGE_BITS-1:0] WARM_EDGES = EDGE_BITS'(SKIP + WARMUP);
    localparam logic [GAP_BITS-1:0] GAP_LIMIT = GAP_BITS'(TIMEOUT - 1);

    // The difference goes out in offset binary with zero at the middle of the field, and it
    // stops one code short of FULL, so that neither flag code can stand for a difference.
    localparam logic [COUNT_BITS+1:0] DIFF_ZERO = (COUNT_BITS + 2)'(1) << (COUNT_BITS - 1);
    localparam logic [COUNT_BITS+1:0] DIFF_HIGH = (COUNT_BITS + 2)'(FULL - 1'b1);

    // Reset synchroniser
    // rst_n clears every register at once, but its release reaches them through two flops, so
    // they all leave reset on the same clk edge wherever rst_n rises against clk.
    logic [1:0] reset_sync;
    logic       core_rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    // Input synchronisers and osc edge detect
    logic [2:0] osc_sync;
    logic [1:0] start_sync;
    logic [1:0] mode_sync;
    logic [1:0] diff_sync;
    logic [2:0] nsel_meta;
    logic [2:0] nsel_sync;
    logic       osc_edge;

    // Hold the osc stages high in reset and while en is low, so that only edges after en rises
    // are taken and an osc already high then is not taken for one
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            osc_sync   <= 3'b111;
            start_sync <= 2'b00;
            mode_sync  <= 2'b00;
            diff_sync  <= 2'b00;
            nsel_meta  <= 3'd0;
            nsel_sync  <= 3'd0;
        end else begin
            osc_sync   <= en ? {osc_sync[1:0], osc} : 3'b111;
            start_sync <= {start_sync[0], start};
            mode_sync  <= {mode_sync[0], test_mode};
            diff_sync  <= {diff_sync[0], diff};
            nsel_meta  <= nsel;
            nsel_sync  <= nsel_meta;
        end
    end

    assign osc_edge = osc_sync[1] & ~osc_sync[2];

    // Phase counters
    logic [1:0]              phase;
    logic [1:0]              frame_mode;
    logic [2:0]              frame_nsel;
    logic                    counting;
    logic                    warm;
    logic [EDGE_BITS-1:0]    edges;
    logic [EDGE_BITS-1:0]    periods;
    logic [EDGE_BITS-1:0]    last_edge;
    logic [GAP_BITS-1:0]     gap;
    logic [COUNT_BITS-1:0]   count;
    logic [COUNT_BITS:0]     difference;
    logic [1:0]              block;
    logic                    differential;
    logic                    next_block;
    logic                    later_block;
    logic                    half_block;
    logic [COUNT_BITS+1:0]   shifted;
    logic [COUNT_BITS-1:0]   difference_code;
    logic [1:0]              next_mode;
    logic [3*COUNT_BITS-1:0] held;
    logic [2:0]              timeouts;
    logic                    timed_out;
    logic                    phase_done;
    logic [COUNT_BITS-1:0]   result;

    assign periods    = EDGE_BITS'(PERIODS) << frame_nsel;
    assign last_edge  = periods - 1'b1;
    assign timed_out  = (gap == GAP_LIMIT) && !osc_edge;
    assign phase_done = en && (timed_out || (osc_edge && counting && edges == last_edge));
    assign result     = timed_out ? FLAG : count;

    // Differential interval
    // Phase 3 of a differential frame runs three blocks: C1 for N/2 periods, C2 for N, C1 for
    // N/2, each after its own select change and skipped periods. count takes the sum over the
    // three windows, difference counts up over C1 and down over C2. phase_done also marks the
    // end of the first two blocks, where next_block holds the phase and moves to the next block.
    assign differential = frame_mode == MODE_DIFF;
    assign next_block   = differential && phase == 2'd3 && block != 2'd2 && !timed_out;
    assign later_block  = differential && phase == 2'd3 && block != 2'd0;
    assign half_block   = differential && phase == 2'd3 && block != 2'd1;

    // Limit the difference to the field in offset binary
    // Every counted period is shorter than TIMEOUT, so the difference stays within +-N x TIMEOUT
    // and its COUNT_BITS + 1 bits never wrap.
    assign shifted = {difference[COUNT_BITS], difference} + DIFF_ZERO;
    assign difference_code = timed_out ? FLAG
                           : shifted[COUNT_BITS+1] ? '0
                           : shifted > DIFF_HIGH ? DIFF_HIGH[COUNT_BITS-1:0]
                           : shifted[COUNT_BITS-1:0];

    // Frame control
    // A frame starts from idle when start is seen high, or on the edge that ends the fourth
    // count if start is still high then. test_mode, diff and nsel are taken on that same edge.
    // nsel is synchronised bit by bit, so a change within two cycles of that edge can mix old
    // and new bits for one frame, and the status word reports the value used.
    logic                   first_start;
    logic                   last_phase_done;
    logic [STATUS_BITS-1:0] status;

    // test_mode wins over diff, so a tester can run the test frame on a part strapped for a
    // differential sensor.
    assign first_start     = !busy && start_sync[1];
    assign last_phase_done = phase_done && phase == 2'd3 && !next_block;
    assign next_mode       = mode_sync[1] ? MODE_TEST : diff_sync[1] ? MODE_DIFF : MODE_NORMAL;
    assign status          = {frame_mode, frame_nsel, 7'd0,
                              differential ? {timeouts[1:0], 1'b0} : timeouts, timed_out};

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            en         <= 1'b0;
            phase      <= 2'd0;
            counting   <= 1'b0;
            warm       <= 1'b0;
            edges      <= '0;
            gap        <= '0;
            count      <= '0;
            difference <= '0;
            block      <= 2'd0;
            held       <= '0;
            timeouts   <= 3'd0;
            frame_mode <= MODE_NORMAL;
            frame_nsel <= 3'd0;
            sel_sns    <= 1'b0;
            sel_sns2   <= 1'b0;
            sel_ref    <= 1'b0;
            sel_tst    <= 1'b0;
        end else if (first_start) begin
            en         <= 1'b1;
            warm       <= 1'b1;
            frame_mode <= next_mode;
            frame_nsel <= nsel_sync;
        end else if (phase_done && next_block) begin
            // Move from C1 to C2 or back, keeping both counts
            block    <= block + 2'd1;
            counting <= 1'b0;
            edges    <= '0;
            gap      <= '0;
            sel_sns  <= block == 2'd1;
            sel_sns2 <= block == 2'd0;
        end else if (phase_done) begin
            // A differential frame has no test phase
            phase    <= (differential && phase == 2'd1) ? 2'd3 : phase + 2'd1;
            block    <= 2'd0;
            warm     <= 1'b0;
            counting <= 1'b0;
            edges    <= '0;
            gap      <= '0;
            if (phase != 2'd3) begin
                held     <= {held[2*COUNT_BITS-1:0], result};
                timeouts <= {timeouts[1:0], timed_out};
            end

            // Select the next phase, none after the fourth
            sel_ref  <= (phase == 2'd0) || (phase == 2'd2 && frame_mode == MODE_TEST);
            sel_tst  <= (phase == 2'd1 && !differential) || (phase == 2'd2 && frame_mode == MODE_TEST);
            sel_sns  <= (phase == 2'd2 && frame_mode != MODE_TEST) || (phase == 2'd1 && differential);
            sel_sns2 <= 1'b0;

            // Run the next frame at once while start is held, otherwise power down
            if (phase == 2'd3) begin
                en <= start_sync[1];
                if (start_sync[1]) begin
                    frame_mode <= next_mode;
                    frame_nsel <= nsel_sync;
                end
            end
        end else if (en) begin
            gap <= osc_edge ? '0 : gap + 1'b1;

            if (counting && count != FULL)
                count <= count + 1'b1;
            if (counting && differential)
                difference <= block == 2'd1 ? difference - 1'b1 : difference + 1'b1;

            // Open the window after the skipped periods, close it after N more
            if (osc_edge) begin
                if (!counting) begin
                    // A half block starts its edge count at N/2, so it ends on the same
                    // compare as a whole phase. Later blocks add to the counts of the first.
                    if (edges == (warm ? WARM_EDGES : SKIP_EDGES)) begin
                        counting <= 1'b1;
                        edges    <= half_block ? periods >> 1 : '0;
                        if (!later_block)
                            count <= COUNT_BITS'(1);
                        else if (count != FULL)
                            count <= count + 1'b1;
                        if (!later_block)
                            difference <= (COUNT_BITS + 1)'(1);
                        else
                            difference <= block == 2'd1 ? difference - 1'b1 : difference + 1'b1;
                    end else begin
                        edges <= edges + 1'b1;
                    end
                end else begin
                    edges <= edges + 1'b1;
                end
            end
        end
    end

    // Frame shifter
    logic [FRAME_BITS-1:0] frame;
    logic [6:0]            bits_left;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            frame     <= '0;
            bits_left <= 7'd0;
            sdo       <= 1'b0;
            busy      <= 1'b0;
        end else begin
            busy <= first_start || en || bits_left != 7'd0;

            if (last_phase_done) begin
                if (differential)
                    frame <= {status, held[2*COUNT_BITS-1:0], difference_code, result};
                else
                    frame <= {status, held, result};
                bits_left <= 7'(FRAME_BITS);
                sdo       <= 1'b1;
            end else if (bits_left != 7'd0) begin
                sdo       <= frame[FRAME_BITS-1];
                frame     <= {frame[FRAME_BITS-2:0], 1'b0};
                bits_left <= bits_left - 7'd1;
            end else begin
                sdo <= 1'b0;
            end
        end
    end

endmodule
