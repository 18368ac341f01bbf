* small: LVS view that stops before its .ends
.subckt small a b c vss
XC1 a b cap_cmim w=1e-05 l=1e-05
Xr1 strip vss vss rppd w=2e-06 l=5e-06
Xm1 strip a vss vss sg13_lv_nmos w=1.5e-06 l=1.3e-07 ng=2
Xq1 c strip vss vss npn13G2 nx=2 le=9e-07 we=7e-08
