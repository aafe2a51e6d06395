Supply rejection study
======================

This study measures how much of the supply ripple reaches the output of the second-order section at f0, and
which devices of the sky130A wide-linear-range OTA carry it. It compares the first OTA with the current one,
whose output stage was redrawn for supply rejection, at the three locked corners. It runs on the netlists that
xschem exports from the schematics.

The design
----------

The two OTAs differ only in their output stage. In both, each PMOS output cascode forms a self-cascode with
its mirror device (XPC1 with XPM1, XPC2 with XPM2).

==========  ================================================  ================================================
Devices     First OTA (commit c1399b2)                        Current OTA (commit ae12d2e)
==========  ================================================  ================================================
XNC1, XNC2  10 units of W 8 um, L 0.5 um, gates on D1 and D2  1 unit of W 4 um, L 1 um, gates on VCN
XPC1, XPC2  10 units of W 8 um, L 0.5 um                      1 unit of W 2 um, L 0.25 um
XNB         none                                              W 0.5 um, L 20 um diode that sets VCN
XPR1, XPR2  none                                              a copy of IB that feeds XNB
==========  ================================================  ================================================

What limits supply rejection at f0
----------------------------------

At f0 the section's nodes V1 and VOUT each have an impedance near 1 / (2 pi f0 C). With C1 = 5 pF and
C2 = 2.75 pF that is about 40 Mohm at 1 kHz, and the section's resonance amplifies a current injected into
either node. A few femtofarads from VDD into an OTA's output therefore decide the psrr_1k row. The target on
the schematic is given in the architecture (echolattice architecture, section Operating point and budget, part
Supply rejection) and in the design review (Design review of the architecture, finding DR10).

You read the admittance Y from VDD into OUT as a conductance G and an effective capacitance
C = Im(Y) / (2 pi f). A positive C pushes current into OUT when VDD rises, as a capacitor from VDD to OUT
would. As a rule of thumb, the magnitude of Y times 40 Mohm estimates VOUT / VDD at f0. For the first OTA at
tt, G = 211 pS and C = 111 fF give a magnitude of 0.73 nS and an estimate of -31 dB, against the -29.1 dB
that the section reads.

Running the study
-----------------

You run the study from the repository root with ::

    python3 benches/studies/supply/run.py [--kit sky130A] [--netlist PATH] [--corners tt,ss,ff] [--out build/studies/supply]

The default netlist is ``build/sky130A/wlr_ota/wlr_ota.spice``, which ``make ota-sky130A`` writes. ``--kit
ihp-sg13g2`` runs the same study on that kit (see On ihp-sg13g2 below). The script
refuses a netlist that is older than the schematic named in its first line. To study the first OTA, you netlist
the schematic of commit c1399b2 with the project's export and point the script at it ::

    mkdir -p build/first_ota
    git show c1399b2:xschem/wlr_ota.sch > build/first_ota/wlr_ota.sch
    git show c1399b2:xschem/wlr_ota.sym > build/first_ota/wlr_ota.sym
    .venv/bin/python -c "from echolattice.netlist import export; export('sky130A', 'wlr_ota', 'build/first_ota/netlist', schematic_dir='build/first_ota')"
    python3 benches/studies/supply/run.py --netlist build/first_ota/netlist/wlr_ota.spice --out build/studies/supply_first

At each corner the script takes these steps.

1. ``section.sp`` trims the section. OTA1 drives V1 on C1 and OTA2 drives VOUT on C2, with C1 = 20 units and
   C2 = 11 units of ``sky130_fd_pr__cap_mim_m3_1`` (W = L = 11.03 um, 0.25 pF each, top plate on the signal).
   Both IB pins draw the same current. Each step scales that current by the ratio of 1 kHz to the measured f0,
   within 0.05 nA to 200 nA, until the phase of VOUT / VIN falls through -90 degrees within 0.5 % of 1 kHz.
   At the trimmed IB the deck then applies 1 V ac to VIN and to VDD in turn and reads VOUT at 1 kHz and
   1 MHz. psrr_1k_db is VOUT / VIN minus VOUT / VDD at 1 kHz, in dB.
2. ``admittance.sp`` holds one OTA's OUT at 1.2 V with a voltage source and its inputs at 1.2 V, applies 1 V ac
   to VDD and takes Y as the current that flows from OUT into that source at 1 kHz.
