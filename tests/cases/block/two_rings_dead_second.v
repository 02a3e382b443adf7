// A ring with one token, then a ring whose stages all reset to 0
module two_rings_dead_second (RESET_B, OUT);
  input RESET_B;
  output OUT;
  wire reset_buffered, live_c0, live_c1, live_c2, live_c3, live_ack0, live_a0_n, live_b0_n;
  wire live_q0_n, live_ack1, live_ack2, live_ack3, dead_c0, dead_c1, dead_c2, dead_c3;
  wire dead_ack0, dead_ack1, dead_ack2, dead_ack3;

  atoll_buf_1 reset_root (.A(RESET_B), .Y(reset_buffered));
  atoll_inv_1 live_ack_0 (.A(live_c1), .Y(live_ack0));
  atoll_inv_1 live_wrap_a_0 (.A(live_c3), .Y(live_a0_n));
  atoll_inv_1 live_wrap_b_0 (.A(live_ack0), .Y(live_b0_n));
  atoll_c2r_1 live_ring_0 (.A(live_a0_n), .B(live_b0_n), .RESET_B(reset_buffered), .Q(live_q0_n));
  atoll_inv_1 live_wrap_q_0 (.A(live_q0_n), .Y(live_c0));
  atoll_inv_1 live_ack_1 (.A(live_c2), .Y(live_ack1));
  atoll_c2r_1 live_ring_1 (.A(live_c0), .B(live_ack1), .RESET_B(reset_buffered), .Q(live_c1));
  atoll_inv_1 live_ack_2 (.A(live_c3), .Y(live_ack2));
  atoll_c2r_1 live_ring_2 (.A(live_c1), .B(live_ack2), .RESET_B(reset_buffered), .Q(live_c2));
  atoll_inv_1 live_ack_3 (.A(live_c0), .Y(live_ack3));
  atoll_c2r_1 live_ring_3 (.A(live_c2), .B(live_ack3), .RESET_B(reset_buffered), .Q(live_c3));
  atoll_inv_1 dead_ack_0 (.A(dead_c1), .Y(dead_ack0));
  atoll_c2r_1 dead_ring_0 (.A(dead_c3), .B(dead_ack0), .RESET_B(reset_buffered), .Q(dead_c0));
  atoll_inv_1 dead_ack_1 (.A(dead_c2), .Y(dead_ack1));
  atoll_c2r_1 dead_ring_1 (.A(dead_c0), .B(dead_ack1), .RESET_B(reset_buffered), .Q(dead_c1));
  atoll_inv_1 dead_ack_2 (.A(dead_c3), .Y(dead_ack2));
  atoll_c2r_1 dead_ring_2 (.A(dead_c1), .B(dead_ack2), .RESET_B(reset_buffered), .Q(dead_c2));
  atoll_inv_1 dead_ack_3 (.A(dead_c0), .Y(dead_ack3));
  atoll_c2r_1 dead_ring_3 (.A(dead_c2), .B(dead_ack3), .RESET_B(reset_buffered), .Q(dead_c3));
  atoll_buf_1 out (.A(live_c3), .Y(OUT));
endmodule
