module top (in, out1, out2);
  input in;
  output out1, out2;
  wire n1;
  sg13g2_buf_8 u1 (.A(in), .X(n1));
  sg13g2_buf_1 u2 (.A(n1), .X(out1));
  sg13g2_buf_1 u3 (.A(n1), .X(out2));
endmodule
