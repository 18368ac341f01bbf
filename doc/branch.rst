Branch amplifier
================

Each branch of the balanced driver is three common-emitter stages on npn13G2 in cascade. Every
transistor is eight parallel npn13G2 instances with Nx = 1, biased at 2.0 mA per instance (16 mA
per transistor) at the nominal trim code. The branch was fixed on the model netlist at the three
locked corners before any layout, and this note records how the stage count was decided. The
generator is ``ustor_quad/blocks/branch_amplifier.py`` (model and LVS views only; its layout comes
later), and the study is ``ustor_quad/analysis/branch_study.py``.

Circuit
-------

Each stage has the same structure, from its input to its collector:

- a cap_cmim in series, which is part of the match and blocks DC from the previous stage;
- a shorted stub (TopMetal2, 6 um wide) from the base side of that capacitor to a feed end, which
  carries the base bias;
- a series Microstrip (10 um wide) and, in stages 1 and 3, a series rppd (6.7 and 12.4 ohm) to the
  bases;
- the collectors, a series Microstrip and a shorted stub to a second feed end, which carries the
  collector supply.

The next stage's series capacitor follows the collector stub, and the third stage ends in the
output capacitor. Every feed end is a bank of four 12 um cap_cmim to vss, which is the RF short
in band, with an RC damper beside it (20 ohm of rppd in series with two 30 um cap_cmim). Each base
feed end is joined to the bias input by a ballast rppd of 200 ohm, and each collector feed end to
vcc by 4 ohm (five 20 ohm rppd in parallel). The bias input has its own bank of four 12 um cap_cmim.
The emitters go straight to vss; the generator can place an emitter line, but the study left it
out.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - branch_in
     - in
     - RF input, DC blocked by the first stage's series capacitor
   * - branch_out
     - out
     - RF output, DC blocked by the output capacitor
   * - bias
     - in
     - base bias node of all three stages, from the bias and trim block
   * - vcc
     - supply
     - collector supply through the 4 ohm feeds
   * - vss
     - ground
     - emitters, substrate, RF shorts

