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
develops from a copy of the reference (XPR1 under XPR2). VCN sits about 0.1 V to 0.17 V above what the lower
devices XNO1 and XNO2 need, so they stay saturated and the stack on PG has a high output resistance. The PMOS
cascodes XPC1 and XPC2 stay self-cascodes, and their short length gives the lower devices 0.14 V to 0.21 V in
weak inversion. The supply-rejection study gives the admittance from VDD into OUT of both designs.

The diodes, the output mirrors and the PMOS mirror have 320 um2 of gate per device, and so does each side of
the pair, for the offset budget. The output mirror gain M is 1 (XNO1 and XND1 have the same number of units),
not the 4 of the first plan. The well-coupling study shows that M = 4 lets the pair's well capacitance and the
pole of the diode nodes lift the section's peak gain to 13.8 dB.

========  ========  ========  ========  ====  ====  ===================================
Instance  Type      W (um)    L (um)    nf    mult  Role
========  ========  ========  ========  ====  ====  ===================================
XPB1      pfet      4         8         1     1     reference diode, lower
XPB2      pfet      8         0.5       1     1     reference diode, upper
XPR1      pfet      4         8         1     1     reference copy for the cascode bias
XPR2      pfet      8         0.5       1     1     reference copy, upper
XNB       nfet      0.5       20        1     1     cascode bias diode, VCN
XPT1      pfet      4         8         1     8     tail source
XPT2      pfet      8         0.5       1     8     tail cascode
XMA, XMB  pfet      16        2         2     10    input pair, split wells
XND1/2    nfet      4         8         1     10    degeneration diodes
XBU1/2    nfet      8         4         1     5     bump transistors
XNO1/2    nfet      4         8         1     10    output mirrors
XNC1/2    nfet      4         1         1     1     output cascodes, gate on VCN
XPM1/2    pfet      4         8         1     10    PMOS output mirror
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
Size                   169.0 um x 154.7 um  ``make ota KIT=sky130A``
Area                   26135 um2            ``signoff run signoff/sos_sky130.toml``
DRC, LVS, extraction   clean                ``signoff run signoff/sos_sky130.toml``
Guard rings            2 closed rings       ``python3 -m echolattice.check.enclosure --all-guarded``
=====================  ===================  ==============================================

Transconductance
----------------

The ``ota_transfer`` bench trims the reference until gm equals 2 pi f0 x 3.873 pF, the equal-bias value for the
section's C1 = 5 pF and C2 = 3 pF, at f0 = 100 Hz, 1 kHz and 10 kHz. It holds OUT at 1.2 V and steps INP by 5 mV
each way around INN = 1.2 V. The tail is eight times the reference, and Ib / gm is that tail over the OTA's gm,
so it includes the real gain of the output mirror. All figures come from ``make ota-char`` (``signoff sim
signoff/sos_sky130.toml ota_transfer op_margin coupling_ac``) on the extracted netlist.

==============  ===========  =====================  =====================  =====================
Corner          f0           gm (nS)                Tail (nA)              Ib / gm (V)
==============  ===========  =====================  =====================  =====================
tt              100 Hz       2.434                  2.163                  0.889
tt              1 kHz        24.34                  22.13                  0.909
tt              10 kHz       243.3                  238.5                  0.980
ss_cold_low     100 Hz       2.434                  1.962                  0.806
ss_cold_low     1 kHz        24.33                  20.23                  0.831
ss_cold_low     10 kHz       243.3                  219.3                  0.901
ff_hot_high     100 Hz       2.434                  2.466                  1.014
ff_hot_high     1 kHz        24.34                  25.17                  1.034
ff_hot_high     10 kHz       243.3                  267.7                  1.100
==============  ===========  =====================  =====================  =====================

On the schematic at tt and 1 kHz, the probe deck ``tests/cases/ota_transfer_probe.sp`` reads a core gm of
25.84 nS from the diode currents and an output mirror gain of 0.942, so the core's own tail over gm is 0.856 V
(``OTA_RUN_DIR=/tmp/probe sh benches/ota/run.sh tests/cases/ota_transfer_probe.sp tt``). The first plan
expected 0.53 V to 0.62 V for the core before the bump transistors. The bump transistors take part of the
tail, and the mirror gain below 1 comes from the drain voltage of the output mirrors' lower devices, about
0.1 V at this bias.

Operating-point margins
-----------------------

The ``op_margin`` bench runs the OTA as a unity-gain follower with the input at 1.1 V, 1.2 V and 1.3 V, the
peaks of a 100 mV tone around the section's input level. It steps the bias over seven points from f0 = 100 Hz
to 10 kHz, trimmed on 5.6 pF, which is 5 pF at its high corner and more current than the section needs. It
reports the largest forward bias of the pair's source over the lower well and the least voltage from VDD to
the pair's source. The bounds are the project's rows ``source_well_bias`` and ``tail_headroom`` in
``signoff/sos_sky130.toml``, which signoff holds at every locked corner on the extracted netlist.

