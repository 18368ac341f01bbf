* emitter_array_2, extracted by ustor_quad.extract
.subckt emitter_array_2 c b bias vss
XQ1 c__1 b__1 e__1 vss npn13G2 Nx=1
XQ2 c__2 b__2 e__2 vss npn13G2 Nx=1
XR1 bias b__3 vss rppd w=1e-06 l=5.92e-06 b=0
Rc_feed c c__3 0.38 tc1=0.0032
Rc_1 c__3 c__1 0.71 tc1=0.0032
Rc_2 c__3 c__2 0.71 tc1=0.0032
Rb_feed b b__4 0.38 tc1=0.0032
Rb_1 b__4 b__1 0.93
+ tc1=0.0032
Rb_2 b__4 b__2 0.93 tc1=0.0032
Rb_head b__4 b__3 2.6 tc1=0.0032
Re_1 e__1 vss 0.24 tc1=0.0021
Re_2 e__2 vss 0.24 tc1=0.0021
Cg0 b vss 4.1e-15
Cg1 b__4 vss 3.3e-15
Cg2 c vss 5.2e-15
Cg3 c__3 vss 3.9e-15
Cc0 b__4 c__3 1.7e-15
.ends emitter_array_2