.. list-table:: Chosen match (attempt three_matched, the generator's defaults)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Value
     - Stage 1
     - Stage 2
     - Stage 3
   * - series cap_cmim (fF)
     - 117.9
     - 335.4
     - 394.3
   * - base stub (um)
     - 177.5
     - 191.3
     - 257.1
   * - base line (um)
     - 0
     - 19.3
     - 40.0
   * - series base rppd (ohm)
     - 6.7
     - none
     - 12.4
   * - collector line (um)
     - 101.7
     - 53.9
     - 1.5
   * - collector stub (um)
     - 108.9
     - 214.3
     - 176.9

The output cap_cmim is 282.3 fF.

Study bench
-----------

The study places the model views as the driver will: the input hybrid (quad_hybrid's model view as
it stands on main) feeds branch A from its through port and branch B from its coupled port, and the
output hybrid recombines them into rfout. Each isolated port ends on a 50 ohm rppd behind the
hybrid's own DC block, and rfin and rfout have 1 kohm rppd DC returns. Zero-volt sources between the
hybrids and the branches sense the port currents for the wave gains.

Until the bias and trim block exists, the bench feeds each branch from study elements: an ideal
current source from vcc into a diode-connected npn13G2 reference (one instance, Nx = 1) with a
1600 ohm base resistor. The ballasts are 1600 ohm over the instance count, so the base current drops
match and each instance carries about the reference current at every corner. A trim code moves the
reference current by 2.5 % of nominal per step about code 8:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Code
     - 0
     - 8
     - 15
   * - per instance (mA)
     - 1.6
     - 2.0
     - 2.35
   * - per transistor (mA)
     - 12.8
     - 16.0
     - 18.8

At every corner the study runs sp from 10 MHz to 250 GHz (40 points per decade) and from 90 to
100 GHz every 1 GHz, at the code pairs 8/8, 0/0, 0/15, 15/0 and 15/15, and an ac analysis at 94 GHz
for the wave gains. mu is the least of mu and mu' from the complex S-parameters in double precision.
The branch alone between two 50 ohm ports is run as well. The op is judged by the collector currents:
a transistor more than 30 % off its instances times the reference current fails the run.

The internal check (``ustor_quad/stability.py``) runs with both branches biased at the nominal
codes and rfin and rfout ended in 50 ohm. At each base and collector of both branches it fits the
driving-point impedance from 10 MHz to 250 GHz with a rational function that keeps right half-plane
poles, and it kicks the node with a current step for ten periods of the lowest resonance found. A
right half-plane pole that the fit does as well without, or that a second fit at a quarter of the
error does not repeat, is dropped as a fit artifact; the kicked transient must still decay. An
undecided node fails.

Device
------

``make device-msg`` gives the device figures at 94 GHz for eight instances at Vce = 1.2 V. The run
below was made on 2026-12-20 at 01:54 UTC with the trim codes' currents. K stays below 1 at every
point, so the figure is MSG.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Corner
     - Ic (mA)
     - Vbe (V)
     - K
     - MSG (dB)
     - \|h21\| (dB)
   * - typical
     - 12.8 / 16 / 18.8
     - 0.903 / 0.919 / 0.932
     - 0.711 / 0.723 / 0.735
     - 12.43 / 12.73 / 12.93
     - 11.15 / 11.40 / 11.51
   * - slow_hot
     - 12.8 / 16 / 18.8
     - 0.880 / 0.900 / 0.917
     - 0.963 / 0.981 / 1.000
     - 11.20 / 11.49 / 11.67
     - 8.85 / 9.09 / 9.20
   * - fast_cold
     - 12.8 / 16 / 18.8
     - 0.932 / 0.944 / 0.954
     - 0.500 / 0.507 / 0.514
     - 13.91 / 14.22 / 14.43
     - 14.02 / 14.25 / 14.35

K at slow_hot and 18.8 mA is 0.99959, still below 1. Fast_cold gives 2.7 dB more MSG per stage
than slow_hot and half its K, so slow_hot decides gain and fast_cold decides stability. The model
view of the hybrid as it stands on main reads 2.06, 2.21 and 1.89 dB of excess loss at 94 GHz
(typical, slow_hot, fast_cold; hybrid_tune's bench, 2026-12-20 at 02:34 UTC), so two hybrids take
about 4.4 dB at slow_hot before any mismatch.

Attempts
--------

Two stages were to be kept only if the driver showed at least 11.5 dB at slow_hot and mu above 1
at fast_cold from 10 MHz to 250 GHz, with the internal check passing at every corner. Each attempt
below was run with ``make branch-study ATTEMPT=<name>`` on 2026-12-20 between 02:16 and 02:23 UTC,
and each design point is in ``ATTEMPTS`` of the study module. The tuned points came from least
squares on the match values (``branch_study.tune``, the residuals of ``branch_study.residuals``):
two_driver_tuned with the driver's rows only, the others with the branch alone also held at mu of
at least 1 from 30 GHz up, and three_matched with the branch alone's S22 held at -15 dB as well.
three_tuned_2ma and three_matched were made by the committed ``--tune`` option; the earlier points
were tuned by a script outside the repository with the same residuals, and their values were
copied into ``ATTEMPTS``.

Gain is \|S21\| of the driver at 94 GHz, the least over the five code pairs; S11 and S22 are the
worst from 90 to 100 GHz over the pairs; mu is the least over the sweep and the pairs.

.. list-table::
   :header-rows: 1
   :widths: 24 28 16 16 16

   * - Attempt
     - Figure
     - typical
     - slow_hot
     - fast_cold
   * - two_first: two stages, every stub 150 um, every capacitor 120 fF, 1.25 mA
     - gain (dB)
     - 11.76
     - **6.47**
     - 17.33
   * -
     - S11 / S22 (dB)
     - -16.4 / -19.3
     - -15.6 / -19.4
     - -17.4 / -19.5
   * -
     - mu
     - 1.106 at 10 MHz
     - 1.095 at 10 MHz
     - **0.602 at 59.6 GHz**
   * -
     - internal check
     - stable
     - stable
     - stable
   * - two_driver_tuned: two stages tuned on the driver's rows, 1.25 mA
     - gain (dB)
     - 16.52
     - **9.91**
     - 24.46
   * -
     - S11 / S22 (dB)
     - -16.9 / -18.3
     - -18.2 / -20.2
     - -12.4 / -12.9
   * -
     - mu
     - 1.106 at 10 MHz
     - 1.095 at 10 MHz
     - **0.556 at 59.6 GHz**
   * -
     - internal check
     - stable
     - stable
     - stable
   * - two_stable: two stages with series base rppd, branch alone held stable, 1.75 mA
     - gain (dB)
     - 12.61
     - **6.94**
     - 19.11
   * -
     - S11 / S22 (dB)
     - -19.2 / -18.9
     - -18.7 / -19.9
     - -19.6 / -17.7
   * -
     - mu
     - 1.106 at 10 MHz
     - 1.095 at 10 MHz
     - 1.118 at 10 MHz
   * -
     - internal check
     - stable
     - stable
     - stable
   * - three_stable: three stages, branch alone held stable, 1.75 mA
     - gain (dB)
     - 19.38
     - 11.43
     - 28.00
   * -
     - S11 / S22 (dB)
     - -19.1 / -19.6
     - -19.2 / -20.3
     - -19.0 / -19.3
   * -
     - mu
     - 1.106 at 10 MHz
     - 1.095 at 10 MHz
     - 1.118 at 10 MHz
   * -
     - internal check
     - stable
     - stable
     - stable
   * - three_tuned_2ma: three_stable's match tuned again at 2.0 mA
     - gain (dB)
     - 20.84
     - 12.69
     - 29.80
   * -
     - S11 / S22 (dB)
     - -19.7 / -20.1
     - -19.0 / -20.4
     - -20.9 / -20.6
   * -
     - mu
     - 1.106 at 10 MHz
     - 1.095 at 10 MHz
     - 1.118 at 10 MHz
   * -
     - internal check
     - stable
     - stable
     - stable
   * - three_matched: three_tuned_2ma tuned again with the branch alone's S22 at -15 dB
     - gain (dB)
     - 20.03
     - 11.93
     - 28.73
   * -
     - S11 / S22 (dB)
     - -19.1 / -20.5
     - -18.6 / -20.5
     - -19.2 / -21.1
   * -
     - mu
     - 1.106 at 10 MHz
     - 1.095 at 10 MHz
     - 1.118 at 10 MHz
   * -
     - internal check
     - stable
     - stable
     - stable

The branch alone between two 50 ohm ports, at the nominal code, from the same runs. Its S22 from 90
to 100 GHz is -9.0, -7.0 and -4.9 dB (slow_hot, typical, fast_cold) in three_tuned_2ma and -16.4,
-15.1 and -14.6 dB in three_matched.

.. list-table::
   :header-rows: 1
   :widths: 24 28 16 16 16

   * - Attempt
     - Figure
     - typical
     - slow_hot
     - fast_cold
   * - two_first
     - S21 (dB) / least mu from 30 GHz
     - 14.89 / -0.052
     - 10.11 / 1.161
     - 19.99 / -0.664
   * - two_driver_tuned
     - S21 (dB) / least mu from 30 GHz
     - 18.28 / 0.136
     - 12.76 / 1.163
     - 24.60 / -0.541
   * - two_stable
     - S21 (dB) / least mu from 30 GHz
     - 15.04 / 1.126
     - 10.14 / 1.146
     - 20.39 / 0.963
   * - three_stable
     - S21 (dB) / least mu from 30 GHz
     - 22.29 / 1.305
     - 14.97 / 1.356
     - 30.05 / 1.254
   * - three_tuned_2ma
     - S21 (dB) / least mu from 30 GHz
     - 23.49 / 1.286
     - 15.92 / 1.337
     - 31.74 / 1.001
   * - three_matched
     - S21 (dB) / least mu from 30 GHz
     - 23.73 / 1.320
     - 15.93 / 1.370
     - 32.23 / 0.949

Decision
--------

No two-stage attempt met the rule, so each branch has three stages.

- two_first missed both rules: 6.47 dB at slow_hot, and mu of 0.602 at 59.6 GHz at fast_cold.
- two_driver_tuned reached 9.91 dB at slow_hot by letting each branch go unstable on its own. The
  branch alone reads mu of -0.54 from 30 GHz up and \|S11\| of +0.02 dB in band at fast_cold, and
  the driver's mu fell to 0.556 at fast_cold. The internal check found no growing pole with 50 ohm
  at rfin and rfout, but the row asks for mu above 1, which covers every passive termination.
- two_stable kept the branch alone near mu of 1 from 30 GHz up with series base rppd, and every
  stability rule then held, but the gain fell to 6.94 dB at slow_hot. This is the case of the
  design review's finding 5, in-band resistive stabilisation costing the gain.

Both three-stage points meet every rule at every corner and code pair. three_matched is the chosen
point:

- 11.93 dB at slow_hot, the least over the five code pairs (12.32 dB at 8/8), which leaves 1.93 dB
  over the gain row for extraction and layout;
- the lowest mu at fast_cold is 1.11845596754 at 10 MHz, set by the 1 kohm DC returns, and the least
  above 1 GHz is 1.135;
- the internal check passed at every base and collector of both branches at every corner; the
  slowest decay was -3.9e9 per second (slow_hot);
- S11 and S22 are at most -18.6 dB over every pair and corner.

We chose it over three_tuned_2ma, which has 0.76 dB more gain at slow_hot, because of the branch
gains that calibration must equalise. In the driver the two identical branches of three_tuned_2ma
read 0.58 to 1.07 dB apart in wave gain at the same code (A above B), more than the trim reaches.
The wave gain at the output is set by the branch's S22 and the load that the output hybrid
presents, which differs between its through and coupled ports. With the branch alone's S22 at
-14.6 dB or better, three_matched's branches read 0.01 to 0.07 dB apart. The price is the branch
alone's mu at fast_cold: 0.949 at 50 GHz, so a lone branch could oscillate near 50 GHz for some
passive terminations. In the driver it sees the hybrids, and the driver's mu and the internal check
hold at every corner. A further ``--tune`` run from three_matched with the gain goal at 12.3 dB, to
lift that mu, made no progress in about five minutes and was stopped; its point was not kept.

The gain spread between the corners is large: 12.3 dB at slow_hot against 29.4 dB at fast_cold at
8/8. The device gives about 8.2 dB of it (2.7 dB of MSG per stage); we read the rest as the match,
which was tuned at slow_hot and sits nearer the devices' instability at fast_cold, where K is 0.5.

Trim range
----------

With 2.5 % of nominal current per code (1.6 to 2.35 mA per instance), gain, S11, S22 and mu held
within the specification at the pairs 0/0, 0/15, 15/0 and 15/15 at every corner. The least figures
over those pairs are 11.93 dB, -18.6 dB, -20.5 dB and 1.095, so the whole 4-bit range is usable.
The wave gain of each branch at codes 0, 8 and 15, both branches at the same code:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Branch, corner
     - code 0 (dB)
     - code 8 (dB)
     - code 15 (dB)
   * - A, typical
     - 23.42
     - 23.93
     - 24.12
   * - B, typical
     - 23.39
     - 23.87
     - 24.05
   * - A, slow_hot
     - 15.71
     - 16.09
     - 16.13
   * - B, slow_hot
     - 15.69
     - 16.05
     - 16.08
   * - A, fast_cold
     - 31.75
     - 32.42
     - 32.75
   * - B, fast_cold
     - 31.75
     - 32.38
     - 32.68

The law is monotonic at every corner. The trim reaches 0.36 to 0.67 dB below nominal but only 0.03
to 0.33 dB above it, and least above nominal at slow_hot, where the gain flattens with current, as
the design review's finding 6 foresaw. In three_tuned_2ma the law was flat above code 8 at slow_hot
(code 15 read 0.003 dB below code 8 on branch A).

Collector currents at the nominal codes, per transistor (the three stages within 0.7 % of each
other): 15.5 mA at typical, 14.1 mA at slow_hot and 16.5 mA at fast_cold. The two branches draw
about 93 mA at typical, far above the plan's 36 mA; supply current is a stretch row.

With the matched hybrid
----------------------

The hybrid was redrawn afterwards with every port matched and a model view that agrees with its
extraction (doc/hybrid.rst, attempt 19). ``make branch-study`` (three_matched, unchanged branch) was
run again with that hybrid's model view on both sides, at 38845a3 on 2026-12-20 from 04:40 to
04:45 UTC:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
     - before (doc above)
   * - gain at 94 GHz, least over the five code pairs
     - 19.64 dB (0/0)
     - 11.64 dB (0/0)
     - 28.35 dB (0/0)
     - 11.93 dB at slow_hot
   * - gain at 8/8
     - 20.09 dB
     - 11.97 dB
     - 28.96 dB
     - 12.32 dB at slow_hot
   * - worst S11, five pairs
     - -18.9 dB
     - -19.7 dB
     - -17.8 dB
     - -18.6 dB or better
   * - worst S22, five pairs
     - -18.0 dB
     - -17.9 dB
     - -17.9 dB
     - -20.5 dB or better
   * - least mu, 10 MHz to 250 GHz
     - 1.10566155088
     - 1.09501390682
     - 1.11845464835 (10 MHz)
     - 1.11845596754 at fast_cold
   * - least mu above 1 GHz
     - 1.113
     - 1.104
     - 1.124
     - 1.135
   * - internal check, slowest decay
     - stable, -7.7e9 /s
     - stable, -5.7e9 /s
     - stable, -9.3e9 /s
     - stable, -3.9e9 /s
   * - wave gain A / B at code 8
     - 23.87 / 23.60 dB
     - 16.05 / 15.82 dB
     - 32.39 / 32.12 dB
     - 23.93 / 23.87 dB (typical)

Every row still holds at every corner and code pair, but the gain at slow_hot fell by 0.29 dB although
each hybrid now loses 0.5 dB less there. The branch was matched between the earlier model views,
whose ports read -6.6 dB and worse, and alone it reflects -4.9 to -5.9 dB at its input
(``branch_alone_s11_db``). Between matched hybrids that reflection goes to the input hybrid's
isolated port instead of being sent back, so it costs gain. The margin over the gain row at
slow_hot is now 1.64 dB. The two branches also read 0.23 to 0.27 dB apart in wave gain at the same
code (A above B) instead of 0.01 to 0.07 dB, which the trim must absorb. Rematching the branch's
input between the matched hybrids should recover both; it belongs to the branch's layout issue,
where the branch is tuned again on its own extraction.

Emitter array
-------------

Each transistor is drawn as an ``EmitterArray`` (``ustor_quad/primitives/emitter_array.py``): the
eight npn13G2 instances in one row at 4.9 um pitch, where the PCell's TRANS outlines abut, never
turned. Each collector and base pad is extended by 1 um of Metal1 under two rows of Via1 (8 cuts)
and joined to a Metal2 strap 6 um wide across the row, the collectors to the north and the bases to
the south. The PCell's base pad ends 0.235 um from its own emitter Metal2, and rule Mn.e asks for
0.24 um beside a Metal2 line wider than 0.39 um over a run of more than 1 um. The base side's Via1
rows and strap therefore stop 5 nm short of the pad's edge. Signoff's drc does not flag this space
between two wide shapes, so ``tests/test_array_extract.py`` measures it on both drawn arrays. Each
strap reaches TopMetal2 through two via stacks 8 um square at a quarter and three quarters of the
row, joined by a TopMetal2 bar whose middle is the pin (``c``, ``b``). The Metal1 ground plane
covers the cell with a hole around each pad, so every emitter meets the plane through its own
fingers between the instances. The bias feed is the plan's 200 ohm ballast rppd from the ``bias``
pin to the base strap. A ptap guard ring 1 um wide runs around the plane, its Metal1 joined to the
plane's edge, so the layout check (doc/bias.rst, Guard ring) finds the instances ringed. The cell is
1712 um2 (``emitter_array_8``); ``emitter_array_4``, one feed, is 1004.5 um2 (``signoff run
signoff/branch_amplifier.toml`` in ``.ci/run`` at dbbd84f; 1579 and 912 um2 before the ring was
added). Both pass drc, lvs, pex, lef and rebuilt in ``signoff/branch_amplifier.toml``. The ring left
our extraction of both arrays byte-identical, since its Metal1 only widens the ground plane.

Our extraction gives the straps, vias and emitter metal their R and L (doc/extraction.rst), and
``python -m ustor_quad.analysis.array_wiring`` sums each path of the drawn array with every
instance tied, at 94 GHz:

.. list-table::
   :header-rows: 1

   * - Path
     - R (ohm)
     - L (pH)
     - C to ground (fF)
   * - emitter, per transistor
     - 0.018
     - 0.060
     -
   * - base, ``b`` pin to the bases
     - 0.388
     - 2.81
     - 58.2
   * - collector, ``c`` pin to the collectors
     - 0.388
     - 2.81
     - 54.4

The emitter inductance per transistor is 0.06 pH, so the emitter straps are not what the array
costs.

Device figures
~~~~~~~~~~~~~~

``make device-msg`` now runs the extracted arrays beside the bare instances: the array's netlist with
its sidecar inductance merged, the collector fed through an ideal choke, and a servo holding
Vce = 1.2 V through the ``bias`` pin, which is an AC ground as the branch's decoupled bias node is.
The run below was made at b96910d on 2026-12-20 at 08:58 UTC. The gain is MAG where K is at least 1
and MSG below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 18 18 18

   * - Corner
     - Transistor
     - Ic (mA)
     - K
     - MSG or MAG (dB)
     - \|h21\| (dB)
   * - typical
     - bare
     - 12.8 / 16 / 18.8
     - 0.711 / 0.723 / 0.735
     - 12.43 / 12.73 / 12.93
     - 11.15 / 11.40 / 11.51
   * -
     - extracted array
     - 12.8 / 16 / 18.8
     - 0.834 / 0.847 / 0.861
     - 12.41 / 12.72 / 12.91
     - 6.31 / 6.74 / 6.99
   * - slow_hot
     - bare
     - 12.8 / 16 / 18.8
     - 0.963 / 0.981 / 1.000
     - 11.20 / 11.49 / 11.67
     - 8.85 / 9.09 / 9.20
   * -
     - extracted array
     - 12.8 / 16 / 18.8
     - 1.119 / 1.139 / 1.160
     - **9.09 / 9.21 / 9.22** (MAG)
     - 4.27 / 4.69 / 4.93
   * - fast_cold
     - bare
     - 12.8 / 16 / 18.8
     - 0.500 / 0.507 / 0.514
     - 13.91 / 14.22 / 14.43
     - 14.02 / 14.25 / 14.35
   * -
     - extracted array
     - 12.8 / 16 / 18.8
     - 0.597 / 0.606 / 0.615
     - 13.89 / 14.20 / 14.41
     - 8.83 / 9.25 / 9.51

MSG hardly moves (12.72 against 12.73 dB at typical, 11.47 against 11.49 dB at slow_hot), because
the wiring is nearly lossless and reciprocal. Its resistance raises K, though, and the bare device at
slow_hot stands at K = 0.981. The array crosses K = 1, and MAG falls steeply just above 1, so the
drop at slow_hot and 16 mA is 2.28 dB (11.49 to 9.21 dB, MAG against MSG). Three transistors would
take 6.8 dB against the arrays' 0.8 dB share of the margin. The binding row ``array_gain`` (at least
11.22 dB) is unmet at 9.21 dB and stands in signoff/pending. \|h21\| falls by 4 to 5 dB because the
feed inductance and capacitance sit at its ports, which does not change K or MAG.

Where the drop comes from
~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m ustor_quad.analysis.emitter_feedback`` loads the bare device's S parameters from the
same run with series impedances (Z plus the impedance matrix of the base, collector and common
emitter paths) and with a shunt at the base for the ballast:

.. list-table::
   :header-rows: 1

   * - slow_hot, 16 mA, bare device plus
     - K
     - MAG or MSG (dB)
     - drop (dB)
   * - emitter path (0.018 ohm, 0.060 pH)
     - 0.984
     - 11.48
     - 0.01
   * - emitter and collector path
     - 1.002
     - 11.21
     - 0.28
   * - emitter and base path
     - 1.022
     - 10.58
     - 0.91
   * - emitter and the 200 ohm ballast
     - 1.033
     - 10.37
     - 1.12
   * - every path and the ballast
     - 1.094
     - 9.62
     - 1.87
   * - extracted array (simulated)
     - 1.139
     - 9.21
     - 2.28

The ballast at the base costs most, then the base path's resistance (the Via1 rows, the strap and
the stacks), then the collector path. The emitter costs nothing. The lumped estimate reaches K 1.094
against 1.139 simulated and stops 0.41 dB short of the simulated drop, because it leaves out the
straps' capacitance and the wiring's rise in resistance at 85 C. At typical, where K stays below 1,
the emitter path alone is estimated to cost 0.010 dB of MSG and the array reads 0.017 dB less than
the bare device, which agree within 0.3 dB. ``tests/test_emitter_feedback.py`` holds the emitter
estimate to a second simulation, eight bare instances with an ideal 2 pH emitter inductor at
slow_hot (K 1.118 and 9.437 dB estimated, 1.117 and 9.440 dB simulated), and shows that 4 pH would
miss by 0.83 dB.

