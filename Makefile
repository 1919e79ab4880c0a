SHELL := /bin/bash
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bootswitch cdac comparator drivers vcm_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/phomlesar.toml
MC ?= 40

.PHONY: all typ corners layout model datasheet test netlist venv clean

all: typ

include rtl/rtl.mk

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

design/cdac.sch: design/cdac_array.py
	python3 $< > $@

design/drivers.sch: design/drivers_slices.py
	python3 $< > $@

build/xschem/%.spice: design/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# eight DC levels at typical, one transient each, controller in d_cosim
typ: venv netlist rtl
	signoff sim $(CONFIG) convert --corner tt --out build/typ; status=$$?; \
	python3 -m phomlesar.typ_table build/typ/spec/convert || status=1; \
	exit $$status

corners: venv netlist rtl
	signoff sim $(CONFIG) convert --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
	@echo "corners: the mismatch runs of the CDAC and the comparator are not built yet (signoff/pending)"; exit 1

layout model datasheet:
	@echo "$@: not built yet (signoff/pending)"; exit 1

test: venv netlist rtl
	python3 -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
