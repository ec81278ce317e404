// cesta-cap sequencer

`timescale 1ns / 1ps

module cesta_seq #(
    parameter int PERIODS = 128,
    parameter int SKIP = 2,
    // The longest legal period is 2.5 us (250 clk cycles). 1024 cycles (10.24 us) is four of
    // those and also covers the converter's 5 us start-up limit, so a live OSC never times out.
    parameter int TIMEOUT = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_mode,
    input  logic osc,
    output logic sel_sns,
    output logic sel_ref,
    output logic sel_tst,
    output logic sdo
);

    localparam logic [15:0] FLAG = 16'hFFFF;
    localparam logic [15:0] FULL = 16'hFFFE;
    localparam int EDGE_BITS = $clog2(PERIODS + SKIP + 1);
    localparam int GAP_BITS = $clog2(TIMEOUT + 1);
    localparam logic [EDGE_BITS-1:0] LAST_EDGE = EDGE_BITS'(PERIODS - 1);
    localparam logic [EDGE_BITS-1:0] SKIP_EDGES = EDGE_BITS'(SKIP);
    localparam logic [GAP_BITS-1:0] GAP_LIMIT = GAP_BITS'(TIMEOUT - 1);

    // Synchronisers and osc edge detect
    logic [2:0] osc_sync;
    logic [1:0] mode_sync;
    logic       osc_edge;

    // Reset the osc stages high so that an osc already high at release is not taken for an edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_sync  <= 3'b111;
            mode_sync <= 2'b00;
        end else begin
            osc_sync  <= {osc_sync[1:0], osc};
            mode_sync <= {mode_sync[0], test_mode};
        end
    end

    assign osc_edge = osc_sync[1] & ~osc_sync[2];

    // Phase counters
    logic [1:0]           phase;
    logic                 counting;
    logic [EDGE_BITS-1:0] edges;
    logic [GAP_BITS-1:0]  gap;
    logic [15:0]          count;
    logic [47:0]          held;
    logic                 timed_out;
    logic                 phase_done;
    logic [15:0]          result;

    assign timed_out  = (gap == GAP_LIMIT) && !osc_edge;
    assign phase_done = timed_out || (osc_edge && counting && edges == LAST_EDGE);
    assign result     = timed_out ? FLAG : count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= 2'd0;
            counting <= 1'b0;
            edges    <= '0;
            gap      <= '0;
            count    <= 16'd0;
            held     <= 48'd0;
            sel_sns  <= 1'b0;
            sel_ref  <= 1'b0;
            sel_tst  <= 1'b0;
        end else if (phase_done) begin
            phase    <= phase + 2'd1;
            counting <= 1'b0;
            edges    <= '0;
            gap      <= '0;
            if (phase != 2'd3)
                held <= {held[31:0], result};

            // Select the next phase, test_mode only matters for the fourth
            sel_ref <= (phase == 2'd0) || (phase == 2'd2 && mode_sync[1]);
            sel_tst <= (phase == 2'd1) || (phase == 2'd2 && mode_sync[1]);
            sel_sns <= (phase == 2'd2) && !mode_sync[1];
        end else begin
            gap <= osc_edge ? '0 : gap + 1'b1;

            if (counting && count != FULL)
                count <= count + 16'd1;

            // Open the window after the skipped periods, close it after PERIODS more
            if (osc_edge) begin
                if (!counting) begin
                    if (edges == SKIP_EDGES) begin
                        counting <= 1'b1;
                        edges    <= '0;
                        count    <= 16'd1;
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
    logic [63:0] frame;
    logic [6:0]  bits_left;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame     <= 64'd0;
            bits_left <= 7'd0;
            sdo       <= 1'b0;
        end else if (phase_done && phase == 2'd3) begin
            frame     <= {held, result};
            bits_left <= 7'd64;
            sdo       <= 1'b1;
        end else if (bits_left != 7'd0) begin
            sdo       <= frame[63];
            frame     <= {frame[62:0], 1'b0};
            bits_left <= bits_left - 7'd1;
        end else begin
            sdo <= 1'b0;
        end
    end

endmodule