3. For every instance with junction areas, the script writes a copy of the netlist with that instance's ad,
   as, pd and ps at 0 and measures Y again. The instance's share is the baseline minus the copy.
4. ``stack_current.sp`` reads the operating current of the NMOS stack on the PMOS mirror's diode node PG
   (XNO2 with XNC2) through a 0 V source. A copy of the netlist replaces both devices with an ideal DC sink of
   that current from PG to VSS, and the stack's share is the baseline minus that copy. The ideal sink is a
   study probe that exists only in the copies under the run folder. The same probe on XNO1 with XNC1 serves
   as a cross-check and does not enter the shares.

The stack's copy also loses the junctions of XNO2 and XNC2, so the shares table gives the stack's path beyond
its junctions. The remainder is the total minus every other row, so the rows always add up to the measured
total. It holds the overlap and intrinsic capacitance, the output conductance, the part of each junction that
the model takes from the gate width rather than from ad and pd, and whatever the shares do not add up to.

Every run uses one ngspice thread, and at most three run at once. The three corners take about seven
minutes.
The script writes these tables as CSV files in the run folder and prints them.

==============  ===================================================================================
File            Contents
==============  ===================================================================================
netlist.csv     netlist, its SHA-256, the schematic from its first line and that schematic's git blob
trim.csv        supply, temperature, trimmed IB, f0 and trim steps per corner
admittance.csv  G in pS and C in fF per corner
stacks.csv      operating current and share of each NMOS output stack
shares.csv      junction shares, the stack's path beyond its junctions, the remainder and the total
section.csv     VOUT / VIN and VOUT / VDD at 1 kHz and 1 MHz, and psrr_1k_db
==============  ===================================================================================

The script stops with a message and a non-zero exit on a missing netlist, a failed ngspice run, a figure
it cannot read, or a trim that does not converge within ten steps.

Results
-------

The first OTA's figures come from
``python3 benches/studies/supply/run.py --netlist build/first_ota/netlist/wlr_ota.spice --out build/studies/supply_first``
on the netlist of commit c1399b2, made as above. The current OTA's figures come from
``python3 benches/studies/supply/run.py`` on the netlist of commit ae12d2e (schematic blob e1593f2).

The section at the trimmed bias, from ``section.csv`` and ``trim.csv``. Gains are in dB.

======  =======  ======  ===========  ===========  ==========  ===========  ===========
Corner  OTA      IB nA   VOUT / VIN   VOUT / VDD   psrr_1k_db  VOUT / VIN   VOUT / VDD
                         at 1 kHz     at 1 kHz                 at 1 MHz     at 1 MHz
======  =======  ======  ===========  ===========  ==========  ===========  ===========
tt      first    3.803   0.63         -29.06       29.69       -39.29       -35.52
ss      first    3.608   0.78         -28.16       28.93       -38.56       -34.72
ff      first    4.164   0.45         -29.94       30.39       -40.20       -36.37
tt      current  3.568   0.66         -50.67       51.33       -39.02       -46.22
ss      current  3.299   0.81         -48.35       49.16       -38.31       -44.93
ff      current  3.973   0.44         -52.40       52.84       -39.93       -47.70
======  =======  ======  ===========  ===========  ==========  ===========  ===========

The admittance from VDD into OUT at 1 kHz, from ``admittance.csv``.

======  ===============  ===============  =================  =================
Corner  First G pS       First C fF       Current G pS       Current C fF
======  ===============  ===============  =================  =================
tt      211.1            110.8            54.0               5.1
ss      280.2            121.2            72.4               5.7
ff      155.6            100.9            42.6               4.6
======  ===============  ===============  =================  =================

The shares of C in fF, from ``shares.csv`` and ``stacks.csv``. "Other junctions" is the sum of the junction
rows of every instance not listed. The last row is the cross-check on XNO1 with XNC1, which is not part of the
sum.

============================================  =====  =====  =====  =====  =====  =====
Item                                          First                Current
--------------------------------------------  -------------------  -------------------
\                                             tt     ss     ff     tt     ss     ff
============================================  =====  =====  =====  =====  =====  =====
XNC2 junctions                                24.6   29.5   19.7   1.2    1.5    1.0
XPC2 junctions                                21.0   23.0   19.0   0.6    0.6    0.5
XPM2 junctions                                0.1    0.1    0.1    0.3    0.3    0.3
XNO2 junctions                                0.1    0.1    0.1    0.1    0.1    0.1
Other junctions                               -0.1   -0.2   -0.1   0.0    -0.1   0.0
XNO2 with XNC2, path beyond its junctions     60.8   62.8   58.7   26.0   27.1   24.8
Remainder                                     4.4    5.9    3.4    -23.1  -23.9   -22.1
Total                                         110.8  121.2  100.9  5.1    5.7    4.6
XNO1 with XNC1 replaced (cross-check)         -23.6  -24.0  -23.0  -24.5  -25.5  -23.3
============================================  =====  =====  =====  =====  =====  =====

