// Mapping design: a latch transparent while clk is high, a flop with an
// active-low asynchronous reset, and an instantiated clock gate

module map_latch_gate (
    input  logic clk,
    input  logic en,
    input  logic d,
    input  logic rst_n,
    output logic q,
    output logic qf,
    output logic gclk
);

  // latch
  always_latch
    if (clk) q = d;

  // flop with asynchronous reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) qf <= 1'b0;
    else qf <= d;

  // clock gate
  sg13g2_lgcp_1 gate (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(en)
  );

endmodule
