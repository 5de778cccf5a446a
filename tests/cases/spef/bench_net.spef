// A branching met2 and met3 net for the wire bench, to be driven through 500 ohm. Per um, each
// layer at its WIDTH in sky130_fd_sc_hd__nom.tlef has R = RPERSQ / WIDTH and C = CPERSQDIST * WIDTH
// + 2 * EDGECAPACITANCE: met2 0.892857 ohm and 0.0778899 fF, met3 0.156667 ohm and 0.0856899 fF.
// A 200 um met2 trunk in two 100 um sections runs from u1:Y to bench_tree:2, where a 100 um met2
// stub goes to u4:A and via2 (RESISTANCE 3.41 ohm in the same file) rises to met3. There 250 um of
// met3 in two 125 um sections goes to u2:A and 150 um in one section to u3:A. Each section is a pi
// with half its capacitance at either end, and the pins hold no cell capacitance.
*SPEF "IEEE 1481-1998"
*DESIGN "bench_net"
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

*D_NET bench_tree 57.6429
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*I u4:A I
*CAP
1 u1:Y 3.8945
2 bench_tree:1 7.78899
3 bench_tree:2 7.78899
4 u4:A 3.8945
5 bench_tree:3 11.7824
6 bench_tree:4 10.7112
7 u2:A 5.35562
8 u3:A 6.42674
*RES
1 u1:Y bench_tree:1 89.2857
2 bench_tree:1 bench_tree:2 89.2857
3 bench_tree:2 u4:A 89.2857
4 bench_tree:2 bench_tree:3 3.41
5 bench_tree:3 bench_tree:4 19.5833
6 bench_tree:4 u2:A 19.5833
7 bench_tree:3 u3:A 23.5
*END
