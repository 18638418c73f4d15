# sahel-gmid

KIT ?= sky130
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
GENERATOR_VENV := .venv-gen
LAYOUT := build/layout/$(KIT)
SAHEL := $(PY) -m sahel_gmid.cli

.PHONY: design venv generator-venv lut size check netlist layout guard-ring test signoff clean

# Size and check the design points only on the default grids. Small grids
# (CI) lack corners of the specification, so they keep the committed points.
SIZING := $(if $(LUT_GRIDS),,size check)

design: venv generator-venv lut $(SIZING) netlist layout

# Make the virtual environment

# The venv sees the system site packages, because the klayout module that
# the kits' own scripts use lives there on the tool machines.
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Make the generator venv

# Hdl21 and the kits' Hdl21 packages pin their own dependencies, so the
# generators run in a venv of their own, pinned in generators/requirements.txt.
generator-venv: $(GENERATOR_VENV)/.installed

$(GENERATOR_VENV)/.installed: generators/requirements.txt
	$(PYTHON) -m venv $(GENERATOR_VENV)
	$(GENERATOR_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r generators/requirements.txt
	touch $@

# Build the lookup tables of both kits on their default grids. CI sets
# LUT_GRIDS to a file name with {kit} in it, to build smaller tables.
LUT_GRIDS ?=
lut_grid = $(if $(LUT_GRIDS),--grid $(subst {kit},$(1),$(LUT_GRIDS)))

lut: venv
	$(SAHEL) lut --kit sky130 $(call lut_grid,sky130)
	$(SAHEL) lut --kit sg13g2 $(call lut_grid,sg13g2)

# Size both kits. SG13G2's rows are all stretch rows in the first release,
# so it is sized to the rows that bind on SKY130.
size: venv
	$(SAHEL) size --kit sky130
	$(SAHEL) size --kit sg13g2 --binding-from signoff/cfia_sky130.limits.toml

# Hold each kind of predicted figure to ngspice on the schematic at tt
check: venv
	$(SAHEL) check --kit sky130
	$(SAHEL) check --kit sg13g2

# Write the generated netlists of both kits
netlist: venv generator-venv
	$(SAHEL) netlist --kit sky130
	$(SAHEL) netlist --kit sg13g2

layout: venv
	$(SAHEL) layout --kit $(KIT) --out $(LAYOUT)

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
