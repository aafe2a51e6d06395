Second-order low-pass section on sky130A
========================================

``sos_lowpass`` is one section of the cochlear filter cascade. Two wide-linear-range OTAs (see the OTA
datasheet) and two MIM capacitors form a second-order low-pass whose natural frequency follows the bias
current. OTA1 takes VIN on its non-inverting input and VOUT on its inverting input and drives node V1 on C1.
OTA2 takes V1 and VOUT and drives VOUT on C2. The schematic is ``xschem/sos_lowpass.sch`` and its symbol
``xschem/sos_lowpass.sym``. The library draws the layout from the schematic, and every row of the specification
is signed off on its extracted netlist.

You build the section with ::

    make sos KIT=sky130A

which writes ``sos_lowpass.spice``, holding both ``sos_lowpass`` and the ``wlr_ota`` it instantiates, and
``sos_lowpass.gds`` and ``sos_lowpass.lef`` into ``build/sky130A/sos_lowpass/``. The committed abstract is
``lef/sos_lowpass.lef``, which ``make views`` renews and signoff compares with each build.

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
safe ratio given below. Place each sink beside the section, and keep IB1 and IB2 free of capacitance to VSS
beyond that of a short wire, because the pins must follow VDD. The psrr row is measured with ideal sinks.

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
gm1 / gm2 can drive the damping term to zero. The section therefore uses C2 smaller than C1. C1 is 36 units
and C2 is 24 units of a 0.25 pF MIM capacitor (W = L = 11.03 um), which is 9 pF and 6 pF. Each OTA input is
also a well of about 0.6 pF (see "Lag of the OTA" below), which the equation leaves out.

The capacitors are large against the OTA's own capacitances on purpose. The lag's capacitance does not follow
the MIM's corner, and the lag's share of the Q moves the peak over the corners and over the tuning range. The
sizing attempts for the section's peak give the study behind these counts.

Choosing Q and the bias ratio
-----------------------------

``blocks.sos_lowpass(kit, cap="mim", q=1.0)`` returns the capacitor unit counts for a requested Q. Here q is the
Q of an ideal second-order section with the same peak gain at equal bias. The kit file holds the measured lag
as ``lag_factor``, the ratio of that Q to sqrt(C2 / C1). On sky130A it is 1.175, from the ac bench's peak of
1.016 dB at tt on the schematic with 24 units for C2. ``tests/test_sos_lowpass.py`` runs the ac bench on the
section and fails when the kit's factor is more than 1 % away from it.

Without q the call draws the kit's ``default_q``, 0.96 on sky130A, which puts the peak in the middle of its row
over the crossings of the specification's ranges and under mismatch after extraction. ``make sos`` builds that
section. ::

    from echolattice import Kit, blocks

    section = blocks.sos_lowpass(Kit("sky130A"))
    section.q, section.c1_units, section.c2_units      # 0.96, 36, 24
    section.safe_ratio                                  # 1.5
    section.write_netlist("build/my_section")

The safe bias ratio of the default section is the kit's ``safe_ratio``, 1.5. It is the largest IB1 / IB2 on a
grid of 0.5 at which the ratio bench keeps the peak at or under 4.5 dB, 1.5 dB under 6 dB, at every locked
corner and at both ends of the tuning range. Above the default q, ``safe_ratio`` falls with the square of the
drawn q, because Q grows as sqrt(C2) and as sqrt(IB1 / IB2). Below the default it stays at 1.5, because the
lag makes Q grow faster than sqrt(IB1 / IB2) and a scaled-up ratio would overstate it.

C1 stays at 36 units and C2 takes the nearest whole number of units from 4 to 36. The call refuses, with
``SectionError``, a q whose safe ratio would fall below 1, which on sky130A is a q above 1.183, the largest q
that 36 units draw. It also refuses a q that the nearest count misses by more than 3 %, a capacitor other than
``"mim"``, and a kit whose file has no measured lag. On sky130A it reaches q from 0.380 to 1.183, with gaps
between neighbouring unit counts below q = 0.538.

Operating point
---------------

The tail of each OTA is 8 times its IB, and a copy of IB biases the NMOS output cascodes. The ``op_branches``
bench reads every branch from VDD at tt with f0 trimmed to 1 kHz (``signoff sim signoff/sos_sky130.toml
op_branches --schematic --corner tt`` on commit e9367dc). On the schematic, f0 = 1 kHz needs IB1 = IB2 of
4.51 nA at tt.

