Cross-checks of the hybrid analysis
===================================

The hybrid's mode analysis in ``ustor_quad/analysis/hybrid_modes.py`` splits the network into an
even and an odd half circuit with the BCSL at θ = 90 deg and joins the two mode matrices into the
four-port S matrix as equations 6 to 8 of "A W-Band Balanced Power Amplifier Using Broadside
Coupled Strip-Line (BCSL) Coupler in SiGe BiCMOS 0.13-um Technology", section II C, do. Its half
circuits are our own and replace the paper's equations 4 and 5 (doc/hybrid.rst). Each shunt
inductor is a shorted stub modelled as a line, since the paper's section II D builds its inductors
from high-impedance microstrip. We check this analysis against two
simulations of one model-view netlist: a scikit-rf cascade (``ustor_quad/analysis/cascade.py``) and
ngspice sp run through the hybrid_sp bench's own deck at the typical corner.

Every figure in this note was printed by::

   .venv/bin/python -m ustor_quad.analysis.cascade

which runs the ngspice analyses in a temporary folder (``--folder`` keeps them) and took about 17 s
with ``OMP_NUM_THREADS=1``. It exits with 1 while a same-element comparison is outside its limit,
which is the case today (see Misses).

The cascade
-----------

The cascade reads the text that ``Circuit.model_spice`` writes and builds one scikit-rf network
from it.

- A line subcircuit is read as a ladder. From each strip's start node the reader follows R, then
  L, to the next boundary until it reaches the strip's end node. Each section becomes a 2N-port
  with the series matrix R + jωL (the mutual terms from the K cards), each boundary a 2N-port shunt
  of its Maxwell C matrix (half C at the ends, as written). Both are converted with scikit-rf's
  ``y2s`` and ``z2s`` and joined with its 2N-port cascade (``**``).
- A cap_cmim is 55 mohm in series with cap_carea·w·l + 40 aF/um·2(w + l), with the corner's
  cap_carea (1.5 fF/um² at typical).
- An rppd is the resistance of ``kit.rppd_resistance``. Its body capacitance to the third
  terminal is left out.
- A subcircuit with two ports is a plate (``quad_hybrid__plate_o1`` and the like). Its body must be
  exactly one capacitor across those two ports, and each instance becomes a one-port of that
  capacitance from its node to ground.
- The cell is joined with ``skrf.Circuit``: p1 to p4 are 50 ohm ports in that order and vss is
  the ground.
- Ladder resistors are scaled by their tc1 at the chosen temperature. The temperature
  coefficients of the kit devices are not modelled, and both cross-checks run at 27 C, where
  they vanish.

The reader never skips a card. It fails on a card it cannot read (a unit suffix included), an
element other than R, L, K and C in a line subcircuit, a plate subcircuit holding anything but one
capacitor across its two ports, a plate instance on vss, a cell card other than an X of cap_cmim,
rppd, a line or a plate subcircuit, a kit device with parameters other than w and l, a missing or
unused ``.subckt``, R and L cards that do not form one chain per strip, a K across sections, a C off
a section boundary and a missing file.

Limits
------

Every figure is taken at 90, 95 and 100 GHz with port 1 driven. Where the same elements are
modelled, two results must agree within:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - \|S21\|, \|S41\| and the imbalance 20 log\ :sub:`10` \|S21/S41\|
     - 0.05 dB
   * - phase, the magnitude of the phase of S21/S41 (``hybrid_modes.quadrature_phase``)
     - 0.5 deg
   * - \|S11\| and \|S31\|, when either lies at or above −20 dB
     - 0.05 dB
   * - \|S11\| and \|S31\|, when both lie below −20 dB
     - 5.77e-4 in linear magnitude, which is 0.05 dB at −20 dB

The worst difference of a figure is the one with the largest share of its limit.

Cross-check A: same elements
----------------------------

The netlist holds the broadband design point of doc/hybrid.rst with 400 fF DC blocks
(``broadband_elements(89.0, block_capacitance=400e-15)``) and is written by the project's own
netlist classes:

- The pair is a symmetric coupled line with Z\ :sub:`e` = 89.0 ohm and Z\ :sub:`o` = 19.52 ohm,
  90 deg long at 95 GHz in oxide (ε\ :sub:`r` 4.1, 389.6 um, 14 sections). ``IdealLine``, a
  subclass of ``netlist.Line``, returns the L and C matrices of those two modes, so
  ``Line.ladder`` writes it unchanged.
