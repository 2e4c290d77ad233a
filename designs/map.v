// Mapping design: a latch transparent while clk is high, and an instantiated clock gate

module map_latch_gate (
    input  logic clk,
    input  logic en,
    input  logic d,
    output logic q,
    output logic gclk
);

  // latch
  always_latch
    if (clk) q = d;

  // clock gate
  sg13g2_lgcp_1 gate (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(en)
  );

endmodule