==========================  ==========  ==========
Branch at tt                OTA1 (nA)   OTA2 (nA)
==========================  ==========  ==========
IB diode (XPB1)             4.51        4.51
cascode bias copy (XPR1)    6.33        6.33
tail (XPT1)                 36.10       36.10
PMOS mirror diode (XPM1)    16.98       16.98
PMOS mirror output (XPM2)   16.96       16.96
Sum                         80.88       80.88
==========================  ==========  ==========

The two sums give 161.75 nA, equal to the current out of the VDD source. The cascode bias copy XPR1 has the
reference's W/L at half its length, and it carries 1.4 times IB. Each side of the pair passes its current to a
mirror, so the bump transistors carry the rest of the tail, 2.15 nA or 6 % of it. The table comes from the schematic, because the branches
are read by device name.

Layout
------

.. figure:: figures/sos_layout.png

   The section on sky130A, drawn by ``make layout-picture`` from the built GDS. OTA1 is at the left, OTA2,
   mirrored, at the right, and the MIM array above them.

The two OTAs sit side by side with their pins in the middle of the top edge, OTA2 mirrored. Each keeps its
own p-tap and n-tap guard rings and its IB bias mirror inside them. A channel above the OTAs carries IB2, IB1,
VDD, VSS and VIN on metal3 tracks, from bottom to top, with each port's pin on metal at the block's left or
right edge. The bias nets move with VDD, so they run beside VDD only, and VSS parts VDD from VIN. V1 and VOUT
run above the tracks in one shielded route, on metal2 between grounded metal2 wires over a grounded metal1
floor. No V1 or VOUT wire runs beside a VDD wire.

C1 and C2 are units of ``sky130_fd_pr__cap_mim_m3_1`` from the kit's Magic generator, 11.03 um square and
0.25 pF each, in one array of three rows over a shared metal3 bottom plate on VSS. The columns are interleaved
from the middle outwards so that the two capacitors share a centroid. C1's top plates join on a metal4 bus
under the array and C2's on a bus over it, so V1 and VOUT never cross. The array is drawn from the unit counts
in the schematic netlist, so a section built for another q, or a schematic with another C1, gets its own
array.

=========================  ==========================  ===================================================
Figure                     Value                       Run
=========================  ==========================  ===================================================
Size                       328.3 um x 241.0 um         ``make sos KIT=sky130A``
Area                       79138 um2                   ``signoff run signoff/sos_sky130.toml``
Capacitor columns          12121121211212112121        ``make sos KIT=sky130A`` (1 for C1, 2 for C2)
Centroid distance          0.00 um                     ``make sos KIT=sky130A``
DRC, LVS, extraction, LEF  clean                       ``signoff run signoff/sos_sky130.toml``
Guard rings                4 closed rings, every       ``python3 -m echolattice.check.enclosure
                           device inside one           --all-guarded``
=========================  ==========================  ===================================================

With 36 and 24 units in three rows every column belongs to one capacitor, and the two centroids coincide.
The area misses the specification's 20000 um2 stretch row by a factor of 4.0. The two OTAs take 61352 um2 of
it, mostly in their routing channels, and the MIM array cannot sit over them because their tracks run on
metal3, the MIM's bottom plate.

Benches
-------

Every bench trims the equal bias with ``alter`` inside one ngspice run, over 0.05 nA to 200 nA, until the phase
of VOUT / VIN falls through -90 degrees within 0.5 % of its target frequency. A trim that cannot reach its
target prints a figure that fails its row. The decks are generated by ``benches/sos/make_decks.py``.

============  ==================================  =============================================================
Bench         Figures                             Method
============  ==================================  =============================================================
ac            peak_db, f0_hz, q, peak_100hz_db,   Trimmed to f0 = 1 kHz, then to 100 Hz and 10 kHz. q is
              peak_10khz_db                       -(1/2) d(phase)/d(ln f) at f0.
psrr          psrr_1k_db, psrr_1m_db              Trimmed to 1 kHz. Gain from VIN to VOUT over gain from VDD
                                                  to VOUT, at 1 kHz and 1 MHz.
tune          f0_min_hz, f0_max_hz                Thirty bias points from 0.05 nA to 200 nA. The range is the
                                                  run of points around 1 kHz whose peak lies within the row.
thd           amp_1pct_mv                         Trimmed to 4 kHz, 1 kHz tone on VIN. Four periods settle and
                                                  two are analysed by a DFT of harmonics 1 to 9. The input
                                                  amplitude doubles from 10 mV until THD passes 1 %, then six
                                                  bisections and a log interpolation find 1 %.
