Bias and trim
=============

Each branch's bias comes from a 4-bit current-steering trim. iref (50 uA) is sunk into the diode leg
of an NMOS mirror, and the mirror's output legs are steered, bit by bit, into the branch's reference
path or to vcc. This note covers the parts the bias block is built from: the mirror, the guard ring
and the layout check that finds a device group without its ring. The block itself, with its PMOS
turn-around and npn13G2 reference, is still to come (``unbuilt:cell:bias_trim``).

NMOS mirror
-----------

The branch study's law is 2.5 % of the nominal reference current a code, with code 8 nominal. One
code step is therefore one unit's current, and the nominal current is 40 units: a fixed leg of 32
units plus code 8. Codes 0 and 15 give 32 and 47 units, the study's 1.6 and 2.35 mA once the PMOS
turn-around scales them. The diode leg has 8 units, so each unit carries 6.25 uA at iref = 50 uA and
the legs steered together draw 47 units (294 uA) at every code.

``NmosMirror`` (``ustor_quad/primitives/nmos_mirror.py``) places sg13_lv_nmos units of one size
through the kit's SG13_dev PCell, one finger each and never turned. The default unit is W = L = 4 um.
The units sit in a grid of 5 rows by 11 columns, placed common-centroid: every unit of a leg has its
point image about the grid's centre in the same leg, and the one odd leg (1 unit) takes the centre, so
a linear gradient in any direction leaves every ratio alone. The pairs are dealt out so that each leg
is spread over the grid rather than bunched.

.. list-table:: Placement (row 1 is the south row; ``ref`` is the diode leg)
   :header-rows: 0

   * - row 5
     - ref outf out2 outf out4 outf outf out8 outf ref outf
   * - row 4
     - outf out4 outf outf out8 ref outf outf outf out8 outf
   * - row 3
     - outf ref outf out8 outf out1 outf out8 outf ref outf
   * - row 2
     - outf out8 outf outf outf ref out8 outf outf out4 outf
   * - row 1
     - outf ref outf out8 outf outf out4 outf out2 outf ref

Every row has a dummy unit at both ends with its gate, source and drain on vss. Under each row runs a
Metal1 vss rail 2 um wide with a ptap tie in it; the ring alone would leave the middle rows more than
the 20 um of LU.b from a tie. Each unit's source strip runs down to its rail. Its drain strip and its
gate head (a poly extension with a row of contacts) go up on Metal2 to Metal3 tracks above the row,
one track for each net the row holds, and Metal4 trunks at the west side join the tracks of a net.
The trunks run north past the ring to the pins. The whole array sits in a ptap guard ring 1 um wide,
tied to the rails and carrying the vss pin.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ref
     - Metal4
     - diode leg's drain and every gate; iref is sunk into it
   * - out1, out2, out4, out8
     - Metal4
     - binary legs of 1, 2, 4 and 8 units
   * - outf
     - Metal4
     - fixed leg of 32 units
   * - vss
     - Metal1
     - sources, dummies, substrate ties and the guard ring

The cell is 86.3 by 66.3 um (5724 um2). ``signoff run signoff/bias_trim.toml`` passes drc, lvs (65
devices and 7 ports), pex, lef and rebuilt on it. Being a DC cell, it is signed off on Magic's
extraction with wire resistance (``parasitics = "rc"``), which the spec rows simulate. Our own
extraction (doc/extraction.rst) reads no MOS device and refuses a cell with a MOS gate.

DC bench
--------

``ustor_quad/benches/mirror_dc.py`` is the ``mirror_dc`` bench of ``signoff/bias_trim.toml``. It sinks
iref into ``ref`` and holds each output leg's drain at the diode's voltage through an E source and a
0 V ammeter. Each leg's error is its current against units / 8 times iref. The bench then moves
every drain 50 mV either side of the diode's voltage for the drain sensitivity, and raises iref by
1 % for the diode's gm/Id. The diode's step gives (gm + gds)/Id, since its drain moves with its gate,
so the bench takes gds/Id of the fixed leg off it. The values are printed with 12 digits, because
ngspice's ``echo`` keeps only six.

The figures below are from ``signoff run signoff/bias_trim.toml`` at 15d3fd7, on the extracted
netlist:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - fast_cold
   * - error of out1 / out2 / out4 / out8 / outf (%)
     - -0.042 / 0.002 / 0.032 / 0.013 / -0.007
     - -0.034 / 0.002 / 0.027 / 0.011 / -0.006
     - -0.053 / 0.002 / 0.040 / 0.016 / -0.008
   * - worst error, row ``mirror_ratio_error`` (at most 1 %)
     - 0.042
     - 0.034
     - 0.053
   * - drain sensitivity (% per 100 mV)
     - 2.52
     - 2.16
     - 3.01
   * - diode voltage (V)
     - 0.393
     - 0.424
     - 0.365
   * - diode gm/Id (1/V)
     - 9.51
     - 7.85
     - 12.00

The systematic error left with equal drains comes from the wiring's resistance, and it stays below
0.06 % at every corner.

The drain sensitivity is the figure the bias block must design around. The units run in moderate
inversion, where the kit's PSP model gives 2.2 to 3.0 % per 100 mV of drain even at L = 4 um. A leg
whose drain sits 40 mV from the diode's voltage is therefore off by about 1 %, so the bias block must
hold every leg's drain at the diode's voltage (a cascode, or steering switches that act as one)
rather than let it follow the PMOS diode or vcc. The bench probes that condition, not a drain
voltage of the block, which does not exist yet.

Matching
--------