==============  =======================  =============  ==================  =============
Corner          Forward bias, max (V)    Bound          Headroom, min (V)   Bound
==============  =======================  =============  ==================  =============
tt              0.101                    at most 0.25   0.555               at least 0.2
ss_cold_low     0.185                    at most 0.25   0.291               at least 0.2
ff_hot_high     -0.016                   at most 0.25   0.855               at least 0.2
==============  =======================  =============  ==================  =============

Every worst point is at f0 = 10 kHz, the forward bias at an input of 1.1 V and the headroom at 1.3 V. Figures
from ``make ota-char``.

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
tt              1.629       1001.1     3.88
ss_cold_low     1.516       1000.7     3.94
ff_hot_high     1.731       1000.4     3.94
==============  ==========  =========  ===========

Figures from ``make ota-char`` and ``signoff run signoff/sos_sky130.toml`` on commit 3192012, whose OTA
channels keep the VDD followers apart. The transfer and margin tables above read the same on that commit to
the last digit shown, because the extracted netlist adds capacitance only.

Limits of these figures
-----------------------

The extracted netlist carries capacitance only, so the DC figures above match the schematic within 0.01 %.
The margins cover the inputs at the tone's peaks with both wells equal. Near resonance the section's inner
nodes swing more than the tone, and a well that drops further than 1.1 V takes the source-well forward bias
past what this bench sees. The section's inner_margin bench measures that case in place, on the extracted
section with a 100 mV tone at f0. Its worst figure is 0.229 V, at ss_cold_low with f0 = 10 kHz (section
datasheet, Source-well margin at the inner nodes).

On ihp-sg13g2
=============

The OTA on ihp-sg13g2 has the topology, the instance names, the nets and the ports of the sky130A OTA, drawn
with ``sg13_lv_pmos`` and ``sg13_lv_nmos`` at a supply of 1.2 V and an input level of 0.6 V. The schematic is
``xschem/ihp-sg13g2/wlr_ota.sch`` with its symbol beside it. You write its netlist with ::

    python -m echolattice.netlist wlr_ota --kit ihp-sg13g2 --out build/ihp-sg13g2/wlr_ota

which takes the schematic folder from ``schematic_dir`` in ``echolattice/kits/ihp-sg13g2.toml``. There is no
layout yet, so ``signoff/sos_sg13g2.toml`` holds the OTA's rows on this schematic.

Sizes
-----

========  ========  ========  ========  ====  ====  ===================================
Instance  Type      W (um)    L (um)    ng    m     Role
========  ========  ========  ========  ====  ====  ===================================
XPB1      pmos      4         10        1     1     reference diode, lower
XPB2      pmos      1         0.15      1     1     reference diode, upper
XPR1      pmos      4         10        1     4     reference copies for the cascode bias
XPR2      pmos      1         0.15      1     4     reference copies, upper
XNB       nmos      0.15      10        1     1     cascode bias diode, VCN
XPT1      pmos      4         10        1     16    tail source
XPT2      pmos      1         0.15      1     16    tail cascode
XMA, XMB  pmos      10        2         2     15    input pair, split wells, 300 um2 per side
XND1/2    nmos      0.5       10        1     1     degeneration diodes
XBU1/2    nmos      0.5       10        1     1     bump transistors
XNO1/2    nmos      0.5       10        1     1     output mirrors, M = 1
XNC1/2    nmos      4         1         1     1     output cascodes, gate on VCN
XPM1/2    pmos      2         10        1     10    PMOS output mirror
XPC1/2    pmos      1         2         1     1     PMOS output cascodes
========  ========  ========  ========  ====  ====  ===================================

W is the total over the ng fingers of one unit, and m is the number of units. The tail is 16 times the
reference, so the reference branches take a small share of the supply current. The upper devices of the
reference, tail and VCN self-cascodes are 1 um wide per unit, because at ff_hot_high the gate-to-drain
tunnelling of wider devices, with 1.1 V from IB to VS across the thin oxide, draws more current from the IB
pin than the bias at f0 = 100 Hz.

Every NMOS with its gate on a diode node (XND, XBU, XNO and XNB) is a single narrow device at the model's
longest length of 10 um, because sg13_lv_nmos conducts at Vgs = 0. These devices still carry more than a
fifth of their branch current at Vgs = 0 at ff_hot_high (see Limits below). The PMOS self-cascodes of the
output mirror do not work as on sky130A: a short upper device gives the lower one only tens of millivolts and
lets the output current follow OUT. XPC1 and XPC2 are therefore narrow and long, which also keeps the drain
on OUT and PG small for supply rejection, and the lower devices XPM1 and XPM2 run with little drain voltage.
Four reference copies into the narrow diode XNB raise VCN enough to hold NO1 and NO2 near 0.1 V under the
cascodes XNC1 and XNC2.

