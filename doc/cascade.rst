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

which runs the ngspice analyses in a temporary folder (``--folder`` keeps them) and took about 13 s
on one core. It exits with 1 while a same-element comparison is outside its limit, which is the
case today (see Misses).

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
- The cell is joined with ``skrf.Circuit``: p1 to p4 are 50 ohm ports in that order and vss is
  the ground.
- Ladder resistors are scaled by their tc1 at the chosen temperature. The temperature
  coefficients of the kit devices are not modelled, and both cross-checks run at 27 C, where
  they vanish.

The reader never skips a card. It fails on a card it cannot read (a unit suffix included), an
element other than R, L, K and C in a line subcircuit, a cell card other than an X of cap_cmim,
rppd or a line subcircuit, a kit device with parameters other than w and l, a missing or unused
``.subckt``, R and L cards that do not form one chain per strip, a K across sections, a C off a
section boundary and a missing file.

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

The second netlist is ``QuadHybrid().model_spice()``, the model view of the drawn cell with its
line loss, leads, feeds, pads, TopMetal1 steps, stub-end banks and dampers.

.. list-table:: Cross-check B, figures
   :header-rows: 1

   * - Figure
     - f (GHz)
     - scikit-rf
     - ngspice
     - sympy at the symmetric point
   * - \|S21\| (dB)
     - 90 / 95 / 100
     - −4.5945 / −4.4358 / −4.3958
     - −4.5944 / −4.4358 / −4.3958
     - −3.8685 / −3.8155 / −3.7894
   * - \|S41\| (dB)
     - 90 / 95 / 100
     - −5.8834 / −5.7478 / −5.6049
     - −5.8833 / −5.7477 / −5.6048
     - −2.6832 / −2.5446 / −2.4355
   * - imbalance (dB)
     - 90 / 95 / 100
     - 1.2889 / 1.3120 / 1.2090
     - 1.2889 / 1.3119 / 1.2090
     - −1.1853 / −1.2709 / −1.3539
   * - phase (deg)
     - 90 / 95 / 100
     - 77.9230 / 79.7665 / 81.3728
     - 77.9235 / 79.7670 / 81.3732
     - 89.4710 / 89.5047 / 89.7376
   * - \|S11\| (dB)
     - 90 / 95 / 100
     - −20.36 / −24.22 / −24.49
     - −20.36 / −24.22 / −24.49
     - −15.43 / −17.97 / −21.88
   * - \|S31\| (dB)
     - 90 / 95 / 100
     - −11.32 / −12.05 / −12.91
     - −11.32 / −12.05 / −12.91
     - −16.60 / −19.19 / −23.12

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
     - 7.0e-5 dB (90)
     - 6.9e-5 dB (95)
     - −4.9e-5 dB (100)
     - 5.1e-4 deg (90)
     - −6.4e-6 (90)
     - −1.4e-4 dB (100)
     - yes

The two simulators agree to 1.4e-5 in every entry, and the damper accounts for all of it. Alone in
ngspice, the 6 um by 1 um rppd reads 54.911 ohm in parallel with 0.566 fF at 95 GHz, against the
54.957 ohm of ``kit.rppd_resistance`` in the cascade. With the ngspice values put into the
cascade the difference falls to 3.4e-9. The body capacitance sits beside 872 fF of stub-end bank,
and removing the dampers altogether moves the imbalance by at most 0.004 dB, the phase by 0.02 deg
and \|S21\| by 0.009 dB.

Symmetric point
~~~~~~~~~~~~~~~

The sympy analysis needs two equal strips, so we compare the drawn hybrid with the nearest
symmetric network:

- The 10 um over 10 um pair of ``line_parameters`` with both strips given the mean self inductance
  and the mean capacitance to ground, the coupling terms kept. This gives Z\ :sub:`e` = 74.23 ohm
  and Z\ :sub:`o` = 16.28 ohm, and the 384 um pair is 84.34 deg long in the even mode and 88.54 deg
  in the odd mode at 95 GHz. θ is a symbol in ``half_circuit_abcd``, so each mode takes its own
  length.
