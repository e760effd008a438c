module half(a, b, s, c);
  input a;
  input b;
  output s;
  output c;
  sg13g2_xor2_1 sum (.A(a), .B(b), .X(s));
  sg13g2_and2_1 carry (.A(a), .B(b), .X(c));
endmodule

module pad(a, y);
  input a;
  output y;
endmodule

module adder(a, b, cin, sum, cout);
  input a;
  input b;
  input cin;
  output sum;
  output cout;
  wire s0;
  wire c0;
  wire c1;
  wire na;
  wire nb;
  wire nc;
  half first (.a(a), .b(b), .s(s0), .c(c0));
  half second (.a(s0), .b(cin), .s(sum), .c(c1));
  sg13g2_or2_1 merge (.A(c0), .B(c1), .X(cout));
  sg13g2_inv_1 invert_a (.A(a), .Y(na));
  sg13g2_inv_1 invert_b (.A(b), .Y(nb));
  sg13g2_inv_1 invert_c (.A(cin), .Y(nc));
  pad spare (.a(na), .y());
endmodule
