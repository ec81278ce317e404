// Supply-step bench frame around the sequencer

`timescale 1ns / 1ns

module supply_frame (
    input  wire [0:0] osc,
    output wire [4:0] drive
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

    // Take the phase timing from the sequencer
    logic [1:0] phase;
    logic [2:0] bench_selects;
    logic       step;
    logic       last;
    assign phase = sequencer.phase;

    // Hold the last phase's selects and supply after it ends, so the deck stops on an unchanged circuit
    always @(posedge clk)
        if (sequencer.phase_done && phase == 2'd3)
            finished <= 1'b1;

    // Select offset, reference, sensor, then the sensor again. Every output stays low until
    // reset is released, because an unknown bit is never sent to the simulator.
    always_comb begin
        if (!rst_n)
            bench_selects = 3'b000;
        else if (finished)
            bench_selects = 3'b100;
        else
            case (phase)
                2'd0: bench_selects = 3'b000;
                2'd1: bench_selects = 3'b010;
                default: bench_selects = 3'b100;
            endcase
    end

    // Raise the supply for the second sensor phase, and mark the end of that phase
    assign step = rst_n && (finished || phase == 2'd3);
    assign last = rst_n && finished;
    assign drive = {bench_selects, step, last};

endmodule
