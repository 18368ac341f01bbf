Line model
==========

Every line of a block (a TopMetal2 microstrip or the TopMetal2 over TopMetal1 broadside pair) is
described by its per-unit-length matrices C, L and R and cut into sections. The generator writes
each line as an RLCK ladder in the model view, and the extraction writes an R ladder with C to
ground and coupling C, the L and K of each section going into the sidecar. Both take their figures
from ``ustor_quad.lines.line_parameters``.

Cross-section
-------------

The heights, thicknesses and permittivities come from the kit's ITF file
(``libs.tech/parasitics/itf/sg13g2_typ.itf``), which ``ustor_quad.stack`` reads. Each conductor
sits on the bottom of the dielectric listed above it, so TopMetal2 (3 um thick) lies 9.73 um over
the Metal1 top and TopMetal1 (2 um) 4.93 um over it, with 2.80 um between TopMetal1 and TopMetal2.
The oxides between Metal1 and TopMetal2 all have a permittivity of 4.1. TopMetal2 is covered by
0.4 um of nitride (6.6) and air.

The strips are solved as a 2D cross-section over a Metal1 plane, which may have an opening centred
under the strips. For studies, ``capacitance_matrix`` also takes a Metal1 strip of finite width
(``ground_width_um``). Where the Metal1 does not cover the whole section, the layers under it are
included and the substrate surface is held at ground. The side walls and the lid carry no flux and lie 600 um from the outer
strip edges and above the top strip. We kept the open walls because a grounded lid or wall would
add capacitance that the layout does not have. Moving the walls twice as far changes the
capacitance in air by 0.001 % (``test_walls_far_enough``).

Field solution
--------------

The potential is solved on a rectangular grid whose lines fall on every conductor and dielectric
boundary of the ITF, on the strip edges and on the edges of the ground opening, so no boundary is
moved. The step is 0.05 um at the strip edges, tops and bottoms, 0.3 um at the ground surface and
0.5 um at the other layer boundaries. It grows by 0.2 um for every um of distance from the nearest
such line, up to 50 um. Each grid cell is split into two right triangles with linear potential,
which gives the five-point stencil with the permittivity of each cell. The solution is the least
field energy over the grid's potentials, so the capacitance converges from above as the grid is
refined. One sparse LU factorisation serves every conductor of a cross-section, and the Maxwell
matrix is the energy product of the solutions (C\ :sub:`ab` = ε\ :sub:`0` φ\ :sub:`a`\ :sup:`T` K φ\ :sub:`b`).

A single strip has about 14,500 grid nodes and the pair 18,400. ``line_parameters`` takes 0.33 s
for a 10 um strip and 0.42 s for the pair on one core, both solves (in oxide and in air) included,
as printed by ``.venv/bin/python -m ustor_quad.lines``. The first call in a process takes about
0.4 s more to load scipy.

Inductance and coupling
-----------------------

L is the TEM matrix from the capacitance with every dielectric replaced by air,
L = μ\ :sub:`0` ε\ :sub:`0` C\ :sub:`air`\ :sup:`-1`, on the same grid. The coupling factor of the
broadside pair is K = L\ :sub:`12` / √(L\ :sub:`11` L\ :sub:`22`).

Resistance
----------

R is the series resistance of the strip at 94 GHz plus its share of the ground return. For each
metal the resistivity is the ITF sheet resistance times the thickness, and the current is taken to
flow in the skin depth or the whole thickness, whichever is less. At 94 GHz the skin depth is below
the thickness of every metal used for lines. The ground return is a Metal1 sheet three strip widths
wide.

The sheet resistance of each metal rises with temperature by the first-order coefficients of the
SG13G2 Process Specification, section 2.13, referred to T0 = 300 K, which we take as 27 C.

.. list-table:: Sheet resistance temperature coefficients (``kit.METAL_SHEET_TC1``)
   :header-rows: 1

   * - Metal
     - Coefficient
     - ppm/K
   * - Metal1
     - TC1RSMET1
     - 3400
   * - Metal2 to Metal5
     - TC1RSMET2 to TC1RSMET5
     - 3500
   * - TopMetal1
     - TC1RSTM1
     - 3700
   * - TopMetal2
     - TC1RSTM2
     - 3800

