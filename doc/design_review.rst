Design review table
===================

This table follows every finding of the architecture's design review, and the cases of the second reading of
the plan, to the test or run that covers it. A finding whose part is not built yet names the step of the
architecture's "Order of work" that builds it. Severities are the review's own. The second reading gave no
severities, so its rows say "case".

You read the status column as follows. "Met" means the covering test or run exists and passes. "Open" means
the part is not built, and the item stands in ``signoff/pending``. Figures "after extraction" come from
``signoff run signoff/sos_sky130.toml`` on commit 3192012, which simulates the section's extracted layout.
Sentences that name the resized section give figures from the sign-off run of the sizing of commit e9367dc,
and its op_margin figures from ``signoff sim signoff/sos_sky130.toml op_margin`` with the bench's 10 pF.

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
       with 0.185 V of forward bias and 0.291 V of headroom (``signoff run signoff/sos_sky130.toml``). In the
       section the row ``inner_source_well_bias`` holds the same bias at the inner nodes with a 100 mV tone at
       f0, through the ``inner_margin`` bench on the extracted section. Its worst case is 0.229 V at
       ss_cold_low with f0 = 10 kHz (``signoff sim signoff/sos_sky130.toml inner_margin`` at each corner).
       On the resized section the op_margin bench, now trimmed on the section's 9 pF at its high corner, reads
       0.163 V of forward bias and 0.313 V of headroom at ss_cold_low, and inner_source_well_bias reads
       0.199 V there.
     - Met
   * - DR2
     - blocker
     - Ib / gm near 0.6 V with 130 um2 mirrors gives 20 mV of offset at 3 sigma on sky130A.
     - The diodes, the output mirrors and the PMOS mirror have 320 um2 of gate per device, and the pair 320 um2
       per side. Only OTA1 reaches VOUT at DC.
     - The ``offset`` bench with the specification's 40 mismatch samples at tt reads a mean of -1.72 mV and a
       sigma of 4.30 mV, so mean minus 3 sigma is -14.63 mV against 15 mV (``signoff sim
       signoff/sos_sky130.toml offset --corner tt --samples 40``). ``make mc-long`` with 300 samples reads a
       mean of -0.83 mV and a sigma of 4.00 mV on the schematic. After extraction the row's 40 samples read a
       mean of -0.97 mV and a sigma of 3.40 mV, so the 3 sigma bounds are -11.18 mV and 9.24 mV. ``make
       mc-long`` on the extracted netlist of commit f09df35 reads a mean of -0.50 mV and a sigma of 4.10 mV,
       3 sigma bounds of -12.79 mV and 11.79 mV. On the resized section the diodes and output mirrors
       have 480 um2 per device and the PMOS mirror 640 um2, and the row's 40 extracted samples read a mean of
       -0.67 mV and a sigma of 3.50 mV, bounds of -11.16 mV and 9.83 mV.
     - Met
   * - DR3
     - major
     - The supply reached 196 nA to 274 nA against 200 nA.
     - The output mirror gain is now 1 and not 4 (see the case R2-1 below), and the tail is 8 times the
       reference. The NMOS output cascodes take one more branch of IB for their bias (finding DR10). The
       first OTA drew 102 nA to 122 nA at 1 kHz in the section on the schematic, from
       ``python3 benches/studies/coupling/run.py``.
     - The section's ``op`` bench reads 109.3 nA, 111.8 nA and 110.3 nA at tt, ss_cold_low and ff_hot_high
       (``signoff run signoff/sos_sky130.toml``). ``tests/test_sos_dc.py`` checks that the sum of every VDD
       branch equals it. After extraction it reads 121.2 nA to 123.8 nA, because the wiring's capacitance
       needs 11 % more bias for 1 kHz. The resized section's larger capacitors need more bias, and it reads
       175.9 nA to 182.3 nA after extraction.
     - Met
   * - DR4
     - blocker
     - sg13_lv_nmos passes 12.3 nA at Vgs = 0 at ff and 70 C, more than the 100 Hz branch current.
     - The one-fifth leakage rule. Every NMOS whose gate sits on a diode node is a series stack of devices
       of L 10 um, whose small W/L needs more gate voltage for its branch current than a single device.
     - The project row ``leakage_ratio`` in ``signoff/sos_sg13g2.toml``, simulated by the ``leakage`` bench
       on the extracted OTA at every locked corner from f0 = 100 Hz to 10 kHz. The worst ratio is 0.177 at ff_hot_high and 0.0046 at ss_cold_low (``signoff run signoff/sos_sg13g2.toml``). The leakage
       table per device size is in doc/studies/ihp_devices.rst. The section's tune bench on ihp-sg13g2 is
       not built yet, and its rows stand in ``signoff/pending``.
     - Met for the OTA, open for the section
   * - DR5
     - major
     - vdd_referenced_tail leaves PSRR at 1 kHz near the honest figure at tt, and a trim that cannot reach
       1 kHz voids the run.
     - Bias searches over 0.05 nA to 200 nA, a second fault entry on the peak gain.
     - The entries ``vdd_referenced_tail_psrr`` and ``vdd_referenced_tail_peak`` in
       ``signoff/sos_sky130.toml``. The three-corner run is recorded under "Fault runs" below. Both entries
       are caught, the first at every corner.
     - Met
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
     - ``doc/ci_budget.rst`` lists each CI step and each check with its simulations and seconds. A fresh
       clone of commit 97489d2 ran CI in 35 min 20 s, of which the unit tests took 16 min 15 s and the
       section's sign-off 18 min 46 s. The arcs check is timed when Liberty lands, step 7.
     - Open (step 7)
   * - DR9
     - major
     - A configuration killed during extraction prints no verdict, and a bare ``wait`` returns 0.
     - ``.ci/run`` and ``make signoff`` run ``signoff run`` on each configuration by itself, one after another,
       and fail on its exit status, which carries the verdict: 0 for PASS and OPEN, 1 for FAIL, 2 for ERROR,
       and non-zero when the run is killed. The project does not read the verdict line. No configuration
       under ``signoff/`` fails CI too.
     - The fresh-clone CI runs named in the CI budget go through this step.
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
       the 46 dB target (``signoff run signoff/sos_sky130.toml``). The first draft of the layout read 30.6 dB
       to 32.0 dB after extraction. The supply-rejection study (section After extraction) traced it to
       coupling between the OTA's VDD-following nets and its other nets, and the OTA's channels now keep the
       followers beside VDD and over n-wells. After extraction the row reads 43.29 dB to 43.63 dB, and
       43.38 dB to 44.51 dB on the resized section.
     - Met
   * - DR3, DR10
     - major
     - The section misses supply_current at 70 C on ss with res and cap high. Capacitance from IB1 or IB2 to
       VSS lowers psrr_1k.
     - No circuit change. The section's datasheet states both.
     - ``brief:study:sos_corner_crossings`` in ``signoff/pending``
     - Open
   * - DR11
     - major
     - Two extracted first OTAs peaked at 2.21 dB at f0 = 10 kHz and ff_hot_high, 0.04 dB under the row.
     - C2 is 11 units of 0.25 pF against 20 for C1, chosen so that the peak keeps at least 0.3 dB to both
       bounds of the peak row at 100 Hz and 10 kHz at every locked corner. ``blocks.sos_lowpass`` maps q to
       this ratio through the kit's measured lag.
     - The project's rows ``peak_100hz`` and ``peak_10khz``, from the ``ac`` bench. On the schematic the
       peak stays within 0.81 dB to 1.70 dB over both ends and all corners (``signoff run
       signoff/sos_sky130.toml``). After extraction it stays within 1.00 dB to 1.94 dB, 0.31 dB under the
       upper bound at 10 kHz and ff_hot_high. The resized section stays within 0.911 dB to 1.488 dB after
       extraction, and the corner-crossing study holds the peak at every crossing (finding DR15).
     - Met
   * - DR12
     - major
     - With the lag, a bias ratio IB1 / IB2 near 5 makes the section oscillate.
     - The ratio bench measures the peak against IB1 / IB2 at 100 Hz and 10 kHz. On the schematic the peak
       reaches 6 dB at a ratio of 2.10 to 2.27 at the 10 kHz end and 2.80 to 3.03 at the 100 Hz end. In an
       uncommitted transient run at tt and 10 kHz the step response still decays at 7 and grows at 8. The
       kit's safe ratio is 1.5, where the worst peak is 3.76 dB at ff_hot_high. ``blocks.sos_lowpass`` gives
       each section its safe ratio and refuses a q above 1.203, whose safe ratio would fall below 1 (1.183 on
       the resized section). The section's datasheet states both.
     - The project's rows ``safe_ratio_peak`` (at most 4.5 dB) and ``ring_down`` from the ratio bench, met on
       the schematic at every locked corner (``signoff run signoff/sos_sky130.toml``). At the safe ratio the
       tenth period lies under the post script's 1 uV floor, so ring_down shows stability and no more. After
       extraction the peak at the safe ratio reads 3.61 dB to 4.05 dB and ring_down still reads the floor. On
       the resized section the ratio bench of the sign-off run of e9367dc timed out on a loaded machine at
       tt before its last points. The points it printed put the peak at the safe ratio at 2.33 dB to
       2.51 dB at 100 Hz and at 2.99 dB and 3.26 dB at 10 kHz at ss_cold_low and ff_hot_high.
     - Met
   * - DR13
     - major
     - A Verilog-A model without the lag cannot match the extracted Q or f0.
     - The ``admittance`` bench fits gm, Clag and the well-input capacitance Cin of one OTA at the bias for
       100 Hz, 1 kHz and 10 kHz (``signoff sim signoff/sos_sky130.toml admittance --schematic``). Cin is as
       large as Clag, 0.55 pF to 0.62 pF at 1 kHz on the schematic, and VOUT carries two of them. In a
       comparison made with uncommitted scripts, a model of gm and Clag alone put f0 25 % to 31 % high. With
       Cin on each input and the corner's MIM capacitance it found f0 within 0.3 % and q 1 % to 2 % low,
       because Clag also rises with frequency. The Verilog-A model needs Cin, the output capacitance and a
       frequency-dependent lag.
     - The Verilog-A check, step 5.
     - Open (step 5)
   * - DR14
     - major
     - The rule of coupling below a few percent of C contradicted the design, and no netlist holds the
       gate-to-well capacitance.
     - The peak itself is held at both ends of the tuning range (DR11), and ``blocks.sos_lowpass`` takes the
       capacitor ratio from the measured lag instead of a coupling rule.
     - The peak rows of DR11, and the ``admittance`` bench, whose Clag / C1 the section's datasheet gives
       beside the peak at each end of the tuning range. On the schematic Clag / C1 is 0.09 to 0.10 at 100 Hz, 0.10 to
       0.12 at 1 kHz and 0.13 to 0.16 at 10 kHz over the locked corners. On the extracted OTA it is 0.10 to 0.11,
       0.12 to 0.14 and 0.15 to 0.17 (``signoff sim signoff/sos_sky130.toml admittance`` on commit 3192012).
       With the resized section's C1 of 9 pF it is 0.067 to 0.076, 0.081 to 0.095 and 0.103 to 0.118 on the
       extracted OTA (the same bench on the sizing of commit e9367dc).
     - Met
   * - DR15
     - major
     - The extracted section of 0290ab0 at sf, 0 C, 1.98 V, MIM and resistors low peaks at 2.273 dB at
       f0 = 10 kHz, so f0_max falls below 10 kHz there, and at ff_hot_high the nominal 1.94 dB plus 3 sigma
       reaches about 2.40 dB. The corner-crossing study on commit 6ebbf55 found 2.299 dB at ss, 0 C, 1.98 V,
       low, and a spread of 0.925 dB at 10 kHz.
     - The OTA's lag grows faster than its gm over the tuning range, because the long, narrow mirrors leave
       weak inversion at the 10 kHz bias, and the lag's capacitance does not follow the MIM corner. The
       NMOS diodes and mirrors are now wide and short, the PMOS mirror has 640 um2 and the NMOS devices
       480 um2 for the offset, each bias reference and its tail have four times the area, and C1 and C2 are
       36 and 24 units, so the lag is a smaller share of the Q. The sizing attempts for the section's peak
       record thirteen attempts on the schematic (``python3 benches/studies/peak/run.py -j 2``).
     - ``make crossings`` and ``make crossings-mc`` with their tables in the corner-crossing study, and the
       project rows ``peak_mismatch_100hz``, ``peak_mismatch_1khz`` and ``peak_mismatch_10khz`` with 40
       samples and a 3 sigma statistic at ss_cold_low and ff_hot_high. On the schematic the resized
       section peaks at 0.725 dB to 1.558 dB over the 40 crossings, with a spread of at most 0.529 dB at one
       f0, a rise of at most 0.537 dB and a sigma of at most 0.069 dB at tt. After extraction the sign-off
       run of the sizing of commit e9367dc reads 0.911 dB to 1.488 dB at the locked corners. The crossing
       study has not yet run on the extracted resized section.
     - Open: the extracted crossing run of the resized section, and the rise's budget of 0.4 dB
   * - DR18
     - minor
     - Kept as a project corner, the crossing sf, 0 C, 1.98 V, MIM low would re-run every bench of
       sos_sky130 there.
     - A crossing that misses a row is kept as an ``at`` point of the one bench that missed, or in a small
       configuration of its own.
     - No crossing row is in ``signoff/sos_sky130.toml``. On the previous sizing three crossings missed
       ``peak_10khz``. On the resized section the schematic puts every crossing inside the peak rows, and the
       rows are decided when the crossing study runs on the extracted section.
     - Open
   * - DR19
     - minor
     - In plain ngspice two diodes of the sky130A mismatch section read 0.06 mV, then -0.90 mV and +0.88 mV after
       two ``reset`` commands, so a search that resets would draw a new sample at each step.
     - The benches trim with ``alter`` on the bias sources and never ``reset``.
     - ``tests/test_sample_trim.py`` runs the offset bench's own trim block on the section's schematic with
       mismatch at seed 1 and checks that every printed node returns within 1 uV when the bias returns after
       the trim. On the sizing of commit 3c7f48e VOUT - VIN read -2.615676 mV at 4 nA before and after the
       trim to 1 kHz. With the seed option that signoff writes, a ``reset`` keeps the
       same draw in ngspice-45, and without it a ``reset`` draws a new one (+2.351021 mV). A scan of every
       committed deck and of the generated decks finds no ``reset`` (``python3 -m pytest
       tests/test_sample_trim.py -s``).
     - Met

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
     - The coupling study measures it on this OTA (case R2-1). The section's datasheet gives the admittance
       bench's Clag / C1 beside the ac bench's peak at 100 Hz, 1 kHz and 10 kHz, after extraction.
     - Met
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
       loop with MIM capacitors peak at 1.52 dB to 1.73 dB over the locked corners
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