- C = 9.234 fF across each strip at its ends, the mean of the drawn 2.2 fF and 16.3 fF.
- Four stubs of 70.55 ohm (6 um TopMetal2) and 54.13 deg, the mean of the drawn 310.4 and
  211.3 um, shorted to vss.
- DC blocks of 421.5 fF (two 11.8 um units), no loss, no leads.

This point is not a solution of the design equations. The stubs' susceptance (10.25 mS) is about
twice ω\ :sub:`0`\ C (5.51 mS), and the point has −1.2 to −1.4 dB of imbalance and \|S11\| up to
−15.4 dB.

We then take the drawn model view to that point in the cascade, one change at a time. Each row
below holds all the changes above it.

.. list-table:: Walk from the drawn model view to the symmetric point (scikit-rf)
   :header-rows: 1

   * - Model
     - Imbalance (dB) 90 / 95 / 100 GHz
     - Phase (deg) 90 / 95 / 100 GHz
     - \|S11\| (dB) 90 / 95 / 100 GHz
     - \|S21\|, \|S41\| (dB) at 95 GHz
   * - drawn model view
     - 1.289 / 1.312 / 1.209
     - 77.92 / 79.77 / 81.37
     - −20.36 / −24.22 / −24.49
     - −4.436, −5.748
   * - line R at zero
     - 1.241 / 1.116 / 0.793
     - 77.29 / 79.81 / 81.67
     - −17.72 / −20.53 / −20.80
     - −3.004, −4.120
   * - MIM series R at zero
     - 1.239 / 1.114 / 0.791
     - 77.30 / 79.82 / 81.68
     - −17.72 / −20.53 / −20.79
     - −2.998, −4.112
   * - leads, feeds, pads and steps shorted
     - −1.090 / −1.087 / −1.106
     - 87.39 / 85.73 / 84.42
     - −13.24 / −15.17 / −17.80
     - −3.832, −2.745
   * - stub ends shorted to vss (banks and dampers out)
     - −0.971 / −1.001 / −1.054
     - 86.71 / 85.35 / 84.20
     - −14.04 / −16.09 / −18.94
     - −3.732, −2.731
   * - strips made equal
     - −1.176 / −1.266 / −1.341
     - 94.05 / 91.85 / 89.81
     - −12.57 / −13.83 / −15.19
     - −3.950, −2.684
   * - couplings equal, at the strip ends
     - −1.241 / −1.326 / −1.392
     - 101.57 / 101.01 / 100.93
     - −14.27 / −16.70 / −20.46
     - −3.879, −2.553
   * - stubs equal
     - −1.187 / −1.274 / −1.358
     - 89.48 / 89.51 / 89.74
     - −15.47 / −18.03 / −21.98
     - −3.815, −2.542
   * - sympy at the symmetric point
     - −1.185 / −1.271 / −1.354
     - 89.47 / 89.50 / 89.74
     - −15.43 / −17.97 / −21.88
     - −3.815, −2.545
   * - sympy with θ = 90 deg in both modes
     - −1.148 / −1.209 / −1.266
     - 89.44 / 89.57 / 89.84
     - −17.21 / −20.77 / −27.25
     - −3.722, −2.513

The walk ends on the sympy result. The largest difference is 9.0e-4 in \|S11\| at 100 GHz, 0.004 dB
and 0.009 deg, and with every ladder section split 16 times it falls to 3.2e-6 in \|S11\| and
6e-5 deg. So the cascade of the reduced netlist and the sympy analysis hold the same network, and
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
     - −0.047 / −0.196 / −0.416
     - −0.64 / +0.04 / +0.29
     - +1.432, +1.628
   * - MIM series R at zero
     - −0.002 / −0.002 / −0.002
     - +0.01 / +0.01 / +0.01
     - +0.006, +0.008
   * - leads, feeds, pads and steps shorted
     - −2.064 / −2.116 / −2.013
     - +12.55 / +9.10 / +6.28
     - −0.416, +1.700
   * - stub ends shorted to vss
     - −0.001 / −0.047 / −0.076
     - +0.78 / +0.67 / +0.49
     - +0.057, +0.104
   * - strips made equal
     - −1.291 / −1.208 / −1.098
     - +3.83 / +2.64 / +1.57
     - −0.604, +0.604
   * - couplings equal, at the strip ends
     - −0.623 / −0.725 / −0.839
     - +9.04 / +10.94 / +13.13
     - −0.654, +0.071
   * - stubs equal
     - −0.541 / −0.650 / −0.736
     - −6.38 / −6.58 / −7.07
     - −0.321, +0.329
   * - rppd dampers removed
     - +0.004 / +0.004 / +0.003
     - −0.00 / +0.01 / +0.02
     - +0.009, +0.006

