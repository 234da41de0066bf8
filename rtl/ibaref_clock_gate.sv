// Latch-based integrated clock gate.
module ibaref_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  logic enable_latched;

  // The latch is transparent while clk is low, so enable may change anywhere in
  // the high phase without cutting a pulse short.
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