The shares of G in pS, from the same files.

============================================  =====  =====  =====  =====  =====  =====
Item                                          First                Current
--------------------------------------------  -------------------  -------------------
\                                             tt     ss     ff     tt     ss     ff
============================================  =====  =====  =====  =====  =====  =====
XNC2 junctions                                9.5    12.4   7.1    0.4    0.5    0.3
XPT2 junctions                                1.9    2.2    1.6    1.7    2.1    1.4
Other junctions                               0.5    0.5    0.6    0.1    0.1    0.1
XNO2 with XNC2, path beyond its junctions     211.3  277.3  157.9  53.3   59.1   47.7
Remainder                                     -12.0  -12.3  -11.6  -1.5   10.7   -6.9
Total                                         211.1  280.2  155.6  54.0   72.4   42.6
XNO1 with XNC1 replaced (cross-check)         -18.9  -20.4  -17.7  -20.8  -23.0  -18.9
============================================  =====  =====  =====  =====  =====  =====

Finding
-------

In the first OTA 101 fF to 121 fF and 156 pS to 280 pS reach each output from VDD, and the section reads
psrr_1k_db of 28.9 dB to 30.4 dB on the schematic. Three items carry nearly all of it. The drain junction of
the ten wide XNC2 units on PG gives 20 fF to 30 fF, which the PMOS mirror copies to OUT. The drain junction of
the ten wide XPC2 units, in their VDD well, gives 19 fF to 23 fF directly on OUT. The path through XNO2 and
XNC2 beyond their junctions gives 59 fF to 63 fF and nearly all of the conductance. Finding DR10 reports
-23 dB for VOUT / VDD at 1 kHz on two extracted OTAs of this design at tt with C2 = 3 pF, about 6 dB worse
than the schematic.

The redesign shrinks both junctions. A single narrow XNC2 leaves 1.0 fF to 1.5 fF on PG and a single narrow
XPC2 leaves 0.5 fF to 0.6 fF on OUT. The path through XNO2 and XNC2 falls to 25 fF to 27 fF and 48 pS to
59 pS. The section now reads psrr_1k_db of 49.2 dB to 52.8 dB, lowest at ss, which meets the schematic target
at every corner.

Most of the stack path that remains is a copy of a current that reaches both diode nodes D1 and D2 alike, and
the cross-check shows it. With XNO1 and XNC1 replaced, the share is -23 fF to -26 fF in both designs, nearly
the opposite of the current design's stack path. In the full circuit the two halves of the mirror cancel these
copies at OUT. The stack probe removes one half and so hands the other half's copy to the remainder, which is
why the current design's remainder is near -23 fF while its total is only 5 fF. The same offset sits in the
first design's remainder, where the overlap capacitance of the wide XPC2 from PG, which follows VDD, to OUT
most likely balances it.

What is left in the current design is therefore the small difference of two copies of about 25 fF, about
2 fF of junctions, and a conductance of 43 pS to 72 pS. The conductance now exceeds the capacitive part, which
is 29 pS to 36 pS at 1 kHz. Taken together, the magnitude of Y over 2 pi f is 8 fF to 13 fF.

Limits of the study
-------------------

The study above runs on the schematic netlist only. It has no wiring capacitance and no well or junction
capacitance that the layout adds on OUT and PG. The section after extraction is covered in the next part. The ss and ff rows use the kit's ss and ff device models at
1.62 V and 0 C and at 1.98 V and 70 C, and the MIM capacitors stay at their nominal value there. No row includes
mismatch, which upsets the cancellation between the two halves of the mirror by a few percent of 25 fF. The IB
pins are driven by ideal current sinks, so the supply coupling of the bias source that will feed them is not
included. The shares are measured one at a time and interact a little, and the remainder absorbs that.

After extraction
----------------