- Four shorted stubs of 90 ohm and 75.12 deg (325.2 um, 11 sections) end on vss.
- A cap_cmim of 1.7631 um (4.945 fF) lies across each strip and one of 16.2767 um (400.0 fF) is
  the DC block at each port. The sympy side takes the capacitance of those sides.

The lines carry 1 ohm/m of resistance, because ngspice sets a zero resistor to 1e-12 ohm and the
resulting 1e12 S conductance spoils its sp solution. With every ladder resistor at zero the cascade
and ngspice differ by 3.3e-3 in \|S\| on this netlist, against 5.9e-10 with the trace
(``test_zero_resistors_spoil_ngspice``). The trace costs less than 1e-4 dB.

The sympy side is ``half_circuit_abcd(mode, blocks=True)``, lambdified and evaluated at each
frequency with θ and θ\ :sub:`s` scaled from 95 GHz. It agrees with ``hybrid_modes.s_matrix`` to
1e-12.

.. list-table:: Cross-check A, figures
   :header-rows: 1

   * - Figure
     - f (GHz)
     - sympy
     - scikit-rf
     - ngspice
   * - \|S21\| (dB)
     - 90 / 95 / 100
     - −2.9485 / −3.0407 / −3.1254
     - −2.9599 / −3.0525 / −3.1374
     - −2.9599 / −3.0525 / −3.1374
   * - \|S41\| (dB)
     - 90 / 95 / 100
     - −3.0777 / −3.0104 / −2.9835
     - −3.0858 / −3.0188 / −2.9925
     - −3.0858 / −3.0188 / −2.9925
   * - imbalance (dB)
     - 90 / 95 / 100
     - 0.1292 / −0.0303 / −0.1418
     - 0.1259 / −0.0337 / −0.1450
     - 0.1259 / −0.0337 / −0.1450
   * - phase (deg)
     - 90 / 95 / 100
     - 90.0301 / 90.0168 / 89.8243
     - 90.0284 / 90.0106 / 89.8108
     - 90.0284 / 90.0106 / 89.8108
   * - \|S11\| (dB)
     - 90 / 95 / 100
     - −35.73 / −27.55 / −22.95
     - −35.93 / −27.47 / −22.88
     - −35.93 / −27.47 / −22.88
   * - \|S31\| (dB)
     - 90 / 95 / 100
     - −35.71 / −27.58 / −23.09
     - −35.68 / −27.52 / −23.04
     - −35.68 / −27.52 / −23.04

.. list-table:: Cross-check A, worst difference per figure (frequency in GHz)
   :header-rows: 1

   * - Comparison
     - \|S21\|
     - \|S41\|
     - imbalance
     - phase
     - \|S11\|
     - \|S31\|
     - Limits met
   * - scikit-rf − sympy
     - −0.0121 dB (100)
     - −0.0089 dB (100)
     - −0.0034 dB (95)
     - −0.0135 deg (100)
     - 5.8e-4 (100)
     - 3.7e-4 (100)
     - no, \|S11\|
   * - ngspice − sympy
     - −0.0121 dB (100)
     - −0.0089 dB (100)
     - −0.0034 dB (95)
     - −0.0135 deg (100)
     - 5.8e-4 (100)
     - 3.7e-4 (100)
     - no, \|S11\|
   * - ngspice − scikit-rf
     - 5.2e-9 dB (90)
     - −7.1e-9 dB (100)
     - 3.3e-9 dB (100)
     - 2.2e-9 deg (95)
     - −2.5e-10 (90)
     - 1.8e-10 (90)
     - yes
   * - scikit-rf with MIM R at zero − sympy
     - −0.0022 dB (100)
     - 0.0018 dB (90)
     - −0.0035 dB (95)
     - −0.0198 deg (100)
     - 5.7e-4 (100)
     - 5.4e-4 (100)
     - yes
   * - scikit-rf with MIM R at zero, sections split 16 times − sympy
     - −6.4e-5 dB (100)
     - −5.3e-5 dB (100)
     - −1.5e-5 dB (90)
     - 1.8e-4 deg (100)
     - 4.3e-6 (100)
     - −1.7e-6 (90)
     - yes
   * - scikit-rf − sympy with lumped stubs
     - −0.0473 dB (100)
     - −0.0104 dB (100)
     - −0.0369 dB (100)
     - −0.0912 deg (100)
     - 1.7e-2 (100)
     - 1.7e-2 (100)
     - no

The cascade and ngspice read the same text and agree to 5.9e-10 in every entry of the 4x4 matrix.
Between sympy and both netlists the residual has two parts:

- The 55 mohm of each cap_cmim, which sympy does not hold, lowers \|S21\| and \|S41\| by about
  0.010 dB.
- The ladder sections of at most 29.6 um (6.4 deg in the pair at 95 GHz) move \|S11\| by 5.7e-4
  at 100 GHz, the phase by 0.02 deg and \|S21\| by 0.002 dB. With every section split 16 times in
  the cascade, 4.3e-6 of \|S11\| and 2e-4 deg are left, from the finer sections and the 1 ohm/m
  trace of resistance together.

Together the two parts take \|S11\| at 100 GHz to 5.8e-4, just past the limit of 5.77e-4. Every
other figure is within its limit.

The last row answers design-review finding 7. The stubs are checked against the netlist at 90 and
100 GHz, where a stub and a lumped inductor part. A lumped inductor with the stub's reactance at
95 GHz (the same sympy expression with θ\ :sub:`s` replaced by atan(tan θ\ :sub:`s0` · f/f\ :sub:`0`))
misses the netlist by 1.5e-2 to 1.7e-2 in \|S11\| and \|S31\| at 90 and 100 GHz, 26 to 30 times
the limit, while the stub model meets every limit at both frequencies once the cascade leaves out
the MIM series resistance, which sympy does not hold.

Cross-check B: the drawn hybrid
-------------------------------

The second netlist is ``QuadHybrid().model_spice()``, the model view of the drawn cell. The floor
plan is mirror symmetric about the fold's axis:

- Every port has a lead, a feed, a one-unit DC block and a pad. Ports 4 and 3 first step from the
  TopMetal1 strip up to TopMetal2 through 14 um of TopMetal1 (``step4``, ``step3``).
- The TopMetal1 strip runs half its width (5 um) past ports 4 and 3 to open ends, nodes e4 and e3.
- The coupling capacitors reach the strips through short TopMetal1 runs (``finger_a``,
  ``finger_b4`` and ``finger_b3``), with the MIMs on nodes ca1, cb4 and cb3.
- Eleven plates hold the capacitance to ground that the extraction counts for both sides of each
  DC block and for the coupling landings (on n1, n2 and cb3).
- Line loss, stub-end banks and dampers are modelled as drawn.

The hybrid's default values are being retuned, so every figure in this section belongs to one set
of them. The run above printed these, which are the defaults of commit bcf9e05:

.. list-table:: Generator values of the run
   :header-rows: 1

   * - Parameter
     - Value
   * - pair_length_um, top_width_um, bottom_width_um, arm_pitch_um
     - 336.0, 10.0, 10.0, 40.0
   * - top_coupling_ff, bottom_coupling_ff, bottom_tap_um
     - 2.2, 14.9, 14.0
   * - top_stub_length_um, bottom_stub_length_um, stub_width_um
     - 305.0, 243.0, 6.0
   * - lead_length_um, feed_length_um, pad_length_um, lead_width_um
     - 42.0, 80.0, 20.0, 10.0
   * - block_unit_um, block_units
     - 10.75, 1
   * - short_unit_um, short_rows, short_columns, damper_width_um, damper_length_um
     - 12.0, 2, 2, 6.0, 1.0

.. list-table:: Cross-check B, figures
   :header-rows: 1

   * - Figure
     - f (GHz)
     - scikit-rf
     - ngspice
     - sympy at the symmetric point
   * - \|S21\| (dB)
     - 90 / 95 / 100
     - −4.4774 / −4.5969 / −4.7424
     - −4.4774 / −4.5969 / −4.7424
     - −3.2826 / −3.3478 / −3.4485
   * - \|S41\| (dB)
     - 90 / 95 / 100
     - −4.8520 / −4.6349 / −4.4707
     - −4.8520 / −4.6349 / −4.4707
     - −3.0264 / −2.8436 / −2.6735
   * - imbalance (dB)
     - 90 / 95 / 100
     - 0.3746 / 0.0380 / −0.2717
     - 0.3746 / 0.0380 / −0.2717
     - −0.2562 / −0.5043 / −0.7750
   * - phase (deg)
     - 90 / 95 / 100
     - 90.3221 / 89.7893 / 88.9441
     - 90.3221 / 89.7892 / 88.9440
     - 88.5248 / 89.0131 / 89.5740
   * - \|S11\| (dB)
     - 90 / 95 / 100
     - −20.04 / −18.42 / −16.94
     - −20.04 / −18.42 / −16.93
     - −17.85 / −20.42 / −24.27
   * - \|S31\| (dB)
     - 90 / 95 / 100
     - −23.29 / −26.31 / −28.38
     - −23.29 / −26.31 / −28.38
     - −18.01 / −20.58 / −24.05

