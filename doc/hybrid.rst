Quadrature hybrid
=================

Topology
--------

The hybrid is a broadside coupled pair with a capacitor across each strip, a shorted stub at every
port and a DC block in series with every port. Strip A (TopMetal2) runs from port 1 to port 2 and
strip B (TopMetal1) from port 4 to port 3, so port 4 lies beside port 1 and port 3 beside port 2.

.. list-table::
   :header-rows: 1
   :widths: 8 24 14 54

   * - Port
     - Strip and end
     - Role
     - Parts at the port
   * - 1
     - A, near end
     - input
     - C to port 2, shorted stub, DC block
   * - 2
     - A, far end
     - through
     - C to port 1, shorted stub, DC block
   * - 3
     - B, far end
     - isolated
     - C to port 4, shorted stub, DC block
   * - 4
     - B, near end
     - coupled
     - C to port 3, shorted stub, DC block

The symmetry plane lies between the strips, with port 4 the mirror of port 1 and port 3 the mirror
of port 2. Each mode then has a two-port half circuit from port 1 to port 2, and

.. math::

   S_{11} = \tfrac12(S_{11e} + S_{11o}),\quad S_{21} = \tfrac12(S_{21e} + S_{21o}),\quad
   S_{31} = \tfrac12(S_{21e} - S_{21o}),\quad S_{41} = \tfrac12(S_{11e} - S_{11o}).

We chose the capacitors and stubs so that neither crosses the symmetry plane. A C across a strip is
in series between the two half-circuit ports in both modes, and a stub from a port to ground is a
shunt element in both modes. Both half circuits are therefore symmetric (A = D), they differ only in
the line impedance (Z\ :sub:`e` or Z\ :sub:`o`), and the pair alone sets the difference between the
modes. Every inductor is a shorted stub of impedance Z\ :sub:`s` and electrical length
θ\ :sub:`s`, with susceptance −cot(θ\ :sub:`s`)/Z\ :sub:`s`, because no series inductor of the size
needed can be drawn (see below).

Design equations
----------------

The derivation is in ``ustor_quad/analysis/hybrid_modes.py``. For two lossless symmetric half
circuits, sympy solves S\ :sub:`11` = S\ :sub:`31` = 0 to

.. math::

   A_e = A_o,\qquad B_e = Z_0^2 C_o,\qquad B_o = Z_0^2 C_e,

and the 3 dB split adds \|S\ :sub:`11e`\| = 1/√2. At θ = 90 deg each half circuit has
Y\ :sub:`11` = j(ωC − B\ :sub:`s`) and Y\ :sub:`12` = j(1/Z\ :sub:`m` − ωC), with B\ :sub:`s` the
stub's susceptance magnitude and Z\ :sub:`m` = Z\ :sub:`e` or Z\ :sub:`o`. The conditions then give,
with Z\ :sub:`0` = 50 ohm:

.. math::

   \omega_0 C = B_s = \frac{\cot\theta_s}{Z_s},\qquad
   \frac{1}{Z_o} - \frac{1}{Z_e} = \frac{2}{Z_0},

.. math::

   \omega_0 C Z_0 = \frac{Z_0}{Z_e} - (\sqrt2 - 1)\ \text{(broadband)},\qquad
   \omega_0 C Z_0 = \frac{Z_0}{Z_e} + (\sqrt2 + 1)\ \text{(narrowband)}.

The first equation makes the stubs resonate with C at f\ :sub:`0`, so A\ :sub:`e` = A\ :sub:`o` = 0.
Both branches give S\ :sub:`21`/S\ :sub:`41` = −j at f\ :sub:`0`. sympy also returns two roots with
1/Z\ :sub:`e` − 1/Z\ :sub:`o` = 2/Z\ :sub:`0`, which need Z\ :sub:`o` above Z\ :sub:`e` and are
dropped because no coupled pair has that.

The broadband branch needs C ≥ 0, so Z\ :sub:`e` must not exceed Z\ :sub:`0`\ (1 + √2) = 120.7 ohm.
At that limit C = 0, the stubs are 90 deg long (open at f\ :sub:`0`) and
Z\ :sub:`e`\ Z\ :sub:`o` = Z\ :sub:`0`\ :sup:`2`, which is the plain quarter-wave coupled-line
coupler. Below the limit, a small C with a long stub lets the hybrid work with the lower
Z\ :sub:`e` that a pair over a ground can reach. The narrowband branch works for any Z\ :sub:`e` but needs a large C resonated by short
stubs (about 100 fF and 10.6 deg at Z\ :sub:`e` = 89 ohm), and that resonance limits its bandwidth.
We use the broadband branch.

Departures from the paper
-------------------------

The topology follows the hybrid of "A W-Band Balanced Power Amplifier Using Broadside Coupled
Strip-Line (BCSL) Coupler in SiGe BiCMOS 0.13-um Technology", section II C, but our equations
differ from its equations 4, 5 and 11.

- The paper's even-mode matrix (equation 4) is one shunt L followed by a series C, with no line in
  it. It assumes that the BCSL rejects the even mode completely. A pair of strips over the Metal1
  ground carries the even mode as a line of its own, so we keep a finite Z\ :sub:`e`. Letting
  Z\ :sub:`e` go to infinity in our equations leaves only the narrowband branch, because the
  broadband branch would need a negative C.
- The paper's half circuits are not symmetric (A\ :sub:`e` = 1, D\ :sub:`e` = 1 + 1/(s²LC)). Ours
  are, so equation 11 (A\ :sub:`e` = D\ :sub:`o`, A\ :sub:`o` = D\ :sub:`e`) reduces to
  A\ :sub:`e` = A\ :sub:`o`. Equation 11 alone gives a matched, isolated coupler of any coupling, so
  we add \|S\ :sub:`11e`\| = 1/√2 to fix the 3 dB split.
- The odd-mode matrix (equation 5) contains Z\ :sub:`0` inside the element terms and cannot be
  rebuilt without the paper's figure 4. We derive our own odd-mode half circuit instead.
- The paper gives L = Z(2 + √2)/ω and C = 1/(ωZ(2 + √2)), about 286 pH and 9.8 fF for Z = 50 ohm at
  95 GHz. 286 pH is 169 ohm at 94 GHz, while a TopMetal2 line over Metal1 tops out near 99 ohm, so
  no series inductor of that reactance can be drawn. Every L is a shunt shorted stub, and it is
  modelled as a line (Z\ :sub:`s`, θ\ :sub:`s`) with θ\ :sub:`s` scaling with frequency, because its
  reactance changes faster than that of a lumped L.
- Equation 13 predicts \|S\ :sub:`21`/S\ :sub:`41`\| = ω\ :sub:`0`/ω (0.47 dB at 90 GHz). Our
  broadband branch gives 0.11 dB at 90 GHz.

Numeric check
-------------

The 4x4 S matrix is built from the two half circuits with ideal lossless elements, θ = 90 deg at
f\ :sub:`0` = 95 GHz for both modes and θ\ :sub:`s` scaling with frequency. The limits are
S\ :sub:`11` and S\ :sub:`31` below −20 dB and the magnitude of the phase of S\ :sub:`21`/S\ :sub:`41`,
wrapped to (−180, 180] deg, within 90 ± 2 deg. The imbalance is 20 log\ :sub:`10`
\|S\ :sub:`21`/S\ :sub:`41`\|.

