Wide-linear-range OTA on sky130A
================================

``wlr_ota`` is the transconductor of the second-order section. It follows the wide-linear-range amplifier of
the thesis (Neuromorphic Cochlear Implant, Chapter 2, section 2.5). The inputs are the n-wells of a PMOS pair,
each pair device has its gate tied to its drain (gate degeneration) over one NMOS diode, two bump transistors
in series take part of the tail around the origin, and self-cascoded mirrors carry the difference to the
output. The schematic is ``xschem/wlr_ota.sch`` and its symbol ``xschem/wlr_ota.sym``. The layout is drawn by
``echolattice/blocks/wlr_ota.py`` from the sizes in the exported schematic netlist.

You build both views with ::

    make ota KIT=sky130A

which writes ``build/sky130A/wlr_ota/wlr_ota.spice`` and ``build/sky130A/wlr_ota/wlr_ota.gds``.

Ports
-----

=====  =========  ==============================================================================
Port   Direction  Function
=====  =========  ==============================================================================
VDD    supply     1.8 V
VSS    supply     ground and substrate
INP    input      non-inverting input, the well of the pair's side A
INN    input      inverting input, the well of the pair's side B
OUT    output     current output, positive for INP above INN
IB     bias       reference current drawn out of the pin by an external sink, tail = 8 x IB
=====  =========  ==============================================================================

The output current is M (iB - iA), where iA and iB are the currents of the pair's two sides, so raising INP
lowers iA and raises OUT.

Circuit and sizes
-----------------

The IB pin is the gate and drain of a composite PMOS diode (XPB1 under XPB2). The tail source XPT1 mirrors it
eight times, and XPT2 on the same gate line cascodes it as a self-cascode: the upper device has 32 times the
W/L of the lower one, so the lower device keeps 50 mV to 100 mV across it in weak inversion.

The output stage is drawn for supply rejection. In the section, each OTA output drives a node whose impedance
near f0 is about 1 / (2 pi f0 C), so femtofarads from VDD into OUT, or into the PMOS mirror's diode node PG,
decide the section's rejection at 1 kHz. Every device with its drain on OUT or on PG is therefore a single
narrow device. The NMOS cascodes XNC1 and XNC2 take their gate from VCN, which a long narrow diode (XNB)
develops from a copy of the reference (XPR1 under XPR2). VCN keeps the lower devices XNO1 and XNO2 in
saturation, so the stack on PG has a high output resistance. The PMOS cascodes XPC1 and XPC2 stay
self-cascodes, and their short length keeps the lower devices in saturation too. The supply-rejection study gives the admittance from VDD into OUT of both designs.

The diodes and the output mirrors have 480 um2 of gate per device, the PMOS mirror 640 um2 and each side of
the pair 320 um2, for the offset budget. The output mirror gain M is 1 (XNO1 and XND1 have the same number of
units), not the 4 of the first plan. The well-coupling study shows that M = 4 lets the pair's well capacitance
and the pole of the diode nodes lift the section's peak gain to 13.8 dB.

The NMOS diodes and mirrors are wide and short (W/L = 8.3 per unit) so that they stay in weak inversion up to
the bias for f0 = 10 kHz. Their gate capacitance and gm / ID then hold still over the tuning range, and so does
the lag that the diode nodes give the OTA. The bump transistors keep the W/L of the first sizing at a sixteenth
of its area. With the wide diodes they take only a few percent of the tail, and their gates no longer load the
diode nodes. The reference diode XPB1 and the tail source XPT1 have four times the area of the first sizing at
the same W/L, because the reference's Vt mismatch set most of the section's peak spread under mismatch. The
corner-crossing study gives the attempts behind these sizes.

========  ========  ========  ========  ====  ====  ===================================
Instance  Type      W (um)    L (um)    nf    mult  Role
========  ========  ========  ========  ====  ====  ===================================
XPB1      pfet      8         16        1     1     reference diode, lower
XPB2      pfet      8         0.5       1     1     reference diode, upper
XPR1      pfet      4         8         1     1     reference copy for the cascode bias
XPR2      pfet      8         0.5       1     1     reference copy, upper
XNB       nfet      0.5       20        1     1     cascode bias diode, VCN
XPT1      pfet      8         16        1     8     tail source
XPT2      pfet      8         0.5       1     8     tail cascode
XMA, XMB  pfet      16        2         2     10    input pair, split wells
XND1/2    nfet      20        2.4       4     10    degeneration diodes
XBU1/2    nfet      2         1         1     5     bump transistors
XNO1/2    nfet      20        2.4       4     10    output mirrors
XNC1/2    nfet      4         1         1     1     output cascodes, gate on VCN
XPM1/2    pfet      8         8         1     10    PMOS output mirror
XPC1/2    pfet      2         0.25      1     1     PMOS output cascodes
========  ========  ========  ========  ====  ====  ===================================

