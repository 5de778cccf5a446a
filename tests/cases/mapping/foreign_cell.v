module foreign_cell(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sky130_fd_sc_hd__and2_1 _2_ (
    .A(a),
    .B(_0_),
    .X(y)
  );
endmodule
