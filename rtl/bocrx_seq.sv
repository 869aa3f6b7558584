// Echo-window sequencer

module bocrx_seq (
    input  logic        clk,
    input  logic        clk_osc,
    input  logic        clk_sel,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  bias_cycles,
    input  logic [7:0]  cal_cycles,
    input  logic [15:0] active_cycles,
    output logic [1:0]  phase,
    output logic        bias_en,
    output logic        amp_en,
    output logic        conn,
    output logic        hold,
    output logic        cal,
    output logic        osc_en,
    output logic        clk_macro
);

  localparam logic [7:0] MIN_BIAS = 8'd40;
  localparam logic [7:0] MIN_CAL  = 8'd60;

  typedef enum logic [2:0] {
    OFF       = 3'd0,
    BIAS      = 3'd1,
    CALIBRATE = 3'd2,
    ACTIVE    = 3'd3,
    RELEASE   = 3'd4
  } state_t;

  state_t      state, state_next;
  logic [15:0] count, count_next;
  logic        armed, armed_next;
  logic        idle, idle_next;
  logic [1:0]  phase_left, phase_left_next;

  logic [7:0]  bias_taken, cal_taken;
  logic [15:0] active_taken;
  logic [15:0] bias_length, cal_length;

  // Select the clock
  // clk_sel may change only while rst_n is low, so the select never cuts a clock phase short.
  logic clk_seq;

  assign clk_seq   = clk_sel ? clk_osc : clk;
  assign clk_macro = clk_seq;

  // Synchronise the reset release and the window request
  // rst_n clears everything at once, with or without a clock, and is let go two clock edges later.
  // start comes from the meter's controller with no relation to the clock, so it passes two flops first.
  logic rst_meta_n, rst_sync_n;
  logic start_meta, start_sync;

  always_ff @(posedge clk_seq or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // They clear to 1, so that a start held high through a reset counts as the request already served:
  // a new window needs start seen low first.
  always_ff @(posedge clk_seq or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      start_meta <= 1'b1;
      start_sync <= 1'b1;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
    end
  end

  // Enable the oscillator
  // It runs from the reset release until the request is armed in Off, and again from start rising
  // until the window has ended and start has been seen low. start enables it directly, because
  // without a clock no flop can see start.
  assign osc_en = clk_sel & rst_n & (start | ~idle);

  // Take the counts while in Off, clamped to their minimum
  // The controller may write them at any time in Off; a window keeps the counts it took.
  always_ff @(posedge clk_seq or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      bias_taken   <= MIN_BIAS;
      cal_taken    <= MIN_CAL;
      active_taken <= 16'd0;
    end else if (state == OFF) begin
      bias_taken   <= (bias_cycles < MIN_BIAS) ? MIN_BIAS : bias_cycles;
      cal_taken    <= (cal_cycles  < MIN_CAL)  ? MIN_CAL  : cal_cycles;
      active_taken <= active_cycles;
    end
  end

  assign bias_length = {8'd0, bias_taken};
  assign cal_length  = {8'd0, cal_taken};

  // Next state
  always_comb begin
    state_next      = state;
    count_next      = count + 16'd1;
    armed_next      = armed | ~start_sync;
    phase_left_next = phase_left;

    case (state)
      OFF: begin
        count_next = 16'd0;
        if (start_sync && armed) begin
          state_next = BIAS;
          armed_next = 1'b0;
        end
      end

      BIAS: begin
        if (!start_sync) begin
          state_next = OFF;
          count_next = 16'd0;
        end else if (count >= bias_length - 16'd1) begin
          state_next = CALIBRATE;
          count_next = 16'd0;
        end
      end

      CALIBRATE: begin
        if (!start_sync) begin
          state_next      = RELEASE;
          phase_left_next = 2'd2;
        end else if (count >= cal_length - 16'd1) begin
          state_next = ACTIVE;
          count_next = 16'd0;
        end
      end

      ACTIVE: begin
        if (!start_sync || (active_taken != 16'd0 && count >= active_taken - 16'd1)) begin
          state_next      = RELEASE;
          phase_left_next = 2'd3;
        end
      end

      RELEASE: begin
        state_next = OFF;
        count_next = 16'd0;
      end

      default: begin
        state_next = OFF;
        count_next = 16'd0;
      end
    endcase

    // Go idle in Off once start has been seen low, and wake when a window begins
    idle_next = (state == OFF) && (state_next == OFF) && (idle || !start_sync);
  end

  // State and counters
  always_ff @(posedge clk_seq or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state      <= OFF;
      count      <= 16'd0;
      armed      <= 1'b0;
      idle       <= 1'b0;
      phase_left <= 2'd0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      armed      <= armed_next;
      idle       <= idle_next;
      phase_left <= phase_left_next;
    end
  end

  // Registered controls
  // RELEASE opens conn one cycle before hold rises and the enables fall, and reports the phase it left.
  always_ff @(posedge clk_seq or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      phase   <= 2'd0;
      bias_en <= 1'b0;
      amp_en  <= 1'b0;
      conn    <= 1'b0;
      hold    <= 1'b1;
      cal     <= 1'b0;
    end else begin
      case (state_next)
        BIAS: begin
          phase <= 2'd1; bias_en <= 1'b1; amp_en <= 1'b0; conn <= 1'b0; hold <= 1'b1; cal <= 1'b0;
        end
        CALIBRATE: begin
          phase <= 2'd2; bias_en <= 1'b1; amp_en <= 1'b1; conn <= 1'b1; hold <= 1'b0; cal <= 1'b1;
        end
        ACTIVE: begin
          phase <= 2'd3; bias_en <= 1'b1; amp_en <= 1'b1; conn <= 1'b1; hold <= 1'b0; cal <= 1'b0;
        end
        RELEASE: begin
          phase <= phase_left_next; bias_en <= 1'b1; amp_en <= 1'b1; conn <= 1'b0; hold <= 1'b0; cal <= 1'b0;
        end
        default: begin
          phase <= 2'd0; bias_en <= 1'b0; amp_en <= 1'b0; conn <= 1'b0; hold <= 1'b1; cal <= 1'b0;
        end
      endcase
    end
  end

endmodule