.. list-table:: Element values
   :header-rows: 1

   * - Case
     - Z\ :sub:`e` (ohm)
     - Z\ :sub:`o` (ohm)
     - C (fF)
     - Stub
     - DC block
   * - broadband
     - 89.0
     - 19.52
     - 4.95
     - 90 ohm, 75.12 deg
     - none
   * - broadband, Cdc 400 fF
     - 89.0
     - 19.52
     - 4.95
     - 90 ohm, 75.12 deg
     - 400 fF at every port
   * - narrowband
     - 89.0
     - 19.52
     - 99.72
     - 90 ohm, 10.57 deg
     - none

.. list-table:: Figures from ``.venv/bin/python -m ustor_quad.analysis.hybrid_modes``
   :header-rows: 1

   * - Case
     - f (GHz)
     - S11 (dB)
     - S31 (dB)
     - Imbalance (dB)
     - Phase (deg)
     - Limits met
   * - broadband
     - 90
     - −30.3
     - −30.2
     - 0.114
     - 89.98
     - yes
   * - broadband
     - 95
     - below −100
     - below −100
     - 0.000
     - 90.00
     - yes
   * - broadband
     - 100
     - −30.1
     - −30.2
     - −0.074
     - 89.95
     - yes
   * - broadband, Cdc 400 fF
     - 90
     - −35.7
     - −35.7
     - 0.129
     - 90.03
     - yes
   * - broadband, Cdc 400 fF
     - 95
     - −27.6
     - −27.6
     - −0.030
     - 90.02
     - yes
   * - broadband, Cdc 400 fF
     - 100
     - −23.0
     - −23.1
     - −0.142
     - 89.82
     - yes
   * - narrowband
     - 90
     - −9.4
     - −10.9
     - −2.888
     - 102.52
     - no
   * - narrowband
     - 95
     - below −100
     - below −100
     - 0.000
     - 90.00
     - yes
   * - narrowband
     - 100
     - −12.5
     - −12.1
     - 0.427
     - 92.32
     - no

The DC blocks were added without retuning the other elements. The worst S\ :sub:`11` is then
−22.95 dB at 100 GHz, and the limits are still met. The narrowband miss at 90 and 100 GHz is the
expected behaviour of that branch and not a fault in the check.

``tests/test_hybrid_modes.py`` checks the sympy solution against the three equations above, runs
the check at the three frequencies, and detunes C or the stub length just past the −20 dB limit to
show that the same check then fails. In every detuned case S\ :sub:`11` or S\ :sub:`31` crossed its
limit while the phase stayed within 1.2 deg of 90, so the phase limit is tested on its own with
synthetic figures. The S matrix is also compared with a four-port nodal analysis of the same
network that does not use the mode split.

Drawn hybrid
------------

The drawn pair is not symmetric, because TopMetal1 lies nearer the Metal1 ground than TopMetal2, so
the even and odd modes are not the modes of the pair and the equations above do not apply exactly.
We keep the same topology and find its values numerically on the drawn cell.

Floor plan
~~~~~~~~~~

The pair is folded into a U with its four ends at x = 0, the TopMetal2 strip over the TopMetal1
strip. The cell is mirror symmetric about the fold's axis (y = 0), which maps port 1 on port 2 and
port 4 on port 3, and every port has the same network from its strip end outwards:

- a lead of ``lead_length_um`` from the strip end to a junction. Ports 1 and 2 (TopMetal2) run
  straight west. Ports 4 and 3 (TopMetal1) turn away from the pair, run 14 um on TopMetal1 from the
  strip's edge, step up through a TopVia2 array and go on as TopMetal2, so that their lead is
  counted from the strip's centreline as well;
- at the junction, a shorted stub (6 um) to a stub end: for ports 1 and 2 it runs away from the
  pair and turns west after ``top_stub_fold_um``, for ports 4 and 3 it runs east beside the arm;
- a feed of ``feed_length_um`` on from the junction to the DC block (one cap_cmim unit of
  ``block_unit_um``), and a pad of ``pad_length_um`` from the block's top strap to the pin.

Each stub end is a bank of four 12 um cap_cmim to vss with a 6 um by 1 um rppd damper in parallel,
which is also each strip's DC return. No stub is near an open circuit in band: at 94 GHz the stubs
of the defaults are 58 deg (ports 1 and 2, 283.5 um) and 44 deg (ports 4 and 3, 216.5 um) long on
the 70.6 ohm, 6 um line of ``ustor_quad.lines.line_parameters``, so no strip needs the separate 1 to
2 kohm rppd return that a near-open stub would call for.

The two coupling capacitors sit between the arms next to the strip ends. The TopMetal2 strip's
capacitor is reached by 3 um TopMetal2 fingers and TopVia2 landings that come within 12.5 um of the
axis, the TopMetal1 strip's capacitor by a 1.8 um TopMetal1 run from the south arm and a Metal5 and
TopVia1 landing to the north arm.

.. list-table:: Drawn cell (defaults)
   :header-rows: 1

   * - Port
     - Role
     - Pin
   * - p1
     - input
     - TopMetal2, west, at the end of its pad (south half)
   * - p2
     - through
     - TopMetal2, west, mirror of p1
   * - p4
     - coupled
     - TopMetal2, south, at the end of its pad
   * - p3
     - isolated
     - TopMetal2, north, mirror of p4
   * - vss
     - ground
     - Metal1, the ground under every line

The Metal1 ground is drawn as strips under the lines, each the line width plus 8 um on either side
and at most 28 um wide, because metal wider than 30 um needs slits. The generator checks the merged
ground for any part wider than that before it writes the cell. Leads, feeds and pads are as wide as
the TopMetal2 strip (10 um), so no narrow step is left along them.

The generator refuses a floor plan that breaks one of these rules, each with a test on both sides
in ``tests/test_quad_hybrid_plan.py``:

- the TopMetal1 strip keeps the TopMetal1 spacing (1.64 um) from the top coupling's landings, which
  belong to the other strip. At a 40 um pitch a TopMetal1 strip up to 11.72 um wide passes, and at
  a 34 um pitch the 10 um strip fails. The old parameter checks accepted both and the layout shorted
  the two strips;
- neighbouring lines on one layer stay three widths of the wider line apart: the stubs of ports 4
  and 3 from the arms, the stubs of ports 1 and 2 from the feed column of ports 4 and 3, and their
  folded part from their own feed;
- the TopMetal2 part of the leads of ports 4 and 3 is at least two widths long, so the extraction
  reads it as a line, and the pad keeps its 2 um pin once its run onto the strap is taken off.

Model view
~~~~~~~~~~

The model view (``build/spice/quad_hybrid.spice``) holds every element that the extraction reads,
each from the generator's own geometry:

- every lead, stub, feed, pad, TopMetal1 step and the pair as RLCK ladders of
  ``ustor_quad.lines``, with the pair cut half the TopMetal1 width in from each end, where the
  steps leave it;
- the coupling capacitors' TopMetal1 runs as lines (``finger_a``, ``finger_b4``, ``finger_b3``);
- the plate capacitance of the DC blocks on both sides, of the coupling capacitors' landings and of
  their Metal5 plates, from ``ustor_quad.plates``, the same plate and fringe terms that the extraction
  uses (one-port subcircuits ``quad_hybrid__plate_*``, left out of the LVS view);
- the pads from the pin to the strap's edge, the strap being a plate over the MIM unit.

``make model-check`` (``ustor_quad.model_check``, run by CI) simulates the model view and the
extracted cell through the hybrid_sp bench's deck at the three corners and fails where they differ
by more than 0.25 dB in imbalance or 2 deg in phase at any point from 90 to 100 GHz, 0.2 dB in
excess loss at 94 GHz, or 3 dB in a port's worst \|Sii\| where either view is above -20 dB. For
attempt 19 on the previous R it passed with these largest differences (``make model-check`` at
12aa8b3); the figures for the cell drawn now are under Conductor loss over the drawn ground:

