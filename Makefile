# sahel-gmid

KIT ?= sky130
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
LAYOUT := build/layout/$(KIT)
SAHEL := $(PY) -m sahel_gmid.cli

.PHONY: design venv netlist layout guard-ring test signoff clean

design: venv netlist layout

# Make the virtual environment

# The venv sees the system site packages, because the klayout module that
# the kits' own scripts use lives there on the tool machines.
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlist: venv
	$(SAHEL) quad --kit $(KIT)

layout: venv
	$(SAHEL) quad --kit $(KIT) --no-netlist --layout-dir $(LAYOUT)

# Check both rings before failing
guard-ring: venv
	status=0; \
	$(PY) rules/guard_ring.py $(LAYOUT)/cfia_quad_n.gds cfia_quad_n:p || status=1; \
	$(PY) rules/guard_ring.py $(LAYOUT)/cfia_quad_p.gds cfia_quad_p:n || status=1; \
	exit $$status

test: venv
	$(PY) -m pytest -v

signoff:
	signoff run signoff/cfia_sky130.toml
	signoff run signoff/cfia_sg13g2.toml

clean:
	rm -rf build
