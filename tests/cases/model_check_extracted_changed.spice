* quad_hybrid, the ladder copy with its coupling capacitor at 45 fF instead of 30 fF
.subckt quad_hybrid p1 p2 p3 p4 vss
Rt0 p1 t1 10
Rt1 t1 p2 10
Ccoupled p1 p4 45f
Ri0 p2 i1 100
Ri1 i1 p3 100
Cisolated p4 p3 10f
C1 p1 vss 5f
C2 p2 vss 5f
C3 p3 vss 5f
C4 p4 vss 5f
.ends quad_hybrid