Attempts
~~~~~~~~

Each attempt was drawn, extracted and run at slow_hot and 16 mA with
``python -m ustor_quad.analysis.array_attempts --records doc/array_gain`` at b96910d. The records
are committed in ``doc/array_gain`` and listed as ``out_of_reach`` in the configuration.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Feeds
     - Straps
     - Base R (ohm)
     - Base C (fF)
     - K
     - MAG (dB)
   * - first
     - one, 4 um
     - Metal2, 3 um
     - 1.245
     - 21.4
     - 1.304
     - 8.16
   * - wider
     - one, 8 um
     - Metal2, 5 um
     - 0.535
     - 38.5
     - 1.156
     - 9.08
   * - split (drawn)
     - two, 8 um
     - Metal2, 6 um
     - 0.388
     - 58.2
     - 1.139
     - 9.21
   * - split_wider
     - two, 10 um
     - Metal2, 8 um
     - 0.331
     - 78.0
     - 1.134
     - 9.25
   * - stacked
     - one, 6 um
     - Metal2 to Metal4, 3 um
     - 0.571
     - 35.5
     - 1.165
     - 9.01
   * - stacked_split
     - two, 6 um
     - Metal2 to Metal4, 3 um
     - 0.456
     - 45.3
     - 1.150
     - 9.12

