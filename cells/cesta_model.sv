// cesta_top real-number model

`timescale 1ps/1fs
module cesta_model (input wire en, input wire sel_sns, input wire sel_sns2, input wire sel_ref, input wire sel_tst, output reg osc);
  real c_sensor;
  real c_sensor2;
  real i_ref;
  real period;

  // block-run parameters
  real vdd, v_cm, v_rst;
  real i_ref_measured, i_snk_measured;
  real c_int, c_off, c_ref, c_test, c_pad;
  real lag_transfer, lag_reset;
  real v_trip_high, v_trip_low;
  real t_sink_off, t_source_on, t_source_off, t_sink_on;
  real jitter_transfer, jitter_reset;
  real t_wake;

  real transfer_time, reset_time;
  integer seed;
  integer jitter_on;
  bit loaded = 1'b0;
  bit waking = 1'b1;

  localparam int REQUIRED = 18;

  // Read the parameter file, failing on a missing file, a garbled line or a missing name
  task automatic read_params;
    string path, line;
    reg [8*32-1:0] name;
    real value;
    integer handle, status, number;
    bit [REQUIRED-1:0] seen;
    if (!$value$plusargs("cesta_params=%s", path))
      $fatal(1, "cesta_model: no +cesta_params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "cesta_model: cannot open %s", path);
    seen = '0;
    jitter_transfer = 0.0;
    jitter_reset = 0.0;
    t_wake = 0.0;
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number = number + 1;
      if (line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      status = $sscanf(line, "%s %f", name, value);
      if (status != 2)
        $fatal(1, "cesta_model: %s line %0d is not a name and a number", path, number);
      case (name)
        "vdd":             begin vdd = value; seen[0] = 1'b1; end
        "v_cm":            begin v_cm = value; seen[1] = 1'b1; end
        "v_rst":           begin v_rst = value; seen[2] = 1'b1; end
        "i_ref":           begin i_ref_measured = value; seen[3] = 1'b1; end
        "i_snk":           begin i_snk_measured = value; seen[4] = 1'b1; end
        "c_int":           begin c_int = value; seen[5] = 1'b1; end
        "c_off":           begin c_off = value; seen[6] = 1'b1; end
        "c_ref":           begin c_ref = value; seen[7] = 1'b1; end
        "c_test":          begin c_test = value; seen[8] = 1'b1; end
        "c_pad":           begin c_pad = value; seen[9] = 1'b1; end
        "lag_transfer":    begin lag_transfer = value; seen[10] = 1'b1; end
        "lag_reset":       begin lag_reset = value; seen[11] = 1'b1; end
        "v_trip_high":     begin v_trip_high = value; seen[12] = 1'b1; end
        "v_trip_low":      begin v_trip_low = value; seen[13] = 1'b1; end
        "t_sink_off":      begin t_sink_off = value; seen[14] = 1'b1; end
        "t_source_on":     begin t_source_on = value; seen[15] = 1'b1; end
        "t_source_off":    begin t_source_off = value; seen[16] = 1'b1; end
        "t_sink_on":       begin t_sink_on = value; seen[17] = 1'b1; end
        "jitter_transfer": jitter_transfer = value;
        "jitter_reset":    jitter_reset = value;
        "t_wake":          t_wake = value;
        default:           ;
      endcase
    end
    $fclose(handle);
    if (seen != {REQUIRED{1'b1}})
      $fatal(1, "cesta_model: %s lacks parameters, found mask %b", path, seen);
  endtask

  // Capacitance whose drive plate M3 draws to ground
  function automatic real selected(input bit sensor, input bit sensor2, input bit reference, input bit test);
    selected = (sensor ? c_sensor : 0.0) + (sensor2 ? c_sensor2 : 0.0) + (reference ? c_ref : 0.0) + (test ? c_test : 0.0);
  endfunction

  // Bus load that moves from VRST to the summing node; an unselected sensor hangs on it through its own drive pad
  function automatic real floating(input bit sensor, input bit sensor2);
    floating = c_pad + (sensor || c_sensor <= 0.0 ? 0.0 : c_sensor * c_pad / (c_sensor + c_pad))
                     + (sensor2 || c_sensor2 <= 0.0 ? 0.0 : c_sensor2 * c_pad / (c_sensor2 + c_pad));
  endfunction

  // Charge through C_INT that every half-period repeats: trip swing, C_OFF step and the lag change
  function automatic real offset_charge;
    offset_charge = c_int * (v_trip_high - v_trip_low) + vdd * c_off
                  + (c_int + c_off) * (lag_transfer - lag_reset);
  endfunction

  // Transfer time: the selected plates are drawn from V_CM plus the lag to ground at I_REF
  function automatic real transfer(input real c_selected, input real c_bus, input real source);
    real sink;
    sink = source * i_snk_measured / i_ref_measured;
    transfer = t_source_on
             + (offset_charge() + c_selected * (v_cm + lag_transfer)
                + c_bus * (v_cm + lag_transfer - v_rst) + sink * t_sink_off) / source;
  endfunction

  // Reset time: I_SNK returns the offset charge
  function automatic real reset(input real source);
    real sink;
    sink = source * i_snk_measured / i_ref_measured;
    reset = t_sink_on + (offset_charge() + source * t_source_off) / sink;
  endfunction

  // Keep the period of the present selects up to date
  always @(sel_sns or sel_sns2 or sel_ref or sel_tst or c_sensor or c_sensor2 or i_ref or loaded) begin
    if (loaded && i_ref > 0.0)
      period = transfer(selected(sel_sns, sel_sns2, sel_ref, sel_tst), floating(sel_sns, sel_sns2), i_ref) + reset(i_ref);
    else
      period = 0.0;
  end

  // Oscillate, with the selects taken at the start of each transfer as S3 closes
  initial begin
    real picofarads;
    osc = 1'b0;
    read_params();
    if ($value$plusargs("c_sensor_pf=%f", picofarads))
      c_sensor = picofarads * 1e-12;
    else
      c_sensor = 0.0;
    if ($value$plusargs("c_sensor2_pf=%f", picofarads))
      c_sensor2 = picofarads * 1e-12;
    else
      c_sensor2 = 0.0;
    if (!$value$plusargs("cesta_seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("cesta_jitter=%d", jitter_on))
      jitter_on = 1;
    i_ref = i_ref_measured;
    loaded = 1'b1;
    forever begin
      if (i_ref <= 0.0) begin
        osc = 1'b0;
        wait (i_ref > 0.0);
      end

      // Power down at the start of a reset; a transfer under way runs to its end
      if (en !== 1'b1) begin
        osc = 1'b0;
        wait (en === 1'b1);
        waking = 1'b1;
      end

      // A wake-up time in the file puts the first rising edge that long after en; without one the first period starts with a reset
      if (waking && t_wake > 0.0) begin
        fork
          #(t_wake * 1e12);
          wait (en !== 1'b1);
        join_any
        disable fork;
        if (en !== 1'b1)
          continue;
      end else begin
        reset_time = reset(i_ref);
        if (jitter_on != 0 && jitter_reset > 0.0)
          reset_time = reset_time + jitter_reset * $dist_normal(seed, 0, 1000000) * 1e-6;
        #(reset_time * 1e12);
      end
      waking = 1'b0;
      if (i_ref <= 0.0)
        continue;
      transfer_time = transfer(selected(sel_sns, sel_sns2, sel_ref, sel_tst), floating(sel_sns, sel_sns2), i_ref);
      if (jitter_on != 0 && jitter_transfer > 0.0)
        transfer_time = transfer_time + jitter_transfer * $dist_normal(seed, 0, 1000000) * 1e-6;
      osc = 1'b1;
      #(transfer_time * 1e12);
      osc = 1'b0;
    end
  end
endmodule
