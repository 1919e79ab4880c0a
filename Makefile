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
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MC ?= 40
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := comparator vcm_bias cdac drivers bootswitch
LAYOUTS := $(DRAWN:%=build/layout/%.mag)

.PHONY: all typ corners layout crossings steady model yield sine_power logic cases flow datasheet test netlist venv clean

all: typ

include rtl/rtl.mk

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

design/cdac.sch: design/cdac_array.py design/xschem_sheet.py
	python3 $< > $@

design/drivers.sch: design/drivers_slices.py design/xschem_sheet.py
	python3 $< > $@

build/xschem/%.spice: design/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# eight DC levels at typical, one transient each, controller in d_cosim
typ: venv netlist rtl $(LAYOUTS)
	signoff sim $(CONFIG) convert --corner tt --out build/typ; status=$$?; \
	python3 -m phomlesar.typ_table build/typ/spec/convert || status=1; \
	exit $$status

# eight DC levels at every corner, then MC mismatch samples of the comparator and the CDAC at typical
corners: venv netlist rtl $(LAYOUTS)
	status=0; \
	signoff sim $(CONFIG) convert --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/corners/convert || status=1; \
	signoff sim $(CONFIG) comp_offset --samples $(MC) --out build/corners/comp_offset || status=1; \
	signoff sim $(CONFIG) cdac_mm --samples $(MC) --out build/corners/cdac_mm || status=1; \
	exit $$status

# drawn cells, their sign-off, and the comparator benches on the extracted netlists
# each script starts from an empty cell, so its own old views go first
build/layout/%.mag: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ && test -s build/layout/$*.gds

layout: netlist $(LAYOUTS)
	status=0; \
	signoff run signoff/comparator.toml || status=1; \
	signoff run signoff/dac.toml || status=1; \
	signoff sim $(CONFIG) comp_noise comp_delay --corner tt --out build/layout/sim || status=1; \
	exit $$status

doc/%_layout.png: layout/layout_png.py build/layout/%.mag
	klayout -zz -r $< -rd gds=build/layout/$*.gds -rd png=$@

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low,ss_cold_lowrc,ff_hot_highrc
crossings: venv netlist rtl $(LAYOUTS)
	status=0; \
	signoff sim benches/crossings.toml bootswitch --corner $(CROSSINGS) --at vdiff=-1.3,1.3 --out build/crossings/boot || status=1; \
	signoff sim benches/crossings.toml comp_delay --corner $(CROSSINGS) --at vod=0.0014 --out build/crossings/delay || status=1; \
	signoff sim benches/crossings.toml topplate comp_noise powerup --corner $(CROSSINGS) --out build/crossings/rest || status=1; \
	exit $$status

# twelve conversions in a row at full scale, outside CI
steady: venv netlist rtl $(LAYOUTS)
	signoff sim benches/crossings.toml steady --corner tt,ss_cold --at vdiff=1.3024 --out build/steady

# the model at every corner with its mismatch samples, then its spectra and table in doc/
N ?= 4096
model: venv netlist $(LAYOUTS)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/model
	python3 -m phomlesar.model_report build/model/spec/model --points $(N) --out doc

# the model at every corner and the comparator offset at tt over MC mismatch samples, outside CI
# signoff sim ends with 1 on a missed sample too, so the report tells a failed run from the runs' tables
# old runs are removed first so that a run that never started is not read in its place
yield: venv netlist $(LAYOUTS)
	rm -rf build/yield build/yield_offset
	status=0; \
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples $(MC) --out build/yield || [ $$? = 1 ] || status=1; \
	signoff sim $(CONFIG) comp_offset --samples $(MC) --out build/yield_offset || [ $$? = 1 ] || status=1; \
	python3 -m phomlesar.yield_report build/yield build/yield_offset --samples $(MC) --out doc || status=1; \
	exit $$status

# power at tt averaged over a -1 dBFS sine, from the power bench at the sine's phase levels
sine_power: venv netlist rtl $(LAYOUTS)
	signoff sim $(CONFIG) power --corner tt --at vdiff=$$(python3 -m phomlesar.sine_power --levels) --out build/sine_power
	python3 -m phomlesar.sine_power build/sine_power/spec/power > build/sine_power/average.txt; status=$$?; cat build/sine_power/average.txt; exit $$status

# the controller against its reference in Icarus, and the regeneration of its cases
logic: venv rtl
	signoff sim $(CONFIG) logic --corner tt --out build/logic

cases:
	python3 -m phomlesar.controller_cases tests/cases/logic_frames.txt

# the controller through the stock OpenROAD flow, timed at the slow and fast corners
flow: venv rtl/ml_table.svh
	signoff sim $(CONFIG) flow --corner tt --out build/flow

# doc/datasheet.rst from the last signoff run of every configuration, make model, make yield and make sine_power
datasheet: venv
	python3 -m phomlesar.datasheet --out doc/datasheet.rst $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

# every configuration in signoff/ is run, even after one has failed
test: venv netlist rtl $(LAYOUTS)
	python3 -m pytest -q tests
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
