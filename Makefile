# hackle-bias build and verification

PYTHON ?= python3
CONFIG := signoff/bias_distributor.toml
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all netlists ctrl mirror gmid sim test pytest signoff pending clean

all: netlists

# Generated netlists
netlists: ctrl mirror

ctrl: ip/bias_ctrl.spice

build/ctrl/bias_ctrl.syn.v: rtl/bias_ctrl.sv scripts/synth_ctrl.tcl
	yosys -q -c scripts/synth_ctrl.tcl

ip/bias_ctrl.spice: build/ctrl/bias_ctrl.syn.v scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py

mirror: scripts/mirror_netlist.py
	$(PYTHON) scripts/mirror_netlist.py

# gm/ID sizing tables
gmid:
	$(PYTHON) gmid/sweep.py

# Main bench at one corner
sim: netlists
	signoff sim $(CONFIG) function --corner $(CORNER)

# Tests and sign-off
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
