* small: model view of a coupled pair behind a feed line, for the netcompare tests

* Terminal names and element order are unlike the generator's own ladders.
.SUBCKT small__pair top_in bottom_in top_out bottom_out ground
R1 top_in t1 0.5
L1 t1 top_mid 2p
L2 top_mid t2 2p
R2 t2 top_out 0.5
LB bottom_in b1 3p
RB b1 bottom_out 0.7 tc1=1.8m
KTB L1 LB 0.6
C1 top_in ground 1f
C2 bottom_out ground 1f
CX top_mid b1 2f
.ENDS small__pair

.subckt small__feed far near g
L0 near mid 5p
R0 mid far
+ 1.5
C0 far g 3f
.ends

.subckt small a b c vss
Xpair ta tb ua ub vss small__pair
XFEED a ta vss small__feed
Xc1 ua b cap_cmim w=10u
+ l=10u
Xr1 ub vss vss rppd w=2u l=5u
Xq1 c tb vss vss npn13G2 Nx=2 le=0.9u we=70n
Xm1 ub a vss vss sg13_lv_nmos w = 1.5u l = 130n ng=2
.ends small
