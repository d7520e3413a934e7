# AMPEL build

PYTHON ?= python3
AMPEL = $(PYTHON) -m ampel.cli
CORNER ?= tt_tt_025C_1v80_3v30
SAMPLE_CELLS = sky130_fd_io__top_xres4v2 sky130_fd_io__top_gpiov2
WHOLE_PADS = sky130_fd_io__top_xres4v2 sky130_fd_io__top_gpiov2 sky130_fd_io__top_gpio_ovtv2
INSTALLED = build/.installed

.PHONY: sample samples views test checks checks-whole checks-between checks-padded roundtrip signoff clean install

# install the package and its test extra, again whenever a source or data file changes
SOURCES := pyproject.toml signoff/pending $(shell find ampel pads decks spec sta -type f -not -name '*.pyc' 2>/dev/null)
$(INSTALLED): $(SOURCES)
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

# own checks on the sample, one stream per pad and one for the checks on the
# whole-pad libraries, two at a time; each stream's log prints when it ends
PAD_CHECKS = raw static hand sta-leakage arcs
CHECK_STREAMS = $(SAMPLE_CELLS:%=checks-%) checks-whole checks-between checks-padded
checks: $(INSTALLED)
	@$(MAKE) --no-print-directory -j2 $(CHECK_STREAMS)

checks-%: $(INSTALLED)
	@mkdir -p build/checks
	@status=0; for check in $(PAD_CHECKS); do \
	  $(AMPEL) check $$check $* --corner $(CORNER) || { status=1; break; }; \
	done > build/checks/$*.log 2>&1; cat build/checks/$*.log; exit $$status

checks-whole: $(INSTALLED)
	@mkdir -p build/checks
	@{ $(AMPEL) check miss-rows \
	  && $(AMPEL) check receiver sky130_fd_io__top_gpiov2 --corner $(CORNER) \
	    --library lib/sky130_fd_io__top_gpiov2_$(CORNER).lib \
	  && $(AMPEL) check sta-power sky130_fd_io__top_gpiov2 --corner $(CORNER) \
	    --library lib/sky130_fd_io__top_gpiov2_$(CORNER).lib \
	  && $(AMPEL) compare kit build/lib/$(CORNER)/ampel_pads_$(CORNER).lib --cell sky130_fd_io__top_xres4v2 \
	    --corner $(CORNER) \
	  && $(AMPEL) compare kit build/lib/$(CORNER)/ampel_pads_$(CORNER).lib --cell sky130_fd_io__top_gpiov2 \
	    --corner $(CORNER) \
	  && $(AMPEL) compare kit lib/sky130_fd_io__top_xres4v2_$(CORNER).lib --cell sky130_fd_io__top_xres4v2 \
	    --corner $(CORNER) -o build/compare/whole \
	  && $(AMPEL) compare kit lib/sky130_fd_io__top_gpiov2_$(CORNER).lib --cell sky130_fd_io__top_gpiov2 \
	    --corner $(CORNER) -o build/compare/whole \
	  && $(AMPEL) check arcs sky130_fd_io__top_gpio_ovtv2 --corner $(CORNER) \
	    --library lib/sky130_fd_io__top_gpio_ovtv2_$(CORNER).lib \
	  && $(AMPEL) check capacitance sky130_fd_io__top_gpio_ovtv2 --corner $(CORNER) --pin PAD \
	    --library lib/sky130_fd_io__top_gpio_ovtv2_$(CORNER).lib \
	  && $(AMPEL) check receiver sky130_fd_io__top_gpio_ovtv2 --corner $(CORNER) \
	    --library lib/sky130_fd_io__top_gpio_ovtv2_$(CORNER).lib \
	  && $(AMPEL) compare kit lib/sky130_fd_io__top_gpio_ovtv2_$(CORNER).lib --cell sky130_fd_io__top_gpio_ovtv2 \
	    --corner $(CORNER) -o build/compare/whole \
	  && for cell in $(WHOLE_PADS); do \
	    $(AMPEL) check settled $$cell --corner $(CORNER) --library lib/$${cell}_$(CORNER).lib || exit 1; \
	  done \
	  && for pin in EN_VDDIO_SIG_H ENABLE_VDDIO DISABLE_PULLUP_H INP_SEL_H; do \
	    $(AMPEL) check side-states sky130_fd_io__top_xres4v2 --corner $(CORNER) --related $$pin \
	      --library lib/sky130_fd_io__top_xres4v2_$(CORNER).lib || exit 1; \
	  done; \
	} > build/checks/whole.log 2>&1; status=$$?; cat build/checks/whole.log; exit $$status

