// Window bench: the sequencer driving the model through whole echo windows, for the long records

`timescale 1ns / 1ps

// +params=FILE      the model's parameters
// +vdd=V            supply (1.8 unless given)
// +pulses=N         windows, one after another (1 unless given)
// +active_us=T      Active length of each window, in us (timed by active_cycles)
// +gap_us=T         Off time before each window, in us
// +echoes=FILE      optional: lines "DELAY_US AMP_MV CYCLES", 4 MHz bursts after Active starts
// +wave=FILE        optional: time in ns, vs, out, idd and phase, every +wave_every model steps
// +noise_seed=N     read by the model: input noise on
// Per window it prints "window K:" lines with cal_error_mv (out - vref as cal falls), drift_mv (out at the
// end of Active less out 1 us after cal fell, outside echoes) and charge_nc (supply charge from the start
// of the gap to Off), and at the end mean_supply_ua over the record and windows = N. It ends by count.
module bocrx_window_tb;

  localparam real CLK_NS = 20.0;
  localparam real STEP_NS = 0.5;

  real vs, out, idd, vdd, vref;
  logic clk, rst_n, start;
  logic [1:0] phase;
  logic bias_en, amp_en, conn, hold, cal;
  logic [15:0] active_cycles;

  real active_us, gap_us, echo_delay [0:15], echo_amp [0:15], echo_cycles [0:15];
  integer pulses, echo_count, wave_every, fw, fd, got, k, w;
  string path, line;
  real t_active, charge, charge_all, t_first, out_early, out_late;

  logic clk_osc, osc_en, clk_macro;

  bocrx_seq sequencer (
      .clk(clk), .clk_osc(clk_osc), .clk_sel(1'b0), .rst_n(rst_n), .start(start), .bias_cycles(8'd50),
      .cal_cycles(8'd125), .active_cycles(active_cycles), .phase(phase), .bias_en(bias_en),
      .amp_en(amp_en), .conn(conn), .hold(hold), .cal(cal), .osc_en(osc_en), .clk_macro(clk_macro));

  bocrx_model model (
      .pin(vs), .vref(vref), .vdd(vdd), .clk(clk_macro), .bias_en(bias_en), .amp_en(amp_en),
      .conn(conn), .hold(hold), .cal(cal), .osc_en(osc_en), .clk_osc(clk_osc), .out(out), .idd(idd));

  // Clock, 50 MHz
  initial clk = 0;
  always #(CLK_NS/2) clk = ~clk;

  // Echo source: 4 MHz bursts with a raised-cosine envelope, from the start of each Active
  always #(STEP_NS) begin : source
    real t, x;
    vs = 0.0;
    if (phase == 2'd3 && t_active >= 0) begin
      t = ($realtime - t_active)*1e-3;
      for (int e = 0; e < echo_count; e++) begin
        x = (t - echo_delay[e])*4.0/echo_cycles[e];
        if (x > 0 && x < 1)
          vs = vs + echo_amp[e]*1e-3*0.5*(1 - $cos(2*3.14159265358979*x))*$sin(2*3.14159265358979*4.0*(t - echo_delay[e]));
      end
    end
  end

  // Sum the supply charge
  always #(STEP_NS) begin
    charge = charge + idd*STEP_NS*1e-9;
    charge_all = charge_all + idd*STEP_NS*1e-9;
  end

  // Follow out through Active: 1 us after cal falls, and the last value before conn opens
  always #(STEP_NS) begin
    if (t_active >= 0 && phase == 2'd3 && conn) begin
      if ($realtime - t_active < 1000.0) out_early = out;
      out_late = out;
    end
  end

  // Record
  integer step_count = 0;
  always #(STEP_NS) begin
    step_count = step_count + 1;
    if (fw != 0 && step_count % wave_every == 0)
      $fwrite(fw, "%0.2f %0.6e %0.6e %0.6e %0d\n", $realtime, vs, out, idd, phase);
  end

  initial begin
    // Read the settings
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    vref = vdd/2;
    if (!$value$plusargs("pulses=%d", pulses)) pulses = 1;
    if (!$value$plusargs("active_us=%f", active_us)) $fatal(1, "no +active_us");
    if (!$value$plusargs("gap_us=%f", gap_us)) $fatal(1, "no +gap_us");
    if (active_us*50 > 65535 || active_us <= 0) $fatal(1, "active_us out of range");
    active_cycles = $rtoi(active_us*50);
    if (!$value$plusargs("wave_every=%d", wave_every)) wave_every = 4;
    fw = 0;
    if ($value$plusargs("wave=%s", path)) begin
      fw = $fopen(path, "w");
      if (fw == 0) $fatal(1, "cannot write %s", path);
    end
    echo_count = 0;
    if ($value$plusargs("echoes=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "cannot read %s", path);
      while (!$feof(fd)) begin
        got = $fgets(line, fd);
        if (got > 0 && line.substr(0, 0) != "#" && line.len() > 1) begin
          if (echo_count == 16) $fatal(1, "%s: more than 16 echoes", path);
          if ($sscanf(line, "%f %f %f", echo_delay[echo_count], echo_amp[echo_count], echo_cycles[echo_count]) != 3)
            $fatal(1, "%s: a line is not DELAY_US AMP_MV CYCLES: %s", path, line);
          echo_count = echo_count + 1;
        end
      end
      $fclose(fd);
      $display("echoes = %0d", echo_count);
    end
    t_active = -1;
    charge_all = 0;

    // Reset with the clock running
    rst_n = 0; start = 0;
    #(5*CLK_NS + 3) rst_n = 1;

    // Windows: start rises after the gap, stays high through the timed Active, falls in Off
    t_first = $realtime;
    for (w = 0; w < pulses; w++) begin
      #(gap_us*1e3);
      charge = 0;
      #(7.3) start = 1;
      wait (phase == 2'd2);
      @(negedge cal);
      #1 $display("window %0d: cal_error_mv = %0.3f", w, (out - vref)*1e3);
      t_active = $realtime;
      wait (phase == 2'd0);
      $display("window %0d: drift_mv = %0.3f", w, (out_late - out_early)*1e3);
      t_active = -1;
      start = 0;
      #(4*CLK_NS);
      $display("window %0d: charge_nc = %0.4f", w, charge*1e9);
    end
    $display("mean_supply_ua = %0.4f", charge_all/(($realtime - t_first)*1e-9)*1e6);
    $display("windows = %0d", pulses);
    if (fw != 0) $fclose(fw);
    $finish;
  end

endmodule
