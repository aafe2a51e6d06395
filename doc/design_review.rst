Design review table
===================

This table follows every finding of the architecture's design review, and the cases of the second reading of
the plan, to the test or run that covers it. A finding whose part is not built yet names the step of the
architecture's "Order of work" that builds it. Severities are the review's own. The second reading gave no
severities, so its rows say "case".

You read the status column as follows. "Met" means the covering test or run exists and passes. "Met on the
schematic" means the covering row passes on the schematic and its check after extraction waits for the
layout, so the row stands in ``signoff/pending``. "Open" means the part is not built, and the item stands in
``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 6

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
     - Status
   * - DR1
     - blocker
     - A W/L = 1 pair on two stacked diodes puts the source 0.37 V above 1.1 V wells at tt, and leaves
       0.01 V for the tail at ss, 1.62 V, 0 C.
     - Wide pair (10 units of W 16 um, L 2 um, nf 2 per side), one NMOS diode under each degenerated gate,
       a self-cascoded tail on the reference's gate line, 1.2 V input level.
     - The project's rows ``source_well_bias`` and ``tail_headroom`` in ``signoff/sos_sky130.toml``, simulated
       by the ``op_margin`` bench on the extracted OTA at every locked corner. The worst case is ss_cold_low
       with 0.185 V of forward bias and 0.291 V of headroom (``signoff run signoff/sos_sky130.toml``).
     - Met
   * - DR2
     - blocker
     - Ib / gm near 0.6 V with 130 um2 mirrors gives 20 mV of offset at 3 sigma on sky130A.
     - The diodes, the output mirrors and the PMOS mirror have 320 um2 of gate per device, and the pair 320 um2
       per side. Only OTA1 reaches VOUT at DC.
     - The ``ota_transfer`` bench reports Ib / gm per corner (see the OTA datasheet). The offset row and
       ``make mc-long`` come with the section, step 2.
     - Open (step 2)
   * - DR3
     - major
     - The supply reached 196 nA to 274 nA against 200 nA.
     - The output mirror gain is now 1 and not 4 (see the case R2-1 below), and the tail is 8 times the
       reference. The NMOS output cascodes take one more branch of IB for their bias (finding DR10). The
       first OTA drew 102 nA to 122 nA at 1 kHz in the section on the schematic, from
       ``python3 benches/studies/coupling/run.py``. The present OTA is not measured yet.
     - The section's op bench and its branch-sum cross-check, step 2.
     - Open (step 2)
   * - DR4
     - blocker
     - sg13_lv_nmos passes 12.3 nA at Vgs = 0 at ff and 70 C, more than the 100 Hz branch current.
     - The one-fifth leakage rule and a higher core current on ihp-sg13g2.
     - The tune bench at ff_hot_high on the IHP schematic and a leakage table, step 4.
     - Open (step 4)
   * - DR5
     - major
     - vdd_referenced_tail leaves PSRR at 1 kHz near the honest figure at tt, and a trim that cannot reach
       1 kHz voids the run.
     - Bias searches over 0.05 nA to 200 nA, a second fault entry on the peak gain.
     - The two fault entries and a three-corner run of the patched schematic, step 2.
     - Open (step 2)
   * - DR6
     - major
     - narrow_write_access is hidden when its build recharacterises Liberty.
     - The pattern bench takes its timing from the committed Liberty, and the fault's build keeps it.
     - The fault entry and a schematic run at ss, step 6.
     - Open (step 6)
   * - DR7
     - blocker
     - A 3 ms tone with the store at transistor level takes days.
     - A two-stage spur bench at tt.
     - The periodic-load cross-check over 200 ns, step 9.
     - Open (step 9)
   * - DR8
     - major
     - The arcs check and Liberty characterisation do not fit the CI hour.
     - Configurations run one after another, Liberty is committed, and the run list keeps measured times.
     - ``doc/ci_budget.rst``, which comes with the section's layout, step 3. The OTA's configuration runs in
       about 85 s on this 8-core machine (``signoff run signoff/sos_sky130.toml``).
     - Open (step 3)
   * - DR9
     - major
     - A configuration killed during extraction prints no verdict, and a bare ``wait`` returns 0.
     - ``scripts/signoff_all.sh`` runs each configuration by itself and passes it only on exit 0 with a last
       line of exactly ``SIGNOFF PASS`` or ``SIGNOFF OPEN``. A configuration that did not run fails CI.
     - ``tests/test_signoff_all.py`` runs the step against stand-in commands that die without a verdict,
       print ``SIGNOFF PARTIAL``, exit 1 after ``SIGNOFF OPEN``, skip a configuration, or find none.
     - Met
   * - DR10
     - blocker
     - The first OTA let about 120 fF from VDD into each output, and the extracted section read 23 dB of
       supply rejection at f0 = 1 kHz against 40 dB.
     - The output stage is redrawn. Every device with its drain on OUT or on the PMOS mirror's diode node is a
       single narrow device, and the NMOS cascodes take their gate from a bias diode fed by a copy of IB, so
       the stack on that diode node keeps a high output resistance. On the OTA's schematic at tt the
       admittance from VDD into OUT at 1 kHz falls from 111 fF and 211 pS to 5.1 fF and 54 pS, from
       ``python3 benches/studies/supply/run.py`` on both netlists (see the supply-rejection study).
     - The ``psrr`` bench on the section's schematic reads 49.3 dB to 52.6 dB over the locked corners, above
       the 46 dB target (``signoff run signoff/sos_sky130.toml``). The OTA still passes DRC, LVS and
       extraction, and its rows ``source_well_bias``, ``tail_headroom`` and ``coupling_peak`` still hold. The
       row after extraction comes with the section's layout, step 3.
     - Met on the schematic
   * - DR11
     - major
     - Two extracted first OTAs peaked at 2.21 dB at f0 = 10 kHz and ff_hot_high, 0.04 dB under the row.
     - C2 is 11 units of 0.25 pF against 20 for C1, chosen so that the peak keeps at least 0.3 dB to both
       bounds of the peak row at 100 Hz and 10 kHz at every locked corner. ``blocks.sos_lowpass`` maps q to
       this ratio through the kit's measured lag.
     - The project's rows ``peak_100hz`` and ``peak_10khz``, from the ``ac`` bench. On the schematic the
       peak stays within 0.81 dB to 1.70 dB over both ends and all corners (``signoff run
       signoff/sos_sky130.toml``). The rows after extraction come with the layout, step 3.
     - Met on the schematic
   * - DR12
     - major
     - With the lag, a bias ratio IB1 / IB2 near 5 makes the section oscillate.
     - Not built yet. The damping term C1 gm2 - gm1 Clag2 - gm2 Clag1 is written out in the section's
       datasheet. The ratio bench, the ring-down row and the refusal in ``blocks.sos_lowpass`` follow.
     - The project's row ``ring_down``, written in ``signoff/sos_sky130.toml`` and listed in
       ``signoff/pending``, step 2.
     - Open (step 2)
   * - DR13
     - major
     - A Verilog-A model without the lag cannot match the extracted Q or f0.
     - Not built yet. The model will carry gm - s Clag and the well capacitance from the admittance bench.
     - The Verilog-A check, step 5.
     - Open (step 5)
   * - DR14
     - major
     - The rule of coupling below a few percent of C contradicted the design, and no netlist holds the
       gate-to-well capacitance.
     - The peak itself is held at both ends of the tuning range (DR11), and ``blocks.sos_lowpass`` takes the
       capacitor ratio from the measured lag instead of a coupling rule.
     - The peak rows of DR11. The admittance bench that reports Clag / C1 beside the peak follows, step 2.
     - Open (step 2)