The first draft of the section's layout, which was not committed, read psrr_1k of 31.4 dB at tt, 32.0 dB at
ss_cold_low and 30.6 dB at ff_hot_high in ``signoff run signoff/sos_sky130.toml``, against about 51 dB on the
schematic. Its OTA channels carried the tracks of each half in the order of their pins, and the risers in port
order and then by name.

To find the parasitics that moved the row, you run ::

    python3 benches/studies/supply/parasitics.py --netlist PATH --corner tt --iref-na IREF

on an extracted netlist of the section, for example ``build/signoff/sos_sky130/netlists/sos_lowpass.spice``
after a sign-off run, with IREF the bias that the psrr bench trimmed at that corner (``iref_na`` in its
``run.log``). The script feeds VDD with 1 V ac, holds both bias sinks at IREF and reads VOUT / VDD at 1 kHz.
It then sets each capacitor of at least 0.5 fF to zero in turn, reads VOUT / VDD again and puts the capacitor
back. A capacitor's share is the change of the complex VOUT / VDD projected on the full one, so the shares add
up to the part of VOUT / VDD that the parasitics make. It writes every share to ``shares.csv`` in its run
folder and prints the largest.

On the first draft a first version of this script gave VOUT / VDD of 30.0 mV/V at tt. The largest shares were
coupling between the nets that follow VDD, which are the gates and cascode nodes of the mirrors from VDD, and
the other nets of the same OTA.

==================  ==========  ===============
Nets                C (fF)      Share (mV/V)
==================  ==========  ===============
x1_pm1 to x1_vs     28.8        4.28
x2_pm1 to x2_vs     28.8        3.79
VDD to V1           20.4        3.26
x1_pg to x1_vcn     20.4        3.12
V1 to x1_pg         8.9         2.78
x2_pg to x2_vcn     20.4        2.65
VOUT to x2_pg       9.1         2.27
VSS to x1_pg        12.7        1.96
VSS to x2_pg        12.7        1.64
==================  ==========  ===============

A follower such as PG moves with VDD, so any capacitance from it to a node that does not carries the ripple
into that node, and capacitance to ground draws a displacement current out of the mirror's diode, which the
mirror copies to OUT. Most of these capacitors were adjacent metal3 tracks of about 100 um to 150 um at the
minimum pitch. The VDD to V1 coupling came mostly from OTA2's INP track beside a VDD track.

The layout now keeps the followers apart, as the OTA datasheet describes. Each channel half runs its followers
together between two VDD tracks, with a VSS track between VDD and the other signals. The followers' risers
form one group beside the VDD riser over an n-well tied to VDD. In the p-tap ring the followers' tracks run
over an n-well strip with its own tap. In the section's channel the bias nets IB1 and IB2 run next to the OTAs
and beside VDD, and VIN runs on the far side of VSS. The OTA grows from 145.7 um to 154.7 um in height.

``signoff run signoff/sos_sky130.toml`` on commit 3192012 reads psrr_1k of 43.63 dB at tt, 43.50 dB at
ss_cold_low and 43.29 dB at ff_hot_high. On that run's extracted netlist at tt, with IREF = 3.9584 nA,
``parasitics.py`` reads VOUT / VDD of 7.34 mV/V (-42.68 dB), and its shares add up to 4.87 mV/V. The largest
are these.

==================  ==========  ===============
Nets                C (fF)      Share (mV/V)
==================  ==========  ===============
VSS to x1_pg        5.6         1.01
x1_pg to x1_vs      3.1         0.54
VDD to V1           2.8         0.51
VSS to x2_pg        5.6         0.49
IB2 to VSS          12.8        0.30
VSS to x1_pm1       1.6         0.29
==================  ==========  ===============

What remains is mostly PG's capacitance to the substrate and to VSS wiring near OTA1's output stack, which
the wells do not cover, and a few femtofarads of direct coupling into V1 and VOUT. The row now holds with about
3.3 dB to spare. The study reads one corner at a time on the nominal extraction, and like the schematic study
it leaves out mismatch and the supply coupling of whatever drives the IB pins.


On ihp-sg13g2
-------------

The same study runs on the ihp-sg13g2 OTA, whose instance and net names are those of the sky130A OTA. You
write its schematic netlist and run the study with ::

    python -m echolattice.netlist wlr_ota --kit ihp-sg13g2 --out build/ihp-sg13g2/wlr_ota
    python3 benches/studies/supply/run.py --kit ihp-sg13g2

which writes its tables under ``build/studies/supply_sg13g2/``. On this kit the study differs in these points.