.. list-table::
   :header-rows: 1

   * - Corner
     - Imbalance
     - Phase
     - Loss at 94 GHz
     - Worst port match
   * - typical
     - 0.17 dB
     - 0.90 deg
     - 0.02 dB
     - 1.40 dB (port 4)
   * - slow_hot
     - 0.17 dB
     - 0.84 deg
     - 0.02 dB
     - 1.27 dB (port 2)
   * - fast_cold
     - 0.17 dB
     - 0.96 deg
     - 0.01 dB
     - 1.39 dB (port 2)

The model view reads ports 1 and 2 about 1.3 dB worse and ports 3 and 4 up to 1.4 dB better than
the extraction, and its phase about 0.9 deg higher at 90 GHz.

Two parts of the extraction were changed to read the symmetric floor plan as it is drawn
(doc/extraction.rst): a vertical line is no longer cut by the decomposition where a branch leaves
it, and short pieces between two neighbours (a feed, a pad, a lead between two bends) are lines,
not plates. Before that, the vertical networks of ports 4 and 3 read about 10 um shorter than those
of ports 1 and 2, and the phase of the model view and of the extraction differed by up to 3.6 deg.

Tuning the symmetric floor plan
-------------------------------

Attempts 14 to 22 of ``hybrid_tune`` ran on the symmetric floor plan from the values of 91caf59
with one-unit DC blocks and straight stubs (``SYMMETRIC``). Besides the imbalance, the phase, \|S11\|
and \|S31\| they weigh \|S22\|, \|S33\| and \|S44\| (scale 0.1 or 0.07), in 18 to 22 also \|S31\|
and \|S42\| once more (0.05, and 0.03 in 21 and 22), and in 19 to 22 the cell's footprint
(``QuadHybrid.footprint_um2``, the drawn bounding box, scale 0.02, 0.01 and 0.04 mm2). Each was run
as ``hybrid_tune --attempt N`` on the model view, and its values were then drawn, extracted and
simulated with ``hybrid_extracted --values FILE``, with the generator and extraction of b6f82aa. The
figures below are from those extracted runs, the worst over 90 to 100 GHz.

.. list-table:: Attempts on the symmetric floor plan
   :header-rows: 1
   :widths: 5 35 60

   * - N
     - Knobs and weights
     - Values (pair, C top, C bottom, stubs top and bottom, fold, lead, feed, block unit)
   * - 14
     - lengths, couplings, tap, lead, feed (up to 40 um), block unit; match 0.1, loss 2 dB
     - 438, 2.2, 11.7, 200.5 and 169, none, 42, 40, 20
   * - 15
     - as 14, match 0.07, loss 1 dB
     - 282, 2.2, 21.8, 230 and 172.5, none, 42, 40, 16.25
   * - 16
     - as 14 and the stub width (ended at 10 um)
     - 438.5, 2.3, 11.8, 227.5 and 194, none, 46, 40, 20
   * - 17
     - as 15 with feeds up to 80 um
     - 289, 2.2, 20.5, 268.5 and 199, none, 42, 72, 10.5
   * - 18
     - as 17 and the isolation at 0.05
     - 336, 2.2, 14.9, 305 and 243, none, 42, 80, 10.75
   * - 19
     - as 18 with the stubs of ports 1 and 2 folded west, and the area at 0.02 mm2
     - 314.5, 2.2, 17.3, 283.5 and 216.5, 95, 42, 59, 12.75
   * - 20
     - as 19 with the area at 0.01 mm2
     - 309, 2.2, 17.9, 225 and 177, 94.5, 42, 36, 19
   * - 21
     - as 19 with the isolation at 0.03 and the area at 0.04 mm2
     - 350, 2.2, 13.7, 319.5 and 264, 95, 42, 77.5, 10.5
   * - 22
     - as 21, from the values of 19
     - 348.5, 2.2, 13.8, 319.5 and 263, 95, 42, 79, 10.25

Lengths are in um and capacitances in fF; the tap is 14 um in every attempt.

.. list-table:: Extracted figures of each attempt (typical / slow_hot / fast_cold)
   :header-rows: 1
   :widths: 5 16 22 17 17 13 10

   * - N
     - Worst imbalance (dB)
     - Phase range (deg)
     - Loss at 94 GHz (dB)
     - Worst \|Sii\| (dB)
     - Isolation (dB)
     - Area (mm2)
   * - 14
     - 0.08 / 0.20 / 0.24
     - 88.3–89.1 / 88.3–88.7 / 88.3–89.5
     - 1.96 / 2.14 / 1.75
     - -16.1 / -17.1 / -15.0
     - -17.9
     - 0.167
   * - 15
     - 0.61 / 0.46 / 0.80
     - 88.1–91.5 / 86.4–90.9 / 89.5–91.9
     - 1.65 / 1.81 / 1.47
     - -17.4 / -18.9 / -16.2
     - -17.6
     - 0.181
   * - 16
     - 0.07 / 0.17 / 0.24
     - 87.8–89.1 / 87.7–88.6 / 87.7–89.5
     - 1.76 / 1.92 / 1.57
     - -16.3 / -17.5 / -15.1
     - -17.5
     - 0.195
   * - 17
     - 0.63 / 0.47 / 0.86
     - 88.3–91.0 / 86.8–90.4 / 89.5–91.6
     - 1.62 / 1.79 / 1.44
     - -19.5 / -20.1 / -18.2
     - -18.9
     - 0.239
   * - 18
     - 0.51 / 0.34 / 0.69
     - 88.4–89.5 / 87.4–89.0 / 89.3–90.1
     - 1.58 / 1.74 / 1.41
     - -17.8 / -17.8 / -17.7
     - -22.5
     - 0.304
   * - 19 (drawn)
     - 0.58 / 0.39 / 0.79
     - 88.3–89.9 / 87.0–89.3 / 89.4–90.4
     - 1.54 / 1.70 / 1.37
     - -18.3 / -18.4 / -17.1
     - -20.9
     - 0.160
   * - 20
     - 0.54 / 0.36 / 0.73
     - 88.2–90.0 / 86.8–89.5 / 89.3–90.4
     - 1.65 / 1.82 / 1.47
     - -17.0 / -16.9 / -15.9
     - -19.5
     - 0.116
   * - 21
     - 0.52 / 0.35 / 0.70
     - 88.2–89.2 / 87.3–88.6 / 89.1–89.8
     - 1.58 / 1.73 / 1.40
     - -17.1 / -17.0 / -17.0
     - -24.8
     - 0.206
   * - 22
     - 0.53 / 0.36 / 0.71
     - 88.3–89.3 / 87.3–88.7 / 89.2–89.9
     - 1.58 / 1.74 / 1.40
     - -17.0 / -17.0 / -17.0
     - -24.9
     - 0.207

The isolation column is the worst over the three corners. Every attempt meets both rows and the
port match row after extraction.

What the attempts show:

- The top coupling capacitor ends at the smallest MIM (2.2 fF) in every attempt, and the tap at
  its smallest (14 um), so the search would take less coupling across the TopMetal2 strip than the
  kit's MIM gives.
- The feed between the stub's junction and the DC block works as part of the match: it ends at its
  upper bound of 40 um in 14 to 16, and at 72 to 80 um once it may grow.
