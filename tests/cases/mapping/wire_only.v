module wire_only (
    input  wire a,
    output wire y
);

    assign y = a;

endmodule
