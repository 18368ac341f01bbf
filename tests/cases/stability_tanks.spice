* Two parallel RLC tanks near 22.5 GHz. The corner header sets each tank's resistor (r_a, r_b) and the
* extra resistor across it (x_a, x_b).
.subckt tank top params: r=200 x=1e12
R1 b1 0 {r}
Rx b1 0 {x}
L1 b1 0 100p
C1 b1 0 500f
Rtop b1 top 10
.ends tank
Xbranch_a a tank r={r_a} x={x_a}
Xbranch_b b tank r={r_b} x={x_b}
Ra a 0 1meg
Rb b 0 1meg
