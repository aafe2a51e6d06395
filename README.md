# echolattice

echolattice is a Python library of layout primitives and audio-band analog blocks on open PDKs. It targets sky130A at 1.8 V first and ihp-sg13g2 at 1.2 V after that. Each block is described once as an xschem schematic, which holds its topology and device sizes. The library places devices from the kit's own generators, wires them with klayout.db, and writes GDS, LEF and the schematic netlist. The `signoff` command then runs DRC, LVS and extraction on what was built, and simulates the project's testbenches on the extracted netlist at the corners of the specification.

The first product is the second-order low-pass section of a neuromorphic cochlea, built on sky130A and on ihp-sg13g2. Two wide-linear-range OTAs and two capacitors form the section. An 8-word by 8-bit register file, the profile store that programs the mixer, sits beside it on each kit.

## What you need

The project needs these tools on PATH. They are not Debian packages.

| Tool | Use |
|---|---|
| `signoff` | DRC, LVS, extraction, simulation at every corner, and the verdict |
| `magic` | sky130A device generation and LEF |
| `klayout` | wiring, GDS, and ihp-sg13g2 device generation |
| `netgen` | netlist comparison |
| `ngspice` | testbench simulation |
| `xschem` | schematics, symbols and netlist export |

You also need `python3` 3.11 or newer with `venv`, `make`, and `PDK_ROOT` set to the folder that holds the PDKs.

## Getting started

On a fresh machine, two commands do the whole job, and each installs the Python packages it needs into `.venv`.

    make signoff
    make test

`make signoff` is the main job. It builds every block from source and then runs `signoff run` on every configuration under `signoff/`, one after another, because signoff uses every core. `make test` runs the unit tests.

## Reading the verdict

Each configuration's run ends in a verdict line, and signoff's own report is in `build/signoff/NAME/report.json`. Only a last line of `SIGNOFF PASS` is signed off. signoff's exit status carries the verdict, and `make signoff` and CI fail on that status alone.

| Last line | Meaning | Exit status | CI |
|---|---|---|---|
| `SIGNOFF PASS` | Every check passed. This is the only verdict that is signed off. | 0 | passes |
| `SIGNOFF OPEN` | Every failure is on `signoff/pending`. | 0 | passes |
| `SIGNOFF PARTIAL` | `--only` or `--early` left checks out, which neither `make signoff` nor CI passes. | 0 | not used |
| `SIGNOFF FAIL` | A check failed. | 1 | fails |
| `SIGNOFF ERROR` | The configuration could not be read. | 2 | fails |

A run that is killed exits non-zero and fails too. `make signoff` runs every configuration even after one fails, and then exits with a failure.

## Make targets

| Target | Result |
|---|---|
| `make all` | every block and view on every kit built so far: the OTA and prim_demo on both kits, the section on sky130A |
| `make ota KIT=sky130A` | the wide-linear-range OTA on one kit (sky130A or ihp-sg13g2), in `build/KIT/wlr_ota/` |
| `make sos KIT=sky130A` | the second-order section's netlists, GDS and LEF on one kit, in `build/KIT/sos_lowpass/` |
| `make prim-demo KIT=sky130A` | the primitives' demonstration cell, a pair and a mirror in one guard ring, on one kit, in `build/KIT/prim_demo/` |
| `make views` | copies the section's built LEF into `lef/`, the committed view that signoff compares with each new build |
| `make layout-picture` | the datasheet's picture of the section's layout in `doc/figures/`, drawn with KLayout |
| `make ota-char KIT=sky130A` | the OTA's benches of that kit's configuration on its extracted netlist at every locked corner, in `build/char/KIT/wlr_ota/` |
| `make mc-long` | the section's offset bench over 300 mismatch samples at tt, with their mean and sigma (not run in CI) |
| `make crossings` | the section's ac, psrr and inner_margin benches on its extracted netlist at the 40 crossings of the specification's ranges, checked against signoff at the locked extremes, into `build/crossings/sky130A/` and the table of `doc/studies/corner_crossings.rst` (not run in CI; `CROSSINGS_CORES=N` caps the cores) |
| `make crossings-mc` | 40 mismatch samples of the section's peaks at the extreme crossings of `make crossings` and at the locked corners, with their mean and sigma, into the same page (not run in CI) |
| `make datasheet-plots` | the section datasheet's Bode, THD and offset plots in `doc/figures/`, from fresh ac and thd runs and the samples of `make mc-long` (installs matplotlib into `.venv`) |
| `make signoff` | `make all`, then `signoff run` on every configuration |
| `make test` | the unit tests, which fail when no test runs. A `.venv` whose python does not run is made again first. |
| `make clean` | removes `build/` and keeps `.venv` |

## Command line

The make targets call the package's command line, which you can also run from the project's root.

| Command | Result |
|---|---|
| `python -m echolattice build ota --kit sky130A` | exports the OTA's netlist and draws its GDS |
| `python -m echolattice build sos --kit sky130A` | exports the OTA's and the section's netlists, then draws the section's GDS and writes its LEF |
| `python -m echolattice build prim-demo --kit sky130A` | draws the primitives' demonstration cell and writes its GDS and netlist |
| `python -m echolattice draw sos --kit sky130A` | draws the section's GDS and LEF again from the netlists already in `build/`, as the section's faults do after patching the schematic |

Each command takes `--root` for a build folder other than `build/`.

## Datasheets

`doc/primitives.rst` is the user guide of the layout primitives. `doc/wlr_ota.rst` describes the OTA and `doc/sos_lowpass.rst` the section, with each figure and the run that made it. `doc/design_review.rst` follows every finding of the architecture's review to the test or run that covers it, `doc/ci_budget.rst` gives the time of each CI step and check, and `doc/studies/` holds the design studies.

## Continuous integration

CI runs `.ci/run`. It installs the Debian and Python packages it uses, runs `make test`, builds every layout and netlist with `make all`, runs `signoff run` on every configuration one after another, fails if any of them exits non-zero, and prints `signoff/pending`. CI needs the 8-core machine to end within the hour. A 2-core machine cannot meet the hour.
