Well-to-drain coupling study
============================

This study sets the output mirror gain M of the sky130A wide-linear-range OTA, the two capacitors of the
second-order section and the area of the input pair, so that the section's peak gain stays inside its row.
It runs on the netlist that xschem exports from ``xschem/wlr_ota.sch``.

The design
----------

The section uses the OTA as drawn in the schematic, with an output mirror gain of 1 and unequal capacitors.

=====================================  ===============================================
Choice                                 Value
=====================================  ===============================================
Output mirror gain M                   1 (XNO1 and XNO2 have as many units as XND1)
C1, on V1                              5 pF
C2, on VOUT                            3 pF
Input pair, per side                   10 units of W 16 um, L 2 um, nf 2 (320 um2)
Peak gain at 1 kHz, tt, ss, ff         1.32 dB, 1.40 dB, 1.23 dB
Supply current at 1 kHz, tt, ss, ff    109 nA, 102 nA, 122 nA
=====================================  ===============================================

With equal capacitors no gain M from 1 to 4 keeps the peak inside the row, so C2 is made smaller than C1 to
take back the excess Q. The table under Results shows each alternative that was tried.

Why the peak rises
------------------

Each OTA's current lags its input by a small phase at f0. The lag has two sources at the diode nodes D1 and D2.
The pair's gate-to-well capacitance couples the well input into the diode node, because gate degeneration ties
the pair's gate to its drain. The diode node also has a pole, set by the gate capacitance of the pair, the
diode, the output mirror and the bump transistor against the diode's small conductance. Both act like a
capacitance Clag in parallel with the transconductance, of opposite sign to C1 and C2.

For equal transconductance gm and a lag a = Clag, the section's denominator becomes ::

    s^2 (C1 C2 - C1 a + a^2) + s gm (C1 - 2 a) + gm^2

so a lag of a tenth of C1 raises Q from 1 to about 1.2. The lag grows in proportion to M, because the mirror
multiplies the current from the diode node, and in proportion to the area of the devices on that node. The
offset row sets a floor on that area, and the supply budget sets a ceiling on C for a given f0, since the
OTA's current grows with C.

A first estimate took only the gate-to-well path, about 0.2 x 8.2 fF/um2 x 320 um2 = 0.5 pF per side with half
of it reaching the diode, so 1 pF at M = 4. The simulated lag at M = 4 is 2.4 pF, because the pole of the
diode node adds as much again as the coupling.

Running the study
-----------------

You run every row from the repository root with ::

    python3 benches/studies/coupling/run.py

The script exports the schematic netlist with ``echolattice.netlist.export``, makes a copy for each row in
which only the ``mult`` of the output mirror (XNO1, XNO2, XNC1, XNC2) or of the pair (XMA, XMB) changes, and
runs ``section_ac.sp`` once per trim step. Each step scales the equal bias current by the ratio of the target
to the measured f0 until f0 is within 0.5 % of the target. f0 is where the phase of VOUT / VIN crosses -90
degrees. The peak is a parabola through the three highest points of the magnitude in log frequency.
``ota_admittance.sp`` then measures one OTA at the trimmed bias with its output held at 1.2 V. Every run uses
one ngspice thread and writes to ``build/studies/coupling/ROW/``. The whole table takes about five minutes.

``--rows`` selects rows by name, ``--f0`` sets the target frequency and ``--out`` the run folder.
``--kit ihp-sg13g2`` runs that kit's rows (section On ihp-sg13g2).

The deck holds VIN at 1.2 V with an ac source of 1 V. OTA1 takes VIN and VOUT and drives V1 on C1. OTA2 takes
V1 and VOUT and drives VOUT on C2. Both IB pins draw the same current. The capacitors are ideal, except in the
row ``chosen_tt_mim``, which uses four units of ``sky130_fd_pr__cap_mim_m3_1`` per capacitor.

Results
-------

All rows come from ``python3 benches/studies/coupling/run.py``, at f0 = 1 kHz. The pair has 10 units per side,
except in the row ``m1_half_pair``, which has 5. Iref is the current drawn from each IB pin, IDD the section's supply current,
Gm the transconductance of one OTA at f0 and Clag the equivalent capacitance of its lag,
-Im(Y) / (2 pi f0).

