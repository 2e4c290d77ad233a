// Shared clock gate: launch and capture flops behind one buffer and one clock gate

module crpr (
    input  clk,
    input  en,
    input  rst_n,
    input  d,
    output q
);

  wire clk_root, gclk, clk_launch, clk_capture, q_launch, d_capture;

  // clock: shared by launch and capture up to the gate's output
  sg13g2_buf_2 root_buffer (.A(clk), .X(clk_root));
  sg13g2_lgcp_1 gate (.CLK(clk_root), .GATE(en), .GCLK(gclk));
  sg13g2_buf_2 launch_buffer (.A(gclk), .X(clk_launch));
  sg13g2_buf_2 capture_buffer (.A(gclk), .X(clk_capture));

  // data: one buffer between the flops
  sg13g2_dfrbp_2 launch (.CLK(clk_launch), .D(d), .RESET_B(rst_n), .Q(q_launch), .Q_N());
  sg13g2_buf_2 data_buffer (.A(q_launch), .X(d_capture));
  sg13g2_dfrbp_2 capture (.CLK(clk_capture), .D(d_capture), .RESET_B(rst_n), .Q(q), .Q_N());

endmodule
