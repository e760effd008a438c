module top(a, y);
  input a;
  wire a;
  output y;
  wire y;
  case_inv _0_ (
    .A(a),
    .Y(y)
  );
endmodule