# gpiov2's PAD to IN and IN_H between the sample's cut grid points, which signoff cannot drive,
# OUT to PAD at the two points where signoff reads PAD's own capacitance twice, and the whole
# library's OUT to PAD at 0.01 ns into 4.369 pF, where fall_transition bends, and the whole xres4v2
# library's INP_SEL_H arcs, which the CI sample leaves out
SAMPLE_LIB = build/lib/$(CORNER)/ampel_pads_$(CORNER).lib
checks-between: $(INSTALLED)
	@mkdir -p build/checks
	@{ $(AMPEL) check between sky130_fd_io__top_gpiov2 --corner $(CORNER) --pair PAD-IN --library $(SAMPLE_LIB) \
	  && $(AMPEL) check between sky130_fd_io__top_gpiov2 --corner $(CORNER) --pair OUT-PAD \
	    --at 0.01,0.679694 --at 1.13,1.9807775 --library $(SAMPLE_LIB) \
	  && $(AMPEL) check between sky130_fd_io__top_gpiov2 --corner $(CORNER) --pair OUT-PAD --at 0.01,4.369 \
	    --library lib/sky130_fd_io__top_gpiov2_$(CORNER).lib \
	  && $(AMPEL) check between sky130_fd_io__top_xres4v2 --corner $(CORNER) --pair INP_SEL_H-XRES_H_N \
	    --library lib/sky130_fd_io__top_xres4v2_$(CORNER).lib; \
	} > build/checks/between.log 2>&1; status=$$?; cat build/checks/between.log; exit $$status

# a kit-style padded netlist (tests/cases/padded_top.v) in Yosys and OpenSTA, against the sample's
# library and against the whole-pad libraries, and gpio_ovtv2's own (tests/cases/padded_ovtv2.v)
checks-padded: $(INSTALLED)
	@$(PYTHON) tests/padded_netlist.py build/lib/$(CORNER)/ampel_pads_$(CORNER).lib \
	  && $(PYTHON) tests/padded_netlist.py $(WHOLE_PADS:%=lib/%_$(CORNER).lib) \
	  && $(PYTHON) tests/padded_netlist.py --netlist tests/cases/padded_ovtv2.v \
	    lib/sky130_fd_io__top_gpio_ovtv2_$(CORNER).lib

# committed Liberty samples: the CI sample's merged library and each whole pad at the corner
lib/ampel_pads_sample_$(CORNER).lib: sample
	{ echo "/* Generated by make $@ from the CI sample's merged library */"; \
	  tail -n +2 build/lib/$(CORNER)/ampel_pads_$(CORNER).lib; } > $@

lib/%_$(CORNER).lib: $(INSTALLED)
	$(AMPEL) characterise $* --corner $(CORNER) --output build/whole/$(@F)
	{ echo "/* Generated by make $@ from ngspice runs of the whole pad */"; tail -n +2 build/whole/$(@F); } > $@

# signoff's Verilog views, from the kit's blackbox module and a committed library: the sample's in
# verilog/ for signoff/sample.toml, each whole pad's in verilog/whole/ for signoff/pads.toml
views: lib/ampel_pads_sample_$(CORNER).lib $(WHOLE_PADS:%=lib/%_$(CORNER).lib)
	$(AMPEL) verilog $(SAMPLE_CELLS) --library lib/ampel_pads_sample_$(CORNER).lib
	@for cell in $(WHOLE_PADS); do \
	  $(AMPEL) verilog $$cell --library lib/$${cell}_$(CORNER).lib -o verilog/whole || exit 1; \
	done

samples: lib/ampel_pads_sample_$(CORNER).lib $(WHOLE_PADS:%=lib/%_$(CORNER).lib) views

signoff:
	signoff run signoff/sample.toml

clean:
	rm -rf build/cells build/lib build/results build/runs build/roundtrip build/signoff build/whole build/checks