====================  ===  =====  =====  ======  =====  =======  =======  =====  =========
Row                   M    C1 pF  C2 pF  Corner  Peak   Iref nA  IDD nA   Gm nS  Clag pF
====================  ===  =====  =====  ======  =====  =======  =======  =====  =========
m4                    4    5      5      tt      13.82  1.219    71.2     38.5   2.415
m2                    2    5      5      tt      4.58   2.362    90.0     39.4   1.131
m1                    1    5      5      tt      2.73   4.679    131.1    38.8   0.599
m1_half_pair          1    5      5      tt      2.31   4.402    123.3    35.7   0.474
m1_c7p5               1    7.5    7.5    tt      2.20   6.637    185.7    54.5   0.622
chosen_tt             1    5      3      tt      1.32   3.902    109.3    32.5   0.587
chosen_ss             1    5      3      ss      1.40   3.691    102.4    32.9   0.621
chosen_ff             1    5      3      ff      1.23   4.289    121.5    32.0   0.548
chosen_tt_mim         1    5      3      tt      1.32   3.901    109.3    32.5   0.587
chosen_halved_c1      1    2.5    3      tt      4.92   2.870    80.5     24.0   0.567
====================  ===  =====  =====  ======  =====  =======  =======  =====  =========

Peak is the peak of the magnitude in dB. The specification's row allows 0.25 dB to 2.25 dB.

The plan's M = 4 peaks at 13.8 dB, and M = 2 at 4.6 dB. M = 1 with equal capacitors still peaks at 2.7 dB.
Halving the pair brings that to 2.3 dB and raises the offset, and 7.5 pF capacitors bring it to 2.2 dB at a
supply current of 186 nA, over the 150 nA budget. C1 = 5 pF with C2 = 3 pF keeps the peak between 1.23 dB and
1.40 dB at the three corners and the supply current under 122 nA. The row ``chosen_halved_c1`` is the
halve_capacitor fault on this design, and its peak of 4.9 dB falls outside the row. The kit's MIM model is a
plain capacitor of 2 fF/um2 on the grown area, so the MIM row repeats the ideal one.

Over the bias range
-------------------

These rows come from ``python3 benches/studies/coupling/run.py --f0 100 --rows chosen_tt,chosen_ss,chosen_ff
--out build/studies/coupling_100`` and the same command with ``--f0 10000`` and ``--out
build/studies/coupling_10k``.

======  ==========  =======  =======  =====  ==========  =======  =======  =====
Corner  f0 target   Peak dB  Iref nA  Clag   f0 target   Peak dB  Iref nA  Clag
======  ==========  =======  =======  =====  ==========  =======  =======  =====
tt      100 Hz      1.06     0.368    0.471  10 kHz      1.76     43.612   0.752
ss      100 Hz      1.10     0.344    0.491  10 kHz      1.85     41.282   0.789
ff      100 Hz      0.99     0.407    0.450  10 kHz      1.63     47.323   0.705
======  ==========  =======  =======  =====  ==========  =======  =======  =====

Clag is in pF. The lag grows toward 10 kHz, and the peak rises with it but stays inside the row.

Limits of the study
-------------------

The study runs on the schematic netlist, so it has no wiring capacitance and no well-to-substrate capacitance
of the split n-wells. The extracted netlist adds both to the diode nodes and to the wells, and the ac bench
on the extracted netlist decides the row. The ss and ff rows use the kit's ss and ff device models at 1.62 V and
0 C and at 1.98 V and 70 C. The capacitors stay at their nominal value there, because the combined model
library's ss and ff sections load the nominal capacitor parameters. signoff's locked corners also move the
capacitors, to their high corner at ss_cold_low and their low corner at ff_hot_high, so the ``coupling_ac``
bench in ``signoff/sos_sky130.toml`` gives a different order of the corners. No row includes mismatch, so a
difference of a few percent between the two OTAs' currents moves the peak by about 0.1 dB more.

The design relies on the lag. With ideal transconductors and C2 / C1 = 0.6 the section would peak at only
0.12 dB, below the row's minimum of 0.25 dB, so the peak tracks the OTA's diode-node capacitance and the
well coupling.

On ihp-sg13g2
-------------

The same study sets M, C1 and C2 on ihp-sg13g2 from the lag of that kit's OTA, on the netlist that xschem
exports from ``xschem/ihp-sg13g2/wlr_ota.sch`` (sizes in doc/wlr_ota.rst, section On ihp-sg13g2). You run it
with ::

    python3 benches/studies/coupling/run.py --kit ihp-sg13g2

which holds the inputs at 0.6 V, runs at the kit's locked corners (tt at 1.2 V and 27 C, ss with the
capacitors at wcs at 1.08 V and 0 C, ff with the capacitors at bcs at 1.32 V and 70 C) and writes to
``build/studies/coupling_ihp-sg13g2/``. A gain M below 1 is drawn as more units of XND1 and XND2. The rows
with ``mim`` capacitors use square ``cap_cmim`` units of 12.86 um, 0.25 pF each.

