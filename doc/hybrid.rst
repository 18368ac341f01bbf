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
We keep the same topology and fit its values numerically in ``ustor_quad/analysis/hybrid_fit.py``.
The fit takes the 10 um TopMetal2 over 10 um TopMetal1 pair with its per-unit-length L and C from
``ustor_quad.lines`` (a 2D field solution over the kit's ITF stack), lossless, with a capacitor
across each strip and an inductive susceptance at each port. It minimises S11, S44 and S31 together
with the imbalance and the phase error at 90, 95 and 100 GHz. DC blocks, leads and losses are not in
the fit.

.. list-table:: Fit from ``.venv/bin/python -m ustor_quad.analysis.hybrid_fit``
   :header-rows: 1

   * - Value
     - Fit
     - Drawn default
   * - pair length
     - 271.1 um
     - 271 um
   * - C across the TopMetal2 strip (ports 1, 2)
     - 2.13 fF (held at the smallest MIM, 1.14 um square)
     - 2.2 fF
   * - C across the TopMetal1 strip (ports 4, 3)
     - 19.33 fF
     - 19.3 fF
   * - stub susceptance at ports 1 and 2
     - +0.82 mS
     - 6 um stub, 444 um
   * - stub susceptance at ports 3 and 4
     - −6.48 mS
     - 6 um stub, 308 um

.. list-table:: Fitted network
   :header-rows: 1

   * - f (GHz)
     - S11 (dB)
     - S31 (dB)
     - Imbalance (dB)
     - Phase (deg)
   * - 90
     - −31.9
     - −30.2
     - 0.60
     - 91.80
   * - 95
     - −40.2
     - −41.4
     - 0.01
     - 90.20
   * - 100
     - −31.9
     - −35.4
     - −0.56
     - 88.32

The lower bound on the TopMetal2 coupling is active: without it the fit asks for about 1.8 fF,
which no cap_cmim of the kit's minimum side can give.

Note that the stubs at ports 1 and 2 come out slightly capacitive, so they are a little longer than
a quarter wave and serve mainly as the DC return of the TopMetal2 strip. The stub lengths follow from
``shorted_stub_length_um`` with the line model's impedance and effective permittivity of a 6 um
TopMetal2 line (72.8 ohm, 3.40).

The drawn cell adds what the fit leaves out: the four DC blocks (two 11.5 um cap_cmim units each),
the leads from the strip ends to the blocks, the TopMetal1 runs and TopVia2 steps at ports 3 and 4,
and at each stub end a bank of four 12 um cap_cmim units to vss with a 6 um by 1 um rppd damper in
parallel. These shift the response, and the hybrid is tuned on its extracted netlist once the
hybrid_sp bench exists. Until then the binding rows stand in ``signoff/pending``.

.. list-table:: Drawn cell
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - p1 (input)
     - TopMetal2
     - west, lower
   * - p3 (isolated)
     - TopMetal2
     - west, upper
   * - p2 (through)
     - TopMetal2
     - east, upper
   * - p4 (coupled)
     - TopMetal2
     - east, lower
   * - vss
     - Metal1
     - the ground under every line

The Metal1 ground is drawn as strips under the lines, each at most 28 um wide, because metal wider
than 30 um needs slits. The generator checks the merged ground for any part wider than that before
it writes the cell.

First line model
----------------

The model netlist (``build/spice/quad_hybrid.spice``) holds every line as an RLCK ladder of
π-sections, each at most 29.6 um long (a twentieth of the wavelength in oxide at 250 GHz). This is
a first model, written for this cell, and the full line model with its cross-checks replaces it.

- C per unit length comes from a 2D finite-difference solution of the cross-section on a 0.25 um
  grid, with the heights and permittivities read from the kit's ITF file. The Metal1 ground is an
  infinite plane, the substrate surface is grounded, and the side walls and the lid (60 um above
  the top strip) carry no flux.
- L is the TEM value from the capacitance with every dielectric replaced by air, so the broadside
  pair gets its mutual inductance (coupling factor 0.63 for 10 um strips) from the same solution.
- R is the sheet resistance of the strip with the skin effect at 94 GHz, plus a ground return
  taken as a sheet three strip widths wide. The temperature coefficient of the metals is not
  included yet.
- The grid moves layer boundaries by up to 0.125 um (TopMetal2 over Metal1 becomes 10.0 um instead
  of 9.73 um), bends are counted by their centre-line length, the ground strips under the drawn
  lines are treated as a full plane, and coupling between neighbouring lines (the two arms of the
  fold, a lead beside a stub) is left out.
