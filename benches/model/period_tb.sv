// Model period testbench

`timescale 1ps/1fs
module cesta_model_period_tb;
  reg sel_sns = 1'b1;
  reg sel_ref = 1'b0;
  reg sel_tst = 1'b0;
  wire osc;
  integer periods;
  integer edges;
  reg [2:0] code;

  cesta_model dut (.en(1'b1), .sel_sns(sel_sns), .sel_sns2(1'b0), .sel_ref(sel_ref), .sel_tst(sel_tst), .osc(osc));

  // take the selects as sensor, reference and test bits, the sensor alone by default
  initial begin
    if (!$value$plusargs("periods=%d", periods))
      periods = 6;
    if ($value$plusargs("select=%b", code))
      {sel_sns, sel_ref, sel_tst} = code;
    edges = 0;
  end

  // print each rising edge in seconds, stop after the asked number of periods
  always @(posedge osc) begin
    $display("osc_rise_s = %.15e", $realtime * 1e-12);
    edges = edges + 1;
    if (edges > periods)
      $finish;
  end

  // stop a model that no longer oscillates
  initial begin
    #1e9;
    $display("model_timeout = 1");
    $finish;
  end
endmodule
