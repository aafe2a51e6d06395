Second-order low-pass section on sky130A
========================================

``sos_lowpass`` is one section of the cochlear filter cascade. Two wide-linear-range OTAs (see the OTA
datasheet) and two MIM capacitors form a second-order low-pass whose natural frequency follows the bias
current. OTA1 takes VIN on its non-inverting input and VOUT on its inverting input and drives node V1 on C1.
OTA2 takes V1 and VOUT and drives VOUT on C2. The schematic is ``xschem/sos_lowpass.sch`` and its symbol
``xschem/sos_lowpass.sym``. The layout is not drawn yet, so every figure below comes from the schematic.

You export the netlist with ::

    make sos KIT=sky130A

which writes ``build/sky130A/sos_lowpass/sos_lowpass.spice``, holding both ``sos_lowpass`` and the
``wlr_ota`` it instantiates.

Ports
-----

=====  =========  ===============================================================================
Port   Direction  Function
=====  =========  ===============================================================================
VDD    supply     1.8 V
VSS    supply     ground and substrate
VIN    input      signal at the input level of 1.2 V
VOUT   output     filtered signal, at the DC level of VIN within the offset
IB1    bias       OTA1's reference current, drawn out of the pin by an external sink
IB2    bias       OTA2's reference current, drawn out of the pin by an external sink
=====  =========  ===============================================================================

Each IB pin is the gate and drain of a PMOS diode from VDD inside its OTA, so the tail current does not depend
on VDD to first order. You set f0 with IB1 = IB2, and you may raise Q by making IB1 larger than IB2 up to the
safe ratio given below.

Circuit and equations
---------------------

With ideal transconductors, C1 dV1/dt = gm1 (VIN - VOUT) and C2 dVOUT/dt = gm2 (V1 - VOUT) give ::

    H(s) = 1 / (s^2 C1 C2 / (gm1 gm2) + s C1 / gm1 + 1)

so that w0 = sqrt(gm1 gm2 / (C1 C2)) and Q = sqrt(gm1 C2 / (gm2 C1)), the simplified equations 2.9 and 2.10
of the thesis (Neuromorphic Cochlear Implant, Chapter 2). At equal bias and C1 = C2 the peak is 1.2494 dB.

The real OTA lags. Its output current is close to (gm - s Clag) times its input difference, where Clag comes
from the pair's gate-to-well capacitance and the pole of the diode nodes. With that term in both OTAs the
denominator becomes ::

    s^2 (C1 (C2 - Clag2) + Clag1 Clag2) + s (C1 gm2 - gm1 Clag2 - gm2 Clag1) + gm1 gm2

The lag takes damping away, so the section's Q is larger than sqrt(C2 / C1), and a large bias ratio
gm1 / gm2 can drive the damping term to zero. The section therefore uses C2 smaller than C1. C1 is 20 units
and C2 is 11 units of a 0.25 pF MIM capacitor (W = L = 11.03 um), which is 5 pF and 2.75 pF. Each OTA input is
also a well of about 0.6 pF (see "Lag of the OTA" below), which the equation leaves out.

Choosing Q and the bias ratio
-----------------------------

``blocks.sos_lowpass(kit, cap="mim", q=1.0)`` returns the capacitor unit counts for a requested Q. Here q is the
Q of an ideal second-order section with the same peak gain at equal bias. The kit file holds the measured lag
as ``lag_factor``, the ratio of that Q to sqrt(C2 / C1). On sky130A it is 1.324, from the ac bench's peak of
1.146 dB at tt with 11 units for C2. ``tests/test_sos_lowpass.py`` runs the ac bench on the section and fails
when the kit's factor is more than 1 % away from it. ::

    from echolattice import Kit, blocks

    section = blocks.sos_lowpass(Kit("sky130A"), q=1.0)
    section.c1_units, section.c2_units      # 20, 11
    section.safe_ratio                      # 1.5
    section.write_netlist("build/my_section")

