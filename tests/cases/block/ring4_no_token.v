// Four-stage ring whose stages all reset to 0
module ring4_no_token (RESET_B, OUT);
  input RESET_B;
  output OUT;
  wire reset_buffered, c0, c1, c2, c3, ack0, ack1, ack2;
  wire ack3;

  atoll_buf_1 reset_root (.A(RESET_B), .Y(reset_buffered));
  atoll_inv_1 ack_0 (.A(c1), .Y(ack0));
  atoll_c2r_1 ring_0 (.A(c3), .B(ack0), .RESET_B(reset_buffered), .Q(c0));
  atoll_inv_1 ack_1 (.A(c2), .Y(ack1));
  atoll_c2r_1 ring_1 (.A(c0), .B(ack1), .RESET_B(reset_buffered), .Q(c1));
  atoll_inv_1 ack_2 (.A(c3), .Y(ack2));
  atoll_c2r_1 ring_2 (.A(c1), .B(ack2), .RESET_B(reset_buffered), .Q(c2));
  atoll_inv_1 ack_3 (.A(c0), .Y(ack3));
  atoll_c2r_1 ring_3 (.A(c2), .B(ack3), .RESET_B(reset_buffered), .Q(c3));
  atoll_buf_1 out (.A(c3), .Y(OUT));
endmodule
