* emitter_array_8: LVS view, lines merged into nets
.subckt emitter_array_8 c b bias vss
Xq0 c b vss vss npn13G2 Nx=1
Xq1 c b vss vss npn13G2 Nx=1
Xq2 c b vss vss npn13G2 Nx=1
Xq3 c b vss vss npn13G2 Nx=1
Xq4 c b vss vss npn13G2 Nx=1
Xq5 c b vss vss npn13G2 Nx=1
Xq6 c b vss vss npn13G2 Nx=1
Xq7 c b vss vss npn13G2 Nx=1
Xballast_0 b bias vss rppd w=1e-06 l=5.05e-07
.ends emitter_array_8
