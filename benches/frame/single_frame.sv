// Single frame from power-down around the sequencer

`timescale 1ns / 1ns

module single_frame (
    input  wire [0:0] osc,
    output wire [5:0] outputs
);

    // Count four periods a phase, the number that the converter benches average
    localparam int PERIODS = 4;
    // Idle time after the last bit, over which the deck takes the idle current
    localparam int IDLE_NS = 3000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic done = 1'b0;
    logic en, busy, sel_sns, sel_ref, sel_tst, sdo;

    // Count clock, 100 MHz
    always #5 clk = ~clk;

    // Release reset after the supply ramp, then start one frame from power-down
    initial begin
        #200 rst_n = 1'b1;
        #800 start = 1'b1;
        #20 start = 1'b0;
    end

    cesta_seq #(.PERIODS(PERIODS)) sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .test_mode(1'b0),
        .diff(1'b0),
        .nsel(3'd0),
        .osc(osc[0]),
        .en(en),
        .busy(busy),
        .sel_sns(sel_sns),
        .sel_sns2(),
        .sel_ref(sel_ref),
        .sel_tst(sel_tst),
        .sdo(sdo)
    );

    // Receive the frame on the falling clk edge, as a host does
    logic [95:0] received = '0;
    integer bits = -1;
    integer file;

    always @(negedge clk) begin
        if (bits < 0 && sdo === 1'b1) begin
            bits = 0;
        end else if (bits >= 0 && bits < 96) begin
            received = {received[94:0], sdo};
            bits = bits + 1;
            if (bits == 96) begin
                file = $fopen("frame.txt", "w");
                $fwrite(file, "status %0d\n", received[95:80]);
                $fwrite(file, "offset %0d\n", received[79:60]);
                $fwrite(file, "reference %0d\n", received[59:40]);
                $fwrite(file, "test %0d\n", received[39:20]);
                $fwrite(file, "sensor %0d\n", received[19:0]);
                $fclose(file);
            end
        end
    end

    // Mark the end of the idle time after busy falls, where the deck stops
    always @(negedge busy)
        if (rst_n && bits == 96)
            done <= #(IDLE_NS) 1'b1;

    // Drive every output low until reset is released
    assign outputs = rst_n ? {en === 1'b1, sel_sns === 1'b1, sel_ref === 1'b1, sel_tst === 1'b1, busy === 1'b1, done}
                           : 6'b000000;

endmodule