A skin-limited resistance goes as the square root of the resistivity, so its coefficient is about
half the sheet coefficient. ``resistance_tc1`` evaluates the same formula at 27 C and 28 C and gives
the effective first-order coefficient of each conductor, strip and ground return together. The
ladder writes it on every resistor (``R... a b value tc1=...``), and ngspice scales the resistor
from its default TNOM of 27 C to the corner's temperature. The linear law reads 1.0 % above the
square-root law at -40 C and 0.5 % above it at 85 C (``test_linear_coefficient_at_the_corners``).

Sections
--------

A line is cut into equal π sections of at most 29.6 um, a twentieth of the wavelength in oxide at
250 GHz (``section_count``). Each section holds R and L in series per conductor, K between the
inductors of a pair, and half of the section's C to ground and coupling C at each end.

Figures
-------

.. list-table:: Single TopMetal2 strips over Metal1, from ``.venv/bin/python -m ustor_quad.lines``
   :header-rows: 1

   * - Width (um)
     - Z0 (ohm)
     - ε\ :sub:`eff`
     - C (pF/m)
     - L (nH/m)
     - R at 27 C (ohm/mm)
     - tc1 of R (ppm/K)
   * - 6
     - 70.6
     - 3.309
     - 86.0
     - 428.1
     - 25.72
     - 1842
   * - 10
     - 59.5
     - 3.327
     - 102.3
     - 361.9
     - 15.43
     - 1842
   * - 12
     - 55.3
     - 3.340
     - 110.3
     - 337.0
     - 12.86
     - 1842

The coefficient is the same at every width because the strip and its ground return both scale with
1/w.

.. list-table:: Broadside pair, TopMetal2 10 um (1) over TopMetal1 10 um (2), same command
   :header-rows: 1

   * - Figure
     - Value
   * - C (pF/m)
     - C\ :sub:`11` 204.9, C\ :sub:`22` 295.6, C\ :sub:`12` -163.7
   * - L (nH/m)
     - L\ :sub:`11` 330.8, L\ :sub:`22` 255.7, L\ :sub:`12` 183.5
   * - K
     - 0.631
   * - R at 27 C (ohm/mm)
     - 15.43 and 15.92
   * - tc1 of R (ppm/K)
     - 1842 and 1807

Cross-checks
------------

The figures below are printed by ``.venv/bin/python -m pytest -q -s tests/test_line_crosscheck.py
tests/test_lines.py``. Each limit catches a factor of 2 in C or L.

.. list-table::
   :header-rows: 1
   :widths: 34 30 12 24

   * - Comparison
     - Result
     - Limit
     - Test
   * - C per metre of a 10 um TopMetal2 strip over a 30 um Metal1 strip from Magic (``signoff
       extract``), to vss plus substrate, 400 um less 200 um, against the model
     - 102.6 (Magic) and 102.3 pF/m, -0.3 %
     - 30 %
     - ``test_capacitance_against_magic``
   * - Z0 and ε\ :sub:`eff` of a 100 um TopMetal2 strip against Hammerstad-Jensen with their
       thickness correction, h = 9.73 um, t = 3 um, ε\ :sub:`r` = 4.1
     - 14.38 and 14.64 ohm, -1.8 %; 3.708 and 3.561, +4.1 %
     - 10 %
     - ``test_microstrip_against_hammerstad_jensen``
   * - Z0 in air of 6, 10, 12 and 30 um TopMetal2 strips against the same closed form
     - -0.3 %, -0.2 %, -0.1 %, +0.1 %
     - 2 %
     - ``test_microstrip_in_air_against_hammerstad_jensen``
   * - Z0, ε\ :sub:`eff` and Z0 in air of a 0.01 um strip 10 um over the ground on 4.1 with air
       above (``tests/cases/line_thin_strip.itf``), 2 to 100 um wide, against the closed form
     - worst -1.1 % (Z0 at 2 um)
     - 1.5 %
     - ``test_thin_strip_against_closed_form``
   * - Every entry of C and C\ :sub:`air` with every grid step halved, single 10 um strip and pair
     - at most 0.18 %
     - 2 %
     - ``test_grid_convergence``
   * - Added capacitance from 200 to 400 um width against ε\ :sub:`0` ε\ :sub:`r` Δw / 9.73 um
     - +0.42 %
     - 1 %
     - ``test_plate_term_uses_the_itf_height``
   * - Current through 1 kohm with tc1 = 0.004 at 85 C in ngspice, and a 100 um ladder at 85 C
     - TNOM is 27 C
     - 1e-6 and 1e-4 relative
     - ``test_ngspice_nominal_temperature``, ``test_ngspice_ladder_when_hot``

