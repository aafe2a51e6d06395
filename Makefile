# echolattice make targets

KIT ?= sky130A
VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/.installed

# Blocks built by make all
OTA_KITS = sky130A
SOS_KITS = sky130A

.PHONY: all ota sos ota-char test signoff clean venv

all: $(addprefix ota-,$(OTA_KITS)) $(addprefix sos-,$(SOS_KITS))

ota: ota-$(KIT)

ota-%: venv
	$(PYTHON) -m echolattice build ota --kit $*

# Export the section netlist; its layout is not drawn yet
sos: sos-$(KIT)

sos-%: venv
	$(PYTHON) -m echolattice build sos --kit $*

# Create the virtual environment
# Keep the system site packages so that the installed klayout and numpy stay in use.
$(VENV)/bin/python:
	python3 -m venv --system-site-packages $(VENV)

$(INSTALLED): $(VENV)/bin/python pyproject.toml
	$(VENV)/bin/python -m pip install --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(INSTALLED)

# Run the unit tests
# Treat pytest's exit 5 as a failure, because it means that no test ran.
test: venv
	$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest ran no test"; exit 1; fi; \
	exit $$status

# Characterise the OTA on its extracted netlist at every locked corner
ota-char: ota-sky130A
	signoff sim signoff/sos_sky130.toml ota_transfer op_margin coupling_ac --out build/char/wlr_ota

signoff: all
	bash scripts/signoff_all.sh

clean:
	rm -rf build
