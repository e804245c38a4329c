module inv_chain_clear_r (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6;

  INVx2_ASAP7_75t_R g1 (.A(a), .Y(n1));
  INVx2_ASAP7_75t_R g2 (.A(n1), .Y(n2));
  INVx2_ASAP7_75t_R g3 (.A(n2), .Y(n3));
  INVx2_ASAP7_75t_R g4 (.A(n3), .Y(n4));
  INVx2_ASAP7_75t_R g5 (.A(n4), .Y(n5));
  INVx2_ASAP7_75t_R g6 (.A(n5), .Y(n6));
  INVx2_ASAP7_75t_R g7 (.A(n6), .Y(y));
endmodule
