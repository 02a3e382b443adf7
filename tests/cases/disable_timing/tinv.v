// One atoll_tinv_1 between ports, so that OpenSTA times its enable and disable arcs from EN
module tinv_disable (A, EN, Y);
  input A;
  input EN;
  output Y;
  atoll_tinv_1 drive (.A(A), .EN(EN), .Y(Y));
endmodule