Wider straps, more via columns and a split feed took the drop from 3.33 to 2.28 dB, and the last
widening bought 0.04 dB for 20 fF more on each feed. The ballast alone lifts K past 1 (1.033), and
the Via1 rows and TopVia2 cuts hold the base path near 0.3 ohm, so no drawn array brings K back below
1 at slow_hot. More instances do not help: K and MAG do not change when identical devices are put in
parallel, and the straps grow with the row (``emitter_array_4`` at 8 mA reads K 1.155 and 9.09 dB).
The row is therefore out of reach for a drawn array and stays listed with its best figure.

Mismatch
~~~~~~~~

``signoff sim signoff/branch_amplifier.toml array_mismatch --samples 30`` (b96910d, 08:58 UTC) holds
the ``bias`` pin at its nominal 16 mA voltage at typical (0.9264 V) and the collector at 1.2 V, so Ic
is free to follow each sample. Over the 30 samples Ic runs from 15.36 to 17.59 mA with a sigma of
0.568 mA, 3.52 % of the mean, against the plan's 10 % area sigma per instance over eight instances
(10 % / sqrt 8 = 3.54 %). \|S21\| at 94 GHz has a sigma of 0.015 dB and the MSG one of 0.005 dB.
The configuration prints both spreads as stretch rows.

