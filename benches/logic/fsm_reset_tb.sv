// Reset test of the trim controller from power-up with unknown inputs.
`timescale 1us / 1ns

module fsm_reset_tb;

  localparam real HALF_PERIOD = 500.0;  // 1 kHz clock
  localparam int RESET_CYCLES = 3;
  localparam int RELEASED_CYCLES = 8;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp_out;
  logic [5:0] code;
  logic       code5_n;
  logic       cmp_en;
  logic       cmp_clk;
  logic       done;
  logic       fail;

  int unknown_outputs;
  int outputs_checked;

  ibaref_trim_fsm dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .cmp_out(cmp_out),
      .code   (code),
      .code5_n(code5_n),
      .cmp_en (cmp_en),
      .cmp_clk(cmp_clk),
      .done   (done),
      .fail   (fail)
  );

  // CLOCK
  initial begin
    clk = 1'b0;
    forever #(HALF_PERIOD) clk = ~clk;
  end

  // OUTPUT CHECK
  task automatic check_outputs(input string phase);
    logic [10:0] outputs;
    outputs = {code, code5_n, cmp_en, cmp_clk, done, fail};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
      outputs_checked++;
      if ($isunknown(outputs[bit_index])) unknown_outputs++;
    end
    if ($isunknown(outputs))
      $display("unknown output at %0t (%s): code %b code5_n %b cmp_en %b cmp_clk %b done %b fail %b",
               $time, phase, code, code5_n, cmp_en, cmp_clk, done, fail);
  endtask

  // Every output is checked a quarter period after each clock edge, in both clock phases.
  task automatic check_cycles(input int cycles, input string phase);
    repeat (cycles) begin
      @(posedge clk) #(HALF_PERIOD / 2);
      check_outputs(phase);
      @(negedge clk) #(HALF_PERIOD / 2);
      check_outputs(phase);
    end
  endtask

  // SEQUENCE
  // START and CMP_OUT are unknown from power-up through the reset. At release START is
  // low, as the trim procedure holds it, and CMP_OUT stays unknown because the
  // comparator is off.
  initial begin
    $timeformat(-3, 2, " ms", 0);
    rst_n   = 1'bx;
    start   = 1'bx;
    cmp_out = 1'bx;
    unknown_outputs = 0;
    outputs_checked = 0;

    #(HALF_PERIOD / 2) rst_n = 1'b0;
    check_cycles(RESET_CYCLES, "reset held");

    @(negedge clk) #(HALF_PERIOD / 2);
    start = 1'b0;
    rst_n = 1'b1;
    check_cycles(RELEASED_CYCLES, "after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("outputs_checked = %0d", outputs_checked);
    $finish;
  end

endmodule