Fault runs
----------

Each section fault was run on its patched schematic at the three locked corners before its entry was written.
The patch was applied to a clone of the project, the section netlist was rebuilt with ``python3 -m
echolattice.netlist sos_lowpass --kit sky130A --out build/sky130A/sos_lowpass`` as the fault's build does, and
the ``ac`` and ``psrr`` benches ran with ``signoff sim signoff/sos_sky130.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Fault
     - Corner
     - ``ac``: trim and peak_db
     - ``psrr``: psrr_1k_db
   * - halve_capacitor
     - tt
     - 1000.4 Hz at 2.59 nA, 4.80 dB, caught
     - not run
   * - halve_capacitor
     - ss_cold_low
     - 1000.5 Hz at 2.65 nA, 4.61 dB, caught
     - not run
   * - halve_capacitor
     - ff_hot_high
     - 1000.3 Hz at 2.62 nA, 4.99 dB, caught
     - not run
   * - vdd_referenced_tail
     - tt
     - 1003.7 Hz at 3.53 nA, 1.21 dB, not caught
     - 18.3 dB, caught
   * - vdd_referenced_tail
     - ss_cold_low
     - the trim stops at 200 nA with f0 at 185 Hz, 99 dB printed, caught
     - trim failed, -99 dB printed, caught
   * - vdd_referenced_tail
     - ff_hot_high
     - the phase never crosses -90 degrees, 99 dB printed, caught
     - trim failed, -99 dB printed, caught

