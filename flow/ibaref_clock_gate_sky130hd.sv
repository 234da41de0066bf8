// Clock gate on the kit's integrated clock-gating cell, used by the flow in place of the behavioural latch.
module ibaref_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  sky130_fd_sc_hd__dlclkp_1 icg (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );

endmodule
