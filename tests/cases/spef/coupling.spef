// tree_ff.spef with a coupling capacitor at tree:2 and one at u3:A written other net first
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
*L_UNIT 1 HENRY

*D_NET tree 16.5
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
6 tree:2 aggressor:3 0.7
7 aggressor:5 u3:A 0.3
*RES
1 u1:Y tree:1 40
2 tree:1 tree:2 60
3 tree:2 tree:3 80
4 tree:1 u3:A 120
*INDUC
1 tree:3 u2:A 2e-10
*END

*D_NET aggressor 1.8
*CONN
*P in I
*P out O
*CAP
1 in 0.4
2 aggressor:3 0.2
3 aggressor:5 0.2
4 out 0.2
5 aggressor:3 tree:2 0.7
6 aggressor:5 u3:A 0.3
*RES
1 in aggressor:3 10
2 aggressor:3 aggressor:5 10
3 aggressor:5 out 10
*END