In the branch
~~~~~~~~~~~~~

``python -m ustor_quad.analysis.branch_study --array emitter_array_8 NETLIST SIDECAR`` puts the
extracted array, its inductance merged, in place of each stage's eight instances. The array's
``bias`` pin is tied to its ``b`` pin there, so its ballast lies across its own feed and the branch
keeps the study's ballasts at the stub ends. These runs leave out the internal check
(``--skip-internal``). They ran on the extraction of the array as drawn since b96910d, on
2026-12-20 between 08:57 and 09:08 UTC.

.. list-table::
   :header-rows: 1

   * - Transistors in three_matched
     - typical
     - slow_hot
     - fast_cold
   * - the array's devices without wiring (a netlist of eight instances and the ballast)
     - 19.54 dB
     - 11.56 dB
     - 28.26 dB
   * - the extracted drawn array, the match unchanged
     - 9.83 dB
     - 2.11 dB
     - 18.22 dB
   * - the extracted drawn array, the match tuned again (``--tune 25``, 55 evaluations)
     - 15.13 dB
     - **7.27 dB**
     - 23.83 dB

The figures are the least gain at 94 GHz over the five code pairs. The branch's match was tuned
around bare devices, and the drawn array adds 54 to 58 fF on each feed, so the untuned branch falls
by about 10 dB. Tuned again, with S11 and S22 at -18.8 dB or better and mu at least 1.095, the
branch still reads 4.3 dB less at slow_hot than without the wiring, and the driver misses its
10 dB gain row there. That agrees in size with three times the array's drop without its ballast
(1.23 dB a transistor by the path estimate).

