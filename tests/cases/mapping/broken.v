module broken (
    input  wire a,
    input  wire b,
    output wire y
);

    // the statement lacks its semicolon
    assign y = a & b

endmodule
