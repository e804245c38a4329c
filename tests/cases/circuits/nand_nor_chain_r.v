module nand_nor_chain_r (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6;

  // the chain takes pin A and pin B in turn, sides at the non-controlling level
  NAND2xp33_ASAP7_75t_R g1 (.A(a), .B(1'b1), .Y(n1));
  NOR2xp33_ASAP7_75t_R g2 (.A(n1), .B(1'b0), .Y(n2));
  NAND2xp33_ASAP7_75t_R g3 (.A(1'b1), .B(n2), .Y(n3));
  NOR2xp33_ASAP7_75t_R g4 (.A(1'b0), .B(n3), .Y(n4));
  NAND2xp33_ASAP7_75t_R g5 (.A(n4), .B(1'b1), .Y(n5));
  NOR2xp33_ASAP7_75t_R g6 (.A(n5), .B(1'b0), .Y(n6));
  NAND2xp33_ASAP7_75t_R g7 (.A(1'b1), .B(n6), .Y(y));
endmodule