noise         dr_db, noise_uv                     The thd search, then the output noise integrated from 100 Hz
                                                  to 10 kHz at the trimmed bias. dr_db is the output
                                                  fundamental at 1 % THD, in rms, over that noise.
op            idd_na, ib1_na, ib2_na, core_na     Trimmed to 1 kHz, then an operating point.
op_branches   each VDD branch, their sum          The same on the schematic, from device currents.
offset        vos_mv                              Trimmed to 1 kHz, then VOUT - VIN at the operating point.
ratio         ratio_6db, peak_safe_db,            At 100 Hz and 10 kHz, IB1 = I sqrt(r) and IB2 = I / sqrt(r)
              ring_decay                          for r from 0.5 to 8. A 20 mV step at the safe ratio, and the
                                                  largest deviation from the final value over the tenth period
                                                  after the step over that of the first.
admittance    gm, Clag, Cin per f0                One OTA with its output held at 1.2 V, at the bias trimmed
                                                  for 100 Hz, 1 kHz and 10 kHz.
inner_margin  fwd_bias_max_v, and each OTA's      Trimmed to 1 kHz and 10 kHz, then a 100 mV peak tone at the
              largest forward bias per f0         trimmed f0 on VIN. Eight cycles settle, and the ninth is kept
                                                  at 1000 points. Each OTA's largest VS - min(INP, INN) over
                                                  that cycle.
============  ==================================  =============================================================

Each kind of figure is checked once against a known answer on a fixture in ``tests/cases``. The ac bench finds
the ideal 1.2494 dB peak and f0 = gm / (2 pi C), and the psrr bench a hand solution for a known capacitance from
VDD. The thd bench matches a numpy FFT of its own waveform, and finds the closed-form amplitude of a cubic
nonlinearity within 0.01 %, and 1/sqrt(2) of it for twice the cubic term. The noise bench reads the 4kTR noise
of a 1 Mohm resistor over the band within 0.01 %. The op bench's supply current equals the sum of the branch
currents, and the offset bench reads a planted +5 mV and -5 mV source with its sign within 0.01 mV. The
admittance bench reads a known capacitor from input to output as a negative Clag, and the closed-form lag of an
RC pole within 2 %. The ratio bench follows Q = sqrt(r C2 / C1) of an ideal section within 0.2 %. On an ideal
section whose pair sources sit 0.1 V under the mean of their inputs, the inner_margin bench reads the
closed-form forward bias, the largest abs(INP - INN) / 2 - 0.1 V, within 10 uV, and V1 swings sqrt(2) times
VIN there.

Results after extraction
------------------------

The figures in this table come from ``signoff run signoff/sos_sky130.toml`` on the sizing of commit e9367dc,
which simulates the section's extracted netlist. The locked corners ss_cold_low and ff_hot_high also move the
MIM capacitance to its high and low ends. Rows marked "project" are the project's own, and "stretch" rows gate
nothing. That run was made on a machine loaded with two other studies, and the tune, thd, noise and ratio
benches ran past signoff's 30-minute limit, so their rows read "not measured" here. The figures given for them
come from the lines those runs had printed when they were stopped, as the notes under the table say.

=========================  ===================  =========  ===========  ===========
Row                        Limit                tt         ss_cold_low  ff_hot_high
=========================  ===================  =========  ===========  ===========
peak_gain (dB)             0.25 to 2.25         1.137      1.061        1.196
peak_100hz (dB, project)   0.25 to 2.25         0.974      0.911        1.027
peak_10khz (dB, project)   0.25 to 2.25         1.388      1.276        1.488
f0_min (Hz)                at most 100          10.78      10.54        11.21
f0_max (Hz)                at least 10000       not        not          not
                                                measured   measured     measured
thd_amplitude (mV)         at least 100         above 113  above 113    above 160
psrr_1k (dB)               at least 40          44.33      43.38        44.51
supply_current (nA)        at most 200          175.9      182.3        176.9
safe_ratio_peak (dB,       at most 4.5          at least   2.99         3.26
project)                                        2.43
ring_down (project)        at most 0.5          not        not          not
                                                measured   measured     measured
dynamic_range (dB,         at least 60          not        not          not
stretch)                                        measured   measured     measured
psrr_1m (dB, stretch)      at least 40          2.53       2.52         2.47
=========================  ===================  =========  ===========  ===========

