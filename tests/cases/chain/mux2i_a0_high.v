module mux2i_a0_high (in, out);
  input in;
  output out;
  wire middle;

  sky130_fd_sc_hd__mux2i_1 first (.A0(1'b1), .A1(in), .S(1'b1), .Y(middle));
  sky130_fd_sc_hd__mux2i_1 second (.A0(1'b1), .A1(middle), .S(1'b1), .Y(out));
endmodule
