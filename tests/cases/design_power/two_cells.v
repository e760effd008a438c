module two_cells(a, b, y, z);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output z;
  wire z;
  case_nand2 _0_ (
    .A(a),
    .B(b),
    .Y(z)
  );
  case_inv _1_ (
    .A(a),
    .Y(y)
  );
endmodule
