// Real-number model of the bocrx front end

`timescale 1ns / 1ps

// The front end as its circuit equations, with parameters from block simulations at one corner.
//
// Source and input path, with vs the echo voltage of the disc's source behind C0:
//   vpin = vs - vc0                       C0 in series with the source
//   c0 dvc0/dt = vpin/rpin + i_sw         pin rests at vss through rpin; i_sw flows on through the switch
//   i_sw = (vpin - vtop)/ron              while conn is high; top is clamped to vss through rclamp otherwise,
//                                         and pin is emptied through rdis while bias_en is high and conn low
//   ci dvci/dt = i_top                    vci = vtop - vinn, the voltage across CI
// Amplifier, a two-pole OTA with CI, CF and Cp at inn:
//   tau1 dx/dt = -x - a0 (vinn - vp - vos)      tau1 = a0/(2 pi gbw)
//   tau2 dy/dt = x - y                          tau2 = 1/(2 pi f2), out = vref + y within out_lo..out_hi,
//                                               where a clipped out moves inn by cf/(cp + cf) of the cut
//   (cp + cf) dvinn/dt = i_top + cf dy/dt + ileak
// Calibration: on each rising clk edge that the comparator's gate passes (cal taken while clk is low),
// a packet of charge cpk vdd onto inn moves out one step toward vref: down when out is above vref.
// While hold is high, inn is held at vp, top at vss and out at vref. When hold falls, out settles with
// the closed loop to vref plus the noise gain times vos; the OTA's own turn-on kick (about 150 mV for
// some 25 ns on the transistors at tt) is not carried, so the first decision can differ by one packet.
// Input noise: Gaussian, seeded, added to vs, with density noise_white^2 (1 + noise_corner/f).
// Supply current: one figure for each phase of the sequencer.
// Internal clock: clk_osc rises OSC_START_NS after osc_en rises, then runs with period OSC_PERIOD_NS and
// high time OSC_DUTY OSC_PERIOD_NS while osc_en stays high. A high phase always runs to its end; osc_en
// low at that end, or falling in the low phase after it, stops the oscillator with clk_osc low, and the
// next start takes OSC_START_NS again.
module bocrx_model #(
    parameter real STEP_NS = 0.5,         // integration step, trapezoidal rule
    parameter real OSC_PERIOD_NS = 20.0,  // oscillator period
    parameter real OSC_DUTY = 0.5,        // oscillator high time over its period
    parameter real OSC_START_NS = 20.0    // osc_en rising to the first rising edge of clk_osc
) (
    input  real  pin,      // echo voltage Vs of the disc's source, behind its clamped capacitance C0, V
    input  real  vref,     // reference, V
    input  real  vdd,      // supply, V
    input  logic clk,
    input  logic bias_en,
    input  logic amp_en,
    input  logic conn,
    input  logic hold,
    input  logic cal,
    input  logic osc_en,
    output logic clk_osc,
    output real  out,      // output, V
    output real  idd       // supply current, A
);

  localparam int N = 5;                   // states: vc0, vci, vinn, x, y
  localparam real PI = 3.14159265358979;

  // Parameters, read from the file named by +params=FILE
  real c0, rpin, ron, rdis, rclamp;       // source and isolation switch, F and Ohm
  real ci, cf, cp;                        // CI, CF and the rest of inn's capacitance, F
  real a0, gbw, f2;                       // OTA gain, gain-bandwidth and second pole, V/V and Hz
  real vp, vos, ileak;                    // precharge level, input offset at vref, leakage into inn
  real out_lo, out_hi;                    // output swing, V
  real cpk_down, cpk_up;                  // packet charge per volt of supply, F
  real i_off, i_bias, i_cal, i_active;    // supply current by phase, A
  real noise_white, noise_corner;         // input noise, V/rtHz and Hz

  // Noise switch and seed, from +noise_seed=N (no noise without it)
  integer noise_on, seed;

  real h;                                 // step, s
  real tau1, tau2;
  real s [0:N-1];                         // state
  real ds [0:N-1];                        // its derivative
  real a [0:N*N-1];                       // state matrix of the present mode
  real m [0:N*N-1];                       // (I - h/2 a)^-1
  real bv [0:N-1], bc [0:N-1];            // source terms: per volt of vs, and the constant part
  real p [0:N*N-1], q [0:N-1], r [0:N-1]; // one step: s' = p s + q (vs + vs') + r
  real vs_now, vs_next, vn;
  logic mode_conn, mode_amp, mode_dis, mode_hold;
  logic cal_gate;

  // Read the parameters
  task automatic read_params;
    string path, line, name;
    integer fd, got, count;
    real value;
    begin
      if (!$value$plusargs("params=%s", path)) $fatal(1, "bocrx_model: no +params=FILE");
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "bocrx_model: cannot read %s", path);
      count = 0;
      while (!$feof(fd)) begin
        got = $fgets(line, fd);
        if (got > 0 && $sscanf(line, "%s = %f", name, value) == 2) begin
          count = count + 1;
          if (name == "c0") c0 = value;
          else if (name == "rpin") rpin = value;
          else if (name == "ron") ron = value;
          else if (name == "rdis") rdis = value;
          else if (name == "rclamp") rclamp = value;
          else if (name == "ci") ci = value;
          else if (name == "cf") cf = value;
          else if (name == "cp") cp = value;
          else if (name == "a0") a0 = value;
          else if (name == "gbw") gbw = value;
          else if (name == "f2") f2 = value;
          else if (name == "vp") vp = value;
          else if (name == "vos") vos = value;
          else if (name == "ileak") ileak = value;
          else if (name == "out_lo") out_lo = value;
          else if (name == "out_hi") out_hi = value;
          else if (name == "cpk_down") cpk_down = value;
          else if (name == "cpk_up") cpk_up = value;
          else if (name == "i_off") i_off = value;
          else if (name == "i_bias") i_bias = value;
          else if (name == "i_cal") i_cal = value;
          else if (name == "i_active") i_active = value;
          else if (name == "noise_white") noise_white = value;
          else if (name == "noise_corner") noise_corner = value;
          else count = count - 1;
        end
      end
      $fclose(fd);
      if (count != 24) $fatal(1, "bocrx_model: %s gives %0d of the 24 parameters", path, count);
      if (ci <= 0 || cf <= 0 || c0 <= 0 || a0 <= 0 || gbw <= 0 || f2 <= 0 || ron <= 0 || rpin <= 0)
        $fatal(1, "bocrx_model: a capacitance, resistance, gain or frequency in %s is not positive", path);
    end
  endtask

  // Circuit equations: ds = a s + b(vs), in the present mode
  task automatic derivs(input real vs, input integer with_sources);
    real vpin, vtop, i_top, i_pin, drive;
    begin
      vpin = (with_sources ? vs : 0.0) - s[0];
      vtop = s[1] + s[2];
      if (mode_conn) begin
        i_top = (vpin - vtop)/ron;
        i_pin = vpin/rpin + i_top;
      end else begin
        i_top = -vtop/rclamp;
        i_pin = vpin/rpin + (mode_dis ? vpin/rdis : 0.0);
      end
      drive = mode_amp ? -a0*(s[2] - (with_sources ? vp + vos : 0.0)) : 0.0;
      ds[0] = i_pin/c0;
      ds[1] = i_top/ci;
      ds[3] = (drive - s[3])/tau1;
      ds[4] = (s[3] - s[4])/tau2;
      ds[2] = (i_top + cf*ds[4] + (with_sources ? ileak : 0.0))/(cp + cf);
    end
  endtask

  // Build the step matrix of the present mode: columns of a by unit states, then invert I - h/2 a
  task automatic build_mode;
    real keep [0:N-1];
    real w [0:N*2*N-1];
    real p;
    integer i, j, k;
    begin
      for (i = 0; i < N; i++) keep[i] = s[i];
      for (j = 0; j < N; j++) begin
        for (i = 0; i < N; i++) s[i] = (i == j) ? 1.0 : 0.0;
        derivs(0.0, 0);
        for (i = 0; i < N; i++) a[i*N + j] = ds[i];
      end
      for (i = 0; i < N; i++) s[i] = keep[i];
      // Gauss-Jordan on [I - h/2 a | I]
      for (i = 0; i < N; i++)
        for (j = 0; j < 2*N; j++)
          w[i*2*N + j] = (j < N) ? ((i == j ? 1.0 : 0.0) - h/2*a[i*N + j]) : (j - N == i ? 1.0 : 0.0);
      for (k = 0; k < N; k++) begin
        p = w[k*2*N + k];
        if (p == 0.0) $fatal(1, "bocrx_model: singular step matrix");
        for (j = 0; j < 2*N; j++) w[k*2*N + j] = w[k*2*N + j]/p;
        for (i = 0; i < N; i++)
          if (i != k) begin
            p = w[i*2*N + k];
            for (j = 0; j < 2*N; j++) w[i*2*N + j] = w[i*2*N + j] - p*w[k*2*N + j];
          end
      end
      for (i = 0; i < N; i++)
        for (j = 0; j < N; j++) m[i*N + j] = w[i*2*N + N + j];
    end
  endtask

  // Source terms: the derivative at zero state with vs = 1 and vs = 0
  task automatic source_terms;
    real keep [0:N-1];
    integer i;
    begin
      for (i = 0; i < N; i++) begin keep[i] = s[i]; s[i] = 0.0; end
      derivs(0.0, 1);
      for (i = 0; i < N; i++) bc[i] = ds[i];
      derivs(1.0, 1);
      for (i = 0; i < N; i++) bv[i] = ds[i] - bc[i];
      for (i = 0; i < N; i++) s[i] = keep[i];
    end
  endtask

  // Trapezoidal rule: s' = m ((I + h/2 a) s + h/2 bv (vs + vs') + h bc)
  task automatic step_matrices;
    integer i, j, k;
    real acc;
    begin
      source_terms();
      for (i = 0; i < N; i++) begin
        for (j = 0; j < N; j++) begin
          acc = m[i*N + j];
          for (k = 0; k < N; k++) acc = acc + m[i*N + k]*h/2*a[k*N + j];
          p[i*N + j] = acc;
        end
        q[i] = 0.0;
        r[i] = 0.0;
        for (k = 0; k < N; k++) begin
          q[i] = q[i] + m[i*N + k]*h/2*bv[k];
          r[i] = r[i] + m[i*N + k]*h*bc[k];
        end
      end
    end
  endtask

  // Input noise sample: white, plus 1/f from first-order sections two to a decade, 1 kHz to 100 MHz
  // A section with pole p and variance v has density (4 v/(2 pi p)) / (1 + (f/p)^2); n of them a decade
  // sum to (n v/ln 10) / f, so v = noise_white^2 noise_corner ln 10 / n gives noise_white^2 noise_corner / f.
  localparam int FLICKER_SECTIONS = 11;
  real flicker [0:FLICKER_SECTIONS-1];
  function automatic real input_noise;
    real sum, pole, decay, v;
    integer k;
    begin
      sum = noise_white*$sqrt(0.5/h)*normal();
      v = noise_white*noise_white*noise_corner*$ln(10.0)/2.0;
      for (k = 0; k < FLICKER_SECTIONS; k++) begin
        pole = 1e3*(10.0**(k/2.0));
        decay = $exp(-2*PI*pole*h);
        flicker[k] = decay*flicker[k] + $sqrt(v*(1 - decay*decay))*normal();
        sum = sum + flicker[k];
      end
      input_noise = sum;
    end
  endfunction

  // Unit normal sample from the seeded generator
  function automatic real normal;
    normal = $dist_normal(seed, 0, 1000000)/1.0e6;
  endfunction

  // Hold inn at vp, top at vss and out at vref
  task automatic preset;
    begin
      s[2] = vp;
      s[1] = -vp;
      s[3] = 0.0;
      s[4] = 0.0;
    end
  endtask

  // Start
  initial begin
    read_params();
    noise_on = $value$plusargs("noise_seed=%d", seed);
    h = STEP_NS*1e-9;
    tau1 = a0/(2*PI*gbw);
    tau2 = 1/(2*PI*f2);
    s[0] = 0.0;
    preset();
    mode_conn = 1'bx;
    vs_now = 0.0;
    for (int k = 0; k < FLICKER_SECTIONS; k++) flicker[k] = 0.0;
    cal_gate = 1'b0;
  end

  // Gate the comparator's clock: cal is taken while clk is low
  always @(clk or cal) if (!clk) cal_gate = cal;

  // Decide and inject one packet on each gated rising edge
  always @(posedge clk) begin
    if (cal_gate && !hold && amp_en)
      s[2] = s[2] + ((out > vref) ? cpk_down*vdd : -cpk_up*vdd)/(cp + cf);
  end

  // Step the equations
  always #(STEP_NS) begin : step
    real vsum, next0, next1, next2, next3, next4, clip;
    // Rebuild the step matrices when the mode changes
    if (mode_conn !== conn || mode_amp !== (amp_en && !hold) || mode_dis !== (bias_en && !conn) ||
        mode_hold !== hold) begin
      mode_conn = conn;
      mode_amp  = amp_en && !hold;
      mode_dis  = bias_en && !conn;
      mode_hold = hold;
      build_mode();
      step_matrices();
    end
    // Add the input noise
    vn = 0.0;
    if (noise_on) vn = input_noise();
    vs_next = pin + vn;
    vsum = vs_now + vs_next;
    next0 = p[0]*s[0] + p[1]*s[1] + p[2]*s[2] + p[3]*s[3] + p[4]*s[4] + q[0]*vsum + r[0];
    next1 = p[5]*s[0] + p[6]*s[1] + p[7]*s[2] + p[8]*s[3] + p[9]*s[4] + q[1]*vsum + r[1];
    next2 = p[10]*s[0] + p[11]*s[1] + p[12]*s[2] + p[13]*s[3] + p[14]*s[4] + q[2]*vsum + r[2];
    next3 = p[15]*s[0] + p[16]*s[1] + p[17]*s[2] + p[18]*s[3] + p[19]*s[4] + q[3]*vsum + r[3];
    next4 = p[20]*s[0] + p[21]*s[1] + p[22]*s[2] + p[23]*s[3] + p[24]*s[4] + q[4]*vsum + r[4];
    s[0] = next0; s[1] = next1; s[2] = next2; s[3] = next3; s[4] = next4;
    vs_now = vs_next;
    if (hold) preset();
    // Clip the output at the OTA's swing, keeping the charge on inn: out held at a rail moves inn
    // through CF as a step of its far plate would, and the first stage saturates with it
    clip = 0.0;
    if (vref + s[4] > out_hi) clip = out_hi - vref - s[4];
    if (vref + s[4] < out_lo) clip = out_lo - vref - s[4];
    if (clip != 0.0) begin
      s[4] = s[4] + clip;
      s[2] = s[2] + cf*clip/(cp + cf);
    end
    if (vref + s[3] > out_hi) s[3] = out_hi - vref;
    if (vref + s[3] < out_lo) s[3] = out_lo - vref;
    out = hold ? vref : vref + s[4];
  end

  // Run the oscillator
  task automatic run_for(input real time_ns, output bit running);
    fork
      #(time_ns);
      @(negedge osc_en);
    join_any
    disable fork;
    running = osc_en === 1'b1;
  endtask

  initial begin : oscillator
    bit running;
    if (OSC_PERIOD_NS <= 0.0 || OSC_DUTY <= 0.0 || OSC_DUTY >= 1.0 || OSC_START_NS < 0.0)
      $fatal(1, "bocrx_model: oscillator period, duty or start delay out of range");
    forever begin
      clk_osc = 1'b0;
      wait (osc_en === 1'b1);
      run_for(OSC_START_NS, running);
      while (running) begin
        clk_osc = 1'b1;
        #(OSC_DUTY*OSC_PERIOD_NS);
        clk_osc = 1'b0;
        if (osc_en !== 1'b1) running = 1'b0;
        else run_for((1.0 - OSC_DUTY)*OSC_PERIOD_NS, running);
      end
    end
  end

  // Outputs
  always @(*) idd = !bias_en ? i_off : !amp_en ? i_bias : cal ? i_cal : i_active;

endmodule