.. list-table:: Cross-check B, worst difference per figure (frequency in GHz)
   :header-rows: 1

   * - Comparison
     - \|S21\|
     - \|S41\|
     - imbalance
     - phase
     - \|S11\|
     - \|S31\|
     - Limits met
   * - ngspice − scikit-rf
     - 4.3e-5 dB (90)
     - 2.5e-5 dB (90)
     - 1.8e-5 dB (90)
     - −7.3e-5 deg (100)
     - 2.2e-4 dB (95)
     - −5.7e-6 (90)
     - yes

The two simulators agree to 1.0e-5 in every entry, and the damper accounts for all of it. Alone in
ngspice, the 6 um by 1 um rppd reads 54.911 ohm in parallel with 0.566 fF at 95 GHz, against the
54.957 ohm of ``kit.rppd_resistance`` in the cascade. With the ngspice values put into the
cascade the difference falls to 2.5e-9. The body capacitance sits beside 872 fF of stub-end bank,
and removing the dampers altogether moves the imbalance by at most 0.001 dB, the phase by 0.01 deg
and \|S21\| by 0.006 dB.

Symmetric point
~~~~~~~~~~~~~~~

The sympy analysis needs two equal strips, so we compare the drawn hybrid with the nearest
symmetric network:

- The 10 um over 10 um pair of ``line_parameters`` with both strips given the mean self inductance
  and the mean capacitance to ground, the coupling terms kept. This gives Z\ :sub:`e` = 74.23 ohm
  and Z\ :sub:`o` = 16.28 ohm, and the 336 um pair is 73.80 deg long in the even mode and 77.47 deg
  in the odd mode at 95 GHz. θ is a symbol in ``half_circuit_abcd``, so each mode takes its own
  length.
- C = 8.558 fF across each strip at its ends, the mean of the drawn 2.204 fF and 14.911 fF.
- Four stubs of 70.55 ohm (6 um TopMetal2) and 56.86 deg, the mean of the drawn 305 and 243 um,
  shorted to vss.
- DC blocks of 175.06 fF (one 10.75 um unit), no loss, no leads and no plates.

This point is not a solution of the design equations. The stubs' susceptance (9.25 mS) is about
1.8 times ω\ :sub:`0`\ C (5.11 mS), and the point has −0.26 to −0.78 dB of imbalance and \|S11\|
up to −17.85 dB.

We then take the drawn model view to that point in the cascade, one change at a time. Each row
below holds all the changes above it. The new parts of the floor plan are taken out as follows:

- The plates are removed, because sympy holds no capacitance to ground at the ports or strips.
- The coupling fingers are shorted like the leads, so ca lies on n1 and n2 and cb on the taps.
- Every element on n4 and n3 other than the pair is moved to the open ends e4 and e3. The pair then
  is one four-port with its ports at the four strip ends, as in sympy, and its 5 um end sections
  stay in place.
- "Couplings equal, at the strip ends" puts ca on n1 and n2 and cb on e4 and e3.

