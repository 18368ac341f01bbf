* quad_hybrid, a stand-in model view of plain R and C
.subckt quad_hybrid p1 p2 p3 p4 vss
Rthrough p1 p2 20
Ccoupled p1 p4 30f
Risolated p2 p3 200
Cisolated p4 p3 10f
C1 p1 vss 5f
C2 p2 vss 5f
C3 p3 vss 5f
C4 p4 vss 5f
.ends quad_hybrid
