CI budget
=========

CI runs ``.ci/run`` on the 8-core machine and must end within 60 minutes. The configurations under
``signoff/`` run one after another, because signoff uses every core for one of them. This page lists every
step and every check with the simulations it runs and the seconds it took, so that you can plan what the hour
still holds. You renew it from the log of each CI run that adds a configuration, a check or a bench.

All figures below come from ``git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run`` on commit
97489d2, with nothing else running on the machine. The steps' times are the differences between the clock
times that ``.ci/run`` prints at each step. The checks' seconds are the ones that signoff prints. The benches'
figures come from the file times of each run's deck and log in that run's ``build/signoff/sos_sky130/spec``.

Steps
-----

=====================================================  ==========  ==================================
Step                                                   Seconds     What it runs
=====================================================  ==========  ==================================
Prepare home and caches, Debian packages, tools        5           apt-get for make and patch
Unit tests (``make test``)                             975         786 tests, 954 s inside pytest
Build every layout and netlist (``make all``)          14          the OTA, the section and prim_demo
signoff run signoff/sos_sky130.toml                    1126        the checks below
Pending list                                           0
Whole run                                              2120        35 min 20 s
=====================================================  ==========  ==================================

The unit tests include the section build of the session fixture and ngspice runs of the benches on their
fixtures and on the section's schematic, one at a time, and one fresh virtual environment that
``tests/test_make_venv.py`` installs into a temporary copy of the project.

Checks of sos_sky130
--------------------

=========  ==========  ==============================================================================
Check      Seconds     What it runs
=========  ==========  ==============================================================================
rebuilt    0           compares ``lef/sos_lowpass.lef`` with the built LEF
lef        2           three items over the section's LEF
pex        12          Magic extraction of the OTA, the section and prim_demo
lvs        14          six items over the three cells
drc        27          the kit's KLayout deck and Magic's rules, three items
spec       1035        70 simulations of the extracted netlists, listed below
faults     90          seven fault entries, listed below
=========  ==========  ==============================================================================

The spec check runs each bench at the three locked corners, and the offset bench 40 times at tt. Core-seconds
add up the three or forty runs of a bench, and the longest run bounds the check, because the runs share the
eight cores.

============  ====  ============  =============  ============================================
Bench         Runs  Core-seconds  Longest run s  What one run does
============  ====  ============  =============  ============================================
thd           3     1549          565            trim, then an amplitude search of transients
noise         3     1383          481            the thd search, then a noise analysis
ratio         3     1353          456            ac sweeps at 15 ratios at both ends, two steps
tune          3     1263          447            thirty bias points with their peaks
inner_margin  3     387           137            trims to 1 kHz and 10 kHz, a nine-cycle tone each
offset        40    216           8              trim, then an operating point
op_margin     3     126           44             seven bias points at three input levels
ac            3     98            40             trims to 1 kHz, 100 Hz and 10 kHz
coupling_ac   3     25            9              trim of two OTAs in the loop
psrr          3     20            8              trim, then two ac analyses
op            3     16            6              trim, then an operating point
============  ====  ============  =============  ============================================

The faults check rebuilds what each patch touches in a copy of the project and runs the one check or row that
must fail.

============================  ==========  ======================================================
Entry                         Seconds     What it runs
============================  ==========  ======================================================
vdd_referenced_tail_peak      87          netlist and layout, extraction, ac at three corners
halve_capacitor               81          netlist and layout, extraction, ac at three corners
vdd_referenced_tail_psrr      41          netlist and layout, extraction, psrr at three corners
open_mirror_output            24          layout, LVS
open_guard_segment_section    10          section layout, the enclosure check
open_guard_segment            3           OTA layout, the enclosure check
open_guard_segment_prim_demo  1           prim_demo layout, the enclosure check
============================  ==========  ======================================================

The fault entries run side by side, so the check took 90 s in all. Their seconds are the file times of each
entry's folder under ``build/signoff/sos_sky130/faults``, from its patch to its last file.

What the hour still holds
-------------------------

The run above leaves about 25 minutes of the hour. The unit tests and the section's thd, ratio, noise and tune
benches take most of it. The register file's arcs check on sky130A, the SG13G2 configurations and the spur
bench are not built yet. The design review's finding DR8 expects the arcs check alone to take about an hour
of one core per corner, so it will need the eight cores and smaller tables, and the section's slow benches may
need fewer transient periods, when those configurations land.
