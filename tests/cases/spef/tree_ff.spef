// tree_pf.spef in femtofarads and microhenries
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
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 UH

*D_NET tree 15.5
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 2
2 tree:1 5
3 tree:2 4
4 u2:A 3
5 u3:A 1.5
*RES
1 u1:Y tree:1 40
2 tree:1 tree:2 60
3 tree:2 tree:3 80
4 tree:1 u3:A 120
*INDUC
1 tree:3 u2:A 0.0002
*END
