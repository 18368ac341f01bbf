* guard_ring: LVS view, lines merged into nets
.subckt guard_ring vss
.ends guard_ring