In the vdd_referenced_tail patch two stacked NMOS diodes (W 1.05 um, L 2 um) under OTA1's own PMOS bias diode
set OTA1's tail gate, and the IB1 pin keeps a PMOS diode of its own as the sink's load. An operating point of
one OTA on that divider, run with the plain tt, ss and ff model sections in an uncommitted deck, gave 3.60 nA,
0.198 nA and 51.8 nA. The divider therefore starves OTA1 18 times at ss_cold_low and floods it 14 times at
ff_hot_high, and the equal-bias trim, which now moves only OTA2, cannot reach 1 kHz there. Finding DR5 expected
psrr_1k to stay near the honest figure at tt. It reads 18.3 dB instead, 33 dB below the honest 51.3 dB. The
cause was not analysed further. The entry ``vdd_referenced_tail_peak`` is caught only at the two extreme
corners, through the failed trim, and ``vdd_referenced_tail_psrr`` at every corner.

The faults were entered again with the layout. halve_capacitor and vdd_referenced_tail change the schematic,
and the section's layout follows it: the capacitor array takes the schematic's unit counts, and the
vdd_referenced_tail patch also draws its divider and load diode. Their build is ``python3 -m
echolattice.netlist sos_lowpass --kit sky130A --out build/sky130A/sos_lowpass && python3 -m echolattice draw
sos --kit sky130A``, which remakes only the section's netlist, GDS and LEF. open_mirror_output deletes the via
that joins the first tail cascode unit of OTA1 to its stub, and ``open_guard_segment_section`` runs the
enclosure check on the section with the open_guard_segment patch. In ``signoff run signoff/sos_sky130.toml``
on commit 3192012 every entry is caught. The spec entries read the following on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Fault
     - Corner
     - ``ac``: trim and peak_db
     - ``psrr``: psrr_1k_db
   * - halve_capacitor
     - tt
     - 1000.3 Hz at 2.93 nA, 5.03 dB, caught
     - not run
   * - halve_capacitor
     - ss_cold_low
     - 1000.4 Hz at 2.96 nA, 4.85 dB, caught
     - not run
   * - halve_capacitor
     - ff_hot_high
     - 1000.2 Hz at 3.00 nA, 5.19 dB, caught
     - not run
   * - vdd_referenced_tail
     - tt
     - 996.6 Hz at 4.46 nA, 0.67 dB, not caught
     - 17.6 dB, caught
   * - vdd_referenced_tail
     - ss_cold_low
     - the trim stops at 200 nA with f0 at 166 Hz, 99 dB printed, caught
     - trim failed, -99 dB printed, caught
   * - vdd_referenced_tail
     - ff_hot_high
     - the phase never crosses -90 degrees, 99 dB printed, caught
     - trim failed, -99 dB printed, caught

open_mirror_output is caught by LVS, which finds 25 PMOS devices in the layout against 24 in the schematic.
Both open_guard_segment entries make the enclosure check print "open" and exit 1.