Where the drawn model view and sympy differ, and why:

- The leads are the largest term. The leads of ports 2 and 4 are 227 and 213 um of 55 ohm line
  (about 47 and 44 deg at 95 GHz), those of ports 1 and 3 are 25 and 21 um, so the stubs and DC
  blocks of the through and coupled ports sit far from the strip ends. Shorting the leads, feeds,
  pads and steps alone moves the imbalance by about −2.1 dB and the phase by +6 to +13 deg.
- The strips differ. The TopMetal1 strip lies 4.93 um over the Metal1 ground and the TopMetal2 strip
  higher, so their self impedances are 29.4 and 40.2 ohm. Making them equal moves the imbalance by
  −1.1 to −1.3 dB and the phase by +1.6 to +3.8 deg.
- The couplings differ (2.2 fF at the TopMetal2 strip ends, 16.3 fF at taps 17 um in on the
  TopMetal1 strip), and so do the stubs (310.4 um at ports 1 and 2, 211.3 um at ports 3 and 4).
  These values come from the tuning on the extracted cell (doc/hybrid.rst), where the unequal
  strips and the leads were already in place. Made equal alone, the couplings move the phase by
  +9 to +13 deg and the stubs by −6 to −7 deg.
- Line loss takes 1.43 dB from \|S21\| and 1.63 dB from \|S41\| at 95 GHz and up to 0.42 dB of
  imbalance at 100 GHz. sympy is lossless. The kit MIM series resistance, the stub-end banks and
  the dampers are small terms (at most 0.08 dB of imbalance and 0.8 deg).
- The model view carries no plate capacitance from the DC blocks to ground, and neither does
  sympy. The drawn values were tuned on the extracted cell, which does hold it (doc/hybrid.rst), so
  the model view misses the hybrid rows (up to 1.31 dB and down to 77.9 deg at these three
  points) while the extracted cell meets them. Nothing in this note checks the extracted cell.

Tests
-----

``tests/test_cascade.py`` runs cross-check A and B once each at typical, with four ngspice runs in
all, and took about 13 s on one core (``OMP_NUM_THREADS=1``). It holds:

- every same-element comparison of both cross-checks, figure by figure, and every matrix entry;
- ngspice with zero ladder resistors, which must differ from the cascade;
- the walk's end against sympy with split sections, and the damper values in both simulators;
- the stub model against a lumped inductor at 90 and 100 GHz;
- two hand calculations through the same reader: a 10 um cap_cmim in series from p1 to p2
  (``tests/cases/cascade_series_cap.spice``, S21 = 100/(100 + 0.055 + 1/jωC) with C = 151.6 fF)
  and a 3 dB quarter-wave coupled pair (Z\ :sub:`e` 120.7 ohm, Z\ :sub:`o` 20.7 ohm), whose port-1
  column must be (0, −j/√2, 0, 1/√2) within 3e-3;
- 20 broken netlists, a missing cell and a missing file, each of which must fail;
- the difference rules just past each limit, and the worst-value pickers with unequal values in
  both orders.

A missing ngspice or kit fails the checks, and no test is skipped.

Misses
------

The sympy analysis against both netlists misses in \|S11\| at 100 GHz, with 5.8e-4 against the
limit of 5.77e-4. The cause is the ladder discretisation (5.7e-4) and the MIM series resistance,
as shown above. Both cases stay in ``tests/test_cascade.py`` as strict expected failures.