The closed form puts air above the substrate, where the stack has oxide beside the 3 um strip and
nitride over it. That cover holds part of the fringe field, so the field solution's ε\ :sub:`eff` is
above the closed form by 20 % at 10 um, 10.5 % at 30 um and 4.1 % at 100 um
(``test_cover_raises_effective_permittivity``). We therefore compare the
dielectric case at 100 um (w/h = 10.3, t/w = 0.03), where the fringe field is a small share, and the
hybrid's widths in air, where the closed form and the cross-section describe the same geometry. The
100 um strip is a cross-section only, since TopMetal2 that wide needs slits.

In Magic's netlist 18.0 fF of the 42.2 fF of the 400 um strip goes to the substrate and the rest
to vss (``test_capacitance_against_magic``). Both are ground in the model.

Assumptions and limits
----------------------

- The lines are quasi-TEM. There is no dispersion, and C, L and R do not change with frequency
  in the ladder. R holds at 94 GHz and is too high at low frequency, where the skin depth exceeds
  the metal thickness.
- The Metal1 ground is an infinite plane under every line, while the drawn ground is strips at
  most 28 um wide. Over a 28 um strip with the substrate grounded, a 10 um TopMetal2 line has
  101.6 pF/m against 102.3 pF/m over the plane (same command as the figures). The ground return
  current, and so R and L, are not solved for the drawn width.
- The current in each metal is uniform across the width within the skin depth. Current crowding
  at the strip edges, which raises R, is left out.
- Bends are counted by their centre-line length, with no corner correction.
- Lines couple only when they are modelled together as one cross-section. Neighbouring lines on
  one layer (a stub beside an arm, a stub beside a feed) do not couple in the model view or in the
  extraction. The generators keep such lines three widths of the wider line apart, and we checked
  what the coupling left out costs in the hybrid rather than assume it small: at the hybrid's 42 and
  47 um spacings the line model's two- and three-conductor solutions give kL of 0.05 to 0.06 and kC
  of 0.02, and ``python -m ustor_quad.analysis.neighbours``, which adds them to the hybrid's model
  view, moves its imbalance by up to 0.32 dB, its phase by up to 0.51 deg and its worst port match by
  up to 1.07 dB, with the rows still met (doc/hybrid.rst, Neighbouring lines). Three widths is not
  far apart over this stack: for 6 um TopMetal2 lines kL is 0.15 at 18 um of gap and 0.06 at 36 um
  (tests/test_lines.py),
  because the field reaches down to the ground 9.7 um below. A folded or meandered stub with its
  legs closer than that needs the coupling in the model view and the extraction first.
- The sheet resistance of every metal is its typical value at every corner. Only its temperature
  coefficient changes it, and the process corner of the metal is not applied.
- The dielectric stack is the typical ITF, with the nitride over TopMetal2 flat.

The model is not valid for lines on or below Metal1 (``capacitance_matrix`` refuses them), for
strips wider than the 30 um that TopMetal2 allows without slits, and wherever the Metal1 under a
line is cut or narrower than the line's field, such as at a port or a via landing.
