// Model records testbench

`timescale 1ps/1fs
module cesta_model_records_tb;
  reg sel_sns = 1'b0;
  reg sel_ref = 1'b0;
  reg sel_tst = 1'b0;
  reg en = 1'b1;
  reg clk = 1'b0;
  reg [2:0] sync = 3'b000;
  wire osc;
  wire osc_rise = sync[1] & ~sync[2];

  integer skip, counted, repeats, index, turn, cycles;
  integer warmup, frames, frame, frame_seed;
  integer offset_count, reference_count, test_count, sensor_count;
  real enabled_at, first_rise, finished_at;
  bit awaiting = 1'b0;
  real sensors [0:2];
  integer lengths [0:6];
  real picofarads;
  reg [8*8-1:0] mode;

  cesta_model dut (.en(en), .sel_sns(sel_sns), .sel_sns2(1'b0), .sel_ref(sel_ref), .sel_tst(sel_tst), .osc(osc));

  // 100 MHz count clock and the two-flop synchroniser
  always #5000 clk = ~clk;
  always @(posedge clk) sync <= {sync[1:0], osc};

  // first rising edge of OSC after en
  always @(posedge osc)
    if (awaiting) begin
      first_rise = $realtime;
      awaiting = 1'b0;
    end

  // Set the selects, skip the settling periods, then count clock cycles over a number of periods
  task automatic read_phase(input [2:0] code, input integer skipped, input integer periods, output integer cycles);
    integer seen;
    {sel_sns, sel_ref, sel_tst} = code;
    seen = 0;
    while (seen < skipped) begin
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
    if (!$value$plusargs("warmup=%d", warmup))
      warmup = 6;
    if (!$value$plusargs("frames=%d", frames))
      frames = 200;
    if (!$value$plusargs("frame_seed=%d", frame_seed))
      frame_seed = 1;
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
        read_phase(3'b000, skip, counted, cycles);
        $display("sweep c_pf = %.2f phase = offset count = %0d", picofarads, cycles);
        read_phase(3'b010, skip, counted, cycles);
        $display("sweep c_pf = %.2f phase = reference count = %0d", picofarads, cycles);
        read_phase(3'b100, skip, counted, cycles);
        $display("sweep c_pf = %.2f phase = sensor count = %0d", picofarads, cycles);
      end
    end

    // count an 8 pF sensor over windows of different length, repeated back to back
    if (mode == "counts") begin
      dut.c_sensor = 8e-12;
      for (index = 0; index < 7; index = index + 1)
        for (turn = 0; turn < repeats; turn = turn + 1) begin
          read_phase(3'b100, skip, lengths[index], cycles);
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

    // single-shot frames as the sequencer counts them, each started at a random phase of the clock
    // The window opens on the third edge after a select change, the first of which ends a period
    // begun under the old selects, and on the ninth edge after en rises.
    if (mode == "noise") begin
      if ($value$plusargs("c_sensor_pf=%f", picofarads))
        dut.c_sensor = picofarads * 1e-12;
      else
        $fatal(1, "records_tb: noise mode needs +c_sensor_pf");
      for (frame = 0; frame < frames; frame = frame + 1) begin
        en = 1'b0;
        {sel_sns, sel_ref, sel_tst} = 3'b000;
        #2000000;
        @(posedge clk);
        #($dist_uniform(frame_seed, 0, 9999));
        awaiting = 1'b1;
        en = 1'b1;
        enabled_at = $realtime;
        read_phase(3'b000, skip + warmup + 1, counted, offset_count);
        read_phase(3'b010, skip + 1, counted, reference_count);
        read_phase(3'b001, skip + 1, counted, test_count);
        read_phase(3'b100, skip + 1, counted, sensor_count);
        finished_at = $realtime;
        $display("noise frame = %0d periods = %0d c_pf = %.2f offset = %0d reference = %0d test = %0d sensor = %0d wake_s = %.9e run_s = %.9e",
                 frame, counted, picofarads, offset_count, reference_count, test_count, sensor_count,
                 (first_rise - enabled_at) * 1e-12, (finished_at - first_rise) * 1e-12);
      end
    end
    $finish;
  end
endmodule