Noted without a failing case
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Handling
     - Status
   * - The thesis's schematic peaked 2 dB to 3 dB above 1.25 dB from well-to-drain coupling (Neuromorphic
       Cochlear Implant, Chapter 2, section 2.7.1).
     - The coupling study measures it on this OTA (case R2-1). The ac bench reports the coupling beside the
       peak, step 2.
     - Open (step 2)
   * - The ideal equal-bias peak is 1.2494 dB.
     - ``tests/test_ideal_peak.py`` derives it from the transfer function, finds it again by a numeric
       maximum, and compares both with an ngspice run of two ideal transconductors, within 0.01 dB.
     - Met
   * - The read latch must be opaque during precharge, and the register file is a block.
     - Rules for the register file, step 6.
     - Open (step 6)
   * - A pending row for a miss at one corner covers the row at every corner.
     - ``signoff/pending`` names each section row by itself and not ``sos_sky130:*``, so the OTA's own rows
       are judged.
     - Met
   * - The ``brief:next:`` rows keep a release closed.
     - Kept in ``signoff/pending`` until the next-release blocks exist.
     - Open (step 10)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 18 6

   * - Id
     - Case
     - Result and fix
     - Covered by
     - Status
   * - R2-1
     - The pair's gate-to-well capacitance, multiplied by the output mirror gain M = 4, pushes the section's
       peak gain to about 4 dB.
     - The case held and was worse than estimated. The section on the OTA's schematic at tt peaks at
       13.8 dB with M = 4 and equal 5 pF capacitors, because the pole of the diode nodes adds to the
       coupling. No M from 1 to 4 meets the row with equal capacitors. The OTA now has M = 1, and the
       section takes C1 = 5 pF and C2 = 3 pF, which peaks at 1.23 dB to 1.40 dB over the three corners and
       at 0.99 dB to 1.85 dB over f0 from 100 Hz to 10 kHz. All figures come from
       ``python3 benches/studies/coupling/run.py`` on the first OTA (see the well-coupling study).
       C2 / C1 = q^2 no longer gives Q = 1, so the section's constructor must carry the ratio that the study
       found.
     - The project's row ``coupling_peak`` in ``signoff/sos_sky130.toml``: two extracted OTAs in the section's
       loop with MIM capacitors peak at 1.50 dB to 1.71 dB over the locked corners
       (``signoff run signoff/sos_sky130.toml``). The section itself now takes C2 = 2.75 pF from
       ``blocks.sos_lowpass`` (finding DR11), and its ``ac`` bench holds the peak on the schematic.
     - Met for the OTA
   * - R2-2
     - Alternating and checkerboard data cannot show a write decoder that ignores WA[2] or swaps two address
       bits, and LVS passes a layout that matches a wrong schematic.
     - Not built yet. The pattern bench must give every word a distinct value within its 16 cycles and
       write all eight words before it reads them back, keeping the alternating data and the simultaneous
       read and write in the remaining cycles. The rule stands in the reason of the ``regfile_sky130:*``
       and ``regfile_sg13g2:*`` rows of ``signoff/pending``.
     - The pattern bench, step 6.
     - Open (step 6)
