module ring (reset_b, Y1, Y2, Y3, all_equal, lead, tied_low, tied_high);
  input reset_b;
  output Y1, Y2, Y3, all_equal, lead, tied_low, tied_high;
  wire reset_b_buffered, Y2_B, Y3_B, hi, lo;

  // reset
  BUF_X4 reset_buffer (.A(reset_b), .Y(reset_b_buffered));

  // ring
  C2R c1 (.A(Y3_B), .B(Y2_B), .RESET_B(reset_b_buffered), .Y(Y1));
  C2R c2 (.A(Y1), .B(Y3_B), .RESET_B(reset_b_buffered), .Y(Y2));
  C2R c3 (.A(Y2), .B(Y1), .RESET_B(reset_b_buffered), .Y(Y3));
  INV_X1 invert_y2 (.A(Y2), .Y(Y2_B));
  INV_X1 invert_y3 (.A(Y3), .Y(Y3_B));

  // release 2 cells watching the ring: the stages pass through 111 and 000 once a cycle,
  // so both toggle once a cycle
  C3 watch_all (.A(Y1), .B(Y2), .C(Y3), .RESET_B(reset_b_buffered), .Y(all_equal));
  C2P watch_lead (.A(Y3), .P(Y1), .RESET_B(reset_b_buffered), .Y(lead));

  // tie cell, kept off the ring because a C-element with a tied input moves at most once
  TIE tie (.HI(hi), .LO(lo));
  INV_X1 invert_hi (.A(hi), .Y(tied_low));
  INV_X1 invert_lo (.A(lo), .Y(tied_high));
endmodule
