module block (a, y);
  input a;
  output y;
  wire b;

  INV_X1 inverter1 (.A(a), .Y(b));
  INV_X2 inverter2 (.A(b), .Y(y));
endmodule
