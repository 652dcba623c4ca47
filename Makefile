# ------------------------------------------------------------------------------------------
# Makefile   kslib: set-up, drawing, Liberty and tests
# ------------------------------------------------------------------------------------------
PYTHON  ?= python3
RULES   := rules/t16.py
BUILD   := build
KS      := PYTHONPATH=src $(PYTHON) -m kappa_slice.cli
NPROC   := $(shell nproc)
CORNERS := tt ss
CELLS    = $(shell $(KS) cells)
STATIC   = $(shell $(KS) cells --static)
FRAGS    = $(foreach c,$(CORNERS),$(foreach n,$(STATIC),$(BUILD)/lib/$(c)/$(n).lbg))
comma   := ,
space   := $(subst ,, )

.PHONY: all setup gds views extract lib frags test clean FORCE

all: setup gds lib

# The package and its test runner, from the registry (gdstk, numpy, pytest).
setup: $(BUILD)/.setup
$(BUILD)/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p $(BUILD) && touch $@

# Draw only: GDS, LEF, CDL and Verilog of every cell, and the site and technology LEF.
# No Liberty and no extraction, so a fault's copy rebuilds in seconds (design review F1, F12).
gds: setup
	$(KS) cell all --rules $(RULES) -o $(BUILD)/cells
	$(KS) techlef --rules $(RULES) -o $(BUILD)/cells

# The committed small views (lef/, verilog/) from a fresh drawing; signoff's rebuilt check
# compares them with build/ on every run.
views: gds
	cp $(BUILD)/cells/ks_*.lef lef/
	cp $(BUILD)/cells/*.v verilog/

# Magic extraction of every cell, the netlists that characterisation and signoff simulate.
extract: gds
	signoff extract signoff/kslib.toml $(CELLS)

# Liberty, lib/kslib__tt_025C_1v80.lib and lib/kslib__ss_100C_1v60.lib: one fragment a static
# cell and corner, `make -j` over them (one ngspice session an arc, one thread, one run folder a fragment),
# then the files, then the Verilog views whose specify blocks read them. CI never runs this (F11).
lib: gds
	$(MAKE) -j$(NPROC) frags
	$(KS) lib --corner $(subst $(space),$(comma),$(CORNERS)) -o $(BUILD)/lib
	$(MAKE) views

frags: $(FRAGS)

$(BUILD)/lib/%.lbg: FORCE
	$(KS) char $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -o $(BUILD)/lib

FORCE:

test: setup
	$(MAKE) gds
	$(PYTHON) -m pytest -q
	signoff run signoff/kslib.toml; status=$$?; \
	  echo; echo "signoff/pending (open items):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	  exit $$status

clean:
	rm -rf $(BUILD)
