// a net whose *CONN names no output pin, so nothing drives it
*SPEF "IEEE 1481-1998"
*DESIGN "no_driver"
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

*D_NET undriven 6
*CONN
*I u1:A I
*I u2:A I
*CAP
1 u1:A 3
2 u2:A 3
*RES
1 u1:A u2:A 50
*END
