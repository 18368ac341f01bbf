Design review
=============

The plan was reviewed before design work by passes that saw only the requirements, the plan and the
locked limits. Each finding below was a failing case worked through the plan; the plan was changed
as stated and no limit was eased. The last column says what covers the finding today. A finding
whose part is not built yet waits for that part, and the part's pending row in ``signoff/pending``
names it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 50 ohm termination on a strip shared with a branch port pulls branch B's base low and, on
       the output side, carries the collector supply (21 to 28 mA).
     - high
     - A cap_cmim DC block at every hybrid port, inside the hybrid cell, with the terminations
       behind it.
     - Built in quad_hybrid (four DC blocks in ``views/quad_hybrid.spice``, LVS in CI). The
       driver_dc check of termination current and collector currents waits for the driver.
   * - 2
     - With lines as LVS shorts, ports 1 and 2 (and 3 and 4) are one net, so the hybrid cannot pass
       LVS and its faults cannot be told apart.
     - high
     - Every port, probed net or net a fault must tell apart is separated by a device, never by a
       line alone.
     - ``tests/test_quad_hybrid_netlist.py`` (four port nets, two strip nets) and signoff lvs of
       quad_hybrid in CI. ``Circuit.merged_nets`` raises when lines alone join two ports.
       ``make netcompare`` (``ustor_quad.netcompare``, run in CI) checks that the committed LVS
       view differs from the model view only by line shorts, and ``tests/test_netcompare.py``
       gives it a moved device, a missing device, a changed size and a line end merged with a
       third net. The fault coupled_lines_shorted (a TopVia2 between the two strips) is planted
       on every signoff run and caught by lvs.
   * - 3
     - Collector stubs to vcc in the output hybrid merge both Q2 collectors, both strips and the
       termination into vcc.
     - medium
     - Hybrids are DC-isolated; each collector feed ends on its own decoupled node joined to vcc by
       a few ohms of rppd.
     - The hybrid is DC-isolated now. The driver's LVS netlist test waits for the driver.
   * - 4
     - An RC damper in series with a stub's only RF short makes the stub lossy (0.3 to 1.3 dB per
       hybrid).
     - medium
     - Each stub ends on a bare MIM bank to vss with the rppd damper in parallel; the stand-alone
       hybrid is the cell the driver places.
     - ``tests/test_quad_hybrid_netlist.py`` checks the stub-end network. The excess-loss
       comparison with and without the damper waits for the hybrid_sp bench.
   * - 5
     - The gain budget used MSG at 13 mA and had no fast_cold column; two stages with in-band
       resistive stabilisation give 9.6 dB at slow_hot.
     - high
     - Budget at the currents used at three corners; resistive stabilisation out of band only; a
       branch study decides two or three stages.
     - Waits for the branch study and benches/device_msg.
   * - 6
     - The trim moves only current density, to which a matched stage's gain is nearly flat, while
       HBT mismatch acts through area.
     - high
     - Parallel instances as the main lever, nominal bias where the gain law is monotonic, the code
       sweep measured per corner, calibration on any table.
     - Waits for the trim bench, make mc and the calibration tests.
   * - 7
     - 286 pH is 169 ohm at 94 GHz, above what a TopMetal2 line over Metal1 can give, and a 62 deg
       stub moves the even-mode phase by about 3 deg at the band edges.
     - medium
     - Shunt L only, each a shorted stub modelled as a line; checks at 90, 95 and 100 GHz.
     - ``ustor_quad/analysis/hybrid_modes.py`` and its tests check the ideal network at 90, 95
       and 100 GHz with stub models. The hybrid_sp bench judges every GHz from 90 to 100 on the
       extracted cell, with each stub as a ladder of its drawn length, at the three corners.
       ``tests/test_cascade.py`` holds the sympy analysis with stub models against a scikit-rf
       cascade and ngspice sp of one generated netlist at 90, 95 and 100 GHz (doc/cascade.rst).
       The stub model meets the limits at 90 and 100 GHz once the MIM series resistance is left
       out, and a lumped inductor misses them 26 to 30 times over. The sympy against netlist
       comparison misses in \|S11\| at 100 GHz (5.8e-4 against 5.77e-4), a listed miss from the
       ladder sections and the MIM series resistance.
   * - 8
     - At slow_hot only 0.24 to 0.28 V are left for the PMOS mirror output, so a 1:10 mirror is 4 to
       14 % short.
     - medium
     - Reference current stated, PMOS turn-around always used, output sized for saturation at code
       15 with 0.24 V.
     - Waits for the bias study.
   * - 9
     - With DC-blocked ports mu is within about 1e-7 of 1 near 10 MHz, so a 7-digit print cannot
       tell a stable design from an unstable one.
     - medium
     - mu in double precision from complex S-parameters, printed with 12 digits, a second figure
       above 1 GHz, a resistive DC return at each RF port.
     - Waits for the driver_sp post-processing tests.
   * - 10
     - Holding the PMOS mirror node at vss to kill branch B overdrives the reference at fast_cold.
     - medium
     - The dead bench holds the reference diode node ahead of the ballast at vss.
     - Waits for the dead bench.
   * - 11
     - A signed phase difference of wrapped angles can read 270 deg for -90 deg.
     - medium
     - The figure is the magnitude of the phase of S21/S41 wrapped to (-180, 180] deg.
     - The phase figure of ``hybrid_modes`` is tested (-90 and +90 read 90, a wrap case reads 90).
       ``tests/test_rf.py`` tests the bench's ``rf.phase_deg`` the same way, and 0 and 180 deg
       read 0 and 180, so the row fails them. ``tests/test_cascade.py`` holds the phase of the
       sympy analysis against ngspice sp through the bench's deck within 0.5 deg at 90, 95 and
       100 GHz, so a swapped sense between the two would show. The fault c_doubled, planted on
       every signoff run, is caught by the phase row (55.19 deg at slow_hot).
   * - 12
     - Branch probes on merged nets land on arbitrary ladder pieces.
     - medium
     - The four branch ports are distinct nets behind the DC blocks, labelled in the driver's top
       cell.
     - Waits for the driver.
   * - 13
     - The plan put the TopMetal1 to Metal1 spacing at about 6 um.
     - low
     - 4.93 um, as the ITF gives.
     - ``tests/test_stack.py`` reads the stack from the kit's ITF.

