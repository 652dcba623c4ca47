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

# set-up: the package and its test runner (gdstk, numpy, pytest) from the registry
setup: $(BUILD)/.setup
$(BUILD)/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p $(BUILD) && touch $@

# drawing: GDS, LEF, CDL and Verilog of every cell, the site and technology LEF
# No Liberty and no extraction, so that a fault's copy rebuilds in seconds.
gds: setup
	$(KS) cell all --rules $(RULES) -o $(BUILD)/cells
	$(KS) techlef --rules $(RULES) -o $(BUILD)/cells

# committed views
# lef/ and verilog/ come from a fresh drawing; signoff's rebuilt check compares them with build/
# on every run.
views: gds
	cp $(BUILD)/cells/ks_*.lef lef/
	cp $(BUILD)/cells/*.v verilog/

# extraction: the netlists that characterisation and signoff simulate
extract: gds
	signoff extract signoff/kslib.toml $(CELLS)

# Liberty: one fragment a static cell and corner, then the two files and the Verilog views
# The fragments run under make -j, one ngspice thread and one run folder each. The Verilog
# views come last because their specify blocks read the new files. CI never runs this target.
lib: gds
	$(MAKE) -j$(NPROC) frags
	$(KS) lib --corner $(subst $(space),$(comma),$(CORNERS)) -o $(BUILD)/lib
	$(MAKE) views

frags: $(FRAGS)

$(BUILD)/lib/%.lbg: FORCE
	$(KS) char $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -o $(BUILD)/lib

FORCE:

# tests: drawing, pytest, then signoff with its open items listed
test: setup
	$(MAKE) gds
	$(PYTHON) -m pytest -q
	signoff run signoff/kslib.toml; status=$$?; \
	  echo; echo "signoff/pending (open items):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	  exit $$status

clean:
	rm -rf $(BUILD)
