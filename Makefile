# kslib: standard cells for SKY130 drawn by kappa-slice from the rule table rules/t16.py.
#   make        install the package and draw every cell built so far (GDS, LEF, CDL, Verilog)
#   make test   pytest, `make gds`, `signoff run signoff/kslib.toml`, then signoff/pending
PYTHON ?= python3
RULES  := rules/t16.py
BUILD  := build
KS     := PYTHONPATH=src $(PYTHON) -m kappa_slice.cli

.PHONY: all setup gds views test clean

all: setup gds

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

test: setup
	$(PYTHON) -m pytest -q
	$(MAKE) gds
	signoff run signoff/kslib.toml; status=$$?; \
	  echo; echo "signoff/pending (open items):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	  exit $$status

clean:
	rm -rf $(BUILD)
