module pipeline (reset_b, request1, request2, request3, request4, acknowledge1, acknowledge2, acknowledge3, acknowledge4, Y1_8, Y2_8, Y3_8, Y4_8);
  input reset_b, request1, request2, request3, request4, acknowledge1, acknowledge2, acknowledge3, acknowledge4;
  output Y1_8, Y2_8, Y3_8, Y4_8;
  wire reset_b_buffered1, Y1_1, Y1_2, Y1_3, Y1_4, Y1_5, Y1_6, Y1_7, Y1_2_B, Y1_3_B, Y1_4_B, Y1_5_B, Y1_6_B, Y1_7_B, Y1_8_B;
  wire reset_b_buffered2, Y2_1, Y2_2, Y2_3, Y2_4, Y2_5, Y2_6, Y2_7, Y2_2_B, Y2_3_B, Y2_4_B, Y2_5_B, Y2_6_B, Y2_7_B, Y2_8_B;
  wire reset_b_buffered3, Y3_1, Y3_2, Y3_3, Y3_4, Y3_5, Y3_6, Y3_7, Y3_2_B, Y3_3_B, Y3_4_B, Y3_5_B, Y3_6_B, Y3_7_B, Y3_8_B;
  wire reset_b_buffered4, Y4_1, Y4_2, Y4_3, Y4_4, Y4_5, Y4_6, Y4_7, Y4_2_B, Y4_3_B, Y4_4_B, Y4_5_B, Y4_6_B, Y4_7_B, Y4_8_B;

  // lane 1
  BUF_X4 reset_buffer1 (.A(reset_b), .Y(reset_b_buffered1));
  C2R c1_1 (.A(request1), .B(Y1_2_B), .RESET_B(reset_b_buffered1), .Y(Y1_1));
  C2R c1_2 (.A(Y1_1), .B(Y1_3_B), .RESET_B(reset_b_buffered1), .Y(Y1_2));
  C2R c1_3 (.A(Y1_2), .B(Y1_4_B), .RESET_B(reset_b_buffered1), .Y(Y1_3));
  C2R c1_4 (.A(Y1_3), .B(Y1_5_B), .RESET_B(reset_b_buffered1), .Y(Y1_4));
  C2R c1_5 (.A(Y1_4), .B(Y1_6_B), .RESET_B(reset_b_buffered1), .Y(Y1_5));
  C2R c1_6 (.A(Y1_5), .B(Y1_7_B), .RESET_B(reset_b_buffered1), .Y(Y1_6));
  C2R c1_7 (.A(Y1_6), .B(Y1_8_B), .RESET_B(reset_b_buffered1), .Y(Y1_7));
  C2R c1_8 (.A(Y1_7), .B(acknowledge1), .RESET_B(reset_b_buffered1), .Y(Y1_8));
  INV_X1 invert_y1_2 (.A(Y1_2), .Y(Y1_2_B));
  INV_X1 invert_y1_3 (.A(Y1_3), .Y(Y1_3_B));
  INV_X1 invert_y1_4 (.A(Y1_4), .Y(Y1_4_B));
  INV_X1 invert_y1_5 (.A(Y1_5), .Y(Y1_5_B));
  INV_X1 invert_y1_6 (.A(Y1_6), .Y(Y1_6_B));
  INV_X1 invert_y1_7 (.A(Y1_7), .Y(Y1_7_B));
  INV_X1 invert_y1_8 (.A(Y1_8), .Y(Y1_8_B));

  // lane 2
  BUF_X4 reset_buffer2 (.A(reset_b), .Y(reset_b_buffered2));
  C2R c2_1 (.A(request2), .B(Y2_2_B), .RESET_B(reset_b_buffered2), .Y(Y2_1));
  C2R c2_2 (.A(Y2_1), .B(Y2_3_B), .RESET_B(reset_b_buffered2), .Y(Y2_2));
  C2R c2_3 (.A(Y2_2), .B(Y2_4_B), .RESET_B(reset_b_buffered2), .Y(Y2_3));
  C2R c2_4 (.A(Y2_3), .B(Y2_5_B), .RESET_B(reset_b_buffered2), .Y(Y2_4));
  C2R c2_5 (.A(Y2_4), .B(Y2_6_B), .RESET_B(reset_b_buffered2), .Y(Y2_5));
  C2R c2_6 (.A(Y2_5), .B(Y2_7_B), .RESET_B(reset_b_buffered2), .Y(Y2_6));
  C2R c2_7 (.A(Y2_6), .B(Y2_8_B), .RESET_B(reset_b_buffered2), .Y(Y2_7));
  C2R c2_8 (.A(Y2_7), .B(acknowledge2), .RESET_B(reset_b_buffered2), .Y(Y2_8));
  INV_X1 invert_y2_2 (.A(Y2_2), .Y(Y2_2_B));
  INV_X1 invert_y2_3 (.A(Y2_3), .Y(Y2_3_B));
  INV_X1 invert_y2_4 (.A(Y2_4), .Y(Y2_4_B));
  INV_X1 invert_y2_5 (.A(Y2_5), .Y(Y2_5_B));
  INV_X1 invert_y2_6 (.A(Y2_6), .Y(Y2_6_B));
  INV_X1 invert_y2_7 (.A(Y2_7), .Y(Y2_7_B));
  INV_X1 invert_y2_8 (.A(Y2_8), .Y(Y2_8_B));

  // lane 3
  BUF_X4 reset_buffer3 (.A(reset_b), .Y(reset_b_buffered3));
  C2R c3_1 (.A(request3), .B(Y3_2_B), .RESET_B(reset_b_buffered3), .Y(Y3_1));
  C2R c3_2 (.A(Y3_1), .B(Y3_3_B), .RESET_B(reset_b_buffered3), .Y(Y3_2));
  C2R c3_3 (.A(Y3_2), .B(Y3_4_B), .RESET_B(reset_b_buffered3), .Y(Y3_3));
  C2R c3_4 (.A(Y3_3), .B(Y3_5_B), .RESET_B(reset_b_buffered3), .Y(Y3_4));
  C2R c3_5 (.A(Y3_4), .B(Y3_6_B), .RESET_B(reset_b_buffered3), .Y(Y3_5));
  C2R c3_6 (.A(Y3_5), .B(Y3_7_B), .RESET_B(reset_b_buffered3), .Y(Y3_6));
  C2R c3_7 (.A(Y3_6), .B(Y3_8_B), .RESET_B(reset_b_buffered3), .Y(Y3_7));
  C2R c3_8 (.A(Y3_7), .B(acknowledge3), .RESET_B(reset_b_buffered3), .Y(Y3_8));
  INV_X1 invert_y3_2 (.A(Y3_2), .Y(Y3_2_B));
  INV_X1 invert_y3_3 (.A(Y3_3), .Y(Y3_3_B));
  INV_X1 invert_y3_4 (.A(Y3_4), .Y(Y3_4_B));
  INV_X1 invert_y3_5 (.A(Y3_5), .Y(Y3_5_B));
  INV_X1 invert_y3_6 (.A(Y3_6), .Y(Y3_6_B));
  INV_X1 invert_y3_7 (.A(Y3_7), .Y(Y3_7_B));
  INV_X1 invert_y3_8 (.A(Y3_8), .Y(Y3_8_B));

  // lane 4
  BUF_X4 reset_buffer4 (.A(reset_b), .Y(reset_b_buffered4));
  C2R c4_1 (.A(request4), .B(Y4_2_B), .RESET_B(reset_b_buffered4), .Y(Y4_1));
  C2R c4_2 (.A(Y4_1), .B(Y4_3_B), .RESET_B(reset_b_buffered4), .Y(Y4_2));
  C2R c4_3 (.A(Y4_2), .B(Y4_4_B), .RESET_B(reset_b_buffered4), .Y(Y4_3));
  C2R c4_4 (.A(Y4_3), .B(Y4_5_B), .RESET_B(reset_b_buffered4), .Y(Y4_4));
  C2R c4_5 (.A(Y4_4), .B(Y4_6_B), .RESET_B(reset_b_buffered4), .Y(Y4_5));
  C2R c4_6 (.A(Y4_5), .B(Y4_7_B), .RESET_B(reset_b_buffered4), .Y(Y4_6));
  C2R c4_7 (.A(Y4_6), .B(Y4_8_B), .RESET_B(reset_b_buffered4), .Y(Y4_7));
  C2R c4_8 (.A(Y4_7), .B(acknowledge4), .RESET_B(reset_b_buffered4), .Y(Y4_8));
  INV_X1 invert_y4_2 (.A(Y4_2), .Y(Y4_2_B));
  INV_X1 invert_y4_3 (.A(Y4_3), .Y(Y4_3_B));
  INV_X1 invert_y4_4 (.A(Y4_4), .Y(Y4_4_B));
  INV_X1 invert_y4_5 (.A(Y4_5), .Y(Y4_5_B));
  INV_X1 invert_y4_6 (.A(Y4_6), .Y(Y4_6_B));
  INV_X1 invert_y4_7 (.A(Y4_7), .Y(Y4_7_B));
  INV_X1 invert_y4_8 (.A(Y4_8), .Y(Y4_8_B));
endmodule