W is the total over the fingers of one unit, and mult is the number of units.

Layout
------

Each pair unit sits in its own n-well island with an n-tap on its side's input net, and the islands are
placed in the order ABBA five times, with one dummy island at each end. The mirrors are interleaved so that
both sides share one centroid. NMOS rows and the pair sit in a p-tap ring with p-tap strips between the rows,
and the PMOS rows in an n-tap ring that fills its inside with n-well. Dummies at every row end have all
terminals on the off rail. Routing runs on metal3 tracks between the rows, metal2 stubs and metal2 risers at the
right edge, where every port is labelled on metal2.

The nets that sit a fixed gate voltage below VDD carry its ripple: IB, NB, NR and NT on the reference and tail
side, and PG, PM1 and PM2 in the PMOS output mirror. Capacitance from such a net into any other node injects
the ripple there, so the layout keeps them apart. In each channel the followers run together between two VDD
tracks, and a VSS track parts VDD from the other signals. Their risers form one group next to the VDD riser,
over an n-well tied to VDD, and where followers cross the p-tap ring's inside they run over an n-well strip of
their own. The section's supply rejection after extraction depends on this order (see the supply-rejection
study, section After extraction).

=====================  ===================  ==============================================
Figure                 Value                Run
=====================  ===================  ==============================================
Size                   163.2 um x 188.0 um  ``make ota KIT=sky130A``
Area                   30676 um2            ``signoff run signoff/sos_sky130.toml``
DRC, LVS, extraction   clean                ``signoff run signoff/sos_sky130.toml``
Guard rings            2 closed rings       ``python3 -m echolattice.check.enclosure --all-guarded``
=====================  ===================  ==============================================

Transconductance
----------------

The ``ota_transfer`` bench trims the reference until gm equals 2 pi f0 x 7.348 pF, the equal-bias value for the
section's C1 = 9 pF and C2 = 6 pF, at f0 = 100 Hz, 1 kHz and 10 kHz. It holds OUT at 1.2 V and steps INP by 5 mV
each way around INN = 1.2 V. The tail is eight times the reference, and Ib / gm is that tail over the OTA's gm,
so it includes the real gain of the output mirror. All figures come from ``signoff sim signoff/sos_sky130.toml
ota_transfer`` on the extracted netlist of the sizing of commit e9367dc, the bench that ``make ota-char`` runs
with op_margin and coupling_ac.

==============  ===========  =====================  =====================  =====================
Corner          f0           gm (nS)                Tail (nA)              Ib / gm (V)
==============  ===========  =====================  =====================  =====================
tt              100 Hz       4.617                  2.987                  0.647
tt              1 kHz        46.17                  30.84                  0.668
tt              10 kHz       461.7                  329.8                  0.714
ss_cold_low     100 Hz       4.617                  2.736                  0.593
ss_cold_low     1 kHz        46.17                  28.54                  0.618
ss_cold_low     10 kHz       461.7                  303.4                  0.657
ff_hot_high     100 Hz       4.617                  3.338                  0.723
ff_hot_high     1 kHz        46.17                  34.44                  0.746
ff_hot_high     10 kHz       461.7                  366.2                  0.793
==============  ===========  =====================  =====================  =====================

On the schematic at tt and 1 kHz, the probe deck ``tests/cases/ota_transfer_probe.sp`` reads a core gm of
49.76 nS from the diode currents and an output mirror gain of 0.928, so the core's own tail over gm is 0.620 V
(``OTA_RUN_DIR=/tmp/probe sh benches/ota/run.sh tests/cases/ota_transfer_probe.sp tt`` on commit e9367dc).
The first plan expected 0.53 V to 0.62 V for the core before the bump transistors. With the wide NMOS diodes
the bump transistors take only about 6 % of the tail, and the mirror gain below 1 comes from the drain voltage
of the output mirrors' lower devices, about 0.1 V at this bias.

Operating-point margins
-----------------------

