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
    input  logic [2:0] nsel,
    input  logic       osc,
    output logic       en,
    output logic       busy,
    output logic       sel_sns,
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
    localparam int EDGE_BITS = $clog2(PERIODS * 32 + SKIP + WARMUP + 1);
    localparam int GAP_BITS = $clog2(TIMEOUT + 1);
    localparam logic [EDGE_BITS-1:0] SKIP_EDGES = EDGE_BITS'(SKIP);
    localparam logic [EDGE_BITS-1:0] WARM_EDGES = EDGE_BITS'(SKIP + WARMUP);
    localparam logic [GAP_BITS-1:0] GAP_LIMIT = GAP_BITS'(TIMEOUT - 1);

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
            nsel_meta  <= 3'd0;
            nsel_sync  <= 3'd0;
        end else begin
            osc_sync   <= en ? {osc_sync[1:0], osc} : 3'b111;
            start_sync <= {start_sync[0], start};
            mode_sync  <= {mode_sync[0], test_mode};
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

    // Frame control
    // A frame starts from idle when start is seen high, or on the edge that ends the fourth
    // count if start is still high then. test_mode and nsel are taken on that same edge. nsel
    // is synchronised bit by bit, so a change within two cycles of that edge can mix old and
    // new bits for one frame, and the status word reports the value used.
    logic                   first_start;
    logic                   last_phase_done;
    logic [STATUS_BITS-1:0] status;

    assign first_start     = !busy && start_sync[1];
    assign last_phase_done = phase_done && phase == 2'd3;
    assign status          = {frame_mode, frame_nsel, 7'd0, timeouts, timed_out};

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            en         <= 1'b0;
            phase      <= 2'd0;
            counting   <= 1'b0;
            warm       <= 1'b0;
            edges      <= '0;
            gap        <= '0;
            count      <= '0;
            held       <= '0;
            timeouts   <= 3'd0;
            frame_mode <= MODE_NORMAL;
            frame_nsel <= 3'd0;
            sel_sns    <= 1'b0;
            sel_ref    <= 1'b0;
            sel_tst    <= 1'b0;
        end else if (first_start) begin
            en         <= 1'b1;
            warm       <= 1'b1;
            frame_mode <= mode_sync[1] ? MODE_TEST : MODE_NORMAL;
            frame_nsel <= nsel_sync;
        end else if (phase_done) begin
            phase    <= phase + 2'd1;
            warm     <= 1'b0;
            counting <= 1'b0;
            edges    <= '0;
            gap      <= '0;
            if (phase != 2'd3) begin
                held     <= {held[2*COUNT_BITS-1:0], result};
                timeouts <= {timeouts[1:0], timed_out};
            end

            // Select the next phase, none after the fourth
            sel_ref <= (phase == 2'd0) || (phase == 2'd2 && frame_mode == MODE_TEST);
            sel_tst <= (phase == 2'd1) || (phase == 2'd2 && frame_mode == MODE_TEST);
            sel_sns <= (phase == 2'd2) && frame_mode != MODE_TEST;

            // Run the next frame at once while start is held, otherwise power down
            if (phase == 2'd3) begin
                en <= start_sync[1];
                if (start_sync[1]) begin
                    frame_mode <= mode_sync[1] ? MODE_TEST : MODE_NORMAL;
                    frame_nsel <= nsel_sync;
                end
            end
        end else if (en) begin
            gap <= osc_edge ? '0 : gap + 1'b1;

            if (counting && count != FULL)
                count <= count + 1'b1;

            // Open the window after the skipped periods, close it after N more
            if (osc_edge) begin
                if (!counting) begin
                    if (edges == (warm ? WARM_EDGES : SKIP_EDGES)) begin
                        counting <= 1'b1;
                        edges    <= '0;
                        count    <= COUNT_BITS'(1);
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
                frame     <= {status, held, result};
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