Fall-back
~~~~~~~~~

The array is over its allowance: 2.28 dB a transistor at slow_hot against 0.27 dB, and 4.3 dB in
the tuned branch against 0.8 dB. Wider straps, more via columns and a split feed are already drawn
and the next widening buys 0.04 dB. More instances do not lower the drop. The fall-back chosen is
a fourth stage, because it is the only one of the plan's fall-backs that can return several dB at
slow_hot. The branch's layout issue designs it with the extracted arrays in the study at all three
corners, where fast_cold stability becomes the harder row. Two findings go with it:

- The ballast at the base strap alone costs 1.12 dB a transistor at slow_hot. In the branch it
  belongs behind the base stub's RF short, where the study has it, so the array's own ballast must
  be left out or fed through the stub there.
- The feeds' capacitance (54 to 58 fF) is matched into the branch, and the Metal1 ground under the
  straps sets most of it.

On the corrected line loss
--------------------------

The line model's R was replaced by the incremental-inductance rule (doc/line_model.rst,
Resistance), which gives 0.4 to 0.6 times the previous R for the branch's lines, and the hybrid was
tuned again on it (doc/hybrid.rst, attempt 27). The branch itself is unchanged: three_matched with
its values, its lines over the Metal1 plane (no branch ground is drawn yet, so its lines take the
plane's R, the least the model gives). Both runs below were made at 3b12b0b on 2026-12-20 between
18:35 and 18:40 UTC, with the study's ideal bias as before.

.. list-table:: three_matched between two hybrids of attempt 27, least over the five code pairs
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
     - previous R (With the matched hybrid, In the branch)
   * - bare instances: gain at 94 GHz
     - 22.23 dB (0/0)
     - 14.51 dB (0/0)
     - 30.66 dB (0/0)
     - 19.64 / 11.64 / 28.35 dB
   * - bare instances: worst S11 and S22
     - -17.4 and -15.9 dB
     - -17.9 and -15.9 dB
     - -16.1 and -15.6 dB
     - -18.9 and -18.0 dB or better
   * - bare instances: least mu, 10 MHz to 250 GHz
     - 1.10566239064
     - 1.09501501279
     - **-0.405** at 47.3 GHz
     - 1.095 or more
   * - bare instances: internal check
     - **undecided** at xa.c2
     - stable, -1.08e10 /s
     - stable, -6.5e9 /s
     - stable everywhere
   * - bare instances: branch alone, mu from 30 GHz
     - 0.856
     - 1.192
     - **-0.786**
     -
   * - bare instances: wave gain A / B at code 8
     - 25.43 / 25.23 dB
     - 17.78 / 17.63 dB
     - 33.78 / 33.61 dB
     - 23.87 / 23.60 dB (typical)
   * - extracted emitter_array_8, match unchanged: gain at 94 GHz
     - 12.36 dB (0/0)
     - 4.89 dB (0/0)
     - 20.48 dB (0/0)
     - 9.83 / 2.11 / 18.22 dB
   * - the same: worst S11 and S22, least mu
     - -18.6 and -19.1 dB, 1.106
     - -18.8 and -19.8 dB, 1.095
     - -18.0 and -18.3 dB, 1.118
     -
   * - the same: wave gain A / B at code 8
     - 16.62 / 14.88 dB
     - 9.34 / 7.65 dB
     - 24.50 / 22.68 dB
     -

The bare run is ``.venv/bin/python -m ustor_quad.analysis.branch_study --attempt three_matched``
(what ``make branch-study`` runs); the array run adds ``--array emitter_array_8
build/pex/emitter_array_8.spice build/pex/emitter_array_8.lk --skip-internal``, so it has no
internal check, as in the Emitter array section. Both exit 1, the bare one for mu at fast_cold and the
internal check, the array one for the gain.

- The gain with bare devices rises from 11.64 to 14.51 dB at slow_hot, of which about 1.1 dB comes
  from the two hybrids (0.56 dB less excess loss each in their model view) and the rest from the
  branch's own lines, stubs and feeds. With the extracted arrays it rises from 2.11 to 4.89 dB, still
  5.1 dB short of the gain row.
- The previous R had been damping the branch. With bare devices the driver's mu falls to -0.41 at
  47 GHz at fast_cold (every code pair), the branch alone's mu from 30 GHz is below 1 at typical and
  fast_cold, and the internal check cannot decide at node xa.c2 (branch A, second collector) at
  typical. The stabilisation of three_matched therefore no longer holds on the corrected loss, which
  design review finding 31 foresaw.
- With the arrays in place, their wiring damps the branch enough that mu stays above 1.09 at every
  corner, but the branch alone reflects -2.97 to -5.03 dB at its ports, and the two branches read
  1.7 to 1.8 dB apart in wave gain at the same code, beyond the trim's reach.

- The array alone moves little: ``array_sp`` reads 9.25 dB (MAG, K 1.134) at slow_hot and 16 mA
  against 9.21 dB (K 1.139) on the previous R (``make signoff`` at 3b12b0b), 0.04 dB more.

The redesign on the extracted arrays (stabilised out of band, matched to the arrays) starts from
these figures.

Open points
-----------

- Whether the trim covers the branches' mismatch is for make mc. The kit's 10 % area sigma per
  instance acts through size, and the trim reaches less above nominal than below.
- Every figure here is from the model netlist. Above With the matched hybrid the hybrids are the
  earlier model views, which read 1.05 to 1.6 dB of imbalance and 77.6 to 82.4 deg over 90 to 100 GHz
  in the same bench run, without their DC-block plate capacitance (doc/cascade.rst). The later
  sections use the matched hybrid's model view, which make model-check holds to its extraction.
  Every section before On the corrected line loss ran on the previous R of the line model.
  The transistors' wiring is included only in the Emitter array section. The branch's own lines,
  stubs and feed ends are still the model netlist's.
- The internal check drops right half-plane poles that its fits do without or do not repeat. The
  two rules came from earlier study runs, whose sweeps are kept in ``tests/cases`` with their
  tests: a real pole at 18.6 GHz at Q1A's collector (three stages at 1.5 mA, fast_cold), which the
  fit did as well without, and a pair at 281 GHz, beyond the sweep, at Q1B's collector (two_stable
  at fast_cold), which a finer fit did not repeat. In every run recorded above each kicked transient
  decayed, the slowest at -3.9e9 per second.