Second review
-------------

These cases were found by reading the plan; nothing was simulated in that review. Every part they
concern (branch amplifier, bias trim, calibration, trim and driver benches) is not built yet, so no
simulation could show them here. Each held for the plan as written. The rule below is now part of
the part's description, and each case stands as a pending row until its part lands and the case
has been simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - 1
     - An unstable internal loop (interstage network and shared bias node) at a few GHz, where the
       hybrids' stubs and DC blocks nearly isolate the branches, leaves mu at the ports above 1.
       Linearised sp and op analyses and a 0.32 ns transient do not show it.
     - high
     - At every corner, with both branches biased, the driving-point impedance at each transistor's
       base and collector is checked for right-half-plane poles, and a kicked transient runs long
       enough (at least ten periods of the lowest resonance found) to show decay.
     - Pending row ``balanced_driver:spec:internal_stability``.
   * - 2
     - Calibration picks the least difference among 256 pairs, which can be a low-gain pair (0/1 at
       slow_hot, about 8.7 dB), while gain, match and mu are judged at mid scale only.
     - high
     - The trim range is sized so that every selectable pair meets gain, S11, S22 and mu; driver_sp
       also prints those figures at the four extreme code pairs so that the rows judge them.
     - Pending row ``balanced_driver:spec:all_codes``.
   * - 3
     - Branch gain as a voltage ratio hides input-impedance mismatch: 45 against 50 ohm gives
       -0.47 dB in the ratio with equal absorbed power, so calibration can unbalance the outputs.
     - medium
     - Branch gain is the outgoing wave at branch_x_out over the incident wave at branch_x_in,
       referred to 50 ohm and computed from voltage and current, for calibration and for the row.
     - Pending row ``balanced_driver:spec:branch_gain_waves``.
   * - 4
     - A fabricated driver has no way to measure the branch gains calibration needs, because only
       rfin and rfout are reachable and neither branch can be turned off.
     - medium
     - A static off input per branch pulls its bias reference low; calibration uses \|S21\| from rfin
       to rfout with the other branch off, and the trim bench follows the same procedure.
     - Pending row ``balanced_driver:spec:branch_off_inputs``.
   * - 5
     - The post-trim mismatch comes from a table in which the chosen code pair was never simulated
       together; output-hybrid leakage can add about 0.38 dB at the chosen codes.
     - medium
     - After calibration both chosen codes are set in the same ngspice session, the driver is
       simulated once more, and mismatch_db is printed from that run only.
     - Pending row ``balanced_driver:spec:joint_codes``.
