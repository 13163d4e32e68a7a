KIT ?= sky130
PYTHON ?= .venv/bin/python

SHORT := $(if $(filter ihp-sg13g2,$(KIT)),sg13g2,$(if $(filter sky130,$(KIT)),sky130,$(error unknown kit '$(KIT)', the kits are sky130 and ihp-sg13g2)))

# pip keeps its cache under build, so an empty or read-only HOME still installs
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache

.PHONY: all venv lut bench-lut bench-evaluator bench-size schematic netlist layout roles check-rules check-bins check-saturation check-held signoff test clean

all: venv netlist layout signoff

venv:
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"

LUT_JOBS ?= 2
BENCH_JOBS ?= $(shell nproc)
LUT_VBS := --vbs=-0.4:0.4 --vbs-step 0.05
LUT := $(PYTHON) -m lofvf.cli lut

# sky130's table lengths sit inside its model bins, clear of the edges at 0.15, 0.18, 0.25, 0.35, 0.5, 1, 1.5, 2 and 4 um
lut:
	$(LUT) --kit sky130 --dev pfet_01v8_lvt --L 0.36,0.55,1.1,2.1,3 $(LUT_VBS) --jobs $(LUT_JOBS)
	$(LUT) --kit sky130 --dev nfet_01v8_lvt --L 0.55,1.1,2.1,3 $(LUT_VBS) --jobs $(LUT_JOBS)
	$(LUT) --kit sky130 --dev nfet_01v8 --L 0.16,0.3,0.55,1.1,2.1 $(LUT_VBS) --jobs $(LUT_JOBS)
	$(LUT) --kit ihp-sg13g2 --dev sg13_lv_pmos --L 0.13,0.3,0.5,1 $(LUT_VBS) --jobs $(LUT_JOBS)
	$(LUT) --kit ihp-sg13g2 --dev sg13_lv_nmos --L 0.13,0.3,0.5,1 $(LUT_VBS) --jobs $(LUT_JOBS)

bench-lut:
	$(PYTHON) -m lofvf.timing.bench_lut runs/lut.md 1,$(BENCH_JOBS) -- $(LUT) --kit sky130 --dev pfet_01v8_lvt --L 0.36,0.55,1.1 --vbs=-0.3:0.3

bench-evaluator:
	$(PYTHON) -m lofvf.timing.bench_evaluator signoff/fvf_$(SHORT).toml --kit $(KIT) --corner tt_low --corner ss_hot --candidates 5 --jobs 2 --record runs/evaluator_$(SHORT).md

# the schematic from the sizes that lofvf size wrote; make_schematic.py without --sizes gives the hand-sized first cut
schematic:
	$(PYTHON) design/$(SHORT)/make_schematic.py --sizes design/$(SHORT)/sizes.toml design/$(SHORT)/fvf_follower.sch

netlist:
	mkdir -p build/netlist/$(SHORT) $(HOME)/.xschem
	cd design/$(SHORT) && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist/$(SHORT) -N fvf_follower.spice fvf_follower.sch

layout:
	$(PYTHON) -m lofvf.cli layout --kit $(KIT)

# the saturation check's roles, from the spec's groups
roles:
	$(PYTHON) -m lofvf.spec.sizing_spec specs/fvf_follower.toml --kit $(KIT) --roles design/$(SHORT)/roles.toml

# a copied project may come without its venv, and the machine's python has klayout too
check-rules:
	$(if $(wildcard $(PYTHON)),$(PYTHON),$${PYTHON_EXE:?neither $(PYTHON) nor PYTHON_EXE is there}) rules/guard_ring.py build/gds/$(SHORT)/fvf_follower.gds

# every MOS length and finger width of the schematic netlist clear of the kit's model bin edges
check-bins:
	$(PYTHON) -m lofvf.kit.bins build/netlist/$(SHORT)/fvf_follower.spice --kit $(KIT)

check-saturation:
	$(PYTHON) -m lofvf.checks.saturation signoff/fvf_$(SHORT).toml --kit $(KIT)

# fewer simulations at once than cores, so that other runs can share the machine
BENCH_SIZE_JOBS ?= $(shell echo $$(( $$(nproc) > 2 ? $$(nproc) - 2 : 1 )))

bench-size:
	$(PYTHON) -m lofvf.timing.bench_size specs/fvf_follower.toml --kit $(KIT) --jobs $(BENCH_SIZE_JOBS) --record runs/size_bench.md

check-held:
	$(PYTHON) -m lofvf.checks.held signoff/fvf_$(SHORT).toml --kit $(KIT)

signoff:
	$(PYTHON) -m lofvf.cli signoff --kit $(KIT)

test:
	$(PYTHON) -m pytest -q -n "$$(nproc)" tests

clean:
	rm -rf build
