// Two resettable C-elements in a chain, with no loop
module no_ring (RESET_B, OUT);
  input RESET_B;
  output OUT;
  wire reset_buffered, high, c0;

  atoll_buf_1 reset_root (.A(RESET_B), .Y(reset_buffered));
  atoll_tiehi_1 tie (.HI(high));
  atoll_c2r_1 stage_0 (.A(high), .B(high), .RESET_B(reset_buffered), .Q(c0));
  atoll_c2r_1 stage_1 (.A(c0), .B(high), .RESET_B(reset_buffered), .Q(OUT));
endmodule
