* One common-emitter stage on npn13G2 with a resistive base feed and an RL collector load, 50 ohm at the output.
* The corner header gives vdd.
.subckt stage in out vcc
Rb in b1 2k
Cb b1 0 20f
XQ1 c1 b1 0 0 npn13G2 Nx=4
Lc vcc c1 200p
Rc vcc c1 300
Cc c1 out 200f
.ends stage
Vcc vcc 0 {vdd}
Vb bias 0 0.88
Xbranch_a bias out vcc stage
Rload out 0 50
