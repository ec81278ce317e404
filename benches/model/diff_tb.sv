// Differential records testbench

`timescale 1ps/1fs
module cesta_model_diff_tb;
  localparam int FRAME_BITS = 96;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [2:0] nsel;
  logic en, busy, sel_sns, sel_sns2, sel_ref, sel_tst, sdo;
  logic model_en = 1'b0;
  wire osc;

  integer frames, frame, frame_seed, bits;
  integer select;
  real c0_pf, dc_pf, delay_ps;
  real t1, t2, t_off;
  logic [FRAME_BITS-1:0] received;

  cesta_seq sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .test_mode(1'b0), .diff(1'b1), .nsel(nsel), .osc(osc),
    .en(en), .busy(busy), .sel_sns(sel_sns), .sel_sns2(sel_sns2), .sel_ref(sel_ref), .sel_tst(sel_tst), .sdo(sdo)
  );

  cesta_model model (.en(model_en), .sel_sns(sel_sns), .sel_sns2(sel_sns2), .sel_ref(sel_ref), .sel_tst(sel_tst), .osc(osc));

  // 100 MHz count clock
  always #5000 clk = ~clk;

  // Delay en into the model by a random part of a clk cycle, so that OSC starts at a random phase
  always @(en) begin
    if (en === 1'b1)
      model_en <= #(delay_ps) 1'b1;
    else
      model_en <= 1'b0;
  end

  // Period of one selection without jitter
  function automatic real noiseless(input bit sensor, input bit sensor2);
    noiseless = model.transfer(model.selected(sensor, sensor2, 1'b0, 1'b0), model.floating(sensor, sensor2), model.i_ref)
              + model.reset(model.i_ref);
  endfunction

  // Receive one frame on the falling clk edge, as a host does
  task automatic receive(output logic [FRAME_BITS-1:0] data);
    @(negedge clk);
    while (sdo !== 1'b1)
      @(negedge clk);
    for (bits = 0; bits < FRAME_BITS; bits = bits + 1) begin
      @(negedge clk);
      data = {data[FRAME_BITS-2:0], sdo};
    end
  endtask

  initial begin
    if (!$value$plusargs("nsel=%d", select))
      $fatal(1, "diff_tb: no +nsel=N");
    if (!$value$plusargs("c0_pf=%f", c0_pf))
      $fatal(1, "diff_tb: no +c0_pf=C");
    if (!$value$plusargs("dc_pf=%f", dc_pf))
      $fatal(1, "diff_tb: no +dc_pf=C");
    if (!$value$plusargs("frames=%d", frames))
      frames = 200;
    if (!$value$plusargs("frame_seed=%d", frame_seed))
      frame_seed = 1;
    nsel = 3'(select);
    delay_ps = 0.0;
    #1;

    // Set C1 and C2 about C0 and take the periods without jitter
    model.c_sensor = (c0_pf + dc_pf) * 1e-12;
    model.c_sensor2 = (c0_pf - dc_pf) * 1e-12;
    t1 = noiseless(1'b1, 1'b0);
    t2 = noiseless(1'b0, 1'b1);
    t_off = noiseless(1'b0, 1'b0);

    #20000;
    rst_n = 1'b1;
    #100000;

    // Run single frames from idle, each with its own start phase
    for (frame = 0; frame < frames; frame = frame + 1) begin
      delay_ps = $dist_uniform(frame_seed, 0, 9999);
      @(posedge clk);
      #1000 start = 1'b1;
      @(posedge clk);
      #1000 start = 1'b0;
      receive(received);
      $display("diff frame = %0d nsel = %0d c0_pf = %.4f dc_pf = %.4f t1_s = %.9e t2_s = %.9e t_off_s = %.9e bits = %024h",
               frame, select, c0_pf, dc_pf, t1, t2, t_off, received);
      wait (busy === 1'b0);
      #1000000;
    end
    $finish;
  end
endmodule
