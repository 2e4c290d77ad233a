// Max fanout designs

// ten loads on the latch output, past the kit's default_max_fanout of 8
module fanout_10 (
    input  d,
    input  en,
    output [9:0] y
);

  wire q;

  sg13g2_dlhq_1 latch (.D(d), .GATE(en), .Q(q));
  sg13g2_buf_1 load_0 (.A(q), .X(y[0]));
  sg13g2_buf_1 load_1 (.A(q), .X(y[1]));
  sg13g2_buf_1 load_2 (.A(q), .X(y[2]));
  sg13g2_buf_1 load_3 (.A(q), .X(y[3]));
  sg13g2_buf_1 load_4 (.A(q), .X(y[4]));
  sg13g2_buf_1 load_5 (.A(q), .X(y[5]));
  sg13g2_buf_1 load_6 (.A(q), .X(y[6]));
  sg13g2_buf_1 load_7 (.A(q), .X(y[7]));
  sg13g2_buf_1 load_8 (.A(q), .X(y[8]));
  sg13g2_buf_1 load_9 (.A(q), .X(y[9]));

endmodule

// eight loads, at the limit
module fanout_8 (
    input  d,
    input  en,
    output [7:0] y
);

  wire q;

  sg13g2_dlhq_1 latch (.D(d), .GATE(en), .Q(q));
  sg13g2_buf_1 load_0 (.A(q), .X(y[0]));
  sg13g2_buf_1 load_1 (.A(q), .X(y[1]));
  sg13g2_buf_1 load_2 (.A(q), .X(y[2]));
  sg13g2_buf_1 load_3 (.A(q), .X(y[3]));
  sg13g2_buf_1 load_4 (.A(q), .X(y[4]));
  sg13g2_buf_1 load_5 (.A(q), .X(y[5]));
  sg13g2_buf_1 load_6 (.A(q), .X(y[6]));
  sg13g2_buf_1 load_7 (.A(q), .X(y[7]));

endmodule
