Device studies on ihp-sg13g2
============================

These studies measure what the OTA on ihp-sg13g2 is sized from: the mismatch of equal ``sg13_lv_pmos`` and
``sg13_lv_nmos`` pairs in weak inversion, and the drain current of ``sg13_lv_nmos`` with its gate at its
source. They use the kit's own ngspice models, ``cornerMOSlv.lib`` with its sections ``mos_tt_mismatch``,
``mos_tt`` and ``mos_ff``. The decks and the runner are in ``benches/studies/ihp_devices/``. You run all of
them with ::

    python3 benches/studies/ihp_devices/run.py

which writes ``ratio.csv``, ``offset.csv``, ``seeds.csv`` and ``leakage.csv`` under
``build/studies/ihp_devices/`` and prints the tables below. ``--parts mismatch,offset,seeds,leakage`` picks
some of them. Each ngspice run has one thread, at most three run at once, and the whole study takes about two
minutes. Every figure on this page comes from that command, run with ngspice 45.

Mismatch
--------

The kit's mismatch section draws, for every device, a threshold shift of sigma 3.9 mV um / sqrt(W L) for
``sg13_lv_nmos`` and 2.2 mV um / sqrt(W L) for ``sg13_lv_pmos``, and a mobility factor of sigma 0.5 % um and
0.33 % um over sqrt(W L). In weak inversion the threshold term dominates. The difference of a pair therefore
has a sigma of sqrt(2) times these figures, and its current ratio a sigma of that voltage times gm / Id.

**Current ratio.** The ratio deck holds 40 pairs of equal devices with their gates on one voltage, their
sources and bulks on the rail and their drains 0.6 V from it, all on ideal sources. The gate voltage is that
of a diode-connected device without mismatch (``mm_ok=0``) at the reference current, found by a separate
deck, which also steps the current by 10 % to give gm / Id. Five such decks with their own seeds make 200
pairs per row. Sigma is the sample standard deviation of Ia / Ib - 1 over the pairs. The last column refers
that sigma to the gate, sigma / (gm / Id) x sqrt(W L), with W L the gate area of one device. A series stack
counts all its devices in its area.

PMOS pairs, tt, 27 C:

======  ======  ==  ======  ==========  =========  ===========  ===========  =========  ==========================
W (um)  L (um)  ng  Series  Area (um2)  Iref (nA)  Mean I (nA)  gm/Id (1/V)  Sigma (%)  Sigma dV x sqrt(A) (mV um)
======  ======  ==  ======  ==========  =========  ===========  ===========  =========  ==========================
4       10      1   1       40          1          1            31.8         1.692      3.36
4       10      1   1       40          10         10           28.9         1.464      3.20
4       10      1   1       40          100        100          18.3         0.977      3.37
10      10      1   1       100         1          1            32.0         0.978      3.06
10      10      1   1       100         10         10           30.7         0.930      3.03
10      10      1   1       100         100        100          23.1         0.749      3.24
20      2       2   1       40          1          1.01         31.9         1.528      3.03
20      2       2   1       40          10         10.1         31.9         1.611      3.20
20      2       2   1       40          100        101          30.7         1.493      3.08
20      5       2   1       100         1          1.01         32.0         0.954      2.98
20      5       2   1       100         10         10           31.8         0.991      3.12
20      5       2   1       100         100        100          28.8         0.896      3.11
20      10      2   1       200         1          1            31.9         0.652      2.89
20      10      2   1       200         10         10           31.4         0.677      3.05
20      10      2   1       200         100        100          26.4         0.588      3.15
40      5       4   1       200         1          1.01         31.9         0.745      3.31
40      5       4   1       200         10         10           31.9         0.726      3.22
40      5       4   1       200         100        100          30.4         0.699      3.25
42      10      6   1       420         1          1.01         32.0         0.507      3.25
42      10      6   1       420         10         10           31.8         0.430      2.77
42      10      6   1       420         100        100          29.0         0.422      2.98
84      5       12  1       420         1          1.02         32.1         0.457      2.92
84      5       12  1       420         10         10           31.9         0.539      3.46
84      5       12  1       420         100        100          31.3         0.469      3.07
======  ======  ==  ======  ==========  =========  ===========  ===========  =========  ==========================

NMOS pairs, tt, 27 C:

======  ======  ==  ======  ==========  =========  ===========  ===========  =========  ==========================
W (um)  L (um)  ng  Series  Area (um2)  Iref (nA)  Mean I (nA)  gm/Id (1/V)  Sigma (%)  Sigma dV x sqrt(A) (mV um)
======  ======  ==  ======  ==========  =========  ===========  ===========  =========  ==========================
2       10      1   5       100         1          1.07         31.6         1.684      5.34
2       10      1   5       100         10         10.4         25.5         1.416      5.56
2       10      1   5       100         100        102          13.7         0.716      5.23
4       10      1   1       40          1          1.77         43.8         2.928      4.22
4       10      1   1       40          10         13.2         32.1         2.690      5.30
4       10      1   1       40          100        121          25.8         2.283      5.60
4       10      1   5       200         1          1.11         33.3         1.211      5.14
4       10      1   5       200         10         10.5         28.1         1.109      5.57
4       10      1   5       200         100        103          17.3         0.642      5.24
4.2     10      1   10      420         1          1.05         31.9         0.882      5.66
4.2     10      1   10      420         10         10.2         25.7         0.692      5.52
4.2     10      1   10      420         100        101          14.0         0.406      5.95
10      10      1   1       100         1          3.59         92.5         1.699      1.84
10      10      1   1       100         10         14.8         36.9         1.684      4.56
10      10      1   1       100         100        126          29.3         1.638      5.59
20      2       2   1       40          1          11.1         248.7        2.748      0.70
20      2       2   1       40          10         23.8         51.4         2.642      3.25
20      2       2   1       40          100        155          33.6         2.569      4.84
20      10      2   1       200         1          5.98         156.4        1.249      1.13
20      10      2   1       200         10         17.1         42.7         1.198      3.97
20      10      2   1       200         100        130          31.2         1.070      4.85
42      10      6   1       420         1          9.06         236.9        0.797      0.69
42      10      6   1       420         10         20           50.2         0.869      3.55
42      10      6   1       420         100        134          32.8         0.873      5.45
======  ======  ==  ======  ==========  =========  ===========  ===========  =========  ==========================

A wide NMOS does not reach weak inversion in saturation at these currents. At 1 nA the diode of W 20 um,
L 2 um sits at 4 mV, and at a drain voltage of 0.6 V each device of its pairs carries 11 nA. In the rows whose
mean current is far from the reference current, the reference diode is in its linear region, and its gm / Id
(up to 249 per volt) is no weak-inversion slope, so the last column of those rows means nothing. The series
stacks of W 2 um to 4.2 um, L 10 um keep the NMOS in weak inversion from 1 nA to 10 nA. Over the nine NMOS
rows whose mean current lies within 20 % of the reference, the last column runs from 5.1 mV um to 6.0 mV um,
and over all 24 PMOS rows from 2.8 mV um to 3.5 mV um. Both agree with the kit's figures times sqrt(2),
5.5 mV um and 3.1 mV um.

**Gate voltage offset of a PMOS pair.** The offset deck feeds each device of 40 PMOS pairs as a diode from its
own current source, source and bulk on VDD, and takes the difference of the two gate voltages. Five decks make
200 pairs per row.

======  ======  ==  ==========  ======  =========  ==========  =======================
W (um)  L (um)  ng  Area (um2)  I (nA)  Mean (mV)  Sigma (mV)  Sigma x sqrt(A) (mV um)
======  ======  ==  ==========  ======  =========  ==========  =======================
4       10      1   40          1       -0.023     0.544       3.44
4       10      1   40          10      0.063      0.527       3.33
4       10      1   40          100     -0.019     0.474       3.00
10      10      1   100         1       0.009      0.318       3.18
10      10      1   100         10      0.004      0.294       2.94
10      10      1   100         100     0.026      0.305       3.05
20      2       2   40          1       -0.025     0.494       3.13
20      2       2   40          10      0.058      0.533       3.37
20      2       2   40          100     -0.046     0.492       3.11
20      5       2   100         1       -0.028     0.291       2.91
20      5       2   100         10      -0.015     0.301       3.01
20      5       2   100         100     -0.018     0.346       3.46
20      10      2   200         1       0.000      0.218       3.09
20      10      2   200         10      -0.007     0.213       3.02
20      10      2   200         100     0.001      0.206       2.91
40      5       4   200         1       -0.015     0.206       2.92
40      5       4   200         10      0.008      0.227       3.21
40      5       4   200         100     -0.004     0.225       3.18
42      10      6   420         1       0.006      0.159       3.27
42      10      6   420         10      0.012      0.147       3.01
42      10      6   420         100     -0.004     0.144       2.95
84      5       12  420         1       -0.012     0.148       3.03
84      5       12  420         10      -0.011     0.136       2.79
84      5       12  420         100     0.007      0.149       3.06
======  ======  ==  ==========  ======  =========  ==========  =======================

The offset per area does not depend on the current, as expected from a threshold term alone.