- Ports 4 and 3 (TopMetal1) set the worst match in most attempts; the match alone (14 to 16) leaves
  them at -15 dB at fast_cold.
- Weighing the isolation (18) takes it from -19 to -22.5 dB with a longer pair and longer stubs, at
  the cost of area. Folding the stubs of ports 1 and 2 and weighing the area (19, 20) halves it; the
  tighter area weight of 20 gives back 1.4 dB of isolation and 1.2 dB of port match. Weighing the
  isolation harder again (21, 22, from two starts to the same point) reaches -24.8 dB with 29 %
  more area than 19.

Chosen point
~~~~~~~~~~~~

Attempt 19 was drawn until the line model's conductor loss was corrected; attempt 27 then replaced
it, and the drawn cell's figures are in the table Attempt 27 as signed off (Conductor loss over the
drawn ground, below). Against the cell of 91caf59 attempt 19 matched every port, lost less and was
smaller, and it met both rows with 0.21 dB and 2.0 deg to spare. Signoff's figures for attempt 19
(``signoff run signoff/quad_hybrid.toml`` at bb1de47, SIGNOFF PASS), which do not hold for the
drawn cell:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
     - 91caf59 (typical / slow_hot / fast_cold)
   * - worst imbalance
     - 0.58 dB
     - 0.39 dB
     - 0.79 dB
     - 0.48 / 0.43 / 0.72 dB
   * - phase range
     - 88.3 to 89.9 deg
     - 87.0 to 89.3 deg
     - 89.4 to 90.4 deg
     - 88.8–92.1 / 86.4–90.5 / 90.9–93.4 deg
   * - excess loss at 94 GHz
     - 1.54 dB
     - 1.70 dB
     - 1.37 dB
     - 2.39 / 2.61 / 2.16 dB
   * - worst \|S11\|, \|S22\|, \|S33\|, \|S44\|
     - -19.9, -19.4, -18.3, -18.3 dB
     - -19.7, -19.1, -18.4, -19.5 dB
     - -20.1, -19.7, -17.2, -17.1 dB
     - -6.6, -14.6, -12.2, -10.7 dB (typical)
   * - isolation, worse of \|S31\| and \|S42\|
     - -21.3 dB
     - -21.7 dB
     - -20.9 dB
     - not printed
   * - area
     - 0.160 mm2
     -
     -
     - 0.287 mm2

- Attempt 19's port match row (-15 dB) held with 2.1 dB to spare, at port 4 at fast_cold.
- Attempt 19's excess loss at slow_hot was 1.70 dB, 0.51 dB below the 2.21 dB that the branch
  study assumed, so each hybrid added to the driver's gain margin. The aim of 1.5 dB at typical
  was missed by 0.04 dB.
