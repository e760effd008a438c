module kit_pair(a, y, z);
  input a;
  wire a;
  output y;
  wire y;
  output z;
  wire z;
  wire n;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .B(1'h1),
    .Y(n)
  );
  sg13g2_inv_8 _1_ (
    .A(n),
    .Y(y)
  );
  assign z = n;
endmodule