* The corners are tt at 1.2 V and 27 C, ss at 1.08 V and 0 C, and ff at 1.32 V and 70 C, with the device
  models of ``cornerMOSlv.lib`` and the capacitor corners cap_typ, cap_wcs and cap_bcs of ``cornerCAP.lib``,
  as in the locked corners.
* The inputs and OUT sit at 0.6 V, and the trim starts from 2 nA.
* The section uses the capacitors that the OTA's datasheet chose, C1 = 3.75 pF and C2 = 2.75 pF as 15 and 11
  ``cap_cmim`` units of W = L = 12.86 um.
* The kit's PSP models compute their junctions from W and ng when the netlist gives none. Every device
  therefore has a junction row, and its copy gives the device areas of 1e-49 m2 and perimeters of 0, which the
  model takes as given.
* reltol stays at its default, because a tighter one makes the operating point fail below about 1 nA. The
  junction shares of G therefore scatter by about 0.1 pS.

The figures below come from ``python3 benches/studies/supply/run.py --kit ihp-sg13g2`` on the schematic of
commit 3165ef6 (schematic blob 1726349). The trimmed IB, 1.7223 nA at tt, 1.6230 nA at ss and 1.8872 nA at
ff, agrees with the well-coupling study's rows on this kit to the fourth digit.

The section at the trimmed bias. Gains are in dB.

======  ======  ===========  ===========  ==========  ===========  ===========
Corner  IB nA   VOUT / VIN   VOUT / VDD   psrr_1k_db  VOUT / VIN   VOUT / VDD
                at 1 kHz     at 1 kHz                 at 1 MHz     at 1 MHz
======  ======  ===========  ===========  ==========  ===========  ===========
tt      1.7223  0.93         -34.66       35.59       -34.35       -47.75
ss      1.6230  0.85         -35.45       36.30       -34.66       -47.91
ff      1.8872  0.23         -31.48       31.71       -33.91       -47.62
======  ======  ===========  ===========  ==========  ===========  ===========

The admittance from VDD into OUT at 1 kHz, with the shares of C in fF and of G in pS. Every device's
junction row not listed is below 0.1 fF and 0.4 pS at each corner.

============================================  =======  =======  =======  =======  =======  =======
Item                                          C (fF)                     G (pS)
--------------------------------------------  -------------------------  -------------------------
\                                             tt       ss       ff       tt       ss       ff
============================================  =======  =======  =======  =======  =======  =======
XNC2 junctions                                1.16     1.28     1.04     0.29     0.26     0.21
XPC2 junctions                                0.29     0.32     0.27     0.04     -0.01    0.02
XPT2 junctions                                0.03     0.00     0.05     0.35     0.35     0.29
XNO2 with XNC2, path beyond its junctions     55.1     51.0     24.1     1220     2968     1348
Remainder                                     -57.5    -62.5    -27.4    -867     -2605    -891
Total                                         -0.97    -9.84    -1.97    355.3    364.4    457.6
XNO1 with XNC1 replaced (cross-check)         -58.6    -63.5    -28.6    -1025    -2817    -1035
============================================  =======  =======  =======  =======  =======  =======

On this kit the section reads psrr_1k_db of 31.7 dB to 36.3 dB on the schematic, below the 40 dB row and the
46 dB schematic target. The capacitive part is small: the junctions of the narrow XNC2 and XPC2 give 1.0 fF to
1.3 fF and 0.3 fF, and the total C is between -10 fF and -1 fF. The conductance decides the figure. G is
355 pS to 458 pS, and with C1 and C2 of about 3.2 pF, 355 pS into a node of about 50 Mohm at 1 kHz gives the
-35 dB that the section reads at tt.

As on sky130A, the two halves of the mirror carry copies of a supply current that reach both diode nodes
alike. Here they are 1 nS to 3 nS each and cancel to within 355 pS to 458 pS, so the shares of the stacks tell
the size of the copies rather than where the rest comes from. The study's items do not locate the conductance
that remains. The OTA's datasheet notes that the PMOS output mirror's lower devices XPM1 and XPM2 run with
little drain voltage under the narrow, long cascodes XPC1 and XPC2, so the output branch on OUT is most likely
a weak cascode whose source side follows VDD while OUT is held. That is a reading of the circuit, not a
measured share, and a share of the PMOS output branch is the next item this study needs on this kit.

The limits of the sky130A study hold here too, and the figures are on the schematic with no layout.
