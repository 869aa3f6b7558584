// Sequencer testbench with the model

`timescale 1ns / 1ps

// One clock setting: the bench clock (CLK_SEL = 0) or the model's oscillator with the given figures
module bocrx_seq_bench #(
    parameter bit  CLK_SEL        = 1'b0,
    parameter real OSC_PERIOD_NS  = 20.0,
    parameter real OSC_DUTY       = 0.5,
    parameter real OSC_START_NS   = 20.0,
    parameter int  SEED           = 20261222,
    parameter int  RANDOM_WINDOWS = 300
) (
    output int failures,
    output int checks,
    output bit done
);

  localparam int LOG_SIZE    = 1 << 16;
  localparam int PRINT_LIMIT = 20;

  localparam real BURST_AMP  = 0.005;
  localparam real BURST_HZ   = 4.0e6;
  localparam real GAIN_MIN   = 7.0;
  localparam real GAIN_MAX   = 13.0;
  localparam real CAL_WINDOW = 0.040;

  // Rows of the phase table, and the release step
  localparam int OFF = 0, BIAS = 1, CAL = 2, ACT = 3, REL_CAL = 4, REL_ACT = 5, BAD = 7;

  integer seed = SEED;
  string  name;

  // Phases of the sequencer's clock, in ps, as the simulator rounds them
  int high_ps, low_ps, period_ps, start_ps, stop_wait_ps;
  real period;

  initial begin
    if (CLK_SEL) begin
      high_ps  = int'(OSC_DUTY * OSC_PERIOD_NS * 1000.0);
      low_ps   = int'((1.0 - OSC_DUTY) * OSC_PERIOD_NS * 1000.0);
      start_ps = int'(OSC_START_NS * 1000.0);
      name = $sformatf("oscillator %0.1f MHz, %0.0f %% duty, %0.0f ns start", 1.0e3 / OSC_PERIOD_NS,
                       OSC_DUTY * 100.0, OSC_START_NS);
    end else begin
      high_ps  = 10000;
      low_ps   = 10000;
      start_ps = 0;
      name = "bench clock 50 MHz";
    end
    period_ps = high_ps + low_ps;
    period = period_ps * 0.001;
    stop_wait_ps = start_ps + 2 * period_ps + 5000;
  end

  // Stimulus and outputs
  logic        clk = 1'b0;
  logic        clk_other = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [7:0]  bias_cycles = 8'd50;
  logic [7:0]  cal_cycles = 8'd125;
  logic [15:0] active_cycles = 16'd0;
  logic [1:0]  phase;
  logic        bias_en, amp_en, conn, hold, cal, osc_en, clk_macro, clk_osc, clk_osc_model;
  real         pin = 0.0;
  real         vdd = 1.8;
  real         vref = 0.9;
  real         out, idd;

  // The unselected clock input runs too, at a rate of its own, to show that the mux ignores it
  assign clk_osc = CLK_SEL ? clk_osc_model : clk_other;

  bocrx_seq sequencer (
      .clk(clk), .clk_osc(clk_osc), .clk_sel(CLK_SEL), .rst_n(rst_n), .start(start),
      .bias_cycles(bias_cycles), .cal_cycles(cal_cycles), .active_cycles(active_cycles),
      .phase(phase), .bias_en(bias_en), .amp_en(amp_en), .conn(conn), .hold(hold), .cal(cal),
      .osc_en(osc_en), .clk_macro(clk_macro)
  );

  bocrx_model #(.OSC_PERIOD_NS(OSC_PERIOD_NS), .OSC_DUTY(OSC_DUTY), .OSC_START_NS(OSC_START_NS)) model (
      .pin(pin), .vref(vref), .vdd(vdd),
      .clk(clk_macro), .bias_en(bias_en), .amp_en(amp_en), .conn(conn), .hold(hold), .cal(cal),
      .osc_en(osc_en), .clk_osc(clk_osc_model), .out(out), .idd(idd)
  );

  // Check bookkeeping, with a tally by name
  int    printed = 0;
  string tally_name [64];
  int    tally_checks [64];
  int    tally_failures [64];
  int    tally_size = 0;

  function automatic int tally_index(input string what_name);
    for (int i = 0; i < tally_size; i++) if (tally_name[i] == what_name) return i;
    if (tally_size == 64) return 63;
    tally_name[tally_size] = what_name;
    tally_checks[tally_size] = 0;
    tally_failures[tally_size] = 0;
    tally_size++;
    return tally_size - 1;
  endfunction

  task automatic check(input string what_name, input bit ok, input string what);
    int index;
    index = tally_index(what_name);
    tally_checks[index]++;
    if (!ok) tally_failures[index]++;
    checks++;
    if (!ok) begin
      failures++;
      printed++;
      if (printed <= PRINT_LIMIT) $display("FAIL %s: %s (%s)", what_name, what, name);
      else if (printed == PRINT_LIMIT + 1) $display("(further failures of %s are counted but not printed)", name);
    end
  endtask

  // Run the bench clock on a 10 ns grid, held low while clk_run is clear
  bit clk_run = 1'b1;

  initial forever begin
    #10.0;
    if (clk) clk = 1'b0;
    else if (clk_run) clk = 1'b1;
  end

  initial if (!CLK_SEL) forever #7.1 clk_other = ~clk_other;

  // Count rising edges of the sequencer's clock
  int cycle = 0;

  always @(posedge clk_macro) cycle = cycle + 1;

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

  // Log the row after every rising edge, and count the windows begun
  int row_log [LOG_SIZE];
  int expect_log [LOG_SIZE];
  int row_last = OFF;
  int windows_seen = 0;
  int windows_expected = 0;
  real out_cal_end = 0.0;

  always @(negedge clk_macro) begin
    row_log[cycle % LOG_SIZE] = row_now();
    if (row_now() == BIAS && row_last != BIAS) windows_seen++;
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

  // Follow the oscillator enable's rule
  // osc_en = clk_sel and rst_n and (start or not idle), where idle sets in Off once the reset
  // synchroniser has released and start has been seen low, and clears when a window begins. The
  // bench keeps its own copy of the synchronisers and of idle, edge by edge, from start and the rows.
  bit ref_rst_meta = 1'b0, ref_rst_sync = 1'b0, ref_start_meta = 1'b1, ref_start_sync = 1'b1;
  bit ref_idle = 1'b0;
  int start_low_edges = 0;

  always @(negedge rst_n) begin
    ref_rst_meta = 1'b0;
    ref_rst_sync = 1'b0;
    ref_start_meta = 1'b1;
    ref_start_sync = 1'b1;
    ref_idle = 1'b0;
  end

  always @(posedge clk_macro) begin : follow
    bit rst_meta_before, rst_sync_before, start_sync_before, idle_before;
    int row_before;
    if (rst_n === 1'b1) begin
      rst_meta_before = ref_rst_meta;
      rst_sync_before = ref_rst_sync;
      start_sync_before = ref_start_sync;
      idle_before = ref_idle;
      row_before = row_now();
      ref_rst_meta = 1'b1;
      ref_rst_sync = rst_meta_before;
      if (rst_sync_before) begin
        ref_start_sync = ref_start_meta;
        ref_start_meta = start;
      end
      start_low_edges = (start === 1'b0) ? start_low_edges + 1 : 0;
      #0.001;
      ref_idle = rst_sync_before && row_before == OFF && row_now() == OFF && (idle_before || !start_sync_before);
    end
  end

  function automatic bit osc_en_expected();
    return CLK_SEL && rst_n === 1'b1 && (start === 1'b1 || !ref_idle);
  endfunction

  task automatic check_osc_en(input string where);
    check("osc_en_rule", osc_en === osc_en_expected(),
          $sformatf("osc_en is %b %s at %0.3f ns, expected %b (rst_n %b start %b, idle expected %b, row %s)",
                    osc_en, where, $realtime, osc_en_expected(), rst_n, start, ref_idle, row_name(row_now())));
  endtask

  always @(posedge clk_macro) begin
    #0.002;
    check_osc_en("after a rising edge");
  end

  always @(start or rst_n) begin
    #0.002;
    check_osc_en("after start or rst_n changed");
  end

  // Stop the oscillator only after start has been seen low, in Off
  always @(negedge osc_en) begin : stopping
    logic start_then, rst_n_then;
    int low_edges;
    start_then = start;
    rst_n_then = rst_n;
    low_edges = start_low_edges;
    #0.002;
    if (rst_n_then === 1'b1)
      check("osc_stop", start_then === 1'b0 && low_edges >= 3 && row_now() == OFF,
            $sformatf("osc_en fell at %0.3f ns with start %b, low for %0d rising edges, in %s", $realtime - 0.002,
                      start_then, low_edges, row_name(row_now())));
  end

  // Follow the selected clock, and time the oscillator's phases
  // A high phase always runs to its end. A rising edge follows the last one by a period, or by the
  // start delay after osc_en rose if the oscillator had stopped.
  realtime t_clock_rise = 0, t_osc_en_rise = 0;
  bit      osc_stopped = 1'b1;
  bit      osc_seen = 1'b0;

  always @(clk or clk_osc) begin
    #0.001;
    check("clock_select", clk_macro === (CLK_SEL ? clk_osc : clk),
          $sformatf("clk_macro is %b with clk %b and clk_osc %b at %0.3f ns", clk_macro, clk, clk_osc, $realtime));
  end

  always @(posedge osc_en) t_osc_en_rise = $realtime;

  always @(negedge osc_en) if (clk_macro === 1'b0) osc_stopped = 1'b1;

  always @(posedge clk_macro) if (CLK_SEL) begin
    check("osc_enabled", osc_en === 1'b1,
          $sformatf("clk_macro rose at %0.3f ns with osc_en %b", $realtime, osc_en));
    if (osc_stopped || !osc_seen)
      check("osc_start", $realtime - t_osc_en_rise > start_ps * 0.001 - 0.0015 &&
                         $realtime - t_osc_en_rise < start_ps * 0.001 + 0.0015,
            $sformatf("first rising edge %0.3f ns after osc_en rose, expected %0.3f", $realtime - t_osc_en_rise,
                      start_ps * 0.001));
    else
      check("osc_period", $realtime - t_clock_rise > period - 0.0015 && $realtime - t_clock_rise < period + 0.0015,
            $sformatf("rising edges %0.3f ns apart, expected %0.3f", $realtime - t_clock_rise, period));
    t_clock_rise = $realtime;
    osc_stopped = 1'b0;
    osc_seen = 1'b1;
  end

  always @(negedge clk_macro) if (CLK_SEL) begin
    check("osc_high_time", $realtime - t_clock_rise > high_ps * 0.001 - 0.0015 &&
                           $realtime - t_clock_rise < high_ps * 0.001 + 0.0015,
          $sformatf("high phase of %0.3f ns ending at %0.3f ns, expected %0.3f", $realtime - t_clock_rise,
                    $realtime, high_ps * 0.001));
    if (osc_en !== 1'b1) osc_stopped = 1'b1;
  end

  // Random helpers
  function automatic int pick(input int low, input int high);
    int unsigned r;
    r = $random(seed);
    return low + int'(r % (high - low + 1));
  endfunction

  // A point of the clock period after a falling edge, in ps, with the rising edge's neighbours often
  function automatic int pick_offset();
    int offset;
    case (pick(0, 9))
      0:       offset = 1;
      1:       offset = low_ps - 1;
      2:       offset = low_ps + 1;
      3:       offset = period_ps - 1;
      default: offset = pick(1, period_ps - 1);
    endcase
    if (offset == low_ps) offset = low_ps + 1;
    return offset;
  endfunction

  // A point given for the 20 ns bench clock, scaled to this clock's period
  function automatic int scaled(input int offset_20ns);
    int offset;
    offset = int'(longint'(offset_20ns) * period_ps / 20000);
    if (offset == low_ps) offset = low_ps + 1;
    return offset;
  endfunction

  // Wait for the next falling edge, or report that the clock has stopped
  // The outer fork keeps disable fork from ending the caller's other processes.
  task automatic next_falling_edge(output bit got);
    bit fell;
    fell = 1'b0;
    fork
      begin
        fork
          begin @(negedge clk_macro); fell = 1'b1; end
          #(stop_wait_ps * 0.001);
        join_any
        disable fork;
      end
    join
    got = fell;
  endtask

  task automatic wait_edges(input int count);
    bit got;
    for (int i = 0; i < count; i++) begin
      next_falling_edge(got);
      if (!got) break;
    end
  endtask

  // Wait until the oscillator has stopped, by a count of 1 ns steps
  task automatic wait_stopped(input string where);
    int steps;
    realtime t_last;
    steps = 0;
    t_last = t_clock_rise;
    while (steps < 100000 && (osc_en !== 1'b0 || clk_macro !== 1'b0 || $realtime - t_clock_rise < period)) begin
      #1.0;
      steps++;
    end
    check("osc_stops", steps < 100000, $sformatf("the oscillator was still running at %0.3f ns (%s)", $realtime, where));
  endtask

  function automatic bit clock_running();
    return CLK_SEL ? (osc_en === 1'b1 || clk_macro === 1'b1) : clk_run;
  endfunction

  // Change start at a point of the clock, and return the rising edges counted so far
  // start passes two flops, so the outputs follow it on the third rising edge after it changes. With
  // the oscillator stopped there is no clock to place it against.
  task automatic set_start(input bit value, input int offset, output int at_edge);
    bit got;
    if (clock_running()) begin
      next_falling_edge(got);
      #(offset * 0.001);
    end else begin
      #(pick(1, period_ps) * 0.001);
    end
    start = value;
    at_edge = cycle;
  endtask

  // Expected rows of one window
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

  // First edge at or after from whose expected row is Off
  function automatic int expected_off_edge(input int from, input int last);
    for (int edge_at = from; edge_at <= last; edge_at++)
      if (expect_log[edge_at % LOG_SIZE] == OFF) return edge_at;
    return last + 1;
  endfunction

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
    string check_name, context_text;

    segment(0, first, last);
    segment(1, first, last);
    context_text = $sformatf("%s, window %0d, edges %0d to %0d", label, window_index, first, last);
    for (i = 0; i < seg_count[0]; i++) if (seg_row[0][i] == BIAS) windows_expected++;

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
        OFF:             check_name = (i == 0) ? "start_latency" : "";
        BIAS:            check_name = (row == cut_row) ? "stop_in_bias" : "bias_length";
        CAL:             check_name = (row == cut_row) ? "stop_in_cal" : "cal_length";
        ACT:             check_name = (row == cut_row) ? "stop_in_active" : "active_length";
        default:         check_name = "release_step";
      endcase
      if (check_name != "")
        check(check_name, seg_start[1][i] == seg_start[0][i] && seg_len[1][i] == seg_len[0][i],
              $sformatf("%s from edge %0d for %0d cycles, expected from %0d for %0d (%s)",
                        row_name(row), seg_start[1][i], seg_len[1][i], seg_start[0][i], seg_len[0][i],
                        context_text));
    end

    // Check that conn opens one period before hold rises and the enables fall
    for (i = 0; i < seg_count[0]; i++) begin
      if (seg_row[0][i] == REL_CAL || seg_row[0][i] == REL_ACT)
        check("conn_before_hold",
              t_hold_rise - t_conn_fall > period - 0.01 && t_hold_rise - t_conn_fall < period + 0.01 &&
              t_bias_fall == t_hold_rise && t_amp_fall == t_hold_rise,
              $sformatf("conn fell at %0.3f ns, hold rose at %0.3f, bias_en fell at %0.3f, amp_en at %0.3f (%s)",
                        t_conn_fall, t_hold_rise, t_bias_fall, t_amp_fall, context_text));
    end

    check("conn_hold_apart", overlaps == 0,
          $sformatf("conn and hold were high together %0d times (%s)", overlaps, context_text));
    overlaps = 0;
    window_index++;
  endtask

  // Change the counts while a window runs
  // Mode 1 moves each count across the running one in its own phase; mode 2 writes random counts
  // every few edges. Either way the window keeps the counts that it took in Off.
  bit scramble_on = 1'b0;

  task automatic scramble_counts(input int mode);
    int edges, row;
    bit got;
    edges = 0;
    while (scramble_on) begin
      next_falling_edge(got);
      if (!got) break;
      edges++;
      row = row_now();
      if (mode == 1) begin
        if (row == BIAS && edges % 16 == 0) bias_cycles = (bias_cycles > 45) ? 8'd40 : 8'd255;
        if (row == CAL && edges % 16 == 0) cal_cycles = (cal_cycles > 65) ? 8'd60 : 8'd255;
        if (row == ACT) active_cycles = (edges % 2) ? 16'd1 : 16'hffff;
      end else if (edges % 5 == 0) begin
        bias_cycles = pick(0, 255);
        cal_cycles = pick(0, 255);
        active_cycles = (pick(0, 2) == 0) ? 16'd0 : pick(1, 400);
      end
    end
  endtask

  // Run one window
  // start rises at rise_ps after a falling edge of the clock (any time if the oscillator has stopped),
  // stays high for high_cycles falling edges and falls at fall_ps after one.
  task automatic window(input int bias, input int cal_count, input int active, input int high_cycles,
                        input int rise_ps, input int fall_ps, input int gap_cycles, input string label,
                        input int scramble = 0);
    int rise_edge, fall_edge, bias_start, stop_edge, bias_len, cal_len, natural_end, last;
    bit quiet;

    bias_cycles = bias[7:0];
    cal_cycles = cal_count[7:0];
    active_cycles = active[15:0];
    bias_len = (bias < 40) ? 40 : bias;
    cal_len = (cal_count < 60) ? 60 : cal_count;

    // Raise start
    set_start(1'b1, rise_ps, rise_edge);
    bias_start = rise_edge + 3;
    if (scramble != 0) begin
      scramble_on = 1'b1;
      fork
        scramble_counts(scramble);
      join_none
    end

    // Drop start
    wait_edges(high_cycles - 1);
    set_start(1'b0, fall_ps, fall_edge);
    stop_edge = fall_edge + 3;
    scramble_on = 1'b0;

    // Wait out the window and the gap
    // Five falling edges after start fell reach Off even when start fell just after a rising edge.
    wait_edges(5 + gap_cycles);
    if (CLK_SEL && !clock_running()) #(pick(0, 20 * gap_cycles));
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

  // Raise start again just before or just after a chosen edge of a window's end
  // The edge is the one that enters Off (edge_step 0) or the next, on which the oscillator is let go
  // (edge_step 1); start rises 0.1 ns before it or 0.1 ns after it. A second window must follow.
  task automatic restart_near_off(input int edge_step, input bit early, input int active, input string label);
    int rise_edge, fall_edge, bias_start, stop_edge, off_edge, target, rise2_edge, fall2_edge, last, last_a;
    bit got;

    bias_cycles = 8'd45;
    cal_cycles = 8'd61;
    active_cycles = active[15:0];

    // Run the first window into Active and drop start there
    set_start(1'b1, pick_offset(), rise_edge);
    bias_start = rise_edge + 3;
    wait_edges(45 + 61 + 20);
    set_start(1'b0, pick_offset(), fall_edge);
    stop_edge = fall_edge + 3;
    expect_window(rise_edge - 1, stop_edge + 8, bias_start, stop_edge, 45, 61, active);
    off_edge = expected_off_edge(stop_edge, stop_edge + 8);
    target = off_edge + edge_step;

    // Raise start next to the target edge
    while (cycle < target - 1) begin
      next_falling_edge(got);
      if (!got) break;
    end
    #((low_ps + (early ? -100 : 100)) * 0.001);
    start = 1'b1;
    rise2_edge = cycle;
    last_a = off_edge;
    check("restart_edge", rise2_edge == (early ? target - 1 : target),
          $sformatf("start rose after edge %0d, meant next to edge %0d (%s)", rise2_edge, target, label));

    // Judge the first window once its Off row is logged
    wait_edges(4);
    judge_window(rise_edge - 1, last_a, stop_edge, {label, ", first window"});

    // Run the second window to its end
    wait_edges(45 + 61 + 10);
    set_start(1'b0, pick_offset(), fall2_edge);
    wait_edges(12);
    last = cycle - 1;
    expect_window(last_a + 1, last, rise2_edge + 3, fall2_edge + 3, 45, 61, active);
    judge_window(last_a + 1, last, fall2_edge + 3, {label, ", second window"});
  endtask

  // Reset, release with start low, and raise start delay_ns later: a window must follow
  task automatic late_start(input real delay_ns, input string label);
    int edges_at_release, windows_before;
    #(pick(1, 20000) * 0.001);
    rst_n = 1'b0;
    start = 1'b0;
    #(pick(20000, 60000) * 0.001);
    rst_n = 1'b1;
    edges_at_release = cycle;
    #(delay_ns);
    if (CLK_SEL)
      check("idle_after_reset", osc_en === 1'b0 && clk_macro === 1'b0 && cycle - edges_at_release == 5,
            $sformatf("%0.0f ns after rst_n rose with start low: osc_en %b, %0d rising edges since (%s)", delay_ns,
                      osc_en, cycle - edges_at_release, label));
    else
      check("idle_after_reset", osc_en === 1'b0 && row_now() == OFF,
            $sformatf("%0.0f ns after rst_n rose with start low: osc_en %b, %s (%s)", delay_ns, osc_en,
                      row_name(row_now()), label));
    row_last = OFF;
    overlaps = 0;
    windows_before = windows_seen;
    window(50, 125, 0, 50 + 125 + 100, pick_offset(), pick_offset(), 8, label);
    check("window_after_reset", windows_seen == windows_before + 1,
          $sformatf("%0d windows began after start rose %0.0f ns after the reset's release (%s)",
                    windows_seen - windows_before, delay_ns, label));
  endtask

  // Reset in a phase, with the clock stopped or running
  // The bench clock can be stopped anywhere; the oscillator only stops idle in Off, so in a window it
  // is still running when rst_n falls, and rst_n itself stops it.
  task automatic reset_in(input int row, input int cycles_in, input bit keep_start, input bit stop_clock,
                          input string reset_name);
    int waited, release_edge, bias_edge, edges_before;
    bit had_conn, at_once, got;
    realtime t_reset;

    bias_cycles = 8'd60;
    cal_cycles = 8'd80;
    active_cycles = 16'd0;

    if (CLK_SEL && row == OFF && stop_clock) begin
      // Let the oscillator stop in Off
      wait_stopped(reset_name);
      #(pick(1, 50000) * 0.001);
    end else begin
      set_start(1'b1, pick_offset(), bias_edge);
      if (row != OFF) windows_expected++;

      // Wait in the phase
      waited = 0;
      while (waited < cycles_in) begin
        next_falling_edge(got);
        if (!got) break;
        if (row_now() == row) waited++;
      end

      // Stop the bench clock low
      if (!CLK_SEL && stop_clock) clk_run = 1'b0;
      // In Off the request must not reach Bias first, so rst_n falls before the next rising edge.
      if (!CLK_SEL && stop_clock) #(pick(1, 50000) * 0.001);
      else #(pick(1, (row == OFF ? low_ps : period_ps) - 1) * 0.001);
    end

    // Pull rst_n
    had_conn = conn;
    t_reset = $realtime;
    edges_before = cycle;
    rst_n = 1'b0;
    #0.001;
    at_once = phase === 2'd0 && bias_en === 1'b0 && amp_en === 1'b0 && conn === 1'b0 &&
              hold === 1'b1 && cal === 1'b0 && osc_en === 1'b0;
    if (had_conn) at_once = at_once && t_conn_fall == t_reset && t_hold_rise == t_reset;
    check(reset_name, at_once,
          $sformatf("%0.3f ns after rst_n fell in %s with the clock %s: phase %b bias_en %b amp_en %b conn %b hold %b cal %b osc_en %b, conn fell at %0.3f and hold rose at %0.3f",
                    0.001, row_name(row), clock_running() ? "running" : "stopped", phase, bias_en, amp_en, conn,
                    hold, cal, osc_en, t_conn_fall, t_hold_rise));

    // Run the bench clock under reset, or check that the oscillator stays stopped
    #(pick(1, 100000) * 0.001);
    if (!keep_start) start = 1'b0;
    clk_run = 1'b1;
    waited = 0;
    repeat (8) begin
      if (CLK_SEL) #(period);
      else @(negedge clk_macro);
      if (row_now() != OFF) waited++;
    end
    check("reset_with_clock", waited == 0 && (!CLK_SEL || cycle == edges_before),
          $sformatf("outputs left Off %0d times with rst_n low, and %0d rising edges came (%s)", waited,
                    cycle - edges_before, reset_name));

    // Release rst_n
    // A start held high through the reset is the request already served, so nothing starts.
    if (!CLK_SEL) @(negedge clk_macro);
    #(pick_offset() * 0.001);
    rst_n = 1'b1;
    waited = 0;
    repeat (8) begin
      next_falling_edge(got);
      if (row_now() != OFF) waited++;
    end
    check("reset_release", waited == 0,
          $sformatf("outputs left Off %0d times after rst_n was released with start %s (%s)", waited,
                    keep_start ? "held high" : "low", reset_name));
    start = 1'b0;
    wait_edges(8);
    row_last = OFF;
    overlaps = 0;
  endtask

  // Lower bias_cycles below the running count in Bias: the window keeps the count that it took
  task automatic counts_held;
    int left, rise_edge;
    bit got;
    bias_cycles = 8'd100;
    cal_cycles = 8'd60;
    active_cycles = 16'd0;
    set_start(1'b1, pick_offset(), rise_edge);
    windows_expected++;
    wait_edges(3 + 70);
    bias_cycles = 8'd50;
    left = 0;
    repeat (3) begin
      next_falling_edge(got);
      if (row_now() == BIAS) left++;
    end
    check("counts_held", left == 3,
          $sformatf("Bias ended %0d cycles after bias_cycles fell below the count", 3 - left));
    start = 1'b0;
    wait_edges(80);
    row_last = OFF;
    overlaps = 0;
  endtask

  // Scenarios
  int pick_bias, pick_cal, pick_active, pick_high;

  initial begin
    failures = 0;
    checks = 0;
    done = 1'b0;
    vref = vdd / 2.0;
    // Reset, then release with start low
    // rst_n is driven low from its unknown start, as a reset driver does: without a clock, only a
    // falling edge resets the flops.
    #0.5;
    rst_n = 1'b0;
    #60.0;
    rst_n = 1'b1;
    wait_edges(6);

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
    window(60, 70, 0, 62, scaled(5000), scaled(5000), 8, "start low as Bias ends");
    window(60, 70, 0, 132, scaled(5000), scaled(5000), 8, "start low as Calibrate ends");
    window(60, 70, 20, 152, scaled(5000), scaled(5000), 8, "start low as timed Active ends");

    // Change the counts while a window runs
    counts_held();
    window(100, 80, 60, 100 + 80 + 60 + 40, pick_offset(), pick_offset(), 8, "counts moved in each phase", 1);
    window(70, 90, 0, 70 + 90 + 30, pick_offset(), pick_offset(), 8, "counts moved in untimed Active", 1);

    // Hold start after a timed window, then request again
    window(45, 65, 50, 45 + 65 + 50 + 200, pick_offset(), scaled(2000), 3, "start held after a timed window");
    window(45, 65, 50, 45 + 65 + 50 + 200, scaled(2000), pick_offset(), 8, "new request after start fell");

    // Raise start next to the edge that enters Off, and the one after
    restart_near_off(0, 1'b1, 0, "start up just before the edge into Off");
    restart_near_off(0, 1'b0, 0, "start up just after the edge into Off");
    restart_near_off(1, 1'b1, 0, "start up just before the edge after Off");
    restart_near_off(1, 1'b0, 0, "start up just after the edge after Off");
    restart_near_off(0, 1'b1, 30, "start up just before the edge into Off, timed Active");

    // Release rst_n with start low, and raise start 1 us later
    late_start(1000.0, "start 1 us after the reset's release");
    late_start(3000.0, "start 3 us after the reset's release");

    // Reset in each phase, with the clock stopped where it can be, and running
    reset_in(OFF, 2, 1'b0, 1'b1, "reset_in_off");
    reset_in(BIAS, 10, 1'b0, 1'b1, "reset_in_bias");
    reset_in(CAL, 30, 1'b1, 1'b1, "reset_in_cal");
    reset_in(ACT, 120, 1'b1, 1'b1, "reset_in_active");
    reset_in(OFF, 2, 1'b1, 1'b0, "reset_running_off");
    reset_in(ACT, 60, 1'b0, 1'b0, "reset_running_active");
    window(50, 125, 0, 50 + 125 + 100, pick_offset(), pick_offset(), 8, "window after reset");

    // Run random windows at random phases of the clock
    for (int n = 0; n < RANDOM_WINDOWS; n++) begin
      pick_bias = (pick(0, 3) == 0) ? pick(0, 45) : pick(0, 255);
      pick_cal = (pick(0, 3) == 0) ? pick(0, 65) : pick(0, 255);
      pick_active = (pick(0, 2) == 0) ? 0 : pick(1, 300);
      pick_high = pick(3, ((pick_bias < 40) ? 40 : pick_bias) + ((pick_cal < 60) ? 60 : pick_cal) +
                          ((pick_active == 0) ? 200 : pick_active) + 40);
      window(pick_bias, pick_cal, pick_active, pick_high, pick_offset(), pick_offset(),
             CLK_SEL ? pick(0, 12) : pick(5, 30), "random window", (pick(0, 3) == 0) ? 2 : 0);
    end

    // Count the windows against the requests
    wait_edges(10);
    check("window_count", windows_seen == windows_expected,
          $sformatf("%0d windows began, %0d were requested", windows_seen, windows_expected));
    for (int i = 0; i < tally_size; i++)
      $display("check %s: %0d, %0d failed", tally_name[i], tally_checks[i], tally_failures[i]);
    $display("clock: %s, clk_sel %0d, %0d windows", name, CLK_SEL, windows_seen);
    done = 1'b1;
  end

endmodule

// One clock setting, chosen when compiled: the bench clock, then the oscillator at both ends of its
// range and duty with long and short starts. Each setting runs alone, so that only its own model runs.
module bocrx_seq_tb #(
    parameter int SETTING = 0
);

  localparam int STEP_LIMIT = 1_000_000;

  int failures, checks;
  bit done;

  generate
    case (SETTING)
      0: bocrx_seq_bench #(.CLK_SEL(1'b0), .SEED(20261222), .RANDOM_WINDOWS(300)) bench (
             .failures(failures), .checks(checks), .done(done));
      1: bocrx_seq_bench #(.CLK_SEL(1'b1), .OSC_PERIOD_NS(1.0e3 / 38.0), .OSC_DUTY(0.6), .OSC_START_NS(50.0),
                           .SEED(1301), .RANDOM_WINDOWS(60)) bench (
             .failures(failures), .checks(checks), .done(done));
      2: bocrx_seq_bench #(.CLK_SEL(1'b1), .OSC_PERIOD_NS(1.0e3 / 38.0), .OSC_DUTY(0.4), .OSC_START_NS(5.0),
                           .SEED(1303), .RANDOM_WINDOWS(60)) bench (
             .failures(failures), .checks(checks), .done(done));
      3: bocrx_seq_bench #(.CLK_SEL(1'b1), .OSC_PERIOD_NS(1.0e3 / 70.0), .OSC_DUTY(0.4), .OSC_START_NS(50.0),
                           .SEED(1307), .RANDOM_WINDOWS(60)) bench (
             .failures(failures), .checks(checks), .done(done));
      4: bocrx_seq_bench #(.CLK_SEL(1'b1), .OSC_PERIOD_NS(1.0e3 / 70.0), .OSC_DUTY(0.6), .OSC_START_NS(1.0),
                           .SEED(1319), .RANDOM_WINDOWS(60)) bench (
             .failures(failures), .checks(checks), .done(done));
      default: bocrx_seq_bench #(.CLK_SEL(1'b1), .OSC_PERIOD_NS(1.0e3 / 53.0), .OSC_DUTY(0.5),
                                 .OSC_START_NS(23.0), .SEED(1321), .RANDOM_WINDOWS(60)) bench (
             .failures(failures), .checks(checks), .done(done));
    endcase
  endgenerate

  // Wait for the bench, by a count of 10 ns steps
  initial begin
    int step;
    for (step = 0; step < STEP_LIMIT && !done; step++) #10.0;
    if (!done) $display("FAIL watchdog: bench still running after %0d steps of 10 ns", STEP_LIMIT);
    $display("failures = %0d", failures + (done ? 0 : 1));
    $display("checks = %0d", checks + 1);
    $finish;
  end

endmodule
