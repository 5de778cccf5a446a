// two inverters joined by the net that icorra wire --layer met1 --length 500 writes with
// --spef-out, whose default pins are driver:Y and load:A
module met1_chain (in, out);
  input in;
  output out;
  wire met1_500um;

  sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(met1_500um));
  sky130_fd_sc_hd__inv_1 load (.A(met1_500um), .Y(out));
endmodule