The section's capacitors on this kit are C1 = 3.75 pF and C2 = 2.75 pF, drawn as 15 and 11 square
``cap_cmim`` units of 12.86 um (0.25 pF each). The well-coupling study chose them (doc/studies/well_coupling.rst,
section On ihp-sg13g2).

Transconductance
----------------

``benches/ota_sg13g2/transfer.sp`` is the sky130A transfer bench at the 0.6 V input level. It trims the
reference until gm equals 2 pi f0 x 3.211 pF, the geometric mean of C1 and C2, and reads the tail as 16 times
the reference. All figures in this section come from ::

    signoff sim signoff/sos_sg13g2.toml ota_transfer op_margin coupling_ac --schematic \
        --corner tt,ss_cold_low,ff_hot_high -j 3 --out build/char/wlr_ota_sg13g2

on the schematic of commit 3165ef6.

==============  ===========  =====================  =====================  =====================
Corner          f0           gm (nS)                Tail (nA)              Ib / gm (V)
==============  ===========  =====================  =====================  =====================
tt              100 Hz       2.007                  1.840                  0.917
tt              1 kHz        20.18                  19.84                  0.983
tt              10 kHz       199.6                  271.0                  1.358
ss_cold_low     100 Hz       2.010                  1.590                  0.791
ss_cold_low     1 kHz        20.18                  17.07                  0.846
ss_cold_low     10 kHz       198.8                  246.6                  1.240
ff_hot_high     100 Hz       2.565                  0.915                  0.357
ff_hot_high     1 kHz        19.80                  23.30                  1.177
ff_hot_high     10 kHz       199.9                  327.2                  1.637
==============  ===========  =====================  =====================  =====================

At ff_hot_high and 100 Hz the trim does not reach its target of 2.018 nS. The NMOS devices conduct at Vgs = 0,
so the OTA keeps a gm of about 2.6 nS however far the reference falls, and the tail and Ib / gm of that row
describe this floor rather than a bias point.

Operating-point margins
-----------------------

``benches/ota_sg13g2/op.sp`` runs the follower with its input at 0.5 V, 0.6 V and 0.7 V, the peaks of a
100 mV tone, and trims the bias from f0 = 100 Hz to 10 kHz on 4.2 pF, which is C1 at its high corner rounded
up. The bounds are the rows ``source_well_bias`` and ``tail_headroom`` of ``signoff/sos_sg13g2.toml``.

==============  =======================  =============  ==================  =============
Corner          Forward bias, max (V)    Bound          Headroom, min (V)   Bound
==============  =======================  =============  ==================  =============
tt              0.039                    at most 0.25   0.629               at least 0.2
ss_cold_low     0.137                    at most 0.25   0.412               at least 0.2
ff_hot_high     -0.073                   at most 0.25   0.862               at least 0.2
==============  =======================  =============  ==================  =============

Every worst point is at f0 = 10 kHz, the forward bias at an input of 0.5 V and the headroom at 0.7 V.

Peak gain in the section's loop
-------------------------------

``benches/ota_sg13g2/coupling_ac.sp`` puts two OTAs in the section's loop with C1 and C2 drawn as the kit's
``cap_cmim`` units, trims the equal bias to f0 = 1 kHz and reports the peak, which the row ``coupling_peak``
holds between 0.25 dB and 2.25 dB. The supply current is that of the well-coupling study's rows
``chosen_tt_mim``, ``chosen_ss_mim`` and ``chosen_ff_mim`` at the same corners (``python3
benches/studies/coupling/run.py --kit ihp-sg13g2``), two OTAs with their reference branches.

==============  ==========  =========  ===========  ====================
Corner          Peak (dB)   f0 (Hz)    IB (nA)      Supply current (nA)
==============  ==========  =========  ===========  ====================
tt              1.488       1000.7     1.722        120.4
ss_cold_low     1.456       1001.7     1.623        115.6
ff_hot_high     0.890       1000.6     1.887        134.7
==============  ==========  =========  ===========  ====================

Limits of these figures
-----------------------

The NMOS on the diode nodes break the leakage rule of the architecture (every NMOS whose gate sits on a diode
node carries less than a fifth of its smallest branch current at Vgs = 0 at ff_hot_high from f0 = 100 Hz
to 10 kHz). No single device of 10 um or less meets it within the supply budget, so the section cannot be
trimmed down to 100 Hz at ff_hot_high: the study command ``python3 benches/studies/coupling/run.py --kit
ihp-sg13g2 --f0 100 --rows chosen_ff_mim`` stops after eight steps at f0 = 105.1 Hz with the reference at
0.047 nA and a peak of -2.21 dB. The same narrow devices have about 5 um2 of gate each, far below the 420 um2
that the offset budget starts from, so the offset row cannot hold with these sizes. Series stacks of 10 um
devices would meet both and are not drawn yet. The figures are on the schematic, with no wiring or n-well
capacitance.