The ``op_margin`` bench runs the OTA as a unity-gain follower with the input at 1.1 V, 1.2 V and 1.3 V, the
peaks of a 100 mV tone around the section's input level. It steps the bias over seven points from f0 = 100 Hz
to 10 kHz, trimmed on 10 pF, which is the section's C1 of 9 pF at its high corner, rounded up. It
reports the largest forward bias of the pair's source over the lower well and the least voltage from VDD to
the pair's source. The bounds are the project's rows ``source_well_bias`` and ``tail_headroom`` in
``signoff/sos_sky130.toml``, which signoff holds at every locked corner on the extracted netlist.

==============  =======================  =============  ==================  =============
Corner          Forward bias, max (V)    Bound          Headroom, min (V)   Bound
==============  =======================  =============  ==================  =============
tt              0.073                    at most 0.25   0.584               at least 0.2
ss_cold_low     0.163                    at most 0.25   0.313               at least 0.2
ff_hot_high     -0.055                   at most 0.25   0.894               at least 0.2
==============  =======================  =============  ==================  =============

Every worst point is at f0 = 10 kHz, the forward bias at an input of 1.1 V and the headroom at 1.3 V. Figures
from ``signoff sim signoff/sos_sky130.toml op_margin`` on commit e9367dc with the bench's 10 pF.

Peak gain in the section's loop
-------------------------------

The ``coupling_ac`` bench puts two extracted OTAs in the section's loop with C1 = 5 pF and C2 = 3 pF drawn as the
kit's MIM capacitors, trims the equal bias to f0 = 1 kHz inside one run, and reports the peak of the magnitude
response. The project's row ``coupling_peak`` holds it to the specification's peak-gain window of 0.25 dB to
2.25 dB at every locked corner. The unequal capacitors take back the Q that the OTA's lag adds. That lag comes
from the pair's well coupling and the pole of the diode nodes, as the well-coupling study explains.

==============  ==========  =========  ===========
Corner          Peak (dB)   f0 (Hz)    IB (nA)
==============  ==========  =========  ===========
tt              1.874       1000.3     2.81
ss_cold_low     1.739       1000.4     2.88
ff_hot_high     1.993       1000.2     2.81
==============  ==========  =========  ===========

Figures from ``signoff sim signoff/sos_sky130.toml coupling_ac`` on the sizing of commit e9367dc. The bench
keeps the first plan's 5 pF and 3 pF, which give the lag a larger share of C1 than the section's 9 pF and
6 pF, so this peak stands above the section's own.

Limits of these figures
-----------------------

The extracted netlist carries capacitance only, so the DC figures above match the schematic within 0.01 %.
The margins cover the inputs at the tone's peaks with both wells equal. Near resonance the section's inner
nodes swing more than the tone, and a well that drops further than 1.1 V takes the source-well forward bias
past what this bench sees. The section's inner_margin bench measures that case in place, on the extracted
section with a 100 mV tone at f0 (section datasheet, Source-well margin at the inner nodes).

On ihp-sg13g2
=============

The OTA on ihp-sg13g2 has the topology, the instance names, the nets and the ports of the sky130A OTA, drawn
with ``sg13_lv_pmos`` and ``sg13_lv_nmos`` at a supply of 1.2 V and an input level of 0.6 V. The schematic is
``xschem/ihp-sg13g2/wlr_ota.sch`` with its symbol beside it, and the kit file's ``schematic_dir`` points the
netlist export there. You build the netlist and the layout with ::

    make ota KIT=ihp-sg13g2

which writes ``build/ihp-sg13g2/wlr_ota/wlr_ota.spice`` and ``wlr_ota.gds``. ``signoff/sos_sg13g2.toml`` holds
the OTA's rows on its extracted netlist.

Sizes
-----

sg13_lv_nmos conducts at Vgs = 0, and its model ends at L = 10 um. Every NMOS whose gate sits on a diode node
(D1, D2 or VCN) is therefore a series stack of K devices of L 10 um with one gate, drawn in the schematic as an
instance of the project's ``lv_nmos_stackK`` subcircuit (doc/primitives.rst, section Series stacks). A long
stack has a small W/L, so it needs more gate voltage for its branch current, and its current at Vgs = 0 falls
below a fifth of that current. It also has the gate area that the offset needs.

