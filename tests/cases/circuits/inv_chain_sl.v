module inv_chain_sl (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6;

  INVx2_ASAP7_75t_SL g1 (.A(a), .Y(n1));
  INVx2_ASAP7_75t_SL g2 (.A(n1), .Y(n2));
  INVx2_ASAP7_75t_SL g3 (.A(n2), .Y(n3));
  INVx2_ASAP7_75t_SL g4 (.A(n3), .Y(n4));
  INVx2_ASAP7_75t_SL g5 (.A(n4), .Y(n5));
  INVx2_ASAP7_75t_SL g6 (.A(n5), .Y(n6));
  INVx2_ASAP7_75t_SL g7 (.A(n6), .Y(y));
endmodule
