// Gated latch design

module gated (
    input  clk,
    input  en,
    input  d,
    output q
);

  wire clk_buffered, gclk, d_buffered, q_latched;

  // clock through the gate
  sg13g2_buf_1 clock_buffer (.A(clk), .X(clk_buffered));
  sg13g2_lgcp_1 gate (.CLK(clk_buffered), .GATE(en), .GCLK(gclk));

  // data through the latch
  sg13g2_buf_1 data_buffer (.A(d), .X(d_buffered));
  sg13g2_dlhq_1 latch (.D(d_buffered), .GATE(gclk), .Q(q_latched));
  sg13g2_buf_1 output_buffer (.A(q_latched), .X(q));

endmodule