The safe bias ratio of the default section is the kit's ``safe_ratio``, 1.5. It is the largest IB1 / IB2 on a
grid of 0.5 at which the ratio bench keeps the peak at or under 4.5 dB, 1.5 dB under 6 dB, at every locked
corner and at both ends of the tuning range. Above the default q, ``safe_ratio`` falls with the square of the
drawn q, because Q grows as sqrt(C2) and as sqrt(IB1 / IB2). Below the default it stays at 1.5, because the
lag makes Q grow faster than sqrt(IB1 / IB2) and a scaled-up ratio would overstate it.

C1 stays at 20 units and C2 takes the nearest whole number of units from 4 to 16. The call refuses, with
``SectionError``, a q whose safe ratio would fall below 1, which on sky130A is a q above 1.203, the Q that the
default section reaches at its safe ratio. It also refuses a q that the nearest count misses by more than 3 %,
a capacitor other than ``"mim"``, and a kit whose file has no measured lag. On sky130A it reaches q from 0.575
to 1.203, with gaps between neighbouring unit counts below q = 0.813.

Operating point
---------------

The tail of each OTA is 8 times its IB, and a copy of IB biases the NMOS output cascodes. f0 = 1 kHz needs
IB1 = IB2 of 3.57 nA to 3.66 nA over the locked corners. The ``op_branches`` bench reads every branch from
VDD at tt with f0 trimmed to 1 kHz (``signoff sim signoff/sos_sky130.toml op_branches --schematic --corner
tt``).

==========================  ==========  ==========
Branch at tt                OTA1 (nA)   OTA2 (nA)
==========================  ==========  ==========
IB diode (XPB1)             3.57        3.57
cascode bias copy (XPR1)    3.57        3.57
tail (XPT1)                 28.54       28.54
PMOS mirror diode (XPM1)    9.49        9.49
PMOS mirror output (XPM2)   9.48        9.48
Sum                         54.65       54.65
==========================  ==========  ==========

The two sums give 109.29 nA, equal to the current out of the VDD source. The pair's bump path carries the
part of the tail that does not reach the mirrors.

Benches
-------

Every bench trims the equal bias with ``alter`` inside one ngspice run, over 0.05 nA to 200 nA, until the phase
of VOUT / VIN falls through -90 degrees within 0.5 % of its target frequency. A trim that cannot reach its
target prints a figure that fails its row. The decks are generated by ``benches/sos/make_decks.py``.

===========  ==================================  =============================================================
Bench        Figures                             Method
===========  ==================================  =============================================================
ac           peak_db, f0_hz, q, peak_100hz_db,   Trimmed to f0 = 1 kHz, then to 100 Hz and 10 kHz. q is
             peak_10khz_db                       -(1/2) d(phase)/d(ln f) at f0.
psrr         psrr_1k_db, psrr_1m_db              Trimmed to 1 kHz. Gain from VIN to VOUT over gain from VDD
                                                 to VOUT, at 1 kHz and 1 MHz.
tune         f0_min_hz, f0_max_hz                Thirty bias points from 0.05 nA to 200 nA. The range is the
                                                 run of points around 1 kHz whose peak lies within the row.
thd          amp_1pct_mv                         Trimmed to 4 kHz, 1 kHz tone on VIN. Four periods settle and
                                                 two are analysed by a DFT of harmonics 1 to 9. The input
                                                 amplitude doubles from 10 mV until THD passes 1 %, then six
                                                 bisections and a log interpolation find 1 %.
noise        dr_db, noise_uv                     The thd search, then the output noise integrated from 100 Hz
                                                 to 10 kHz at the trimmed bias. dr_db is the output
                                                 fundamental at 1 % THD, in rms, over that noise.
op           idd_na, ib1_na, ib2_na, core_na     Trimmed to 1 kHz, then an operating point.
op_branches  each VDD branch, their sum          The same on the schematic, from device currents.
offset       vos_mv                              Trimmed to 1 kHz, then VOUT - VIN at the operating point.
ratio        ratio_6db, peak_safe_db,            At 100 Hz and 10 kHz, IB1 = I sqrt(r) and IB2 = I / sqrt(r)
             ring_decay                          for r from 0.5 to 8. A 20 mV step at the safe ratio, and the
                                                 largest deviation from the final value over the tenth period
                                                 after the step over that of the first.
admittance   gm, Clag, Cin per f0                One OTA with its output held at 1.2 V, at the bias trimmed
                                                 for 100 Hz, 1 kHz and 10 kHz.
