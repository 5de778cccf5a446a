// tree_pf.spef in units of 10 fF, 0.5 kohm and millihenries, with its names mapped, the optional
// attributes of *CONN, a routing confidence and comments
*SPEF "IEEE 1481-1998"
*DESIGN "tree"
*DATE "none"
*VENDOR "icorra"
*PROGRAM "icorra"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 10 PS
*C_UNIT 10 FF
*R_UNIT 0.5 KOHM
*L_UNIT 1 MH

*NAME_MAP
*1 tree
*2 u1
*3 u2
*4 u3

*D_NET *1 1.55 *V 2
*CONN
*I *2:Y O *C 10.5 20.0 *D sky130_fd_sc_hd__inv_1
*I *3:A I *C 110.5 20.0 *L 0.23
*I *4:A I *S 5 6 *L 0.23
*N *1:1 *C 50.0 20.0

*CAP
1 *2:Y 0.2
2 *1:1 0.5   // the trunk's middle
3 *1:2 0.4
4 *3:A 0.3
5 *4:A 0.15

*RES
1 *2:Y *1:1 0.08
2 *1:1 *1:2 0.12
3 *1:2 *1:3 0.16
4 *1:1 *4:A 0.24
*INDUC
1 *1:3 *3:A 2e-7
*END
