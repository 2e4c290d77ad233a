// Two stages: a flop and one buffer, for the deck writer's test

module two_stage (
    input  clk,
    input  rst_n,
    input  d,
    output x
);

  wire q;

  sg13g2_dfrbp_2 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
  sg13g2_buf_2 stage (.A(q), .X(x));

endmodule