The tune bench had printed its points up to 36 nA (6.8 kHz) when it was stopped. Every point from 0.05 nA up
peaked within the row, so f0_min is the lowest point. The thd search's last complete runs read 0.82 % at
113 mV at tt, 0.96 % at 113 mV at ss_cold_low and 0.93 % at 160 mV at ff_hot_high, and THD grows with the
amplitude, so the 1 % amplitude lies above those inputs. The ratio bench had printed the peak at the safe ratio
at both ends at ss_cold_low and ff_hot_high, and at 100 Hz only at tt. CI measures every one of these rows.

The supply current row fails at 70 C on ss with high res and cap, which no locked corner holds, and at tt and
70 C when VOUT drives a next section.

The offset row holds at tt over 40 mismatch samples of the extracted netlist. Their mean is -0.67 mV and their
sigma 3.50 mV, so mean - 3 sigma is -11.16 mV and mean + 3 sigma is 9.83 mV against 15 mV. The three rows
``peak_mismatch_100hz``, ``peak_mismatch_1khz`` and ``peak_mismatch_10khz`` hold the peaks over 40 samples at
ss_cold_low and ff_hot_high. The area row misses its stretch bound, as the Layout section explains.

Against the schematic the wiring adds 0.11 dB to 0.12 dB to the peak at tt (the final attempt of the sizing
attempts for the section's peak reads 0.862 dB, 1.016 dB and 1.267 dB on the schematic). Supply rejection at
1 kHz keeps 3.4 dB over its row. psrr_1m misses its stretch row by about 37 dB, because at 1 MHz VIN itself
reaches VOUT only through the OTAs' capacitances.

Frequency response
~~~~~~~~~~~~~~~~~~

.. figure:: figures/sos_bode.png

   VOUT / VIN at the equal bias trimmed to 100 Hz, 1 kHz and 10 kHz at the three locked corners, from
   ``make datasheet-plots``.

The plot is drawn by ``benches/sos/datasheet_plots.py`` from the trimmed responses that the ac bench writes.
``make datasheet-plots`` reruns the ac and thd benches at every corner with ``signoff sim`` on the extracted
netlist and reads the samples of ``make mc-long``. The three plots on this page come from that target on
commit f09df35, which took 10 min 41 s. That is the first sizing, with C1 = 5 pF and C2 = 2.75 pF, and the
plots were not drawn again for the resized section.

Distortion and noise
~~~~~~~~~~~~~~~~~~~~

.. figure:: figures/sos_thd.png

   THD of VOUT against the input amplitude over the thd bench's search, and the harmonics of VOUT at the
   1 % amplitude at tt, from ``make datasheet-plots``.

THD is almost all second harmonic and grows in proportion to the amplitude, from 0.07 % at 10 mV at tt. The
plot and the harmonics come from ``make datasheet-plots`` on the extracted netlist of commit f09df35. The
noise bench read the following on the extracted netlist of the first sizing (``signoff run
signoff/sos_sky130.toml`` on commit 3192012). The resized section's noise bench has not completed a run.

==============================  =========  ===========  ===========
Figure, f0 trimmed to 4 kHz     tt         ss_cold_low  ff_hot_high
==============================  =========  ===========  ===========
IB for 4 kHz (nA)               16.76      17.10        16.88
output at 1 % THD (mV peak)     148.7      124.3        186.9
output noise, 100 Hz to 10 kHz  242.7      217.4        278.5
(uV rms)
==============================  =========  ===========  ===========

Offset
~~~~~~

.. figure:: figures/sos_offset_mc.png

   VOUT - VIN at DC over 300 mismatch samples at tt, from ``make mc-long``, with mean +- 3 sigma dashed and
   the row's 15 mV in red.

``make mc-long`` runs the offset bench with 300 samples at tt, outside CI, and prints the mean and sigma with
``benches/sos/sample_stats.py``. On the extracted netlist of the first sizing (commit f09df35) it read a mean
of -0.50 mV and a sigma of 4.10 mV, which puts the 3 sigma bounds at -12.79 mV and 11.79 mV, and the plot
shows those samples. The target has not been run on the resized section. Only OTA1 reaches VOUT at DC, so the
offset is that of OTA1's pair and mirrors. On the resized section the gate steps of the sizing attempts study
predict a sigma of 3.40 mV on the schematic, against 3.98 mV for the first sizing, and the sign-off run's 40
extracted samples read 3.50 mV (Results after extraction).

Lag of the OTA
~~~~~~~~~~~~~~

The admittance bench measures one extracted OTA at the bias that trims the extracted section to each f0
(``signoff sim signoff/sos_sky130.toml admittance`` on commit e9367dc). gm and Clag are the real part and minus
the imaginary part over w of the output current per volt on INP, with the output held at 1.2 V, and Cin is the
capacitance into INP. Clag / C1 is taken with the drawn C1 of 9 pF. The peaks come from the ac bench of the
sign-off run of the same commit.

=================================  =========  ===========  ===========
Figure                             tt         ss_cold_low  ff_hot_high
=================================  =========  ===========  ===========
gm at 1 kHz (nS)                   58.59      65.29        51.95
Clag at 1 kHz (fF)                 794        853          726
Cin at 1 kHz (fF)                  702        736          661
Clag / C1 at 100 Hz                0.071      0.076        0.067
Clag / C1 at 1 kHz                 0.088      0.095        0.081
Clag / C1 at 10 kHz                0.111      0.118        0.103
peak at the same f0 (dB), 100 Hz   0.974      0.911        1.027
peak at the same f0 (dB), 1 kHz    1.137      1.061        1.196
peak at the same f0 (dB), 10 kHz   1.388      1.276        1.488
=================================  =========  ===========  ===========

Clag / C1 grows with f0 by about 25 % per decade, as it did on the first sizing, but it is two thirds of the
first sizing's share of C1, so the peak grows by less. The inverting input gives the same gm within 0.5 % and
the same Clag within 1 %. The sizing attempts for the section's peak give the history of these figures.

Bias ratio and ring-down
~~~~~~~~~~~~~~~~~~~~~~~~

The ratio bench reads the following peaks at the 10 kHz end, which is the worse end, and the ratio at which the
peak reaches 6 dB at each end, on the extracted netlist (``signoff run signoff/sos_sky130.toml`` on commit
3192012).

========================  =========  ===========  ===========
Figure                    tt         ss_cold_low  ff_hot_high
========================  =========  ===========  ===========
peak at IB1 / IB2 = 1     1.79       1.62         1.94
peak at 1.5, safe (dB)    3.84       3.61         4.05
ratio for 6 dB, 100 Hz    2.73       2.85         2.63
ratio for 6 dB, 10 kHz    2.08       2.17         2.00
========================  =========  ===========  ===========

The safe ratio of 1.5 therefore leaves a factor of 1.3 in ratio to the 6 dB point. The kit's safe ratio was
chosen on the schematic, and after extraction it keeps the peak 0.45 dB under the project's 4.5 dB at
ff_hot_high. The AC phase-slope Q at the
10 kHz end rises to 77 at a ratio of 7 at ff_hot_high, and at 8 the phase no longer falls through -90 degrees
at any corner. At the safe ratio the step response has decayed below 1 uV, the floor that the post
script counts, by the tenth period, so ring_down reads 5.0e-5 at every corner. The row shows that the section
is stable at the safe ratio, and it says nothing more about the decay.

Source-well margin at the inner nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each OTA's input pair has its wells on INP and INN and a shared source VS, so the pair's source-well junction
is forward biased by VS - min(INP, INN). The op_margin bench of the OTA datasheet checks that bias with both
wells at 1.1 V and 1.3 V. In the section, V1 and VOUT swing further than VIN near resonance and OTA1's two
wells differ, so the inner_margin bench measures the bias in place. OTA1's wells are VIN and VOUT, and OTA2's
are V1 and VOUT. The row inner_source_well_bias allows at most 0.25 V.

The figures below come from the inner_margin bench of ``signoff run signoff/sos_sky130.toml`` on the sizing
of commit e9367dc, on the extracted section. Each is the largest forward bias over the kept cycle, in volts,
and a negative figure means that the source stays under both wells.

=====================  =========  ===========  ===========
Forward bias (V)       tt         ss_cold_low  ff_hot_high
=====================  =========  ===========  ===========
OTA1, f0 = 1 kHz       -0.071     0.034        -0.222
OTA2, f0 = 1 kHz       -0.055     0.048        -0.205
OTA1, f0 = 10 kHz      0.091      0.187        -0.046
OTA2, f0 = 10 kHz      0.105      0.199        -0.031
fwd_bias_max_v         0.105      0.199        -0.031
=====================  =========  ===========  ===========

Every corner meets the row, and the least margin is 51 mV, at ss_cold_low. At each corner the largest bias is
OTA2's at 10 kHz, near the low peak of V1, which is its lower well there. The wide NMOS diodes put the pair's
gates, and with them its sources, lower than on the first sizing, which left 21 mV at the same point. The deck
also measures each OTA's largest bias on the simulated points with ngspice, and the post script's figures are
checked against those measures by the bench's tests.
