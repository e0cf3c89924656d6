# gunwale-cells: build, check and sign off bridge_input.
#   make signoff   the main job: tile, then `signoff run`; its last line is the verdict
#   make test      the tests, the pending list, then the full `signoff run` with its faults
# Every signoff target calls `signoff` and returns its status; none reads or rewrites its output.

BLOCK   ?= bridge_input
CONFIG  := signoff/$(BLOCK).toml
VENV    := .venv
PY      := $(VENV)/bin/python
KIT     := $(PDK_ROOT)/ihp-sg13g2
RUNS    ?= 40
VDD     ?= 1.08
BENCHES ?= ron

export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export OMP_NUM_THREADS := 1

.PHONY: all tile drc lvs pex mc signoff test venv kit clean ringcheck clockgen osdi isoextract isolvs

all: tile

kit:
	@test -n "$(PDK_ROOT)" && test -d "$(KIT)" || { echo "PDK_ROOT must name the folder that holds ihp-sg13g2"; exit 1; }

$(PY): pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $(PY)

venv: $(PY)

# layout and generated views of every cell of the block, into build/, and the
# project's own extraction of the cells that hold the kit's isolbox.
# KLayout gets its own temporary folder: the kit's PCell loader writes and deletes <temp>/<module>_pre.py
tile: kit
	t=$$(mktemp -d) && TMPDIR=$$t PYTHONPATH=. klayout -zz -r scripts/tile.py -rd block=$(BLOCK); \
	  st=$$?; test -z "$$t" || rm -rf "$$t"; exit $$st
	@$(MAKE) --no-print-directory isoextract

# cells that hold the kit's isolbox, which Magic does not extract: their netlist for
# signoff's pex (`extracted` in the configuration) is Magic's devices and wiring with
# each isolbox taken from the drawing (gunwale.isoextract); .venv when present, else $(PYTHON_EXE)
ISO_CELLS ?= hv_switch input_chopper

isoextract:
	@py=$(PY); test -x "$$py" || py="$(PYTHON_EXE)"; \
	test -n "$$py" || { echo "isoextract: no Python: neither $(PY) nor PYTHON_EXE"; exit 1; }; \
	mkdir -p build/isoextract; \
	for c in $(ISO_CELLS); do \
	  PYTHONPATH=. $$py -m gunwale.isoextract extract build/gds/$$c.gds $$c build/isoextract/$$c.spice || exit 1; \
	done

# the smallest own check beside signoff's LVS, which cannot read a schematic that lists
# the isolbox (signoff/pending): Magic and Netgen on each such cell, the isolbox included
isolvs: tile
	@py=$(PY); test -x "$$py" || py="$(PYTHON_EXE)"; \
	st=0; for c in $(ISO_CELLS); do \
	  PYTHONPATH=. $$py -m gunwale.isoextract lvs build/gds/$$c.gds $$c build/netlists/$$c.spice || st=1; \
	done; exit $$st

drc: tile
	signoff run $(CONFIG) --only drc

lvs: tile
	signoff run $(CONFIG) --only lvs

pex: tile
	signoff run $(CONFIG) --only pex

# each bench with RUNS mismatch samples at VDD
mc: tile osdi clockgen
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --samples $(RUNS) --at vdd=$(VDD) || exit 1; done

# the amplifier around the block, a Verilog-A model compiled by OpenVAF for ngspice
osdi: build/osdi/ccia_amp.osdi
build/osdi/ccia_amp.osdi: benches/models/ccia_amp.va
	mkdir -p build/osdi
	openvaf benches/models/ccia_amp.va -o $@

# the benches' clock generator: Verilog run in ngspice through d_cosim, built by
# Verilator with ngspice's vlnggen script (which exits 0 even when Verilator fails)
clockgen: build/clockgen/clockgen.so
build/clockgen/clockgen.so: benches/clockgen/clockgen.v benches/clockgen/.spiceinit
	rm -rf build/clockgen && mkdir -p build/clockgen
	cd build/clockgen && ngspice vlnggen $(CURDIR)/benches/clockgen/clockgen.v </dev/null >vlnggen.log 2>&1; \
	  test -f clockgen.so || { tail -20 vlnggen.log; echo "make clockgen: vlnggen left no clockgen.so"; exit 1; }
	cp benches/clockgen/.spiceinit build/clockgen/

# cells that hold hv devices, MIM arrays or rppd strings (design review R10); the top cell joins once drawn.
# The lv pairs and mirrors hold neither, and the checker refuses such a cell
RING_CELLS ?= hv_switch input_chopper lib_hv_switch_pmos input_caps lib_cap_array lib_cap_array_cdac lib_guard_ring lib_shielded_route lib_mirror_hvp_1to1 lib_rdivider

# the ring checker on each listed cell; .venv when present, else $(PYTHON_EXE), which has
# klayout.db (signoff runs `make tile` and `make ringcheck` in a copy without .venv)
ringcheck: tile
	@py=$(PY); test -x "$$py" || py="$(PYTHON_EXE)"; \
	test -n "$$py" || { echo "ringcheck: no Python: neither $(PY) nor PYTHON_EXE"; exit 1; }; \
	st=0; for c in $(RING_CELLS); do \
	  PYTHONPATH=. $$py -m gunwale.ringcheck build/gds/$$c.gds $$c || st=1; \
	done; exit $$st

signoff: $(PY) tile osdi clockgen
	signoff run $(CONFIG)

test: $(PY) tile osdi clockgen
	PYTHONPATH=. $(PY) -m pytest -q
	@echo "--- signoff/pending: what is not met yet ---"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
