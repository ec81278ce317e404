// Test-mode frame around the sequencer

`timescale 1ns / 1ns

module testmode_frame (
    input  wire [0:0] osc,
    output wire [3:0] selects
);

    // Count four periods a phase, the number that the bench's figures average
    localparam int PERIODS = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sel_sns, sel_ref, sel_tst, sdo;

    // Count clock, 100 MHz
    always #5 clk = ~clk;

    // Release reset once the supply ramp is over
    initial #200 rst_n = 1'b1;

    cesta_seq #(.PERIODS(PERIODS)) sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .start(1'b1),
        .test_mode(1'b1),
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

    // The fourth bit marks the reference plus test phase, where the deck stops
    assign selects = {sel_sns, sel_ref, sel_tst, sel_ref & sel_tst};

    // Print each phase count as it closes and the reading from the first three
    int counts [0:2];
    always @(posedge clk) begin
        if (sequencer.phase_done && sequencer.phase != 2'd3) begin
            counts[sequencer.phase] = sequencer.result;
            case (sequencer.phase)
                2'd0: $display("count_offset = %0d", sequencer.result);
                2'd1: $display("count_reference = %0d", sequencer.result);
                default: begin
                    $display("count_test = %0d", sequencer.result);
                    $display("m_test_counts = %.5f",
                             real'(counts[2] - counts[0]) / real'(counts[1] - counts[0]));
                end
            endcase
        end
    end

endmodule
