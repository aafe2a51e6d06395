CI budget
=========

CI runs ``.ci/run`` on the 8-core machine and must end within 60 minutes. The configurations under
``signoff/`` run one after another, because signoff uses every core for one of them. This page lists every
step and every check with the simulations it runs and the seconds it took, so that you can plan what the hour
still holds. You renew it from the log of each CI run that adds a configuration, a check or a bench.

All figures below come from ``git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run`` on commit
61a1470 on the 8-core machine. Three single-thread ngspice runs of a sizing study shared the machine for the
whole run, so the times are somewhat longer than on an idle machine. The steps' times are the differences
between the clock times that ``.ci/run`` prints at each step. The checks' seconds are the ones that signoff
prints. The benches' and fault entries' figures come from the file times of each run's folder under
``build/signoff/NAME/spec`` and ``build/signoff/NAME/faults`` in that run.

Steps
-----

=====================================================  ==========  ==================================
Step                                                   Seconds     What it runs
=====================================================  ==========  ==================================
Prepare home and caches, Debian packages, tools        8           apt-get for make and patch
Unit tests (``make test``)                             1058        1002 tests, 1035 s inside pytest
Build every layout and netlist (``make all``)          31          the OTA and prim_demo on both kits, the section on sky130A
signoff run signoff/sos_sg13g2.toml                    78          the checks below
signoff run signoff/sos_sky130.toml                    1410        the checks below
Pending list                                           0
Whole run                                              2585        43 min 5 s
=====================================================  ==========  ==================================

In the run of 61a1470 the unit tests ran one at a time. They include the section build of the
session fixture, ngspice runs of the benches on their fixtures and on the schematics of both kits, KLayout
runs of the ihp-sg13g2 device layer, and one fresh virtual environment that ``tests/test_make_venv.py``
installs into a temporary copy of the project.

Checks of sos_sky130
--------------------

=========  ==========  ==============================================================================
Check      Seconds     What it runs
=========  ==========  ==============================================================================
rebuilt    0           compares ``lef/sos_lowpass.lef`` with the built LEF
lef        3           three items over the section's LEF
pex        11          Magic extraction of the OTA, the section and prim_demo
lvs        11          six items over the three cells
drc        38          the kit's KLayout deck and Magic's rules, three items
spec       1298        70 simulations of the extracted netlists, listed below
faults     110         seven fault entries, listed below
=========  ==========  ==============================================================================

The spec check runs each bench at the three locked corners, and the offset bench 40 times at tt. Core-seconds
add up the three or forty runs of a bench, and the longest run bounds the check, because the runs share the
eight cores.

============  ====  ============  =============  ============================================
Bench         Runs  Core-seconds  Longest run s  What one run does
============  ====  ============  =============  ============================================
thd           3     2188          739            trim, then an amplitude search of transients
noise         3     1966          687            the thd search, then a noise analysis
tune          3     1720          590            thirty bias points with their peaks
ratio         3     1548          540            ac sweeps at 15 ratios at both ends, two steps
inner_margin  3     607           222            trims to 1 kHz and 10 kHz, a nine-cycle tone each
offset        40    264           8              trim, then an operating point
op_margin     3     151           57             seven bias points at three input levels
ac            3     117           42             trims to 1 kHz, 100 Hz and 10 kHz
coupling_ac   3     31            11             trim of two OTAs in the loop
op            3     22            7              trim, then an operating point
psrr          3     20            7              trim, then two ac analyses
============  ====  ============  =============  ============================================

The faults check rebuilds what each patch touches in a copy of the project and runs the one check or row that
must fail. The entries run side by side.

============================  ==========  ======================================================
Entry                         Seconds     What it runs
============================  ==========  ======================================================
halve_capacitor               106         netlist and layout, extraction, ac at three corners
vdd_referenced_tail_peak      104         netlist and layout, extraction, ac at three corners
vdd_referenced_tail_psrr      44          netlist and layout, extraction, psrr at three corners
open_mirror_output            22          layout, LVS
open_guard_segment_section    10          section layout, the enclosure check
open_guard_segment            2           OTA layout, the enclosure check
open_guard_segment_prim_demo  1           prim_demo layout, the enclosure check
============================  ==========  ======================================================

Checks of sos_sg13g2
--------------------

The configuration holds the OTA and prim_demo on ihp-sg13g2. The section on this kit is not built yet, so
the section's rows fail without a simulation and stand in ``signoff/pending``.

=========  ==========  ==============================================================================
Check      Seconds     What it runs
=========  ==========  ==============================================================================
pex        2           Magic extraction of the OTA and prim_demo
lvs        3           four items over the two cells
drc        28          the kit's KLayout deck, two items
spec       72          nine simulations of the extracted OTA, listed below
faults     4           two fault entries, the OTA's and prim_demo's open_guard_segment
=========  ==========  ==============================================================================

============  ====  ============  =============  ============================================
Bench         Runs  Core-seconds  Longest run s  What one run does
============  ====  ============  =============  ============================================
op_margin     3     194           69             seven bias points at three input levels
coupling_ac   3     56            23             trim of two OTAs in the loop
leakage       3     49            25             trims to 100 Hz, 1 kHz and 10 kHz, an operating point each
============  ====  ============  =============  ============================================

Rows and tests added after that run
-----------------------------------

The figures above come from the run of 61a1470. Since then, three project rows hold the section's peak under
mismatch (``peak_mismatch_100hz``, ``peak_mismatch_1khz`` and ``peak_mismatch_10khz``). They share one set of
runs, the ac bench over 40 samples at ss_cold_low and at ff_hot_high, which is 80 runs. At the 39 s that one
ac run took in the run of 61a1470, they add about 3,100 core-seconds, or about 6.5 minutes of the eight cores.
No crossing row is in the configuration yet.
The unit tests now run on every core (pytest-xdist), which the run of 61a1470 did not. The next CI run renews
this page with measured figures.

What the hour still holds
-------------------------

The run above leaves about 17 minutes of the hour. The unit tests and the sky130A section's thd, noise, tune
and ratio benches take most of it. The section on ihp-sg13g2, the register files with their arcs check and
the spur bench are not built yet. The design review's finding DR8 expects the arcs check alone to take about an hour
of one core per corner, so it will need the eight cores and smaller tables, and the section's slow benches may
need fewer transient periods, when those configurations land.