- Attempt 19's isolation missed its aim of -25 dB by 3.3 to 4.1 dB. Attempt 21 reaches -24.8 to
  -25.0 dB at 0.206 mm2, and we did not take it for two reasons: its area, and its port match once
  the neighbouring lines couple. Its model view with that coupling
  (``neighbours.with_neighbours`` run through hybrid_tune's bench at the three corners) reads
  -15.3 dB at port 2 at fast_cold, 0.3 dB inside the row, where attempt 19 kept 2.0 dB (-17.0 dB
  at port 2 at slow_hot). With attempt 19's -21 dB and an off branch reflecting \|Gamma\| = 0.5,
  the calibration table's offset was about 2 x 8.686 x 0.089 x 0.5 = 0.77 dB per hybrid, which
  the calibration routine must store.
- Attempt 19's area was 0.160 mm2, 44 % below the 0.287 mm2 of 91caf59 but 2.4 times the 0.066 mm2
  aim. The stubs of ports 4 and 3 and the legs of ports 1 and 2 set it; meandering them would need
  the neighbour coupling of the next section in the model view and the extraction.
- The compact attempt 15 (0.181 mm2, straight stubs) and attempt 20 (0.116 mm2) were not chosen
  for their isolation of -17.6 and -19.5 dB and, in 20, a port match of -15.9 dB.

Neighbouring lines
~~~~~~~~~~~~~~~~~~

The extraction and the model view leave out the coupling between lines side by side on one layer.
In this floor plan two pairs run side by side: the stubs of ports 4 and 3 along the arms, 42 um
apart, and the stubs of ports 1 and 2 along the lead, feed and pad of ports 4 and 3, 47 um apart.
``.venv/bin/python -m ustor_quad.analysis.neighbours`` adds their coupling to the model view from
the line model's two- and three-conductor solutions and compares. The figures are for attempt 27 on
the corrected R (run at 3b12b0b); the coupling factors are those of attempt 19 (run at 40757b4) to
the third digit:

.. list-table::
   :header-rows: 1

   * - Pair
     - kL
     - kC
   * - stubs 4 and 3 beside the arms
     - 0.061
     - 0.016
   * - stubs 1 and 2 beside the column of 4 and 3
     - 0.051
     - 0.019

With the coupling the imbalance moves by up to 0.34 dB, the phase by up to 0.68 deg, the worst
\|S11\| and \|S22\| by up to 0.90 dB and the isolation by up to 0.55 dB; the loss moves by 0.02 dB
at most. The model view with the coupling still meets both rows and the port match row at every
corner (worst imbalance 0.87 dB at slow_hot, phase 87.1 to 90.8 deg, worst match -15.4 dB at port 2
at slow_hot), so the margins hold it. For attempt 19 on the previous R the same run (at 40757b4) gave
0.32 dB, 0.51 deg, 1.07 dB and 0.60 dB, and a worst match of -17.0 dB. The imbalance change is larger than model-check's 0.25 dB tolerance, so a study that
needs the hybrid's imbalance to better than that must add this coupling. doc/line_model.rst states
the rule.

Conductor loss over the drawn ground
------------------------------------

The line model's R was replaced by the incremental-inductance rule over the Metal1 drawn under each
line (doc/line_model.rst, Resistance). A 6 um stub over its 22 um ground strip now has 13.14 ohm/mm
instead of 25.72, a 10 um lead over 26 um has 10.04 instead of 15.43, and the pair has a mutual R
of 5.96 ohm/mm over its 26 um strip. The hybrid's excess loss fell by about 0.5 dB, and the drawn
attempt 19 then missed the phase row at slow_hot:

.. list-table:: Attempt 19 after extraction, before and after the change (typical / slow_hot / fast_cold)
   :header-rows: 1

   * - Figure
     - Previous R (``signoff run signoff/quad_hybrid.toml`` at 7dc6006)
     - Corrected R (``hybrid_extracted --values`` at 3b12b0b)
   * - worst imbalance (dB)
     - 0.58 / 0.39 / 0.79
     - 0.41 / 0.69 / 0.64
   * - phase range (deg)
     - 88.3–89.9 / 87.0–89.3 / 89.4–90.4
     - 86.2–87.9 / **84.5**–87.1 / 87.7–88.7
   * - excess loss at 94 GHz (dB)
     - 1.54 / 1.70 / 1.37
     - 1.00 / 1.11 / 0.87
   * - worst \|Sii\| (dB)
     - -18.3 / -18.4 / -17.1
     - -17.4 / -18.7 / -16.3
   * - isolation (dB)
     - -21.3 / -21.7 / -20.9
     - -21.3 / -21.6 / -20.9

With the lower loss the phase falls from 90 to 100 GHz by 2.6 deg at slow_hot instead of 2.3 deg,
and it sits about 2 deg lower. The hybrid was
tuned again on the model view from the values of attempt 19, with the knobs of attempt 19 (lengths,
couplings, tap, fold, lead, feed and block unit). Each attempt was run as ``hybrid_tune --attempt N``
and its values were drawn, extracted and simulated with ``hybrid_extracted --values FILE``, both with
the code of 716cee3. The neighbours' coupling was added to each attempt's model view as below
(Neighbouring lines) by ``.venv/bin/python -m ustor_quad.analysis.neighbours --values FILE`` (run with
the code of d9d85ac), whose last lines give the worst figures over the band with and without it.

.. list-table:: Attempts on the corrected loss
   :header-rows: 1
   :widths: 5 35 60

   * - N
     - Weights
     - Values (pair, C top, C bottom, stubs top and bottom, fold, lead, feed, block unit)
   * - 23
     - as 19 (match 0.07, loss 1 dB, isolation 0.05, area 0.02 mm2)
     - 290, 2.2, 19.2, 298.5 and 210, 95, 42, 56.5, 12.25
   * - 24
     - as 23 with the phase at 1 deg
     - 304, 2.2, 17.1, 294.5 and 212.5, 95, 42, 57, 13.5
   * - 25
     - as 21 (isolation 0.03, area 0.04 mm2)
     - 339.5, 2.2, 13.5, 327 and 249.5, 95, 42, 80, 9.25
   * - 26
     - as 25 with the imbalance at 0.2 dB
     - 444, 2.2, 10.7, 317 and 247.5, 95, 42, 80, 9.25
   * - 27
     - as 24 with the imbalance at 0.2 dB
     - 334, 2.2, 13.8, 285 and 215.5, 95, 42, 58, 15.5

.. list-table:: Extracted figures of each attempt, worst over the three corners, and the model view with the neighbours' coupling
   :header-rows: 1
   :widths: 5 12 15 13 12 12 9 22

   * - N
     - Imbalance (dB)
     - Phase (deg)
     - Loss at 94 GHz (dB)
     - Worst \|Sii\| (dB)
     - Isolation (dB)
     - Area (mm2)
     - With the neighbours: imbalance, phase, \|Sii\|
   * - 23
     - 0.98
     - 86.6–91.1
     - 0.85–1.09
     - -16.6
     - -20.8
     - 0.160
     - 1.09 dB, 86.0–91.9 deg, -17.3 dB
   * - 24
     - 0.88
     - 87.0–90.7
     - 0.86–1.10
     - -16.2
     - -21.0
     - 0.161
     - 0.99 dB, 86.5–91.5 deg, -16.7 dB
   * - 25
     - 0.74
     - 86.9–90.2
     - 0.90–1.14
     - -16.1
     - -26.1
     - 0.205
     - 0.85 dB, 86.7–90.7 deg, -15.5 dB
   * - 26
     - 0.33
     - 86.6–89.6
     - 1.01–1.26
     - -16.4
     - -27.0
     - 0.200
     - 0.57 dB, 86.3–89.7 deg, -15.0 dB
   * - 27 (drawn)
     - 0.68
     - 87.4–90.1
     - 0.90–1.14
     - -16.0
     - -21.9
     - 0.162
     - 0.87 dB, 87.1–90.8 deg, -15.4 dB

Every attempt meets both rows and the port match row after extraction. What they show:

- The phase at 100 GHz at slow_hot is the tightest figure in every attempt. Weighing the phase
  harder (24, 27) moves it up by 0.4 to 0.8 deg.
- Weighing the isolation harder (25, 26) reaches the -25 dB aim with a longer pair and 25 % more
  area, as it did before the change (attempt 21), and leaves the least port match margin once the
  neighbours couple: 26 reaches exactly -15.0 dB.
- 23 and 24 keep the area of 19 but hold the imbalance only 0.02 and 0.12 dB inside the row, and
  the neighbours' coupling takes both past 1 dB or to it on the model view.

Attempt 27 is drawn. It keeps the area of 19 (0.162 mm2), has the widest phase margin of the five
(2.4 deg at slow_hot) and holds the imbalance 0.32 dB and the port match 1.0 dB inside their rows,
and 0.13 and 0.4 dB with the neighbours' coupling. It misses the isolation aim of -25 dB by 3.1 dB,
1.0 dB less than attempt 19 missed it. Attempt 26 is the alternative where the isolation matters more
than the area and the port match margin.

.. list-table:: Attempt 27 as signed off (``make signoff`` at 3b12b0b, SIGNOFF PASS)
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
     - attempt 19 at 7dc6006 (typical / slow_hot / fast_cold)
   * - worst imbalance
     - 0.49 dB
     - 0.40 dB
     - 0.68 dB
     - 0.58 / 0.39 / 0.79 dB
   * - phase range
     - 88.5 to 89.5 deg
     - 87.4 to 88.8 deg
     - 89.6 to 90.1 deg
     - 88.3–89.9 / 87.0–89.3 / 89.4–90.4 deg
   * - excess loss at 94 GHz
     - 1.03 dB
     - 1.14 dB
     - 0.90 dB
     - 1.54 / 1.70 / 1.37 dB
   * - insertion loss, worst from 90 to 100 GHz
     - 1.06 dB
     - 1.17 dB
     - 0.94 dB
     - 1.61 / 1.77 / 1.43 dB
   * - worst \|Sii\| of the four ports
     - -16.9 dB
     - -17.3 dB
     - -16.0 dB
     - -18.3 / -18.4 / -17.1 dB
   * - isolation, worse of \|S31\| and \|S42\|
     - -22.3 dB
     - -22.7 dB
     - -21.9 dB
     - -21.3 / -21.7 / -20.9 dB
   * - area
     - 0.162 mm2
     -
     -
     - 0.160 mm2

- The excess loss at slow_hot is 1.14 dB, 1.07 dB inside the 2.21 dB that the branch study
  assumed, so each hybrid adds 1.07 dB to the driver's gain margin there against 0.51 dB before.
- The port match row holds with 1.0 dB to spare, at port 4 at fast_cold, 1.1 dB less than
  attempt 19 had on the previous R.
- With -21.9 dB of isolation and an off branch reflecting \|Gamma\| = 0.5, the calibration table's
  offset is about 2 x 8.686 x 0.080 x 0.5 = 0.70 dB per hybrid.

``make model-check`` passed with the code of 716cee3 with these largest differences between the model view and
the extracted cell: 0.15 dB of imbalance, 0.90 deg of phase (fast_cold, 90 GHz), 0.03 dB of loss at
94 GHz and 1.24 dB of port match (port 4, slow_hot).

Earlier floor plan (91caf59)
----------------------------

The sections below record the tuning of the floor plan of 91caf59, in which ports 1 and 3 ran
west, ports 2 and 4 turned and ran east outside the arms (leads of 227 and 213 um), every DC block
had two units, and the model view held no plate capacitance. They are kept as the record of those
runs; their figures do not hold for the cell drawn now, and the scripts named there now run the
symmetric floor plan.

Tuning on the model view
~~~~~~~~~~~~~~~~~~~~~~~~

``ustor_quad/analysis/hybrid_tune.py`` tunes the values of ``QuadHybrid`` on its whole model view,
which holds every drawn line as an RLCK ladder with the line model's losses and metal temperature
coefficients, and the kit's cap_cmim and rppd for the DC blocks, the coupling capacitors, the
stub-end banks and the dampers. For each design point it writes the model view and runs an ngspice
S-parameter analysis at each corner of the locked limits file (typical, slow_hot, fast_cold) with the
hybrid_sp bench's deck and ngspice runner, 50 ohm at every port, and judges the 11 points from 90 to
100 GHz. The imbalance, phase and excess loss are
computed with the bench's own functions in ``ustor_quad.rf``.

The search is a bounded least-squares fit (scipy, trust region) over a set of values, the knobs.
Each corner and frequency adds four residuals: the imbalance in dB, the phase less 90 deg,
\|S11\| and \|S31\|, each divided by a scale. Some attempts add the excess loss as a fifth residual.
The Jacobian is taken by forward differences with each knob's own step (0.5 um for lengths and the
tap, 0.1 fF for capacitors, 0.25 um for widths), because the MIM sides are snapped to 10 nm and a
smaller step can see no change. Every attempt starts from the values of attempt 0 (or from fixed
changes to them), stops after a fixed count of bench runs, rounds the best point to the knob steps
and runs it once more. The figures below are from that last run. One bench run takes about 0.2 s
and an attempt a few minutes.

