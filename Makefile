# Epitas flow: tables, sizing, netlists, layout scripts, GDS and sign-off
PYTHON_SYSTEM ?= python3
VENV := .venv
PY := $(VENV)/bin/python
EPITAS := $(PY) -m epitas.cli
SPEC ?= spec/cfd.yaml
# parallel ngspice runs of gmid and characterise; empty leaves each its own default
JOBS ?=
CELLS := cfd_comparator cfd_follower cfd_diffamp cfd_attenuator cfd_filter cfd_zcd cfd_bias cfd_pulse_shaper
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the Python that has the klayout module
PYTHON_EXE ?= python3

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHON_EXE

.PHONY: all venv gmid size netlist cells layout gds picture test check-layout signoff check characterise crossing clean FORCE

all: gds

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

gmid: build/gmid/.built
build/gmid/.built: $(VENV)/.installed epitas/gmid.py signoff/cfd.limits.toml
	$(EPITAS) --spec $(SPEC) gmid $(if $(JOBS),--jobs $(JOBS))
	touch $@

# The stamp names the spec file and its content. It is rewritten only when either differs from
# the last sizing, so a change of SPEC redoes the sizing whatever the files' dates.
build/sizing/spec.stamp: FORCE
	@mkdir -p $(@D)
	@hash=$$(sha256sum $(SPEC)) || exit 1; \
	  echo "$(abspath $(SPEC)) $${hash%% *}" > $@.new; \
	  if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

size: build/sizing/cfd.json
build/sizing/cfd.json: build/gmid/.built build/sizing/spec.stamp $(wildcard epitas/sizing/*.py) epitas/operating_point.py $(wildcard templates/*.spice.j2)
	$(EPITAS) --spec $(SPEC) size

# build/cells is what signoff compares with the committed cells/
netlist: build/sizing/cfd.json
	$(EPITAS) --spec $(SPEC) netlist --out build/cells

# refresh the committed netlists after a sizing change
cells: netlist
	cp build/cells/*.spice cells/

layout: build/sizing/cfd.json
	$(EPITAS) --spec $(SPEC) layout --out build/layout

gds: netlist layout
	mkdir -p build/gds
	for cell in $(CELLS); do \
	  rm -f build/gds/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/$$cell.tcl < /dev/null > build/layout/$$cell.magic.log 2>&1 \
	    || { tail -n 30 build/layout/$$cell.magic.log; exit 1; }; \
	  ! grep -iw error build/layout/$$cell.magic.log \
	    || { echo "magic reported an error for $$cell (build/layout/$$cell.magic.log)"; exit 1; }; \
	  test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; tail -n 30 build/layout/$$cell.magic.log; exit 1; }; \
	  $(PYTHON_EXE) layout/extblock.py build/gds/$$cell.gds || exit 1; \
	done

# not part of check: the picture in doc/ is refreshed after a layout change
picture: gds
	for cell in $(CELLS); do $(PYTHON_EXE) layout/picture.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

test: gds
	$(PY) -m pytest -q

signoff: gds
	signoff run signoff/cfd.toml

characterise: gds
	$(EPITAS) --spec $(SPEC) characterise $(if $(JOBS),--jobs $(JOBS))

# no prerequisites: the crossing_formula_swap fault runs it in a copy whose tables are built
crossing:
	$(EPITAS) --spec $(SPEC) crossing

# no prerequisites: the guard_ring_gap fault runs it in a copy right after make gds
check-layout:
	$(PYTHON_EXE) rules/layout_rules.py rules/cfd.toml $(CELLS:%=build/gds/%.gds)

check: test check-layout signoff

clean:
	rm -rf build
