PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
CORNER ?= typ
AMP ?= 1.0
CONFIG := signoff/fromb.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlists design f3db thd psr noise cv sweep logic flow test signoff crossings clean


all: netlists

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

design:
	$(PYTHON) -m fromb.design

f3db: deps netlists extract
	signoff sim $(CONFIG) f3db --corner $(CORNER)

thd: deps netlists extract
	signoff sim $(CONFIG) thd --corner $(CORNER) --at amp=$(AMP)
	@grep -h '^THD ' build/signoff/fromb.sim.thd/spec/thd/*/command.log

psr: deps netlists extract
	signoff sim $(CONFIG) psr --corner $(CORNER) --samples 3

noise: deps netlists extract
	signoff sim $(CONFIG) noise --corner $(CORNER)
	@grep -h '^Output noise ' build/signoff/fromb.sim.noise/spec/noise/$(CORNER)/command.log

cv: deps build/netlist/fromb_capunit.spice
	$(PYTHON) scripts/cv.py --corner $(CORNER)

# fromb_ctrl: testbench around the model and reset test, then the stock flow
LOGIC_MODEL ?= model/fromb_model.sv

logic: deps
	$(PYTHON) scripts/logic.py --model $(LOGIC_MODEL)

flow: deps
	$(PYTHON) scripts/flow.py

# model THD over amplitude and supply, outside CI
sweep: deps build/netlist/fromb_capunit.spice build/netlist/fromb_ota.spice build/netlist/fromb_bias.spice
	$(PYTHON) scripts/sweep.py --corner $(CORNER)

test: deps netlists extract
	$(PYTHON) -m pytest -q tests

signoff: deps netlists extract
	signoff run $(CONFIG)

crossings: deps netlists extract
	$(PYTHON) scripts/crossings.py

# 100-sample offset run at typ, outside CI
OFFSET_JOBS ?= 2
OFFSET_OUT := build/signoff/offset-mc

.PHONY: offset-mc
offset-mc: deps netlists extract
	@status=0; \
	signoff sim $(CONFIG) offset --corner typ --samples 100 -j $(OFFSET_JOBS) --out $(OFFSET_OUT) || status=$$?; \
	$(PYTHON) scripts/offset_mc.py $(OFFSET_OUT) --samples 100 || status=1; \
	exit $$status

# xschem needs a writable ~/.xschem, and parallel runs must not share an undo file
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETLIST_DIR) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ || { echo "netlist of $* is incomplete" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build

# drawn first-integrator core: layout, extraction with merged capacitor units, picture
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
INT1_GDS := build/layout/fromb_int1_core.gds
INT1_LEF := build/lef/fromb_int1_core.lef
INT1_EXTRACTED := build/extracted/fromb_int1_core_merged.spice

.PHONY: layout extract layout-png

layout: $(INT1_GDS)

# magic reports a Tcl error and still exits 0, so the recipe checks for a fresh GDS and LEF
$(INT1_GDS): layout/fromb_int1_core.tcl
	@mkdir -p $(dir $@) $(dir $(INT1_LEF))
	rm -f $@ $(INT1_LEF)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }
	@test -s $(INT1_LEF) || { echo "magic wrote no $(INT1_LEF)" >&2; exit 1; }

extract: $(INT1_EXTRACTED)

$(INT1_EXTRACTED): $(INT1_GDS) $(NETLIST_DIR)/fromb_int1_core.spice scripts/merge_extraction.py
	signoff extract signoff/fromb_int1_core.toml fromb_int1_core -D int1_extracted= --out build/signoff/fromb_int1_core-extract
	$(PYTHON) scripts/merge_extraction.py build/extracted/fromb_int1_core.spice $@

layout-png: $(INT1_GDS)
	$(PYTHON) scripts/layout_png.py $(INT1_GDS) doc/layout.png

# fromb_ctrl as a d_cosim model for ngspice, and a short deck that runs it
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM := build/cosim/fromb_ctrl_cosim.so

.PHONY: cosim cosim-deck

cosim: $(COSIM)

cosim-deck: $(COSIM)
	ngspice -b tests/cases/fromb_ctrl_cosim.cir

# vlnggen works in the current folder, names the object after the first .v file and exits 0 on a
# Verilator error, so the recipe checks for a fresh object
$(COSIM): rtl/fromb_ctrl_cosim.v rtl/fromb_ctrl.sv
	@mkdir -p $(dir $@)
	rm -rf $@ $(dir $@)fromb_ctrl_cosim_obj_dir
	cd $(dir $@) && ngspice $(VLNGGEN) ../../rtl/fromb_ctrl_cosim.v ../../rtl/fromb_ctrl.sv
	@test -s $@ || { echo "vlnggen wrote no $@" >&2; exit 1; }