We aimed for margin against the differences of an extracted netlist: \|imbalance\| at most 0.6 dB
and the phase within 90 ± 3 deg at every corner and point, against the rows' 1 dB and 85 to 95 deg.

Attempts
^^^^^^^^

Every row below was made by ``.venv/bin/python -m ustor_quad.analysis.hybrid_tune --attempt N``,
with N the attempt number, on the line model with its non-uniform grid and metal temperature
coefficients. The scales are 0.3 dB for the imbalance, 1.5 deg for the phase and 0.2 for \|S11\|
and \|S31\| unless the row says otherwise. Widths not in a row's knobs stay at 10 um (pair strips),
6 um (stubs) and 12 um (leads), and the DC block unit at 11.5 um.

.. list-table:: What each attempt varied
   :header-rows: 1
   :widths: 6 44 50

   * - N
     - Knobs and scales
     - Result (pair, C top, C bottom, tap, stubs top and bottom, widths top, bottom, stub, lead, block unit)
   * - 0
     - none, the lossless fit
     - 271, 2.2 fF, 19.3 fF, 17, 444 and 308, widths 10, 10, 6, 12, block 11.5
   * - 1
     - pair length (up to 420 um), both couplings, tap, both stub lengths
     - 283.5, 5.1, 22.2, 16, 384 and 184.5
   * - 2
     - as 1 with the pair up to 600 um, four starts
     - 481, 7.0, 9.2, 14, 385.5 and 427.5
   * - 3
     - as 2 and the stub (3 to 14 um) and lead (6 to 14 um) widths
     - 302.5, 6.1, 18.7, 14, 338.5 and 159, stub 3, lead 14
   * - 4
     - as 3 and both strip widths (6 to 16 um)
     - 322.5, 8.7, 18.5, 29, 371.5 and 228.5, widths 15.25, 6, 14, 14
   * - 5
     - as 4 with the TopMetal1 strip 3 to 11.5 um and stubs and leads up to 12 um
     - 353, 12.0, 13.3, 14, 337.5 and 232.5, widths 14.5, 3.5, 12, 12
   * - 6
     - as 5 and the DC block unit (8 to 20 um)
     - 350.5, 11.6, 13.4, 14, 354.5 and 243.5, widths 14, 3.5, 11.75, 12, block 19
   * - 7
     - as 5, loss scale 1 dB
     - 276.5, 6.6, 22.1, 15.5, 411 and 245, widths 15, 7.75, 12, 12
   * - 8
     - as 5, loss scale 0.5 dB
     - 263.5, 7.4, 23.0, 15, 422 and 273.5, widths 14.5, 8, 12, 12
   * - 9
     - as 6 with stubs up to 14 um and leads up to 16 um, loss scale 2 dB
     - 329.5, 9.5, 15.2, 14, 362 and 236.5, widths 14.5, 5.25, 14, 16, block 20
   * - 10
     - as 9, imbalance scale 0.2 dB, loss scale 1 dB
     - 298.5, 5.1, 20.6, 14, 398.5 and 222.5, widths 14.75, 7.25, 14, 16, block 20
   * - 11
     - as 6 with every width up to 12 um, loss scale 2 dB
     - 337, 9.2, 13.4, 14, 372 and 257, widths 12, 4.25, 12, 12, block 18.75
   * - 12
     - as 11, imbalance scale 0.2 dB, loss scale 1 dB
     - 319.5, 7.6, 15.2, 14, 383 and 245.5, widths 12, 5, 12, 12, block 20
   * - 13
     - as 12 from two other starts (a 400 um and a 300 um pair)
     - 303, 5.2, 18.5, 14, 408 and 237.5, widths 12, 6.25, 12, 12, block 20

Lengths and widths are in um. Each cell below gives the worst imbalance with its frequency, the
worst phase error (phase less 90 deg) with its frequency, and the excess loss at 94 GHz.

.. list-table:: Figures of each attempt on the model view
   :header-rows: 1
   :widths: 6 28 28 28 10

   * - N
     - typical
     - slow_hot
     - fast_cold
     - Target met
   * - 0
     - +1.76 dB (90), −2.68 deg (90), 1.39 dB
     - +1.54 dB (90), −3.03 deg (90), 1.52 dB
     - +1.97 dB (90), −2.39 deg (90), 1.25 dB
     - no, imbalance row failed
   * - 1
     - +0.26 dB (90), +0.93 deg (90), 1.93 dB
     - −0.64 dB (100), −1.50 deg (100), 2.08 dB
     - +0.54 dB (90), +1.03 deg (90), 1.77 dB
     - no, rows met
   * - 2
     - +0.16 dB (90), −0.60 deg (90), 2.11 dB
     - −0.32 dB (97), +0.36 deg (98), 2.36 dB
     - +0.45 dB (90), −1.03 deg (90), 1.84 dB
     - yes
   * - 3
     - +0.24 dB (90), +0.59 deg (90), 2.25 dB
     - −0.65 dB (100), −1.10 deg (100), 2.43 dB
     - +0.53 dB (90), +0.51 deg (90), 2.04 dB
     - no, rows met
   * - 4
     - +0.10 dB (91), +0.86 deg (90), 1.57 dB
     - −0.48 dB (100), −1.60 deg (100), 1.73 dB
     - +0.39 dB (94), +1.01 deg (90), 1.42 dB
     - yes, widths past 12 um
   * - 5
     - +0.08 dB (91), +1.22 deg (90), 1.86 dB
     - −0.38 dB (100), +1.09 deg (90), 2.11 dB
     - +0.37 dB (96), +1.20 deg (90), 1.62 dB
     - yes, widths past 12 um
   * - 6
     - +0.11 dB (90), +1.04 deg (90), 1.83 dB
     - −0.37 dB (100), −1.21 deg (100), 2.08 dB
     - +0.37 dB (95), +1.03 deg (90), 1.60 dB
     - yes, widths past 12 um
   * - 7
     - +0.35 dB (90), +1.05 deg (90), 1.44 dB
     - −0.72 dB (100), −2.34 deg (100), 1.57 dB
     - +0.63 dB (90), +1.38 deg (90), 1.31 dB
     - no, rows met
   * - 8
     - +0.58 dB (90), +0.61 deg (90), 1.33 dB
     - −0.84 dB (100), −2.30 deg (100), 1.47 dB
     - +0.90 dB (90), +0.95 deg (90), 1.20 dB
     - no, rows met
   * - 9
     - −0.11 dB (100), +0.77 deg (90), 1.54 dB
     - −0.49 dB (100), −1.13 deg (100), 1.71 dB
     - +0.35 dB (94), +0.79 deg (90), 1.37 dB
     - yes, widths past 12 um
   * - 10
     - +0.12 dB (92), +1.56 deg (90), 1.43 dB
     - −0.41 dB (100), −2.42 deg (100), 1.55 dB
     - +0.37 dB (95), +1.95 deg (90), 1.31 dB
     - yes, widths past 12 um
   * - 11
     - +0.19 dB (90), +0.73 deg (90), 1.71 dB
     - −0.42 dB (100), −1.37 deg (100), 1.92 dB
     - +0.42 dB (90), +0.82 deg (90), 1.52 dB
     - yes
   * - 12
     - +0.14 dB (90), +1.38 deg (90), 1.66 dB
     - −0.43 dB (100), −2.00 deg (100), 1.82 dB
     - +0.34 dB (91), +1.63 deg (90), 1.49 dB
     - yes, chosen
   * - 13
     - +0.15 dB (90), +1.62 deg (90), 1.60 dB
     - −0.46 dB (100), −2.72 deg (100), 1.74 dB
     - +0.36 dB (90), +2.08 deg (90), 1.46 dB
     - yes

