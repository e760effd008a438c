module top(a, b, y);
  input a;
  input b;
  output y;
  wire _0_;
  \$_AND_  _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  \$_NOT_  _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule
