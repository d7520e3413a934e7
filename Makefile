# AMPEL build

PYTHON ?= python3
AMPEL = $(PYTHON) -m ampel.cli
CORNER ?= tt_tt_025C_1v80_3v30
SAMPLE_CELLS = sky130_fd_io__top_xres4v2
INSTALLED = build/.installed

.PHONY: sample test checks roundtrip signoff clean install

# install the package and its test extra once
$(INSTALLED):
	$(PYTHON) -m pip install --quiet ".[test]"
	mkdir -p build && touch $@

install: $(INSTALLED)

# CI sample: characterise each sample pad, then merge the cells into the corner's library
sample: $(INSTALLED)
	@for cell in $(SAMPLE_CELLS); do \
	  echo "== characterise $$cell at $(CORNER)"; \
	  $(AMPEL) characterise $$cell --corner $(CORNER) --sample || exit 1; \
	done
	$(AMPEL) merge $(SAMPLE_CELLS:%=build/cells/$(CORNER)/%.lib) -o build/lib/$(CORNER)/ampel_pads_$(CORNER).lib

# round trip of every kit sky130_fd_io Liberty, then liberty-parser on each copy
roundtrip: $(INSTALLED)
	$(AMPEL) roundtrip
	$(PYTHON) tests/peer_check.py build/roundtrip

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# own checks on the sample
checks: $(INSTALLED)
	@for cell in $(SAMPLE_CELLS); do \
	  $(AMPEL) check raw $$cell --corner $(CORNER) || exit 1; \
	  $(AMPEL) check static $$cell --corner $(CORNER) || exit 1; \
	  $(AMPEL) check hand $$cell --corner $(CORNER) || exit 1; \
	done

signoff:
	signoff run signoff/sample.toml

clean:
	rm -rf build/cells build/lib build/results build/runs build/roundtrip build/signoff
