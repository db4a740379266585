PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# Yosys's abc hangs under a long TMPDIR.
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

CROSSING_CORNERS := ss,ff_hot_low,ss_cold_high,ss_passives_best,ff_passives_worst
CROSSING_BENCHES := sampler array decision startup convert

.PHONY: all logic layout extracted layout-picture test test-tcl signoff convert power crossings clean

all: logic layout extracted

logic: build/tolsar_logic.spice

build/tolsar_logic.v: rtl/tolsar_logic.sv scripts/synth.tcl
	@mkdir -p build
	yosys -q -l build/synth.log -c scripts/synth.tcl

build/tolsar_logic.spice: build/tolsar_logic.v scripts/netlist.tcl
	tclsh scripts/netlist.tcl build/tolsar_logic.v $@

# The core is drawn by Magic in an empty folder, since the script refuses cells
# left over from an earlier run, and Magic itself ends with status 0 on a script error.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/tolsar_core.gds

CORE_SCHEMATIC := ip/tolsar_core.spice ip/tolsar_bias.spice ip/tolsar_comparator.spice

# The layout script reads its device sizes from the schematic.
build/layout/tolsar_core.gds: scripts/layout.tcl scripts/gds.tcl $(CORE_SCHEMATIC)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../scripts/layout.tcl < /dev/null > magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || ! test -s $@; then \
		grep -B2 -A2 "^Error" build/layout/magic.log; echo "layout script failed: build/layout/magic.log"; rm -f $@; exit 1; fi

# Magic's extraction rules for this kit hold no well capacitance, so the core is
# simulated as its extraction with the input pair's n-well junction added.
extracted: build/extracted/tolsar_core_well.spice

build/extracted/tolsar_core_well.spice: build/layout/tolsar_core.gds scripts/well.tcl $(CORE_SCHEMATIC)
	signoff extract signoff/extract/tolsar_core.toml tolsar_core
	tclsh scripts/well.tcl build/extracted/tolsar_core.spice build/layout/tolsar_core_well.txt $@

# Outside CI: the committed picture of the core's layout.
layout-picture: layout
	@command -v magick >/dev/null || apt-get install -y -qq imagemagick
	tclsh scripts/layout_svg.tcl build/layout/tolsar_core.gds tolsar_core build/layout/tolsar_core.svg
	magick build/layout/tolsar_core.svg -resize 480x -colors 32 -strip PNG8:doc/tolsar_core_layout.png

test: test-tcl signoff

test-tcl:
	tclsh tests/all.tcl

signoff: logic layout extracted
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

convert: logic layout extracted
	signoff sim signoff/tolsar.toml convert --corner tt

# Outside CI: the convert bench at tt with each block's supply pins metered, for the
# README's power by block.
power: logic layout extracted
	signoff sim signoff/records/power.toml power --corner tt --out build/power

# Outside CI: each block's shortest bench, and the whole converter, at the crossings.
crossings: logic layout extracted
	@mkdir -p build/crossings
	$(MAKE) -j $(JOBS) $(CROSSING_BENCHES:%=build/crossings/%.txt)
	tclsh scripts/crossings.tcl doc/crossings.rst $(CROSSING_BENCHES:%=build/signoff/crossings.sim.%/spec/values.csv) \
		$(CROSSING_BENCHES:%=build/crossings/%.txt)

# A row missed at a crossing is a result to record, so the exit status goes into the file.
build/crossings/%.txt: FORCE
	signoff sim signoff/crossings/crossings.toml $* --corner $(CROSSING_CORNERS) > $@.part 2>&1 \
		|| echo "signoff sim ended with status $$?" >> $@.part
	mv $@.part $@

FORCE:

# Outside CI: long records on the model and the datasheet's pictures.
RECORD_DRAWS ?= 50
MODEL_RUNS := $(foreach corner,tt ss ff,build/records/model_$(corner))
LINEARITY_RUNS := $(foreach corner,tt ss ff,build/records/linearity_$(corner))
CONVERT_RUNS ?= build/convert_tt build/convert_ss build/convert_ff

.PHONY: records records-models records-linearity records-spectra records-yield plots

# A record that misses still writes its section, so every record runs before the status counts.
records: records-models
	status=0; for record in linearity spectra; do tclsh scripts/records.tcl $$record || status=1; done; \
	tclsh scripts/records.tcl yield -draws $(RECORD_DRAWS) || status=1; exit $$status

records-models: logic layout extracted
	tclsh scripts/records.tcl models

records-linearity: logic layout extracted
	tclsh scripts/records.tcl linearity

records-spectra: logic layout extracted
	tclsh scripts/records.tcl spectra

records-yield: logic layout extracted
	tclsh scripts/records.tcl yield -draws $(RECORD_DRAWS)

# The convert runs come from signoff sim signoff/tolsar.toml convert --corner C --out build/convert_C.
plots:
	@command -v gnuplot >/dev/null || apt-get install -y -qq gnuplot-nox
	tclsh scripts/plots.tcl spectrum doc/model_spectrum.png $(MODEL_RUNS)
	tclsh scripts/plots.tcl linearity doc/linearity.png $(LINEARITY_RUNS)
	tclsh scripts/plots.tcl codes doc/codes.png $(CONVERT_RUNS)
	tclsh scripts/plots.tcl wake doc/wake.png $(firstword $(CONVERT_RUNS))
	tclsh scripts/plots.tcl comparator doc/comparator.png $(MODEL_RUNS)

clean:
	rm -rf build
