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

.PHONY: all deps netlists design f3db thd psr noise cv test signoff crossings clean

all: netlists

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

design:
	$(PYTHON) -m fromb.design

f3db: deps netlists
	signoff sim $(CONFIG) f3db --corner $(CORNER)

thd: deps netlists
	signoff sim $(CONFIG) thd --corner $(CORNER) --at amp=$(AMP)

psr: deps netlists
	signoff sim $(CONFIG) psr --corner $(CORNER) --samples 3

noise: deps netlists
	signoff sim $(CONFIG) noise --corner $(CORNER)

cv: deps build/netlist/fromb_capunit.spice
	$(PYTHON) scripts/cv.py --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists
	signoff run $(CONFIG)

crossings: deps netlists
	$(PYTHON) scripts/crossings.py

# 100-sample offset run at typ, outside CI
OFFSET_JOBS ?= 2
OFFSET_OUT := build/signoff/offset-mc

.PHONY: offset-mc
offset-mc: deps netlists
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