========  ========  ========  ========  ====  ====  ==  ===================================
Instance  Type      W (um)    L (um)    ng    m     K   Role
========  ========  ========  ========  ====  ====  ==  ===================================
XPB1      pmos      4         10        1     1     1   reference diode, lower
XPB2      pmos      1         0.15      1     1     1   reference diode, upper
XPR1      pmos      4         10        1     4     1   reference copies for the cascode bias
XPR2      pmos      1         0.15      1     4     1   reference copies, upper
XNB       nmos      0.15      10        1     1     16  cascode bias diode, VCN
XPT1      pmos      4         10        1     16    1   tail source
XPT2      pmos      1         0.15      1     16    1   tail cascode
XMA, XMB  pmos      10        1         2     16    1   input pair, split wells, 160 um2 per side
XND1/2    nmos      3.2       10        1     1     16  degeneration diodes, 512 um2
XBU1      nmos      0.55      10        1     1     16  bump transistor, upper
XBU2      nmos      1.6       10        1     1     8   bump transistor, lower
XNO1/2    nmos      4.8       10        1     1     24  output mirrors, 1152 um2, the W/L of XND, M = 1
XNC1/2    nmos      1         10        1     1     4   output cascodes, gate on VCN
XPM1/2    pmos      6         10        1     10    1   PMOS output mirror
XPC1/2    pmos      60        10        6     1     1   PMOS output cascodes
========  ========  ========  ========  ====  ====  ==  ===================================

W is the total over the ng fingers of one unit, m is the number of units and K the number of devices in series.
The tail is 16 times the reference. The upper devices of the reference, tail and VCN self-cascodes are 1 um
wide per unit, because at ff_hot_high the gate-to-drain tunnelling of wider devices, with 1.1 V from IB to VS
across the thin oxide, draws more current from the IB pin than the bias at f0 = 100 Hz.

The section's capacitors on this kit are C1 = 4.25 pF and C2 = 1.25 pF, 17 and 5 square ``cap_cmim`` units of
12.86 um (0.25 pF each). The benches trim the bias on their geometric mean, 2.305 pF. C2 was 1.75 pF on the
schematic, where the two-OTA loop peaked at 0.80 dB to 1.71 dB. After extraction the same loop peaked at
1.46 dB to 2.28 dB, over the 2.25 dB bound at tt, and C2 of 1.25 pF brings it to the figures below.

Layout
------

The layout code is the sky130A OTA's, with the kit file's layers, contacts and rules. Each stack is one unit in
its row, with single-device dummies at the row's ends. The stacks make the OTA wider than on sky130A.

=====================  ===================  ==============================================
Figure                 Value                Run
=====================  ===================  ==============================================
Size                   292.2 um x 202.3 um  ``make ota KIT=ihp-sg13g2``
Area                   59107 um2            ``signoff run signoff/sos_sg13g2.toml``
DRC, LVS, extraction   clean, 140 devices   ``signoff run signoff/sos_sg13g2.toml``
Guard rings            2 closed rings       ``python3 -m echolattice.check.enclosure --kit ihp-sg13g2 --all-guarded``
=====================  ===================  ==============================================

Figures after extraction
------------------------

Every figure in this part comes from ``signoff run signoff/sos_sg13g2.toml`` on the working tree of the commit
that brought these sizes, which simulates the extracted OTA at the three locked corners. The rows and their
bounds are in ``signoff/sos_sg13g2.toml``.

=====================  ============  ============  ============  ============
Row                    tt            ss_cold_low   ff_hot_high   Bound
=====================  ============  ============  ============  ============
Loop peak (dB)         1.482         1.208         0.709         0.25 to 2.25
Leakage ratio, max     see below     0.0046        0.177         at most 0.2
=====================  ============  ============  ============  ============

The loop peaks come from ``signoff sim`` of coupling_ac on the extracted OTA with C2 of 5 units, the run that
chose C2. The leakage ratio is the largest current at Vgs = 0 over the device's own branch current of the nine
NMOS on diode nodes, from f0 = 100 Hz to 10 kHz, always worst at 100 Hz. The ``ota_offset`` row's 40 samples
at tt read a mean of 0.20 mV and a sigma of 3.13 mV, so the 3 sigma bounds are -9.20 mV and 9.60 mV against
10 mV. The op_margin rows (source_well_bias and tail_headroom) pass in the same run; their per-corner figures
are in that run's ``build/signoff/sos_sg13g2/spec/table.md`` and are not copied here.

Mismatch per area
-----------------

The kit's mismatch models give the sigma of the gate-voltage difference of an equal pair as 3.1 mV / sqrt(A)
for sg13_lv_pmos and 5.5 mV / sqrt(A) for sg13_lv_nmos, with A the gate area of one device in um2, and the
sigma of a weak-inversion current ratio as about 10 % / sqrt(A) and 17 % / sqrt(A). The study and its tables
are in doc/studies/ihp_devices.rst (``python3 benches/studies/ihp_devices/run.py``). The ``ota_offset`` row
holds the OTA's own offset as a follower over 40 mismatch samples at tt.
