module majority_parity (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire majority,
    output wire parity
);

    assign majority = (a & b) | (b & c) | (a & c);
    assign parity = a ^ b ^ c;

endmodule