===========  ==================================  =============================================================

Each kind of figure is checked once against a known answer on a fixture in ``tests/cases``. The ac bench finds
the ideal 1.2494 dB peak and f0 = gm / (2 pi C), and the psrr bench a hand solution for a known capacitance from
VDD. The thd bench matches a numpy FFT of its own waveform, and finds the closed-form amplitude of a cubic
nonlinearity within 0.01 %, and 1/sqrt(2) of it for twice the cubic term. The noise bench reads the 4kTR noise
of a 1 Mohm resistor over the band within 0.01 %. The op bench's supply current equals the sum of the branch
currents, and the offset bench reads a planted +5 mV and -5 mV source with its sign within 0.01 mV. The
admittance bench reads a known capacitor from input to output as a negative Clag, and the closed-form lag of an
RC pole within 2 %. The ratio bench follows Q = sqrt(r C2 / C1) of an ideal section within 0.2 %.

Results on the schematic
------------------------

All figures in this table come from ``signoff run signoff/sos_sky130.toml``, which simulates the section's
schematic because its layout does not exist yet. The locked corners ss_cold_low and ff_hot_high also move the
MIM capacitance to its high and low ends. Rows marked "project" are the project's own, and "stretch" rows gate
nothing.

=========================  ===================  =========  ===========  ===========
Row                        Limit                tt         ss_cold_low  ff_hot_high
=========================  ===================  =========  ===========  ===========
peak_gain (dB)             0.25 to 2.25         1.146      1.047        1.235
peak_100hz (dB, project)   0.25 to 2.25         0.899      0.812        0.973
peak_10khz (dB, project)   0.25 to 2.25         1.564      1.408        1.700
f0_min (Hz)                at most 100          14.82      14.64        15.03
f0_max (Hz)                at least 10000       49173      48649        48789
thd_amplitude (mV)         at least 100         148.2      123.6        186.7
psrr_1k (dB)               at least 40          51.33      49.28        52.60
supply_current (nA)        at most 200          109.3      111.8        110.3
safe_ratio_peak (dB,       at most 4.5          3.55       3.33         3.76
project)
ring_down (project)        at most 0.5          5.0e-5     5.0e-5       5.0e-5
dynamic_range (dB,         at least 60          52.57      51.99        53.32
stretch)
psrr_1m (dB, stretch)      at least 40          7.20       6.77         7.61
=========================  ===================  =========  ===========  ===========

The offset row holds at tt over 40 mismatch samples. Their mean is -1.72 mV and their sigma 4.30 mV, so
mean - 3 sigma is -14.63 mV and mean + 3 sigma is 11.19 mV against 15 mV.

The peak stays between 0.81 dB and 1.70 dB over the three corners and both ends of the tuning range, which leaves
at least 0.55 dB to each bound. Supply rejection at 1 kHz is at least 49.3 dB against the design target of 46 dB
on the schematic. The dynamic range misses its stretch row by 7 dB to 8 dB at every corner. psrr_1m misses its
stretch row by about 33 dB, because at 1 MHz VIN itself reaches VOUT only at about -39 dB through the OTAs'
capacitances.

The tuning range covers the whole bias sweep at every corner, so f0_min and f0_max are set by the sweep's ends
at 0.05 nA and 200 nA, and the true range is wider.

Frequency response
~~~~~~~~~~~~~~~~~~

.. figure:: figures/sos_bode.png

   VOUT / VIN at the equal bias trimmed to 100 Hz, 1 kHz and 10 kHz at the three locked corners, from
   ``make datasheet-plots``.

The plot is drawn by ``benches/sos/datasheet_plots.py`` from the trimmed responses that the ac bench writes.
``make datasheet-plots`` reruns the ac and thd benches at every corner with ``signoff sim`` and reads the
samples of ``make mc-long``.

Distortion and noise
~~~~~~~~~~~~~~~~~~~~

.. figure:: figures/sos_thd.png

   THD of VOUT against the input amplitude over the thd bench's search, and the harmonics of VOUT at the
   1 % amplitude at tt, from ``make datasheet-plots``.

THD is almost all second harmonic and grows in proportion to the amplitude, from 0.07 % at 10 mV at tt. The
harmonics in the plot come from the waveform that the bench analysed. The noise bench reads the following
(``signoff run signoff/sos_sky130.toml``).

