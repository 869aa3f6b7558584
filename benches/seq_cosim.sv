// Sequencer wrapper for ngspice d_cosim

// A precision of 10 ps: when ngspice retracts a time step after the free-running oscillator's edge
// has reached the logic, the logic is a few ps ahead of the analog time, and the co-simulation reports
// a time reversal for any step larger than one tick. The logic has no delays of its own.
`timescale 1ns / 10ps

module seq_cosim (
    input  logic [4:0]  controls,
    input  logic [31:0] counts,
    output logic [8:0]  out_vec
);

  logic [1:0] phase;
  logic       bias_en, amp_en, conn, hold, cal, osc_en, clk_macro;

  // Unpack inputs: clk clk_osc clk_sel rst_n start
  // Icarus's d_cosim bridge misplaces bits of a port wider than 32, so the counts travel in a port of their own.
  bocrx_seq sequencer (
      .clk          (controls[4]),
      .clk_osc      (controls[3]),
      .clk_sel      (controls[2]),
      .rst_n        (controls[1]),
      .start        (controls[0]),
      .bias_cycles  (counts[31:24]),
      .cal_cycles   (counts[23:16]),
      .active_cycles(counts[15:0]),
      .phase        (phase),
      .bias_en      (bias_en),
      .amp_en       (amp_en),
      .conn         (conn),
      .hold         (hold),
      .cal          (cal),
      .osc_en       (osc_en),
      .clk_macro    (clk_macro)
  );

  // Pack outputs: clk_macro osc_en phase[1:0] bias_en amp_en conn hold cal
  assign out_vec = {clk_macro, osc_en, phase, bias_en, amp_en, conn, hold, cal};

endmodule
