// Converter bench frame around the sequencer

`timescale 1ns / 1ns

module bench_frame #(
    // 1 adds a fourth phase with the sensor joined to the reference
    parameter int JOINED = 0
) (
    input  wire [0:0] osc,
    output wire [3:0] selects
);

    // Count four periods a phase, the number that the bench's figures average
    localparam int PERIODS = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sel_sns, sel_ref, sel_tst, sdo;
    logic finished = 1'b0;

    // Count clock, 100 MHz
    always #5 clk = ~clk;

    // Release reset once the supply ramp is over
    initial #200 rst_n = 1'b1;

    cesta_seq #(.PERIODS(PERIODS)) sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .start(1'b1),
        .test_mode(1'b0),
        .diff(1'b0),
        .nsel(3'd0),
        .osc(osc[0]),
        .en(),
        .busy(),
        .sel_sns(sel_sns),
        .sel_sns2(),
        .sel_ref(sel_ref),
        .sel_tst(sel_tst),
        .sdo(sdo)
    );

    // Take the sequencer's phase timing and select the bench's own capacitors in each phase:
    // offset, reference, sensor, then the sensor joined to the reference
    logic [1:0] phase;
    logic [2:0] bench_selects;
    logic       last;
    assign phase = sequencer.phase;

    // Hold the last phase's selects after it ends, so the deck stops on an unchanged circuit
    always @(posedge clk)
        if (sequencer.phase_done && phase == 2'd3)
            finished <= 1'b1;

    // Drive every output low until reset is released. An unknown stop bit ended a ratio run at
    // ff_hot 1 ns after it started.
    always_comb begin
        if (!rst_n)
            bench_selects = 3'b000;
        else if (finished)
            bench_selects = 3'b110;
        else
            case (phase)
                2'd0: bench_selects = 3'b000;
                2'd1: bench_selects = 3'b010;
                2'd2: bench_selects = 3'b100;
                default: bench_selects = JOINED ? 3'b110 : 3'b100;
            endcase
    end

    // The fourth bit marks the end of the bench's last phase, where the deck stops
    assign last = rst_n && (JOINED ? finished : (phase == 2'd3));
    assign selects = {bench_selects, last};

endmodule
