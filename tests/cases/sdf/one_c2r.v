// One resettable C-element, each pin on a port of its own
module one_c2r (A, B, RESET_B, Q);
  input A, B, RESET_B;
  output Q;

  atoll_c2r_1 cell (.A(A), .B(B), .RESET_B(RESET_B), .Q(Q));
endmodule
