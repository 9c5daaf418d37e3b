# fisbox build

CONFIG := signoff/fisbox.toml
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The sign-off configuration holds the one list of cells
CELLS := $(shell tclsh gen/cells.tcl $(CONFIG))
SABL := $(shell tclsh gen/cells.tcl -sabl $(CONFIG))
LEAVES := $(shell tclsh gen/cells.tcl -leaves $(CONFIG))
MACROS := $(shell tclsh gen/cells.tcl -macros $(CONFIG))
ifeq ($(strip $(CELLS)),)
$(error no cell list: tclsh gen/cells.tcl $(CONFIG) failed)
endif
ifeq ($(strip $(SABL)),)
$(error no SABL gate list: tclsh gen/cells.tcl -sabl $(CONFIG) failed)
endif

# Name the last commit that changed a report's inputs, so that a report made
# on a clean clone is the committed one
define revision
$$(git log -1 --format=%h -- $(1))$$(git diff --quiet HEAD -- $(1) || echo ' with uncommitted changes')
endef

# Liberty at each corner and the typical one that the Verilog delays come from
CORNERS := tt ss
TYPICAL := lib/fisbox_tt_1p20V_25C.lib
# each macro's own typical Liberty (make char-macro), for its Verilog delays
MACRO_TYPICAL := $(wildcard lib/macro/*_tt_1p20V_25C.lib)
GATES := $(shell tclsh gen/cells.tcl -gates $(CONFIG))
CHAR_INPUTS := $(filter-out char/macro.tcl,$(wildcard char/*.tcl)) benches/gate_charge.tcl gen/views.tcl cells/sabl_common.tcl $(addprefix cells/,$(addsuffix .tcl,$(LEAVES))) $(addprefix layout/,$(addsuffix .mag,$(LEAVES)))

.PHONY: all layouts build char char-macro dpdn views datasheets sizing sizing-extracted sizing-driver sizing-glitch rails clkbuf timing charge charge-arrival char-hand review tracks test unit signoff check-kit clean

all: layouts views datasheets char-hand sizing rails clkbuf dpdn

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# Place every layout from its script into layout/
layouts: check-kit
	mkdir -p build
	for cell in $(CELLS); do \
		$(MAGIC) layout/$$cell.tcl </dev/null > build/place.txt 2>&1; \
		grep -q "layout: $$cell " build/place.txt || { cat build/place.txt; exit 1; }; \
		grep "layout: " build/place.txt; \
	done

# Generate the schematic, Verilog, GDS and LEF of every cell into build/,
# the Verilog delays from the committed typical Liberty, then characterise
build: check-kit
	tclsh gen/views.tcl -out build -liberty $(TYPICAL) $(addprefix -liberty ,$(MACRO_TYPICAL)) $(addprefix cells/,$(addsuffix .tcl,$(CELLS)))
	CELLS="$(CELLS)" $(MAGIC) layout/views.tcl </dev/null
	tclsh gen/library.tcl -out build $(addprefix -macro ,$(MACROS)) $(LEAVES)
	$(MAKE) char

# Liberty of every cell at tt and ss into build/lib, from the netlists of
# signoff extract, with each corner's report in build/char_CORNER.txt
char: check-kit
	signoff extract $(CONFIG) $(GATES)
	mkdir -p build/lib
	for corner in $(CORNERS); do \
		{ echo "# tclsh char/char.tcl -corner $$corner -libdir build/lib CELLS, inputs at $(call revision,$(CHAR_INPUTS))"; \
		  tclsh char/char.tcl -corner $$corner -libdir build/lib $(LEAVES); } > build/char_$$corner.txt || exit 1; \
	done

# Liberty of every macro at tt and ss into lib/macro, from the netlist of
# signoff extract, with each corner's report in char/results_MACRO_CORNER.txt.
# It takes about an hour of one core a corner, so build leaves it out.
MACRO_CHAR_INPUTS := char/macro.tcl $(CHAR_INPUTS) cells layout

char-macro: check-kit
	signoff extract $(CONFIG) $(MACROS)
	mkdir -p build/lib/macro lib/macro
	for macro in $(MACROS); do \
		for corner in $(CORNERS); do \
			{ echo "# tclsh char/macro.tcl -corner $$corner -libdir build/lib/macro $$macro, inputs at $(call revision,$(MACRO_CHAR_INPUTS))"; \
			  tclsh char/macro.tcl -corner $$corner -libdir build/lib/macro $$macro; } > build/char_$${macro}_$$corner.txt || exit 1; \
		done; \
	done
	cp build/lib/macro/*.lib lib/macro/
	for macro in $(MACROS); do \
		for corner in $(CORNERS); do cp build/char_$${macro}_$$corner.txt char/results_$${macro}_$$corner.txt || exit 1; done; \
	done

# Refresh the committed views from build/
# The Liberty and the reports come first, then the Verilog again from the
# new typical Liberty
views: build
	mkdir -p spice verilog lef lib
	cp build/lib/*.lib lib/
	for corner in $(CORNERS); do cp build/char_$$corner.txt char/results_$$corner.txt || exit 1; done
	tclsh gen/views.tcl -out build -liberty $(TYPICAL) $(addprefix -liberty ,$(MACRO_TYPICAL)) $(addprefix cells/,$(addsuffix .tcl,$(CELLS)))
	tclsh gen/library.tcl -out build $(addprefix -macro ,$(MACROS)) $(LEAVES)
	for cell in $(CELLS) fisbox; do \
		cp build/spice/$$cell.spice spice/ && \
		cp build/verilog/$$cell.v verilog/ && \
		cp build/lef/$$cell.lef lef/ || exit 1; \
	done

# Datasheet pages of every cell in doc/cells, from the committed Liberty and
# characteriser reports and the kit's Liberty
datasheets: check-kit
	tclsh gen/datasheets.tcl


sizing: check-kit
	mkdir -p build
	tclsh benches/sizing/run.tcl > build/sizing.txt
	mv build/sizing.txt benches/sizing/results.txt

# Rail balance of the extracted gates, kept as a short report
RAILS_INPUTS := benches/rails.tcl $(addprefix layout/,$(addsuffix .mag,$(SABL))) $(addprefix spice/,$(addsuffix .spice,$(SABL)))

rails: check-kit
	mkdir -p build
	signoff extract $(CONFIG) $(SABL)
	{ echo "# tclsh benches/rails.tcl build/extracted/CELL.spice Q/Q_N A/A_N B/B_N, inputs at $(call revision,$(RAILS_INPUTS))"; \
	  for cell in $(SABL); do \
		echo "# $$cell"; \
		tclsh benches/rails.tcl build/extracted/$$cell.spice Q/Q_N A/A_N B/B_N || exit 1; \
	  done; } > build/rails.txt
	mv build/rails.txt benches/rails_cells.txt

# Sizing on extracted gates, each channel rail coupled to its partner: the
# library's sizing and a wider inverter NMOS, the library's sizing at tt and
# with a 5.2 ns clock; every drawn candidate with the whole wire to ground, at
# the 0.48 and the 0.34 um pitch, and undrawn sizes from their schematics
CHOSEN := invp220_dpdn071_pre032_invn060
SIZING := tclsh benches/sizing_extracted/run.tcl
SIZING_REPORT = > build/sizing_extracted.txt && mv build/sizing_extracted.txt benches/sizing_extracted/$(1)
sizing-extracted: check-kit
	mkdir -p build
	$(SIZING) $(CHOSEN) invp220_dpdn071_pre032_invn094 $(call SIZING_REPORT,results.txt)
	$(SIZING) -corner tt -dir build/sizing_extracted_tt $(CHOSEN) $(call SIZING_REPORT,results_tt.txt)
	$(SIZING) -high 2.6 -low 2.6 -dir build/sizing_extracted_period $(CHOSEN) $(call SIZING_REPORT,results_period.txt)
	$(SIZING) -grounded -dir build/sizing_extracted_grounded $(call SIZING_REPORT,results_grounded.txt)
	$(SIZING) -grounded -pitch 0.34 -dir build/sizing_extracted_p034 first invp110_dpdn071 invp220_dpdn071_pre032 \
		$(call SIZING_REPORT,results_pitch034.txt)
	$(SIZING) -grounded -schematic -length 29.76 -dir build/sizing_schematic invp110_dpdn071 invp220_dpdn071_pre032 \
		dpdn094 dpdn094_foot376 dpdn100_foot376 dpdn150_foot376 dpdn150_foot564_invp330 foot376 \
		$(call SIZING_REPORT,results_schematic.txt)

# The library's sizing clocked from the drawn clock driver instead of the
# kit's buffer, at ss and tt
sizing-driver: check-kit
	mkdir -p build
	signoff extract $(CONFIG) fisbox_clkbuf_4
	$(SIZING) -driver fisbox_clkbuf_4 -dir build/sizing_extracted_driver $(CHOSEN) $(call SIZING_REPORT,results_driver.txt)
	$(SIZING) -driver fisbox_clkbuf_4 -corner tt -dir build/sizing_extracted_driver_tt $(CHOSEN) $(call SIZING_REPORT,results_driver_tt.txt)

# The library's sizing with the 0.35 um inverter NMOS of the earlier gates and
# coupled channel rails: the run is refused, because a losing rail passes 10 %
# of VDD, and the report keeps that refusal, so this target ignores the
# bench's exit status
sizing-glitch: check-kit
	mkdir -p build
	-$(SIZING) -dir build/sizing_extracted_glitch invp220_dpdn071_pre032 > build/sizing_glitch.txt 2> build/sizing_glitch.err
	grep -q "refused = " build/sizing_glitch.txt
	mv build/sizing_glitch.txt benches/sizing_extracted/results_glitch.txt

# Clock driver on 16 extracted CLK pins at tt and ss
clkbuf: check-kit
	signoff extract $(CONFIG) fisbox_clkbuf_4 fisbox_and2_1
	{ echo "# tclsh benches/clkbuf.tcl -corner CORNER, inputs at $(call revision,benches/clkbuf.tcl cells layout/fisbox_clkbuf_4.mag layout/fisbox_and2_1.mag)"; \
	  for corner in tt ss; do tclsh benches/clkbuf.tcl -corner $$corner || exit 1; done; } > build/clkbuf.txt
	mv build/clkbuf.txt benches/clkbuf_results.txt

# Evaluation time of the extracted macro, its ports driven by extracted ANDs
# and its outputs loaded by them, at tt and ss
TIMING_INPUTS := benches/timing.tcl benches/sizing_extracted/run.tcl benches/gate_charge.tcl cells layout

timing: check-kit
	signoff extract $(CONFIG) fisbox_sbox4 fisbox_and2_1 fisbox_clkbuf_4
	{ echo "# tclsh benches/timing.tcl -corner CORNER, inputs at $(call revision,$(TIMING_INPUTS))"; \
	  for corner in tt ss; do tclsh benches/timing.tcl -corner $$corner || exit 1; done; } > build/timing.txt
	mv build/timing.txt benches/timing_results.txt

# Supply charge of the extracted macro a cycle over the 16 inputs, on the
# timing bench's circuit with the macro on its own source, at tt and ss
CHARGE_INPUTS := benches/charge.tcl $(TIMING_INPUTS)

charge: check-kit
	signoff extract $(CONFIG) fisbox_sbox4 fisbox_and2_1 fisbox_clkbuf_4
	{ echo "# tclsh benches/charge.tcl -corner CORNER, inputs at $(call revision,$(CHARGE_INPUTS))"; \
	  for corner in tt ss; do tclsh benches/charge.tcl -corner $$corner || exit 1; done; } > build/charge.txt
	mv build/charge.txt benches/charge_results.txt

# The same charge with each X pair 100 ps early and late against the
# others, nine runs a corner on FISBOX_WORKERS cores, at tt and ss
CHARGE_ARRIVAL_INPUTS := benches/charge_arrival.tcl $(CHARGE_INPUTS)

charge-arrival: check-kit
	signoff extract $(CONFIG) fisbox_sbox4 fisbox_and2_1 fisbox_clkbuf_4
	{ echo "# tclsh benches/charge_arrival.tcl -corner CORNER, inputs at $(call revision,$(CHARGE_ARRIVAL_INPUTS))"; \
	  for corner in tt ss; do tclsh benches/charge_arrival.tcl -corner $$corner || exit 1; done; } > build/charge_arrival.txt
	mv build/charge_arrival.txt benches/charge_arrival_results.txt

# The AND's characterised cycle energy against a hand sum of C*V^2 and its
# leakage against DC operating points, at tt and ss
char-hand: check-kit
	signoff extract $(CONFIG) fisbox_and2_1
	{ echo "# tclsh benches/char_hand.tcl -corner CORNER, inputs at $(call revision,benches/char_hand.tcl benches/gate_charge_hand.tcl benches/gate_charge.tcl char lib layout/fisbox_and2_1.mag)"; \
	  for corner in tt ss; do tclsh benches/char_hand.tcl -corner $$corner || exit 1; done; } > build/char_hand.txt
	mv build/char_hand.txt benches/char_hand_results.txt

# Inner pull-down nodes that no conducting path joins to N1 or N2, in every
# legal input of every extracted SABL gate, the macro's included
dpdn: check-kit
	signoff extract $(CONFIG) $(SABL) $(MACROS)
	tclsh checks/dpdn.tcl $(addprefix build/extracted/,$(addsuffix .spice,$(SABL) $(MACROS)))

# Free vertical Metal2 tracks over every cell, from the committed LEF views
tracks:
	tclsh layout/m2tracks.tcl $(addprefix lef/,$(addsuffix .lef,$(CELLS)))

# Review benches on the extracted gates, figures of the design review
review: check-kit
	signoff extract $(CONFIG) $(SABL)
	tclsh benches/review/late_input.tcl
	tclsh benches/review/startup.tcl
	tclsh benches/review/clk_lane.tcl
	tclsh benches/review/track_coupling.tcl

unit: check-kit
	tclsh tests/all.tcl

# The macro's own Liberty first (its liberty check only, see
# signoff/fisbox_sbox4.toml), then the library's sign-off, whose verdict ends
# the run
signoff: build
	signoff run signoff/fisbox_sbox4.toml --only liberty
	signoff run $(CONFIG)

test: build unit signoff

clean:
	rm -rf build
