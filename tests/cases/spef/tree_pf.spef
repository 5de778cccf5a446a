// A branching RLC net in picofarads, ohms and henries. tree_ff.spef and tree_kohm.spef hold the
// same net in other units.
*SPEF "IEEE 1481-1998"
*DESIGN "tree"
*DATE ""
*VENDOR "icorra"
*PROGRAM "icorra"
*VERSION ""
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET tree 0.0155
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 0.002
2 tree:1 0.005
3 tree:2 0.004
4 u2:A 0.003
5 u3:A 0.0015
*RES
1 u1:Y tree:1 40
2 tree:1 tree:2 60
3 tree:2 tree:3 80
4 tree:1 u3:A 120
*INDUC
1 tree:3 u2:A 2e-10
*END