What the attempts show:

- The lossless fit misses the imbalance row at every corner (1.54 to 1.97 dB at 90 GHz), so the
  parts it leaves out matter. Tuning only the lengths and couplings meets both rows (attempts 1 and
  2), but with the 10 um strips the search either leaves 0.64 dB at slow_hot or lengthens the pair
  to 481 um, with 1.8 to 2.4 dB of excess loss and S11 up to −13 dB.
- In every tuned attempt fast_cold lies above typical and slow_hot below it, about 0.8 dB apart,
  so the margin is set by centring the typical curve between them. Scratch runs that changed only
  the capacitor library, only the temperature or only one coupling capacitor showed that the
  cap_cmim corner (every MIM 10 % up or down) causes most of the spread, mainly through the
  TopMetal1 coupling, while the temperature acts through the metal loss and moves the imbalance far
  less. These scratch runs are not recorded here.
- Once the strip widths are free, the search widens the TopMetal2 strip and narrows the TopMetal1
  strip. ``ustor_quad.lines.line_parameters`` gives a 15 um over 6 um pair two nearly equal self
  impedances (37.1 and 37.0 ohm), which is the symmetry the design equations assume, while the
  coupling factor falls to 0.59. The 10 um over 10 um pair has 40.2 and 29.4 ohm and 0.63.
- The loss and the imbalance trade against each other through the pair length. With the loss at a
  scale of 0.5 or 1 dB (attempts 7 and 8) the pair shrinks to 264 to 277 um and the loss falls to
  1.2 to 1.6 dB, but the imbalance reaches 0.72 and 0.90 dB.
- Widths run to their upper bounds in every attempt that frees them. The line model treats the
  ground as a plane, and the drawn ground strip is 28 um wide at most, so a line wider than 12 um
  has less than 8 um of ground either side and the model flatters it. Attempts 11 to 13 keep every
  width at 12 um or less for that reason.

Best model-view point
^^^^^^^^^^^^^^^^^^^^^

Attempt 12 is the best point on the model view. Against attempt 11 it has less loss (1.66 against 1.71 dB, typical), a
better worst S11 (−15.3 against −14.3 dB) and an 18 um shorter pair, for 0.6 deg more phase error
and a worse worst S31 (−13.6 against −14.8 dB).

.. list-table:: Values of attempt 12
   :header-rows: 1

   * - Value
     - Attempt 12
     - Attempt 0
   * - pair length
     - 319.5 um
     - 271 um
   * - TopMetal2 and TopMetal1 strip widths
     - 12 um and 5 um
     - 10 um and 10 um
   * - C across the TopMetal2 strip (ports 1, 2)
     - 7.6 fF
     - 2.2 fF
   * - C across the TopMetal1 strip (ports 4, 3), tap
     - 15.2 fF at 14 um
     - 19.3 fF at 17 um
   * - stubs at ports 1 and 2, ports 3 and 4
     - 383 um and 245.5 um, 12 um wide
     - 444 um and 308 um, 6 um wide
   * - leads, feeds and pads
     - 12 um wide
     - 12 um wide
   * - DC block
     - two 20 um cap_cmim units
     - two 11.5 um cap_cmim units

.. list-table:: Attempt 12 on the model view, from ``hybrid_tune --attempt 12``
   :header-rows: 1

   * - Corner
     - Worst imbalance
     - Phase
     - Excess loss at 94 GHz
     - Worst S11
     - Worst S31
   * - typical
     - +0.14 dB at 90 GHz
     - 89.13 to 91.38 deg
     - 1.66 dB
     - −16.3 dB at 100 GHz
     - −14.7 dB at 90 GHz
   * - slow_hot
     - −0.43 dB at 100 GHz
     - 88.00 to 90.95 deg
     - 1.82 dB
     - −15.3 dB at 100 GHz
     - −16.0 dB at 90 GHz
   * - fast_cold
     - +0.34 dB at 91 GHz
     - 89.93 to 91.63 deg
     - 1.49 dB
     - −16.8 dB at 90 GHz
     - −13.6 dB at 90 GHz

With these values the cell draws, passes signoff's drc and lvs, and measures 384 by 894 um. This
was run in a copy of the project with these values as the defaults
(``signoff run signoff/quad_hybrid.toml --only drc,lvs``).

Model view and extracted cell
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The rows are judged on the extracted cell, and there attempt 12 misses both of them. The drawn
defaults therefore come from the tuning on the extracted cell in the next section, which keeps the
10 um strips, the 6 um stubs and the 11.8 um DC block units. The figures below give the same values
in both views (``hybrid_extracted`` prints the imbalance as a magnitude, and ``hybrid_tune --values
FILE`` runs the model view of any set of values).

.. list-table:: The same values in both views
   :header-rows: 1

   * - Values, view
     - typical
     - slow_hot
     - fast_cold
   * - attempt 12, model view
     - 0.14 dB, 89.1 to 91.4 deg, S11 −16.3 dB
     - 0.43 dB, 88.0 to 91.0 deg, S11 −15.3 dB
     - 0.34 dB, 89.9 to 91.6 deg, S11 −16.8 dB
   * - attempt 12, extracted (``hybrid_extracted --values``)
     - 1.71 dB, 90.6 to 93.8 deg, S11 −4.0 dB
     - 1.56 dB, 89.1 to 92.5 deg, S11 −4.2 dB
     - 1.86 dB, 91.7 to 94.9 deg, S11 −4.0 dB
   * - defaults, model view (``hybrid_tune``)
     - 1.32 dB, 77.9 to 81.4 deg, S11 −20.4 dB
     - 1.05 dB, 77.6 to 80.1 deg, S11 −20.5 dB
     - 1.60 dB, 78.2 to 82.4 deg, S11 −20.2 dB
   * - defaults, extracted (``hybrid_extracted``)
     - 0.48 dB, 88.8 to 92.1 deg, S11 −6.6 dB
     - 0.43 dB, 86.4 to 90.5 deg, S11 −6.5 dB
     - 0.72 dB, 90.9 to 93.4 deg, S11 −6.8 dB

