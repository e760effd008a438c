(* blackbox *)
module case_hold (
    input  wire d,
    output wire q
);
endmodule

module foreign_cell (
    input  wire a,
    input  wire b,
    output wire y
);

    wire held;

    case_hold hold (
        .d(a),
        .q(held)
    );

    assign y = ~(held & b);

endmodule
