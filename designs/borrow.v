// Latch time borrowing: a flop launches through buffers into a latch that is
// transparent while its GATE is high, and the latch's Q is captured by a flop

// six buffers: the data reaches the latch after it opens, and borrows
module borrow (
    input  clk,
    input  clk_n,
    input  rst_n,
    input  d,
    output q
);

  wire q_launch, n1, n2, n3, n4, n5, d_latch, q_latch;

  sg13g2_dfrbp_2 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_launch), .Q_N());
  sg13g2_buf_2 b1 (.A(q_launch), .X(n1));
  sg13g2_buf_2 b2 (.A(n1), .X(n2));
  sg13g2_buf_2 b3 (.A(n2), .X(n3));
  sg13g2_buf_2 b4 (.A(n3), .X(n4));
  sg13g2_buf_2 b5 (.A(n4), .X(n5));
  sg13g2_buf_2 b6 (.A(n5), .X(d_latch));
  sg13g2_dlhq_1 latch (.D(d_latch), .GATE(clk_n), .Q(q_latch));
  sg13g2_dfrbp_2 capture (.CLK(clk), .D(q_latch), .RESET_B(rst_n), .Q(q), .Q_N());

endmodule

// one buffer: the data waits at the closed latch, which passes it when it opens
module borrow_early (
    input  clk,
    input  clk_n,
    input  rst_n,
    input  d,
    output q
);

  wire q_launch, d_latch, q_latch;

  sg13g2_dfrbp_2 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_launch), .Q_N());
  sg13g2_buf_2 b1 (.A(q_launch), .X(d_latch));
  sg13g2_dlhq_1 latch (.D(d_latch), .GATE(clk_n), .Q(q_latch));
  sg13g2_dfrbp_2 capture (.CLK(clk), .D(q_latch), .RESET_B(rst_n), .Q(q), .Q_N());

endmodule