Most of the gap lies in the DC blocks. Each carries 9 to 15 fF to ground on its strip side, where
its Metal5 bottom plate lies over a ground box, and about 11.6 fF on its port side in the netlist
that ``ustor_quad.extract`` writes, while the model view holds each block as its cap_cmim units
alone. At 95 GHz, 25 fF is a susceptance of 15 mS. A scratch run of the model view of attempt 0
with 10 fF added at each block's port side and 15 fF at its strip side moved the worst \|S11\|
from −17 dB to −6.4 dB and the excess loss at 94 GHz from 1.34 dB to 2.37 dB, close to the extracted
cell's −5.3 dB and 2.49 dB. Its phase moved to 85.2 to 89.8 deg, while the extracted cell reads 89.0
to 94.3 deg, so about 4 deg of the phase gap has another cause, which we have not traced. The model
view must carry the blocks' plate capacitance before it can be used for tuning again.

Tuning on the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m ustor_quad.analysis.hybrid_extracted`` draws the cell through
``scripts/draw.py`` with the given values, extracts it, adds the sidecar's L and K with the bench's
own merge and runs an sp analysis at the three locked corners through the bench's ngspice runner.
Its figures equal the ones that signoff printed for the drawn values. With ``--tune`` it runs Nelder-Mead from a fixed start,
with a fixed count of evaluations, on a cost that is the worse of the worst imbalance over 1 dB and
the worst phase error over 5 deg, taken over every corner and every GHz from 90 to 100 (below 1
meets both rows), plus a small term per dB of \|S11\| above −10 dB. Attempts A to C are single
runs (``hybrid_extracted --values FILE``). D to G were run as ``hybrid_extracted --values START
--tune NAMES --evaluations N --match-weight W`` with the start, names and count of their row, and W
0.02 for D, 0.15 for E and 0.06 for F and G.

.. list-table:: Attempts, each figure from ``hybrid_extracted`` (worst over 90 to 100 GHz at each corner)
   :header-rows: 1

   * - Attempt
     - Values changed from the fit of the pair alone
     - Worst imbalance (dB) typical / slow_hot / fast_cold
     - Phase range (deg) typical / slow_hot / fast_cold
     - Loss at 94 GHz (dB)
     - Worst S11 (dB)
     - Rows
   * - A
     - none (pair 271 um, C 2.2 and 19.3 fF, stubs 444 and 308 um, DC block units 11.5 um)
     - 1.38 / 1.21 / 1.55 (90 GHz)
     - 89.0–94.3 / 87.3–93.0 / 90.6–95.5
     - 2.49 / 2.67 / 2.29
     - −5.3
     - both fail
   * - B
     - pair 300 um
     - 0.69 / 0.52 / 0.85
     - 86.9–92.3 / 84.9–90.8 / 88.6–93.7
     - 2.54 / 2.73 / 2.34
     - −5.4
     - phase fails at slow_hot, 100 GHz
   * - C
     - stubs 270 and 200 um, to cancel the DC blocks' capacitance
     - 2.04 / 1.80 / 2.29
     - 90.0–90.7 / 88.3–89.8 / 91.1–91.7
     - 1.66 / 1.83 / 1.48
     - −10.3
     - imbalance fails
   * - D
     - Nelder-Mead, 60 evaluations from pair 320 um and stubs 290 and 200 um: pair 368.8 um,
       stubs 308.4 and 202.9 um, C 2.19 and 17.15 fF
     - 0.55 / 0.51 / 0.81
     - 88.9–92.3 / 86.3–90.8 / 91.2–93.7
     - 2.33 / 2.55 / 2.10
     - −6.7
     - both met
   * - E
     - Nelder-Mead with the S11 term 7.5 times heavier, 60 evaluations from pair 300 um, stubs 280
       and 200 um, DC block units 9 um: pair 316 um, stubs 250.4 and 189.2 um, C 19.94 fF, DC block
       units 9.81 um
     - 1.06 / 0.75 / 1.38
     - 86.1–87.4 / 83.4–86.0 / 88.1–88.9
     - 1.89 / 2.09 / 1.68
     - −9.9
     - both fail
   * - G
     - Nelder-Mead, 70 evaluations from F with 8 um stubs and the stub width free (W 0.06): pair
       391.7 um, stubs 313.7 and 221.0 um, 8.02 um wide, C 16.08 fF, DC block units 11.81 um
     - 0.50 / 0.40 / 0.74
     - 88.7–91.9 / 86.3–90.3 / 90.8–93.2
     - 2.33 / 2.54 / 2.10
     - −6.6
     - both met
   * - F (drawn)
     - Nelder-Mead, 80 evaluations from D, with the DC block size free: pair 384.0 um, stubs 310.4
       and 211.3 um, C 2.2 and 16.3 fF, DC block units 11.8 um (values rounded after the search)
     - 0.48 / 0.43 / 0.72
     - 88.8–92.1 / 86.4–90.5 / 90.9–93.4
     - 2.39 / 2.61 / 2.16
     - −6.5
     - both met

The drawn values (F) meet both rows at every corner with 0.28 dB and 1.4 deg to spare. G, run
after F, saves 0.06 dB of loss for 0.1 deg less phase margin, so F was kept. The spread
between the corners is set mainly by the MIM corner, which moves both coupling capacitors and the DC
blocks together: fast_cold has the highest imbalance and phase at 90 GHz, slow_hot the lowest phase
at 100 GHz.

The price is match and loss. Attempts C and E show that the ports can be matched to about −10 dB
with shorter stubs that absorb the DC blocks' capacitance, and that the excess loss then falls to
about 1.7 to 2.1 dB, but neither meets the imbalance row. Within this topology we found no point
that meets both rows with \|S11\| below −10 dB. Both are stretch rows, so nothing gates on them,
but the driver's input and output match will see this hybrid. The compact redesign (smaller DC
blocks with their parasitics in the fit, or the coupling capacitors moved outside them) is the way
to recover them.

Line model
----------

Every line of the model view and of the extraction takes its R, L, C and coupling terms from
``ustor_quad.lines``, described in doc/line_model.rst. The extraction is described in
doc/extraction.rst.

Planted faults
--------------

Three faults of the hybrid are planted by signoff's faults check on every run. Each is a patch in
``tests/faults/`` that signoff applies to a copy of the project, which is then rebuilt with
``make -o .venv/.installed views pex`` and checked again. The figures are from the faults check of
``make signoff`` at 3b12b0b, on attempt 27 with the corrected R.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Must fail
     - Figure in the faulted copy
   * - c_doubled
     - Both coupling cap_cmim drawn at twice their capacitance (4.4 and 27.6 fF). The committed LVS
       view and LEF are patched to match.
     - spec:phase
     - 61.84 deg at slow_hot (33 of 33 values outside 85 to 95 deg)
   * - coupled_lines_shorted
     - A 4 um TopVia2 array halfway along the south arm of the pair, joining the TopMetal2 and
       TopMetal1 strips.
     - lvs
     - one layout net where the schematic has strip_top and strip_bottom
   * - coupling_mim_grown
     - The TopMetal1 strip's coupling cap_cmim drawn 0.3 um larger on every side (2.98 to 3.58 um),
       with the Metal5 bottom plate that the PCell draws around it. The schematic is not changed.
     - spec:phase
     - 79.53 deg at slow_hot (17 of 33 values outside 85 to 95 deg)

The two coupling capacitors have both plates on one LVS net (strip_top for the TopMetal2 one,
strip_bottom for the TopMetal1 one), so LVS cannot see their size, and only the hybrid rows catch a
change to them. We kept them there: moving them between nets that LVS keeps apart would put each
across a DC block or a port, a different circuit whose match and rows we have not studied. The
grown MIM reads 19.8 fF instead of 13.8 fF, and the phase row catches it with 5.5 deg to spare at
slow_hot. We grew the TopMetal1 strip's capacitor, the larger of the two; the same growth takes the
2.2 fF TopMetal2 one to 4.9 fF.
