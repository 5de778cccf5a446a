module chain(a, b, y);
  input [1:0] a;
  wire [1:0] a;
  input [2:1] b;
  wire [2:1] b;
  output y;
  wire y;
  wire \inv.out ;
  sky130_fd_sc_hd__inv_1 \first.inv  (
    .A(a[0]),
    .Y(\inv.out )
  );
  sky130_fd_sc_hd__nor3_1 _2_ (
    .A(\inv.out ),
    .B(b[1]),
    .C(b[2]),
    .Y(y)
  );
endmodule
