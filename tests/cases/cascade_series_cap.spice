* one cap_cmim in series from p1 to p2, for a hand calculation
.subckt cascade_series p1 p2 vss
Xblock p1 p2 cap_cmim w=10e-6
+ l=10e-6
.ends cascade_series
