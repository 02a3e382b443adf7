// One C-element whose power OpenSTA reports over a full cycle of A and B
module top (a, b, q);
  input a, b;
  output q;
  atoll_c2_1 u1 (.A(a), .B(b), .Q(q));
endmodule
