module crowd (a, y);
  input a;
  output y;
  wire b, c, d, e;

  INV_X1 inverter1 (.A(a), .Y(b));
  INV_X2 inverter2 (.A(b), .Y(c));
  INV_X2 inverter3 (.A(c), .Y(d));
  INV_X2 inverter4 (.A(d), .Y(e));
  INV_X2 inverter5 (.A(e), .Y(y));
endmodule
