// Model records testbench

`timescale 1ps/1fs
module cesta_model_records_tb;
  reg sel_sns = 1'b0;
  reg sel_ref = 1'b0;
  reg sel_tst = 1'b0;
  reg clk = 1'b0;
  reg [2:0] sync = 3'b000;
  wire osc;
  wire osc_rise = sync[1] & ~sync[2];

  integer skip, counted, repeats, index, turn, cycles;
  real sensors [0:2];
  integer lengths [0:6];
  real picofarads;
  reg [8*8-1:0] mode;

  cesta_model dut (.en(1'b1), .sel_sns(sel_sns), .sel_ref(sel_ref), .sel_tst(sel_tst), .osc(osc));

  // 100 MHz count clock and the two-flop synchroniser
  always #5000 clk = ~clk;
  always @(posedge clk) sync <= {sync[1:0], osc};

  // Set the selects, skip the settling periods, then count clock cycles over a number of periods
  task automatic read_phase(input [2:0] code, input integer periods, output integer cycles);
    integer seen;
    {sel_sns, sel_ref, sel_tst} = code;
    seen = 0;
    while (seen < skip) begin
      @(posedge clk);
      if (osc_rise)
        seen = seen + 1;
    end
    cycles = 0;
    seen = 0;
    while (seen < periods) begin
      @(posedge clk);
      cycles = cycles + 1;
      if (osc_rise)
        seen = seen + 1;
    end
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode))
      mode = "sweep";
    if (!$value$plusargs("skip=%d", skip))
      skip = 2;
    if (!$value$plusargs("counted=%d", counted))
      counted = 128;
    if (!$value$plusargs("repeats=%d", repeats))
      repeats = 16;
    lengths[0] = 16;
    lengths[1] = 32;
    lengths[2] = 64;
    lengths[3] = 128;
    lengths[4] = 256;
    lengths[5] = 512;
    lengths[6] = 1024;
    #1;

    // sweep the sensor over the frame's offset, reference and sensor phases
    if (mode == "sweep") begin
      for (picofarads = 1.0; picofarads <= 16.01; picofarads = picofarads + 0.5) begin
        dut.c_sensor = picofarads * 1e-12;
        read_phase(3'b000, counted, cycles);
        $display("sweep c_pf = %.2f phase = offset count = %0d", picofarads, cycles);
        read_phase(3'b010, counted, cycles);
        $display("sweep c_pf = %.2f phase = reference count = %0d", picofarads, cycles);
        read_phase(3'b100, counted, cycles);
        $display("sweep c_pf = %.2f phase = sensor count = %0d", picofarads, cycles);
      end
    end

    // count an 8 pF sensor over windows of different length, repeated back to back
    if (mode == "counts") begin
      dut.c_sensor = 8e-12;
      for (index = 0; index < 7; index = index + 1)
        for (turn = 0; turn < repeats; turn = turn + 1) begin
          read_phase(3'b100, lengths[index], cycles);
          $display("counts periods = %0d count = %0d period_s = %.9e", lengths[index], cycles, dut.period);
        end
    end

    // periods of every phase for the frame time
    if (mode == "frame") begin
      sensors[0] = 1.0;
      sensors[1] = 8.0;
      sensors[2] = 16.0;
      for (index = 0; index < 3; index = index + 1) begin
        picofarads = sensors[index];
        dut.c_sensor = picofarads * 1e-12;
        {sel_sns, sel_ref, sel_tst} = 3'b000;
        #1 $display("frame c_pf = %.2f phase = offset period_s = %.9e", picofarads, dut.period);
        {sel_sns, sel_ref, sel_tst} = 3'b010;
        #1 $display("frame c_pf = %.2f phase = reference period_s = %.9e", picofarads, dut.period);
        {sel_sns, sel_ref, sel_tst} = 3'b001;
        #1 $display("frame c_pf = %.2f phase = test period_s = %.9e", picofarads, dut.period);
        {sel_sns, sel_ref, sel_tst} = 3'b100;
        #1 $display("frame c_pf = %.2f phase = sensor period_s = %.9e", picofarads, dut.period);
      end
    end
    $finish;
  end
endmodule
