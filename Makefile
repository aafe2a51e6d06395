# echolattice make targets

KIT ?= sky130A
VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/.installed

# Blocks built by make all
OTA_KITS = sky130A ihp-sg13g2
SOS_KITS = sky130A
PRIM_KITS = sky130A ihp-sg13g2

# Workers of make test, one per core by default
TEST_WORKERS ?= auto

# Sign-off configuration of each kit
CONFIG_sky130A = signoff/sos_sky130.toml
CONFIG_ihp-sg13g2 = signoff/sos_sg13g2.toml

# OTA benches of each kit's configuration
OTA_BENCHES_sky130A = ota_transfer op_margin coupling_ac
OTA_BENCHES_ihp-sg13g2 = ota_transfer op_margin coupling_ac leakage

.PHONY: all ota sos prim-demo views ota-char mc-long crossings crossings-mc datasheet-plots layout-picture test signoff clean venv

all: $(addprefix ota-,$(OTA_KITS)) $(addprefix sos-,$(SOS_KITS)) $(addprefix prim-demo-,$(PRIM_KITS))

ota: ota-$(KIT)

ota-%: venv
	$(PYTHON) -m echolattice build ota --kit $*

# Export the section netlists and draw its layout and LEF
sos: sos-$(KIT)

sos-%: venv
	$(PYTHON) -m echolattice build sos --kit $*

# Draw the primitives' demonstration cell
prim-demo: prim-demo-$(KIT)

prim-demo-%: venv
	$(PYTHON) -m echolattice build prim-demo --kit $*

# Copy the built LEF into lef/, which signoff compares with the next build
views: sos-sky130A
	mkdir -p lef
	cp build/sky130A/sos_lowpass/sos_lowpass.lef lef/sos_lowpass.lef

# Draw the section datasheet's picture of the layout
layout-picture: sos-sky130A
	$(PYTHON) scripts/layout_picture.py build/sky130A/sos_lowpass/sos_lowpass.gds doc/figures/sos_layout.png

# Create the virtual environment
# Keep the system site packages so that the installed klayout and numpy stay in use.
$(VENV)/bin/python:
	python3 -m venv --system-site-packages $(VENV)

$(INSTALLED): $(VENV)/bin/python pyproject.toml
	$(VENV)/bin/python -m pip install --disable-pip-version-check -e '.[test]'
	touch $@

# Remove a virtual environment whose python does not run before making it, since its files look up to date
venv:
	@if [ -e $(VENV) ] && ! $(PYTHON) -c 'import sys' >/dev/null 2>&1; then \
		echo "make: $(PYTHON) does not run, so $(VENV) is removed and made again"; \
		rm -rf $(VENV); \
	fi
	@$(MAKE) --no-print-directory $(INSTALLED)

# Run the unit tests on one pytest-xdist worker per core
# Set TEST_WORKERS to a count to use fewer cores. Treat pytest's exit 5 as a failure, because it means that
# no test ran.
test: venv
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS); status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest ran no test"; exit 1; fi; \
	exit $$status

# Characterise the OTA on its extracted netlist at every locked corner
ota-char: ota-$(KIT)
	signoff sim $(CONFIG_$(KIT)) $(OTA_BENCHES_$(KIT)) --out build/char/$(KIT)/wlr_ota

# Draw 300 mismatch samples of the section's offset at tt and print their mean and sigma
# Set MC_CORES to cap the cores that signoff uses. The summary is printed even when the row fails, and the
# target then exits with signoff's status.
mc-long: sos-sky130A
	signoff sim signoff/sos_sky130.toml offset --corner tt --samples 300 $(if $(MC_CORES),-j $(MC_CORES)) \
		--out build/mc/offset; status=$$?; \
	$(PYTHON) benches/sos/sample_stats.py build/mc/offset/spec/offset vos_mv 300 || exit 1; \
	exit $$status

# Run the section's benches at every crossing of the specification's ranges, outside CI
# Set CROSSINGS_CORES to cap the parallel ngspice runs, which default to every core.
CROSSINGS_ARGS = --kit $(KIT) --config $(CONFIG_$(KIT)) --out build/crossings/$(KIT) $(if $(CROSSINGS_CORES),-j $(CROSSINGS_CORES))

crossings: venv
	$(if $(filter $(KIT),$(SOS_KITS)),,$(error make crossings: kit $(KIT) has no section, only $(SOS_KITS) has one))
	@$(MAKE) --no-print-directory ota-$(KIT) sos-$(KIT)
	$(PYTHON) benches/studies/crossings/run.py $(CROSSINGS_ARGS)

# Draw mismatch samples of the section's peaks at the extreme crossings of make crossings and at the locked corners
CROSSINGS_SAMPLES ?= 40
CROSSINGS_SEED ?= 8201
CROSSINGS_AT ?= highest_10khz,lowest_100hz,tt,ss_cold_low,ff_hot_high

crossings-mc: venv
	$(if $(filter $(KIT),$(SOS_KITS)),,$(error make crossings-mc: kit $(KIT) has no section, only $(SOS_KITS) has one))
	@$(MAKE) --no-print-directory ota-$(KIT) sos-$(KIT)
	$(PYTHON) benches/studies/crossings/run.py $(CROSSINGS_ARGS) --samples $(CROSSINGS_SAMPLES) \
		--seed-start $(CROSSINGS_SEED) --at $(CROSSINGS_AT)

# Draw the section datasheet's plots from fresh ac and thd runs and from the samples of make mc-long
datasheet-plots: sos-sky130A
	$(PYTHON) -m pip install --disable-pip-version-check -q -e '.[plot]'
	signoff sim signoff/sos_sky130.toml ac thd --out build/datasheet
	$(PYTHON) benches/sos/datasheet_plots.py build/datasheet build/mc/offset/spec/offset doc/figures

# Run signoff on every configuration, one after another, and fail if any run fails
# Signoff's exit status carries its verdict, so nothing here reads its output.
signoff: all
	@configurations="$$(ls signoff/*.toml | grep -v '\.limits\.toml$$')"; \
	if [ -z "$$configurations" ]; then echo "make signoff: no configuration under signoff/"; exit 1; fi; \
	status=0; \
	for configuration in $$configurations; do \
		echo "make signoff: signoff run $$configuration"; \
		signoff run $$configuration || { echo "make signoff: $$configuration exited $$?"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build