.. list-table:: Walk from the drawn model view to the symmetric point (scikit-rf)
   :header-rows: 1

   * - Model
     - Imbalance (dB) 90 / 95 / 100 GHz
     - Phase (deg) 90 / 95 / 100 GHz
     - \|S11\| (dB) 90 / 95 / 100 GHz
     - \|S21\|, \|S41\| (dB) at 95 GHz
   * - drawn model view
     - 0.375 / 0.038 / −0.272
     - 90.32 / 89.79 / 88.94
     - −20.04 / −18.42 / −16.94
     - −4.597, −4.635
   * - line R at zero
     - 0.132 / −0.288 / −0.676
     - 89.39 / 88.48 / 86.99
     - −18.30 / −17.90 / −17.16
     - −3.249, −2.961
   * - MIM series R at zero
     - 0.130 / −0.290 / −0.677
     - 89.40 / 88.48 / 87.00
     - −18.32 / −17.92 / −17.17
     - −3.239, −2.949
   * - plates removed
     - −0.382 / −0.538 / −0.728
     - 82.62 / 81.85 / 81.24
     - −14.00 / −15.59 / −17.71
     - −3.546, −3.007
   * - leads, feeds, pads and steps shorted
     - −0.057 / −0.281 / −0.563
     - 83.85 / 83.35 / 82.82
     - −18.06 / −21.50 / −27.57
     - −3.249, −2.968
   * - coupling fingers shorted
     - −0.014 / −0.194 / −0.421
     - 84.93 / 84.53 / 84.24
     - −16.27 / −18.64 / −22.11
     - −3.249, −3.054
   * - TopMetal1 ports at the strip ends
     - 0.000 / −0.169 / −0.384
     - 84.38 / 83.95 / 83.65
     - −16.52 / −19.00 / −22.69
     - −3.227, −3.058
   * - stub ends shorted to vss (banks and dampers out)
     - 0.099 / −0.104 / −0.350
     - 84.25 / 83.98 / 83.74
     - −17.56 / −20.28 / −24.53
     - −3.163, −3.059
   * - strips made equal
     - −0.235 / −0.474 / −0.735
     - 89.67 / 88.73 / 87.77
     - −14.18 / −15.05 / −15.84
     - −3.442, −2.969
   * - couplings equal, at the strip ends
     - −0.320 / −0.554 / −0.806
     - 94.90 / 95.15 / 95.61
     - −16.44 / −18.88 / −22.71
     - −3.391, −2.837
   * - stubs equal
     - −0.259 / −0.509 / −0.781
     - 88.54 / 89.03 / 89.58
     - −17.91 / −20.52 / −24.46
     - −3.348, −2.840
   * - sympy at the symmetric point
     - −0.256 / −0.504 / −0.775
     - 88.52 / 89.01 / 89.57
     - −17.85 / −20.42 / −24.27
     - −3.348, −2.844
   * - sympy with θ = 90 deg in both modes
     - −0.649 / −0.807 / −0.966
     - 89.17 / 89.84 / 90.33
     - −21.48 / −25.28 / −25.47
     - −3.461, −2.654

The walk ends on the sympy result. The largest difference is 1.3e-3 in \|S11\| and \|S31\| at
100 GHz, 0.006 dB of imbalance and 0.014 deg, which is the ladder discretisation seen in
cross-check A. With every ladder section split 16 times it falls to 4.9e-6 in \|S11\|, 3e-5 dB and
2e-5 deg. So the cascade of the reduced netlist and the sympy analysis hold the same network, and
the whole gap between the drawn model view and sympy lies in the parts removed along the way.

The terms interact, so the order of the walk changes the size of each step. The table below takes
each change alone on the drawn model view.

.. list-table:: Each change alone, difference from the drawn model view (scikit-rf)
   :header-rows: 1

   * - Change
     - Imbalance (dB) 90 / 95 / 100 GHz
     - Phase (deg) 90 / 95 / 100 GHz
     - \|S21\|, \|S41\| (dB) at 95 GHz
   * - line R at zero
     - −0.242 / −0.326 / −0.404
     - −0.94 / −1.31 / −1.95
     - +1.348, +1.674
   * - MIM series R at zero
     - −0.002 / −0.002 / −0.002
     - +0.01 / +0.01 / +0.01
     - +0.010, +0.012
   * - plates removed
     - −0.568 / −0.362 / −0.186
     - −6.56 / −6.96 / −6.80
     - −0.267, +0.095
   * - leads, feeds, pads and steps shorted
     - +0.386 / +0.268 / +0.076
     - +0.17 / +0.86 / +1.10
     - +0.395, +0.127
   * - coupling fingers shorted
     - +0.037 / +0.053 / +0.063
     - +1.38 / +1.64 / +1.98
     - +0.031, −0.022
   * - TopMetal1 ports at the strip ends
     - +0.012 / +0.022 / +0.032
     - −0.56 / −0.59 / −0.63
     - +0.009, −0.013
   * - stub ends shorted to vss
     - +0.025 / +0.012 / +0.006
     - −0.08 / −0.08 / −0.11
     - +0.041, +0.029
   * - strips made equal
     - −0.176 / −0.151 / −0.103
     - +4.04 / +3.63 / +3.26
     - −0.063, +0.088
   * - couplings equal, at the strip ends
     - −0.635 / −0.734 / −0.849
     - +6.02 / +7.27 / +8.69
     - −0.637, +0.097
   * - stubs equal
     - −0.009 / +0.008 / +0.034
     - −5.50 / −5.44 / −5.42
     - +0.003, −0.005
   * - rppd dampers removed
     - −0.001 / −0.000 / −0.001
     - −0.01 / −0.00 / −0.00
     - +0.006, +0.007

Where the drawn model view and sympy differ, and why:

