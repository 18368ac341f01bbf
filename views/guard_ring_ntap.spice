* guard_ring_ntap: LVS view, lines merged into nets
.subckt guard_ring_ntap vcc
.ends guard_ring_ntap
