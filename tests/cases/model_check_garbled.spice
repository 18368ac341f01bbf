* quad_hybrid, the stand-in with its .subckt line lost
Rthrough p1 p2 20
Ccoupled p1 p4 30f
Risolated p2 p3 200
Cisolated p4 p3 10f
.ends quad_hybrid
