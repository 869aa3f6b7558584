// Sequencer reset test

`timescale 1ns / 1ps

// One start of the inputs, with its own sequencer
module bocrx_seq_reset_case #(
    parameter int CASE = 0,
    parameter int SEED = 1,
    parameter bit CLK_SEL = 1'b0
) (
    output int unknown,
    output int instants,
    output bit done
);

  localparam real PERIOD = 20.0;

  logic        clk;
  logic        rst_n;
  logic        start;
  logic [7:0]  bias_cycles;
  logic [7:0]  cal_cycles;
  logic [15:0] active_cycles;
  logic [1:0]  phase;
  logic        bias_en, amp_en, conn, hold, cal, osc_en, clk_macro;
  logic        clk_osc;
  logic        clk_sel = CLK_SEL;

  integer seed = SEED;

  bocrx_seq sequencer (
      .clk(clk), .clk_osc(clk_osc), .clk_sel(clk_sel), .rst_n(rst_n), .start(start),
      .bias_cycles(bias_cycles), .cal_cycles(cal_cycles), .active_cycles(active_cycles),
      .phase(phase), .bias_en(bias_en), .amp_en(amp_en), .conn(conn), .hold(hold), .cal(cal),
      .osc_en(osc_en), .clk_macro(clk_macro)
  );

  // Oscillator at 70 MHz and 40 % duty, first rising edge 20 ns after osc_en
  // Its output keeps the case's starting value until osc_en is first known, then stops only low.
  initial begin
    wait (osc_en === 1'b0 || osc_en === 1'b1);
    forever begin
      clk_osc = 1'b0;
      wait (osc_en === 1'b1);
      #20.0;
      while (osc_en === 1'b1) begin
        clk_osc = 1'b1;
        #5.714;
        clk_osc = 1'b0;
        #8.572;
      end
    end
  end

  // Clock on a 10 ns grid while clk_run is set
  bit clk_run = 1'b0;

  initial forever begin
    #(PERIOD / 2.0);
    if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // Count unknown output bits at one instant
  // clk_macro counts when the clock that it selects is known.
  task automatic look(input string where);
    int bits;
    logic [7:0] outputs;
    outputs = {phase, bias_en, amp_en, conn, hold, cal, osc_en};
    bits = 0;
    for (int i = 0; i < 8; i++) if ($isunknown(outputs[i])) bits++;
    if ($isunknown(clk_macro) && !$isunknown(clk_sel) && !$isunknown(clk_sel ? clk_osc : clk)) bits++;
    instants++;
    if (bits != 0) begin
      unknown += bits;
      $display("case %0d, clk_sel %0d: %0d output bits unknown %s at %0.3f ns (phase %b bias_en %b amp_en %b conn %b hold %b cal %b osc_en %b clk_macro %b)",
               CASE, CLK_SEL, bits, where, $realtime, phase, bias_en, amp_en, conn, hold, cal, osc_en, clk_macro);
    end
  endtask

  // Random input values
  task automatic scramble();
    start = $random(seed);
    bias_cycles = $random(seed);
    cal_cycles = $random(seed);
    active_cycles = $random(seed);
  endtask

  // Watch under reset, then after release with known inputs
  task automatic hold_and_release(input bit start_level);
    #0.001;
    look("when rst_n fell");
    repeat (20) begin
      #7.0;
      look("with rst_n low");
    end
    clk_sel = CLK_SEL;
    start = start_level;
    bias_cycles = 8'd45;
    cal_cycles = 8'd62;
    active_cycles = 16'd20;
    if (!clk_run) begin
      #3.0;
      clk_run = 1'b1;
    end
    #(PERIOD * 3 + 3.3);
    look("with rst_n low and the clock running");
    rst_n = 1'b1;
    repeat (250) begin
      #7.0;
      look("after rst_n rose");
    end
    done = 1'b1;
  endtask

  initial begin
    unknown = 0;
    instants = 0;
    done = 1'b0;
    case (CASE)
      // rst_n low from time 0, clock stopped low, inputs unknown
      // rst_n is driven low from its unknown start, as a reset driver does. A variable declared with
      // the value 0 has no edge at time 0, and no simulator runs an asynchronous reset from it.
      0: begin
        clk = 1'b0; rst_n = 1'b0; start = 1'bx; bias_cycles = 'x; cal_cycles = 'x; active_cycles = 'x;
        hold_and_release(1'b0);
      end
      // rst_n low from time 0, clock never driven, inputs floating
      1: begin
        rst_n = 1'b0; start = 1'bz; bias_cycles = 'z; cal_cycles = 'z; active_cycles = 'z;
        hold_and_release(1'b1);
      end
      // rst_n low from time 0, clock running, random inputs
      2: begin
        clk = 1'b0; clk_run = 1'b1; rst_n = 1'b0;
        scramble();
        hold_and_release(1'b1);
      end
      // rst_n unknown and the clock running on unknown inputs, then rst_n
      3: begin
        clk = 1'b0; clk_run = 1'b1; rst_n = 1'bx; start = 1'bx; bias_cycles = 'x; cal_cycles = 'x;
        active_cycles = 'x;
        #(200.0 + ($random(seed) & 16'hffff) * 0.001);
        rst_n = 1'b0;
        hold_and_release(1'b0);
      end
      // rst_n high on random inputs with the clock running, then the clock stopped and rst_n
      4: begin
        clk = 1'b0; clk_run = 1'b1; rst_n = 1'b1;
        repeat (30) begin
          scramble();
          #(($random(seed) & 16'hffff) * 0.001);
        end
        clk_run = 1'b0;
        #(($random(seed) & 16'hffff) * 0.001);
        rst_n = 1'b0;
        hold_and_release(1'b0);
      end
      // rst_n floating, clock stopped high, inputs floating, then rst_n
      5: begin
        clk = 1'b1; rst_n = 1'bz; start = 1'bz; bias_cycles = 'z; cal_cycles = 'z; active_cycles = 'z;
        #(50.0 + ($random(seed) & 16'hffff) * 0.001);
        rst_n = 1'b0;
        hold_and_release(1'b1);
      end
      // Clock unknown and stopped, rst_n high, random inputs, then rst_n
      6: begin
        clk = 1'bx; rst_n = 1'b1;
        scramble();
        #(10.0 + ($random(seed) & 16'hffff) * 0.001);
        rst_n = 1'b0;
        hold_and_release(1'b1);
      end
      // A running window with known inputs, then rst_n at a random phase of the clock
      7: begin
        clk = 1'b0; clk_run = 1'b1; rst_n = 1'b0; start = 1'b0; bias_cycles = 8'd40; cal_cycles = 8'd60;
        active_cycles = 16'd0;
        #100.0;
        rst_n = 1'b1;
        #60.0;
        start = 1'b1;
        #(1500.0 + ($random(seed) & 16'hffff) * 0.001);
        rst_n = 1'b0;
        hold_and_release(1'b1);
      end
      // clk_sel unknown, then the other clock, then its own, all under reset with both clocks running
      8: begin
        clk = 1'b0; clk_run = 1'b1; rst_n = 1'b0; clk_sel = 1'bx;
        scramble();
        #(30.0 + ($random(seed) & 16'hffff) * 0.001);
        clk_sel = !CLK_SEL;
        #(30.0 + ($random(seed) & 16'hffff) * 0.001);
        hold_and_release(1'b0);
      end
      // rst_n low at time 0 for one instant only, clock stopped, inputs unknown
      default: begin
        clk = 1'b0; rst_n = 1'b0; start = 1'bx; bias_cycles = 'x; cal_cycles = 'x; active_cycles = 'x;
        #0.001;
        look("1 ps after time 0");
        rst_n = 1'b1;
        #1.0;
        rst_n = 1'b0;
        hold_and_release(1'b0);
      end
    endcase
  end

endmodule

// Every case side by side
module bocrx_seq_reset_tb;

  localparam int CASES = 10;
  localparam int STEP_LIMIT = 10_000;

  // Every case with each clock: the bench clock, then the oscillator
  int unknown [2 * CASES];
  int instants [2 * CASES];
  bit done [2 * CASES];

  genvar n;
  generate
    for (n = 0; n < CASES; n++) begin : cases
      bocrx_seq_reset_case #(.CASE(n), .SEED(7919 * (n + 1)), .CLK_SEL(1'b0)) bench_clock (
          .unknown(unknown[n]), .instants(instants[n]), .done(done[n]));
      bocrx_seq_reset_case #(.CASE(n), .SEED(7927 * (n + 1)), .CLK_SEL(1'b1)) oscillator (
          .unknown(unknown[CASES + n]), .instants(instants[CASES + n]), .done(done[CASES + n]));
    end
  endgenerate

  // Wait for every case, by a count of 10 ns steps
  initial begin
    int all_done, unknown_outputs, instant_count;
    for (int step = 0; step < STEP_LIMIT; step++) begin
      #10.0;
      all_done = 1;
      for (int i = 0; i < 2 * CASES; i++) if (!done[i]) all_done = 0;
      if (all_done) break;
    end
    unknown_outputs = 0;
    instant_count = 0;
    for (int i = 0; i < 2 * CASES; i++) begin
      if (!done[i]) begin
        $display("case %0d with clk_sel %0d did not finish", i % CASES, i / CASES);
        $fatal(1, "reset test stopped at its step limit");
      end
      unknown_outputs += unknown[i];
      instant_count += instants[i];
    end
    for (int state = 0; state < 2; state++) begin
      int state_unknown, state_instants;
      state_unknown = 0;
      state_instants = 0;
      for (int i = state * CASES; i < (state + 1) * CASES; i++) begin
        state_unknown += unknown[i];
        state_instants += instants[i];
      end
      $display("clk_sel %0d: %0d instants, %0d unknown output bits", state, state_instants, state_unknown);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("instants = %0d", instant_count);
    $finish;
  end

endmodule
