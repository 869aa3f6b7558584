// Sequencer testbench with the model

`timescale 1ns / 1ps

module bocrx_seq_tb;

  localparam real PERIOD     = 20.0;
  localparam int  LOG_SIZE   = 1 << 16;
  localparam int  TICK_LIMIT = 1_000_000;
  localparam int  RANDOM_WINDOWS = 300;
  localparam int  PRINT_LIMIT = 40;

  localparam real BURST_AMP  = 0.005;
  localparam real BURST_HZ   = 4.0e6;
  localparam real GAIN_MIN   = 7.0;
  localparam real GAIN_MAX   = 13.0;
  localparam real CAL_WINDOW = 0.040;

  // Rows of the phase table, and the release step
  localparam int OFF = 0, BIAS = 1, CAL = 2, ACT = 3, REL_CAL = 4, REL_ACT = 5, BAD = 7;

  integer seed = 20261222;

  // Stimulus and outputs
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [7:0]  bias_cycles = 8'd50;
  logic [7:0]  cal_cycles = 8'd125;
  logic [15:0] active_cycles = 16'd0;
  logic [1:0]  phase;
  logic        bias_en, amp_en, conn, hold, cal;
  real         pin = 0.0;
  real         vdd = 1.8;
  real         vref = 0.9;
  real         out, idd;

  bocrx_seq sequencer (
      .clk(clk), .rst_n(rst_n), .start(start),
      .bias_cycles(bias_cycles), .cal_cycles(cal_cycles), .active_cycles(active_cycles),
      .phase(phase), .bias_en(bias_en), .amp_en(amp_en), .conn(conn), .hold(hold), .cal(cal)
  );

  bocrx_model model (
      .pin(pin), .vref(vref), .vdd(vdd),
      .clk(clk), .bias_en(bias_en), .amp_en(amp_en), .conn(conn), .hold(hold), .cal(cal),
      .out(out), .idd(idd)
  );

  // Check bookkeeping
  int failures = 0;
  int checks = 0;
  int printed = 0;

  task automatic check(input string name, input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      printed++;
      if (printed <= PRINT_LIMIT) $display("FAIL %s: %s", name, what);
      else if (printed == PRINT_LIMIT + 1) $display("(further failures are counted but not printed)");
    end
  endtask

  task automatic report;
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
  endtask

  // Run the clock on a 10 ns grid, held low while clk_run is clear
  bit clk_run = 1'b1;
  int ticks = 0;

  initial forever begin
    #(PERIOD / 2.0);
    ticks++;
    if (clk) clk = 1'b0;
    else if (clk_run) clk = 1'b1;
    if (ticks == TICK_LIMIT) begin
      check("watchdog", 1'b0, $sformatf("bench still running after %0d half periods", ticks));
      report();
      $finish;
    end
  end

  // Count rising edges
  int cycle = 0;

  always @(posedge clk) cycle = cycle + 1;

  // Decode the outputs into a row
  function automatic int row_now();
    case ({phase, bias_en, amp_en, conn, hold, cal})
      7'b00_00010: return OFF;
      7'b01_10010: return BIAS;
      7'b10_11101: return CAL;
      7'b11_11100: return ACT;
      7'b10_11000: return REL_CAL;
      7'b11_11000: return REL_ACT;
      default:     return BAD;
    endcase
  endfunction

  function automatic string row_name(input int row);
    case (row)
      OFF:     return "Off";
      BIAS:    return "Bias";
      CAL:     return "Calibrate";
      ACT:     return "Active";
      REL_CAL: return "Release(2)";
      REL_ACT: return "Release(3)";
      default: return "invalid";
    endcase
  endfunction

  // Log the row after every rising edge
  int row_log [LOG_SIZE];
  int expect_log [LOG_SIZE];
  int row_last = OFF;
  real out_cal_end = 0.0;

  always @(negedge clk) begin
    row_log[cycle % LOG_SIZE] = row_now();
    if (row_last == CAL && row_now() == ACT)
      check("cal_residual", out_cal_end - vref <= CAL_WINDOW && vref - out_cal_end <= CAL_WINDOW,
            $sformatf("out - vref is %0.1f mV when Calibrate ends (cycle %0d)", (out_cal_end - vref) * 1e3, cycle));
    row_last = row_now();
  end

  // Keep conn and hold apart at every instant
  int overlaps = 0;

  always @(conn or hold) begin
    #0.001;
    if (conn === 1'b1 && hold === 1'b1) overlaps++;
  end

  // Time the edges of the release
  realtime t_conn_fall = 0, t_hold_rise = 0, t_bias_fall = 0, t_amp_fall = 0;

  always @(negedge conn) t_conn_fall = $realtime;
  always @(posedge hold) t_hold_rise = $realtime;
  always @(negedge bias_en) t_bias_fall = $realtime;
  always @(negedge amp_en) t_amp_fall = $realtime;

  // Take out when Calibrate ends
  always @(negedge cal) begin
    #0.001;
    out_cal_end = out;
  end

  // Drive the echo burst in Active and measure the gain
  // Peaks are taken 0.5 to 1.5 us into Active, after the model has settled on the burst.
  realtime burst_t0 = 0;
  bit      burst_on = 1'b0;
  bit      burst_measured = 1'b0;
  real     pin_min, pin_max, out_min, out_max;

  initial forever begin
    #1.0;
    if (row_now() == ACT) begin
      if (!burst_on) begin
        burst_on = 1'b1;
        burst_t0 = $realtime;
        burst_measured = 1'b0;
        pin_min = 1.0; pin_max = -1.0; out_min = 9.0; out_max = -9.0;
      end
      pin = BURST_AMP * $sin(2.0 * 3.14159265358979 * BURST_HZ * ($realtime - burst_t0) * 1e-9);
      if ($realtime - burst_t0 >= 500.0 && $realtime - burst_t0 < 1500.0) begin
        if (pin < pin_min) pin_min = pin;
        if (pin > pin_max) pin_max = pin;
        if (out < out_min) out_min = out;
        if (out > out_max) out_max = out;
      end
      if ($realtime - burst_t0 >= 1500.0 && !burst_measured) begin
        burst_measured = 1'b1;
        check("active_gain",
              (out_max - out_min) >= GAIN_MIN * (pin_max - pin_min) &&
              (out_max - out_min) <= GAIN_MAX * (pin_max - pin_min),
              $sformatf("burst of %0.2f mV peak to peak on pin gives %0.2f mV at out, %0.2f times (cycle %0d)",
                        (pin_max - pin_min) * 1e3, (out_max - out_min) * 1e3,
                        (out_max - out_min) / (pin_max - pin_min), cycle));
      end
    end else begin
      burst_on = 1'b0;
      pin = 0.0;
    end
  end

  // Random helpers
  function automatic int pick(input int low, input int high);
    int unsigned r;
    r = $random(seed);
    return low + int'(r % (high - low + 1));
  endfunction

  function automatic int pick_offset();
    int offset;
    case (pick(0, 9))
      0:       offset = 1;
      1:       offset = 9999;
      2:       offset = 10001;
      3:       offset = 19999;
      default: offset = pick(1, 19999);
    endcase
    if (offset == 10000) offset = 10001;
    return offset;
  endfunction

  // Expected rows of one window
  // start passes two flops, so the outputs follow it on the third rising edge after it changes.
  int window_index = 0;

  task automatic expect_window(input int first, input int last, input int bias_start, input int stop_edge,
                               input int bias_len, input int cal_len, input int active_len);
    int state, count, edge_at;
    state = OFF;
    count = 0;
    for (edge_at = first; edge_at <= last; edge_at++) begin
      if (edge_at == bias_start) begin
        state = BIAS;
        count = 0;
      end else if (edge_at > bias_start) begin
        case (state)
          BIAS:
            if (edge_at >= stop_edge) state = OFF;
            else if (count == bias_len - 1) begin state = CAL; count = 0; end
            else count++;
          CAL:
            if (edge_at >= stop_edge) state = REL_CAL;
            else if (count == cal_len - 1) begin state = ACT; count = 0; end
            else count++;
          ACT:
            if (edge_at >= stop_edge) state = REL_ACT;
            else if (active_len != 0 && count == active_len - 1) state = REL_ACT;
            else count++;
          default:
            state = OFF;
        endcase
      end
      expect_log[edge_at % LOG_SIZE] = state;
    end
  endtask

  // Segments of a row log
  int seg_row   [2][64];
  int seg_start [2][64];
  int seg_len   [2][64];
  int seg_count [2];

  task automatic segment(input int which, input int first, input int last);
    int edge_at, row;
    seg_count[which] = 0;
    for (edge_at = first; edge_at <= last; edge_at++) begin
      row = which ? row_log[edge_at % LOG_SIZE] : expect_log[edge_at % LOG_SIZE];
      if (seg_count[which] > 0 && seg_row[which][seg_count[which] - 1] == row)
        seg_len[which][seg_count[which] - 1]++;
      else if (seg_count[which] < 64) begin
        seg_row[which][seg_count[which]] = row;
        seg_start[which][seg_count[which]] = edge_at;
        seg_len[which][seg_count[which]] = 1;
        seg_count[which]++;
      end
    end
  endtask

  function automatic string segment_list(input int which);
    string text, item;
    text = "";
    for (int i = 0; i < seg_count[which]; i++) begin
      item = $sformatf("%s %0d", row_name(seg_row[which][i]), seg_len[which][i]);
      if (i == 0) text = item;
      else text = {text, ", ", item};
    end
    return text;
  endfunction

  // Compare a window with its expected rows
  task automatic judge_window(input int first, input int last, input int stop_edge, input string label);
    int  i, row, cut_row;
    bit  same, valid;
    string name, context_text;

    segment(0, first, last);
    segment(1, first, last);
    context_text = $sformatf("%s, window %0d, edges %0d to %0d", label, window_index, first, last);

    // Check every row against the phase table
    valid = 1'b1;
    for (i = 0; i < seg_count[1]; i++) if (seg_row[1][i] == BAD) valid = 1'b0;
    check("phase_table", valid, $sformatf("outputs left the phase table (%s): %s", context_text, segment_list(1)));

    // Compare the sequence of phases
    same = seg_count[0] == seg_count[1];
    for (i = 0; same && i < seg_count[0]; i++) same = seg_row[0][i] == seg_row[1][i];
    check("phase_sequence", same,
          $sformatf("got %s, expected %s (%s)", segment_list(1), segment_list(0), context_text));

    // Compare the phase lengths, naming the phase that start cut
    cut_row = OFF;
    for (i = 0; i < seg_count[0]; i++)
      if (seg_start[0][i] + seg_len[0][i] == stop_edge && seg_row[0][i] != OFF) cut_row = seg_row[0][i];
    for (i = 0; same && i < seg_count[0]; i++) begin
      row = seg_row[0][i];
      case (row)
        OFF:             name = (i == 0) ? "start_latency" : "";
        BIAS:            name = (row == cut_row) ? "stop_in_bias" : "bias_length";
        CAL:             name = (row == cut_row) ? "stop_in_cal" : "cal_length";
        ACT:             name = (row == cut_row) ? "stop_in_active" : "active_length";
        default:         name = "release_step";
      endcase
      if (name != "")
        check(name, seg_start[1][i] == seg_start[0][i] && seg_len[1][i] == seg_len[0][i],
              $sformatf("%s from edge %0d for %0d cycles, expected from %0d for %0d (%s)",
                        row_name(row), seg_start[1][i], seg_len[1][i], seg_start[0][i], seg_len[0][i],
                        context_text));
    end

    // Check that conn opens one period before hold rises and the enables fall
    for (i = 0; i < seg_count[0]; i++) begin
      if (seg_row[0][i] == REL_CAL || seg_row[0][i] == REL_ACT)
        check("conn_before_hold",
              t_hold_rise - t_conn_fall > PERIOD - 0.01 && t_hold_rise - t_conn_fall < PERIOD + 0.01 &&
              t_bias_fall == t_hold_rise && t_amp_fall == t_hold_rise,
              $sformatf("conn fell at %0.3f ns, hold rose at %0.3f, bias_en fell at %0.3f, amp_en at %0.3f (%s)",
                        t_conn_fall, t_hold_rise, t_bias_fall, t_amp_fall, context_text));
    end

    check("conn_hold_apart", overlaps == 0,
          $sformatf("conn and hold were high together %0d times (%s)", overlaps, context_text));
    overlaps = 0;
    window_index++;
  endtask

  // Run one window
  // start rises at rise_ps after a falling clock edge, stays high for high_cycles and falls at fall_ps.
  task automatic window(input int bias, input int cal_count, input int active, input int high_cycles,
                        input int rise_ps, input int fall_ps, input int gap_cycles, input string label);
    int rise_edge, fall_edge, bias_start, stop_edge, bias_len, cal_len, natural_end, last;
    bit quiet;

    bias_cycles = bias[7:0];
    cal_cycles = cal_count[7:0];
    active_cycles = active[15:0];
    bias_len = (bias < 40) ? 40 : bias;
    cal_len = (cal_count < 60) ? 60 : cal_count;

    // Raise start
    @(negedge clk);
    rise_edge = cycle;
    #(rise_ps * 0.001);
    start = 1'b1;
    bias_start = rise_edge + ((rise_ps < 10000) ? 3 : 4);

    // Drop start
    repeat (high_cycles) @(negedge clk);
    fall_edge = cycle;
    #(fall_ps * 0.001);
    start = 1'b0;
    stop_edge = fall_edge + ((fall_ps < 10000) ? 3 : 4);

    // Wait out the window and the gap
    repeat (4 + gap_cycles) @(negedge clk);
    last = cycle - 1;
    expect_window(rise_edge - 1, last, bias_start, stop_edge, bias_len, cal_len, active);
    judge_window(rise_edge - 1, last, stop_edge,
                 $sformatf("%s, counts %0d %0d %0d, start up %0d ps and down %0d ps after a falling edge",
                           label, bias, cal_count, active, rise_ps, fall_ps));

    // Check for one window per request while start stays high after a timed Active
    natural_end = bias_start + bias_len + cal_len + active;
    if (active != 0 && natural_end + 1 < stop_edge) begin
      quiet = 1'b1;
      for (int edge_at = natural_end + 1; edge_at <= stop_edge; edge_at++)
        if (row_log[edge_at % LOG_SIZE] != OFF) quiet = 1'b0;
      check("one_window", quiet,
            $sformatf("a second window began with start still high after edge %0d (%s)", natural_end, label));
    end
  endtask

  // Stop the clock in a phase and reset
  task automatic reset_in(input int row, input int cycles_in, input bit keep_start, input string name);
    int waited, release_edge, release_ps, bias_edge;
    bit had_conn, at_once;
    realtime t_reset;

    bias_cycles = 8'd60;
    cal_cycles = 8'd80;
    active_cycles = 16'd0;
    @(negedge clk);
    #(pick_offset() * 0.001);
    start = 1'b1;

    // Wait in the phase
    waited = 0;
    while (waited < cycles_in) begin
      @(negedge clk);
      if (row_now() == row) waited++;
    end

    // Stop the clock low and pull rst_n
    clk_run = 1'b0;
    #(pick(1, 50000) * 0.001);
    had_conn = conn;
    t_reset = $realtime;
    rst_n = 1'b0;
    #0.001;
    at_once = phase === 2'd0 && bias_en === 1'b0 && amp_en === 1'b0 && conn === 1'b0 &&
              hold === 1'b1 && cal === 1'b0;
    if (had_conn) at_once = at_once && t_conn_fall == t_reset && t_hold_rise == t_reset;
    check(name, at_once,
          $sformatf("%0.3f ns after rst_n fell in %s with the clock stopped: phase %b bias_en %b amp_en %b conn %b hold %b cal %b, conn fell at %0.3f and hold rose at %0.3f",
                    0.001, row_name(row), phase, bias_en, amp_en, conn, hold, cal, t_conn_fall, t_hold_rise));

    // Restart the clock under reset and release it
    #(pick(1, 100000) * 0.001);
    if (!keep_start) start = 1'b0;
    clk_run = 1'b1;
    waited = 0;
    repeat (8) begin
      @(negedge clk);
      if (row_now() != OFF) waited++;
    end
    check("reset_with_clock", waited == 0,
          $sformatf("outputs left Off with rst_n low and the clock running (%s)", name));

    // Release rst_n
    // A start held high through the reset is the request already served, so nothing starts.
    @(negedge clk);
    release_edge = cycle;
    release_ps = pick_offset();
    #(release_ps * 0.001);
    rst_n = 1'b1;
    waited = 0;
    repeat (8) begin
      @(negedge clk);
      if (row_now() != OFF) waited++;
    end
    check("reset_release", waited == 0,
          $sformatf("outputs left Off %0d times after rst_n was released with start %s (%s)", waited,
                    keep_start ? "held high" : "low", name));
    start = 1'b0;
    repeat (8) @(negedge clk);
    row_last = OFF;
    overlaps = 0;
  endtask

  // Lower bias_cycles below the running count in Bias: Bias ends at the next edge, not at a wrap
  task automatic lowered_count;
    int left;
    bias_cycles = 8'd100;
    cal_cycles = 8'd60;
    active_cycles = 16'd0;
    @(negedge clk);
    start = 1'b1;
    repeat (3 + 70) @(negedge clk);
    bias_cycles = 8'd50;
    left = 0;
    repeat (3) begin
      @(negedge clk);
      if (row_now() == BIAS) left++;
    end
    check("count_lowered", left == 0,
          $sformatf("Bias went on %0d cycles after bias_cycles fell below the count", left));
    start = 1'b0;
    repeat (80) @(negedge clk);
    row_last = OFF;
    overlaps = 0;
  endtask

  // Scenarios
  int pick_bias, pick_cal, pick_active, pick_high;

  initial begin
    vref = vdd / 2.0;

    // Reset, then release with start low
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    // Run the default window, stopped by start in Active
    window(50, 125, 0, 50 + 125 + 150, pick_offset(), pick_offset(), 10, "default window");

    // Run clamped, full and middle counts, each timed with start held high
    window(0, 0, 100, 40 + 60 + 100 + 60, pick_offset(), pick_offset(), 8, "clamped counts");
    window(255, 255, 255, 255 + 255 + 255 + 60, pick_offset(), pick_offset(), 8, "full counts");
    window(39, 59, 1, 39 + 59 + 40, pick_offset(), pick_offset(), 8, "counts below the minimum");
    window(40, 60, 2, 40 + 60 + 40, pick_offset(), pick_offset(), 8, "counts at the minimum");
    window(41, 61, 3, 41 + 61 + 40, pick_offset(), pick_offset(), 8, "counts above the minimum");
    window(137, 90, 1000, 137 + 90 + 1000 + 30, pick_offset(), pick_offset(), 8, "middle counts");

    // Drop start in each phase
    window(100, 100, 0, 30, pick_offset(), pick_offset(), 8, "start low in Bias");
    window(100, 100, 0, 150, pick_offset(), pick_offset(), 8, "start low in Calibrate");
    window(100, 100, 0, 250, pick_offset(), pick_offset(), 8, "start low in untimed Active");
    window(100, 100, 300, 250, pick_offset(), pick_offset(), 8, "start low in timed Active");
    window(60, 70, 0, 62, 5000, 5000, 8, "start low as Bias ends");
    window(60, 70, 0, 132, 5000, 5000, 8, "start low as Calibrate ends");
    window(60, 70, 20, 152, 5000, 5000, 8, "start low as timed Active ends");

    // Change a count while its phase runs
    lowered_count();

    // Hold start after a timed window, then request again
    window(45, 65, 50, 45 + 65 + 50 + 200, pick_offset(), 2000, 3, "start held after a timed window");
    window(45, 65, 50, 45 + 65 + 50 + 200, 2000, pick_offset(), 8, "new request after start fell");

    // Reset in each phase with the clock stopped
    reset_in(OFF, 2, 1'b0, "reset_in_off");
    reset_in(BIAS, 10, 1'b0, "reset_in_bias");
    reset_in(CAL, 30, 1'b1, "reset_in_cal");
    reset_in(ACT, 120, 1'b1, "reset_in_active");
    window(50, 125, 0, 50 + 125 + 100, pick_offset(), pick_offset(), 8, "window after reset");

    // Run random windows at random phases of the clock
    for (int n = 0; n < RANDOM_WINDOWS; n++) begin
      pick_bias = (pick(0, 3) == 0) ? pick(0, 45) : pick(0, 255);
      pick_cal = (pick(0, 3) == 0) ? pick(0, 65) : pick(0, 255);
      pick_active = (pick(0, 2) == 0) ? 0 : pick(1, 300);
      pick_high = pick(3, ((pick_bias < 40) ? 40 : pick_bias) + ((pick_cal < 60) ? 60 : pick_cal) +
                          ((pick_active == 0) ? 200 : pick_active) + 40);
      window(pick_bias, pick_cal, pick_active, pick_high, pick_offset(), pick_offset(), pick(5, 30),
             "random window");
    end

    report();
    $finish;
  end

endmodule