====================  ===  =====  =====  ======  =====  =======  =======  =====  =========
Row                   M    C1 pF  C2 pF  Corner  Peak   Iref nA  IDD nA   Gm nS  Clag pF
====================  ===  =====  =====  ======  =====  =======  =======  =====  =========
m1_eq                 1    4      4      tt      2.15   2.037    142.2    32.1   0.344
m2_eq                 2    4      4      tt      3.14   0.986    94.0     32.4   0.636
m0.5_eq               0.5  4      4      tt      1.90   3.510    206.6    32.0   0.216
m1_c2_3               1    4      3      tt      1.46   1.831    127.8    29.1   0.343
m1_c2_2.75            1    4      2.75   tt      1.27   1.777    124.0    28.3   0.342
m1_c2_2.5             1    4      2.5    tt      1.07   1.721    120.1    27.5   0.342
m1_c2_2               1    4      2      tt      0.67   1.605    112.0    25.7   0.341
chosen_tt             1    3.75   2.75   tt      1.49   1.724    120.3    27.5   0.342
chosen_ss             1    3.75   2.75   ss      1.58   1.506    107.1    27.7   0.348
chosen_ff             1    3.75   2.75   ff      0.81   2.058    145.9    27.1   0.325
chosen_tt_mim         1    3.75   2.75   tt      1.49   1.725    120.4    27.5   0.342
chosen_ss_mim         1    3.75   2.75   ss      1.46   1.627    115.6    29.8   0.349
chosen_ff_mim         1    3.75   2.75   ff      0.89   1.892    134.7    25.1   0.324
chosen_halved_c1      1    1.875  2.75   tt      4.37   1.278    89.1     20.7   0.339
====================  ===  =====  =====  ======  =====  =======  =======  =====  =========

The lag of this OTA at M = 1 is 0.34 pF, about half of the sky130A OTA's, but each well input also loads its
node with about 0.7 pF, and VOUT carries two well inputs. Equal capacitors of 4 pF therefore peak at 2.15 dB,
and M = 2 doubles the lag and peaks at 3.14 dB. M = 0.5 lowers the peak to 1.90 dB at 207 nA, over the
budget of 150 nA. The design takes M = 1 with C1 = 3.75 pF and C2 = 2.75 pF, which peaks at 0.89 dB to
1.49 dB at f0 = 1 kHz on the cap_cmim units over the three corners, with a supply current of 115.6 nA to
134.7 nA. The ideal rows at ss and ff keep the nominal capacitors, so they differ from the cap_cmim rows,
whose capacitors move with the corner. Halving C1, as the halve_capacitor fault does, peaks at 4.37 dB.

These rows over the bias range come from ``python3 benches/studies/coupling/run.py --kit ihp-sg13g2 --f0 100
--rows chosen_tt_mim,chosen_ss_mim --out build/studies/coupling_ihp-sg13g2_100``, the same command with
``--rows chosen_ff_mim`` and ``--out build/studies/coupling_ihp-sg13g2_100ff``, and ``python3
benches/studies/coupling/run.py --kit ihp-sg13g2 --f0 10000 --rows chosen_tt_mim,chosen_ss_mim,chosen_ff_mim
--out build/studies/coupling_ihp-sg13g2_10k``.

======  ==========  =======  =======  =====  ==========  =======  =======  =====
Corner  f0 target   Peak dB  Iref nA  Clag   f0 target   Peak dB  Iref nA  Clag
======  ==========  =======  =======  =====  ==========  =======  =======  =====
tt      100 Hz      1.40     0.158    0.332  10 kHz      1.46     26.042   0.384
ss      100 Hz      1.47     0.146    0.338  10 kHz      1.23     26.435   0.387
ff      100 Hz      none     none     none   10 kHz      1.56     28.201   0.375
======  ==========  =======  =======  =====  ==========  =======  =======  =====

Clag is in pF. At ff and 100 Hz the trim fails: the NMOS on the diode nodes conduct at Vgs = 0, and with the
reference at 0.047 nA the section still sits at f0 = 105.1 Hz with a peak of -2.21 dB, overdamped by the
leakage. That is the leakage rule of the architecture, which these single devices do not meet. Everywhere
else the peak stays between 0.89 dB and 1.56 dB. From 100 Hz to 10 kHz it rises by 0.06 dB at tt and falls
by 0.24 dB at ss, and at ff it rises by 0.67 dB from 1 kHz to 10 kHz.

The rows above belong to the first ihp-sg13g2 sizing, whose NMOS on the diode nodes were single devices. The
OTA now draws those devices as series stacks (doc/wlr_ota.rst, section On ihp-sg13g2), and its capacitors are
C1 = 4.25 pF and C2 = 1.25 pF. This study's rows were not run again on the stacked OTA. The capacitors were
chosen with the ``coupling_ac`` bench on the extracted stacked OTA, ``signoff sim signoff/sos_sg13g2.toml
coupling_ac`` with C2 as 7, 6 and 5 units: the peak at the three locked corners ran from 1.46 dB to 2.28 dB
with 7 units, 1.09 dB to 1.89 dB with 6 and 0.71 dB to 1.48 dB with 5.