**For sizing.** Per device of gate area W L in um2, in weak inversion at 27 C, with gm / Id near 32 per
volt:

=====================  ==========================  ================================
Device                 Pair gate offset            Pair current ratio
=====================  ==========================  ================================
sg13_lv_pmos           3.1 mV / sqrt(W L)          about 10 % / sqrt(W L)
sg13_lv_nmos           5.5 mV / sqrt(W L)          about 17 % / sqrt(W L)
=====================  ==========================  ================================

A mirror of 420 um2 per device thus mismatches by about 0.5 % (PMOS) and 0.85 % (NMOS) at one sigma, where
its gm / Id is near 32 per volt. The current ratio scales with the actual gm / Id, which falls as a device
leaves weak inversion (a stack of W / L = 0.04 has 14 per volt at 100 nA).

**The sampler.** The seed check runs the PMOS W 10 um, L 10 um row at 10 nA twice with the same seed and once
with another:

=====  ====  ===========  ==========
Run    Seed  Sigma (%)    Mean (%)
=====  ====  ===========  ==========
first  1     0.944493     0.023908
again  1     0.944493     0.023908
other  2     0.974550     -0.146535
=====  ====  ===========  ==========

The same seed gives the same draw, another seed another, and the runner fails when either does not hold.
Each row of the tables has seeds of its own (``--seed`` sets the base), so the rows are independent samples.
With 200 pairs, each sigma is known to within about 5 % at one sigma.

Leakage at Vgs = 0
------------------

The leakage deck puts ``sg13_lv_nmos`` devices and series stacks with every gate and the bulk on ground and
their drains on one source, and reads each drain current at Vds = 0.6 V and 1.32 V. In a stack, every gate
is on the stack's source, so the upper devices sit at a negative Vgs. Currents in nA:

======  ======  ======  =============  ==============  =============  ==============
W (um)  L (um)  Series  ff 70 C 0.6 V  ff 70 C 1.32 V  tt 27 C 0.6 V  tt 27 C 1.32 V
======  ======  ======  =============  ==============  =============  ==============
0.5     1       1       3.098          4.202           0.099          0.1367
0.5     2       1       2.396          3.09            0.09112        0.1196
0.5     4       1       1.612          1.993           0.07206        0.0907
0.5     10      1       0.8652         1.023           0.04724        0.05698
1       1       1       5.121          7.158           0.2029         0.2889
1       2       1       3.854          5.112           0.1817         0.2455
1       4       1       2.55           3.235           0.1411         0.1824
1       10      1       1.351          1.634           0.09108        0.1124
2       1       1       10.47          14.79           0.4706         0.6772
2       2       1       7.773          10.42           0.4161         0.5677
2       4       1       5.103          6.535           0.3207         0.4181
2       10      1       2.686          3.275           0.2055         0.2553
4       1       1       25.38          35.82           1.247          1.792
4       2       1       18.77          25.13           1.099          1.498
4       4       1       12.29          15.73           0.8457         1.101
4       10      1       6.456          7.864           0.5412         0.6704
0.5     10      2       0.3864         0.4197          0.02091        0.02334
1       10      2       0.5923         0.6499          0.03955        0.04454
2       10      2       1.17           1.287           0.08856        0.09959
4       10      2       2.812          3.088           0.2331         0.2602
0.5     10      4       0.1837         0.1944          0.00992        0.01108
1       10      4       0.2794         0.2986          0.01862        0.02093
2       10      4       0.5502         0.5887          0.04154        0.04636
4       10      4       1.323          1.409           0.1093         0.12
======  ======  ======  =============  ==============  =============  ==============

The architecture's figures hold at Vds = 0.6 V: a W 4 um, L 4 um device passes 12.3 nA at ff and 70 C, and a
stack of four W 0.5 um, L 10 um devices 0.18 nA. At 1.32 V they pass 15.7 nA and 0.19 nA. The current falls
only as about the square root of L, and at tt and 27 C it is about 20 times lower. A device at Vgs = 0
carries exp(-Vgs / (n UT)) of what it carries at its working Vgs, so a device passes less than a fifth of its
branch current at Vgs = 0 only when its working Vgs is above n UT ln 5, about 60 mV to 75 mV at 70 C (UT is
29.6 mV and n is 1.3 to 1.6).

Limits of these figures
-----------------------

The mismatch figures are at tt and 27 C only, and the kit's mismatch section holds no global process
variation. PMOS stacks are not in the tables, because their operating point at 1 nA did not converge to the
reference current. The pair decks hold every terminal on a source, so a difference of drain voltage between
the devices of a mirror, which the OTA has, is not part of these figures.
