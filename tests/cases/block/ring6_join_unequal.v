// Six-stage ring with a C-element joining a stage that resets to 1 and one that resets to 0
module ring6_join_unequal (RESET_B, JOIN);
  input RESET_B;
  output JOIN;
  wire reset_buffered, c0, c1, c2, c3, c4, c5, ack0;
  wire a0_n, b0_n, q0_n, ack1, ack2, ack3, ack4, ack5;
  wire joined;

  atoll_buf_1 reset_root (.A(RESET_B), .Y(reset_buffered));
  atoll_inv_1 ack_0 (.A(c1), .Y(ack0));
  atoll_inv_1 wrap_a_0 (.A(c5), .Y(a0_n));
  atoll_inv_1 wrap_b_0 (.A(ack0), .Y(b0_n));
  atoll_c2r_1 ring_0 (.A(a0_n), .B(b0_n), .RESET_B(reset_buffered), .Q(q0_n));
  atoll_inv_1 wrap_q_0 (.A(q0_n), .Y(c0));
  atoll_inv_1 ack_1 (.A(c2), .Y(ack1));
  atoll_c2r_1 ring_1 (.A(c0), .B(ack1), .RESET_B(reset_buffered), .Q(c1));
  atoll_inv_1 ack_2 (.A(c3), .Y(ack2));
  atoll_c2r_1 ring_2 (.A(c1), .B(ack2), .RESET_B(reset_buffered), .Q(c2));
  atoll_inv_1 ack_3 (.A(c4), .Y(ack3));
  atoll_c2r_1 ring_3 (.A(c2), .B(ack3), .RESET_B(reset_buffered), .Q(c3));
  atoll_inv_1 ack_4 (.A(c5), .Y(ack4));
  atoll_c2r_1 ring_4 (.A(c3), .B(ack4), .RESET_B(reset_buffered), .Q(c4));
  atoll_inv_1 ack_5 (.A(c0), .Y(ack5));
  atoll_c2r_1 ring_5 (.A(c4), .B(ack5), .RESET_B(reset_buffered), .Q(c5));
  atoll_c2_1 join_stages (.A(c0), .B(c3), .Q(joined));
  atoll_buf_1 join_out (.A(joined), .Y(JOIN));
endmodule