- The couplings differ (2.2 fF across the TopMetal2 strip ends, 14.9 fF at taps 14 um from the
  TopMetal2 ends, 9 um inside ports 4 and 3). Made equal and put at the strip ends alone, they
  move the imbalance by −0.64 to −0.85 dB and the phase by +6 to +9 deg.
- The plates load the ports and strip ends with 4.4 fF on the port side of each DC block, 6.4 fF
  on its strip side and 1.1 to 3.0 fF at the coupling landings. Removing them alone moves the phase
  by −6.6 to −7.0 deg and the imbalance by up to −0.57 dB. The drawn values were tuned on the
  extracted cell, which holds this load.
- The stubs differ (305 um at ports 1 and 2, 243 um at ports 3 and 4). Made equal alone, they move
  the phase by about −5.5 deg and the imbalance by at most 0.03 dB.
- The strips differ. The TopMetal1 strip lies nearer the Metal1 ground than the TopMetal2 strip,
  so their self impedances are 29.4 and 40.2 ohm. Making them equal moves the phase by +3.3 to
  +4.0 deg and the imbalance by −0.10 to −0.18 dB, and lowers \|S11\| by 8 to 15 dB.
- Line loss takes 1.35 dB from \|S21\| and 1.67 dB from \|S41\| at 95 GHz and up to 0.40 dB of
  imbalance at 100 GHz. sympy is lossless.
- Every port has an 80 um feed and an 18 um pad. Ports 1 and 2 have a 42 um lead, ports 4 and 3 a
  14 um TopMetal1 step and a 23 um lead. Shorted alone, these move the imbalance by up to +0.39 dB
  and the phase by up to +1.1 deg. The coupling fingers add +1.4 to +2.0 deg, and the 5 um open ends of the TopMetal1
  strip about −0.6 deg.
- The kit MIM series resistance, the stub-end banks and the dampers are small terms (at most
  0.03 dB of imbalance and 0.11 deg).

Nothing in this note checks the extracted cell.

Tests
-----

``tests/test_cascade.py`` runs cross-check A and B once each at typical, with four ngspice runs in
all, and took about 16 s with ``OMP_NUM_THREADS=1``. Where a default value of the generator would
do, the tests use a relation instead, so that retuning does not break them. They hold:

- every same-element comparison of both cross-checks, figure by figure, and every matrix entry;
- ngspice with zero ladder resistors, which must differ from the cascade;
- the walk's end against sympy with split sections, the walk's end within 0.01 dB of the sympy
  imbalance at every check frequency while the drawn model view misses it by more than 0.1 dB,
  and the damper values in both simulators;
- the reduced netlist at the end of the walk, which must hold only the pair and the stubs, with
  every other element on a strip end or off the strips;
- a walk on a netlist without plates or fingers and a move onto a missing node, a port or a
  missing line, each of which must fail;
- the stub model against a lumped inductor at 90 and 100 GHz;
- three hand calculations through the same reader: a 10 um cap_cmim in series from p1 to p2
  (``tests/cases/cascade_series_cap.spice``, S21 = 100/(100 + 0.055 + 1/jωC) with C = 151.6 fF),
  two plates of 20 fF and 5 fF on p1 and p2 (``tests/cases/cascade_plates.spice``, the second
  written from ground), whose Y matrix must be diag(jω·20 fF, jω·5 fF) within 1e-12 S, and a 3 dB
  quarter-wave coupled pair (Z\ :sub:`e` 120.7 ohm, Z\ :sub:`o` 20.7 ohm), whose port-1 column
  must be (0, −j/√2, 0, 1/√2) within 3e-3;
- 31 broken netlists (eleven of them about plates), a missing cell and a missing file, each of
  which must fail;
- the difference rules just past each limit, and the worst-value pickers with unequal values in
  both orders.

A missing ngspice or kit fails the checks, and no test is skipped.

Misses
------

The sympy analysis against both netlists misses in \|S11\| at 100 GHz, with 5.8e-4 against the
limit of 5.77e-4. The cause is the ladder discretisation (5.7e-4) and the MIM series resistance,
as shown above. Both cases stay in ``tests/test_cascade.py`` as strict expected failures.

``test_walk_covers_the_differences`` was written for a drawn model view above +1 dB of imbalance
at 90 GHz and a symmetric point below −1 dB. Since the symmetric floor plan and its plates, neither
holds (+0.37 and −0.26 dB in the run above), so it stays as a strict expected failure.
``test_walk_closes_the_gap`` checks the same closure without those bounds.
