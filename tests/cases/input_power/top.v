// One C-element whose input pins' internal power OpenSTA reports
module top (a, b, q);
  input a, b;
  output q;
  atoll_c2_1 u1 (.A(a), .B(b), .Q(q));
endmodule