==============================  =========  ===========  ===========
Figure, f0 trimmed to 4 kHz     tt         ss_cold_low  ff_hot_high
==============================  =========  ===========  ===========
IB for 4 kHz (nA)               15.12      15.59        15.05
output at 1 % THD (mV peak)     151.6      126.3        191.2
output noise, 100 Hz to 10 kHz  252.2      224.6        291.8
(uV rms)
==============================  =========  ===========  ===========

Offset
~~~~~~

.. figure:: figures/sos_offset_mc.png

   VOUT - VIN at DC over 300 mismatch samples at tt, from ``make mc-long``, with mean +- 3 sigma dashed and
   the row's 15 mV in red.

``make mc-long`` runs the offset bench with 300 samples at tt, outside CI, and prints the mean and sigma with
``benches/sos/sample_stats.py``. It read a mean of -0.83 mV and a sigma of 4.00 mV, which puts mean - 3 sigma at
-12.84 mV and mean + 3 sigma at 11.17 mV. The 40 samples of the row read a sigma 8 % higher and a mean 0.9 mV
further from zero, within the spread that 40 samples give. Only OTA1 reaches VOUT at DC, so the offset is that
of OTA1's pair and mirrors.

Lag of the OTA
~~~~~~~~~~~~~~

The admittance bench measures one OTA at the bias that trims the section to each f0
(``signoff sim signoff/sos_sky130.toml admittance --schematic``). gm and Clag are the real part and minus the
imaginary part over w of the output current per volt on INP, with the output held at 1.2 V, and Cin is the
capacitance into INP.

=================================  =========  ===========  ===========
Figure                             tt         ss_cold_low  ff_hot_high
=================================  =========  ===========  ===========
gm at 1 kHz (nS)                   31.04      34.68        27.50
Clag at 1 kHz (fF)                 567        613          520
Cin at 1 kHz (fF)                  590        625          549
Clag / C1 at 100 Hz                0.091      0.097        0.086
Clag / C1 at 1 kHz                 0.113      0.123        0.104
Clag / C1 at 10 kHz                0.145      0.156        0.134
peak at the same f0 (dB), 100 Hz   0.899      0.812        0.973
peak at the same f0 (dB), 1 kHz    1.146      1.047        1.235
peak at the same f0 (dB), 10 kHz   1.564      1.408        1.700
=================================  =========  ===========  ===========

Clag / C1 grows with f0 by about 20 % per decade, and the peak grows with it. The inverting input gives the
same gm within 0.4 % and the same Clag within 2 %. Without ``--schematic`` signoff takes the extracted OTA for
both the lone OTA and the section's OTAs in this bench, because both cells are included and ngspice keeps the
first definition of ``wlr_ota``.

Bias ratio and ring-down
~~~~~~~~~~~~~~~~~~~~~~~~

The ratio bench reads the following peaks at the 10 kHz end, which is the worse end, and the ratio at which the
peak reaches 6 dB at each end (``signoff run signoff/sos_sky130.toml``).

========================  =========  ===========  ===========
Figure                    tt         ss_cold_low  ff_hot_high
========================  =========  ===========  ===========
peak at IB1 / IB2 = 1     1.56       1.41         1.70
peak at 1.5, safe (dB)    3.55       3.33         3.76
ratio for 6 dB, 100 Hz    2.89       3.03         2.80
ratio for 6 dB, 10 kHz    2.18       2.27         2.10
========================  =========  ===========  ===========

The safe ratio of 1.5 therefore leaves a factor of 1.4 in ratio to the 6 dB point. The AC phase-slope Q at the
10 kHz end rises to 49 at a ratio of 7 at ff_hot_high, and at 8 the phase no longer falls through -90 degrees
at tt and ff_hot_high. At the safe ratio the step response has decayed below 1 uV, the floor that the post
script counts, by the tenth period, so ring_down reads 5.0e-5 at every corner. The row shows that the section
is stable at the safe ratio, and it says nothing more about the decay.

Not measured yet
----------------

The inner-node source-well margin and every figure after extraction are not measured yet. Each stands in
``signoff/pending``.
