// Model stimulus bench: plays a source waveform into the model in Active and records its output

`timescale 1ns / 1ps

// +params=FILE   the model's parameters
// +stim=FILE     first line "STEP_NS COUNT", then COUNT values of vs in volts, one every STEP_NS from 0
// +wave=FILE     written: time in ns, vs and out, one line each STEP_NS
// +vdd=V         supply (1.8 unless given)
// The controls are those of Active from 20 ns; before that, hold is high.
module bocrx_model_stim_tb;

  real vs, out, idd, vdd, vref;
  logic clk, bias_en, amp_en, conn, hold, cal;
  real step_ns;
  integer count, fd, fw, i, got;
  string stim_path, wave_path;

  bocrx_model model (
      .pin(vs), .vref(vref), .vdd(vdd), .clk(clk), .bias_en(bias_en), .amp_en(amp_en),
      .conn(conn), .hold(hold), .cal(cal), .osc_en(1'b0), .clk_osc(), .out(out), .idd(idd));

  initial begin
    // Read the stimulus
    if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "no +stim=FILE");
    if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "no +wave=FILE");
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    vref = vdd/2;
    fd = $fopen(stim_path, "r");
    if (fd == 0) $fatal(1, "cannot read %s", stim_path);
    got = $fscanf(fd, "%f %d", step_ns, count);
    if (got != 2 || count < 2 || step_ns <= 0) $fatal(1, "%s: bad first line", stim_path);
    fw = $fopen(wave_path, "w");
    if (fw == 0) $fatal(1, "cannot write %s", wave_path);

    // Hold, then Active with the clock stopped
    clk = 0; cal = 0; bias_en = 1; amp_en = 0; conn = 0; hold = 1; vs = 0.0;
    #20 amp_en = 1; conn = 1; hold = 0;
  end

  // Play the stimulus half a model step after each model step, reading it as it goes, and record
  initial begin
    #0.25;
    wait (count > 0);
    for (int k = 0; k < count; k++) begin
      got = $fscanf(fd, "%f", vs);
      if (got != 1) $fatal(1, "%s: %0d values of %0d", stim_path, k, count);
      $fwrite(fw, "%0.4f %0.9e %0.9e\n", k*step_ns, vs, out);
      #(step_ns);
    end
    $fclose(fw);
    $fclose(fd);
    $display("model_stim_done = 1");
    $finish;
  end

endmodule