The kit's mismatch parameters for sg13_lv_nmos were read from
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib``:

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - use in ``sg13g2_moslv_mod_mismatch.lib``
   * - sg13g2_lv_nmos_delvto_mm
     - 0.0039
     - delvto sigma is this over sqrt(m l w), l and w in um, so A_VT = 3.9 mV um
   * - sg13g2_lv_nmos_factuo_mm
     - 0.005
     - mobility factor sigma is this over sqrt(m l w), 0.5 % um
   * - sg13g2_lv_nmos_dw_mm
     - 4e-9
     - absolute sigma of w, per instance
   * - sg13g2_lv_nmos_dl_mm
     - 2e-9
     - absolute sigma of l, per instance

Each unit is an instance of its own with m = 1, so a leg of n units averages n independent draws.
The hand estimate of one unit's current spread is

    sigma_unit = sqrt((gm/Id A_VT / sqrt(W L))^2 + (A_u / sqrt(W L))^2 + (dw / W)^2 + (dl / L)^2)

and a leg of n units against the diode's 8 has sigma_unit sqrt(1/n + 1/8). With gm/Id = 9.51 /V from
the bench at typical, sigma_unit is 0.94 %. ``python -m ustor_quad.analysis.mirror_matching --values
build/signoff/bias_trim/spec/values.csv`` compares it with the 30 fixed-seed samples of the same
signoff run (rows ``mirror_spread_*``), and fails where the two differ by more than a factor of 1.5
either way, so a factor of 2 cannot pass:

.. list-table::
   :header-rows: 1

   * - leg
     - units
     - hand sigma (%)
     - sampled sigma (%)
     - sampled / hand
   * - out1
     - 1
     - 1.00
     - 1.10
     - 1.10
   * - out2
     - 2
     - 0.74
     - 0.78
     - 1.05
   * - out4
     - 4
     - 0.58
     - 0.50
     - 0.88
   * - out8
     - 8
     - 0.47
     - 0.47
     - 1.01
   * - outf
     - 32
     - 0.37
     - 0.32
     - 0.87

A sigma taken from 30 samples is itself uncertain by about 13 %, and the legs share the diode's draw,
so the ratios scatter about 1 by that much.

The unit was sized against a quarter of a code step. A code step is one unit's current, so the
1-unit leg's sigma must stay below 25 % of its own current, which is the binding row
``mirror_spread_out1``. It is 1.10 % sampled (1.00 % by the Pelgrom estimate), so the bound holds 22
times over. Read instead as a quarter of 2.5 % of the leg's own current (0.625 %), the bound would not
be met: that would take units of about 41 um2 each, 2.6 times the gate area.

The size was chosen for more than that bound. The code 7 to 8 step swaps 8 units for 7, and its
spread, about sqrt(15) sigma_unit, is 3.6 % of a step at this size, which keeps the law monotonic by
a wide margin. A 2 by 2 um unit would roughly double every figure in the table.

Guard ring
----------

``GuardRing`` (``ustor_quad/primitives/guard_ring.py``) draws a closed ring of Activ, Cont and Metal1
around a given opening. A ptap ring sits in pSD and ties the substrate to vss. An ntap ring ties an
NWell to vcc and draws the NWell over its whole opening, so the PMOS it guards share that well. The
ring is at least 1 um wide (the ntap1 rule NBL.a, which the ptap ring follows too). The cells
``guard_ring`` and ``guard_ring_ntap`` are the two kinds alone. Their SPICE view is the rail alone,
because a tap is a wire in LVS, and their views are committed and held by ``rebuilt``. They are not in
signoff's cell list, because its lvs refuses a schematic without a device, so the kit's DRC deck is
run on both in ``tests/test_nmos_mirror.py`` instead.

The emitter arrays now have a ptap ring around their ground plane (doc/branch.rst, Emitter array).

Layout check
------------

``make check-layout`` runs ``python -m ustor_quad.layout_check`` on every drawn cell, and CI runs it
too. A MOS device is each gate (GatPoly over Activ), PMOS inside NWell and NMOS outside it. An
npn13G2 is each TRANS outline. A ring is a tap polygon with a hole. Every device must lie inside the
hole of a ring of its kind (ptap for NMOS and npn13G2, ntap for PMOS), and that ring's contacts must
reach, through Metal1 and the vias above it, a label of its rail (vss or vcc). The check prints one
line for each failing group, and ``check-layout: FAIL`` last. A missing or unreadable GDS, or a
missing cell, fails too.

.. list-table::
   :header-rows: 1

   * - case
     - printed
   * - a group in no ring of its kind
     - ``CELL: N nmos device(s) near (X, Y) um not inside a closed ptap guard ring``
   * - a ring not joined to its rail
     - ``CELL: ptap guard ring around N device(s) is not tied to vss``
   * - a cell with no MOS or npn13G2
     - ``CELL: no MOS or npn13G2 device, nothing to ring`` (passes)
   * - a passing cell
     - ``CELL: N device(s) in M closed, tied guard ring(s)``

At 15d3fd7 it passes nmos_mirror (65 devices in one ring) and both emitter arrays (8 and 4 devices),
and finds nothing to ring in quad_hybrid and the two ring cells.

The planted fault ``guard_ring_removed`` (``tests/faults/guard_ring_removed.patch``) leaves the ring
out of nmos_mirror. signoff's faults check runs ``make check-layout`` on the patched copy, which exits
with 2 and prints ``not inside a closed ptap guard ring`` for each row of the mirror. The exit status
is make's, for the check's own status of 1.

Note that the kit's npn13G2 PCell draws a substrate ring of its own, uncontacted, around each
transistor. The check reads it as a ptap ring that is not tied, so a bare npn13G2 is reported as
``not tied to vss`` rather than as unringed. A device passes as soon as any ring of its kind around
it is tied.
