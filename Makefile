# fisbox build

CELLS := fisbox_and2_1 fisbox_xor2_1 fisbox_tap_1 fisbox_fill_1
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/fisbox.toml

.PHONY: all layouts build views sizing rails test unit signoff check-kit clean

all: layouts views sizing rails

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# Place every layout from its script into layout/
layouts: check-kit
	mkdir -p build
	for cell in $(CELLS); do \
		$(MAGIC) layout/$$cell.tcl </dev/null > build/place.txt 2>&1; \
		grep -q "layout: $$cell " build/place.txt || { cat build/place.txt; exit 1; }; \
		grep "layout: " build/place.txt; \
	done

# Generate the schematic, Verilog, GDS and LEF of every cell into build/
build: check-kit
	tclsh gen/views.tcl -out build $(addprefix cells/,$(addsuffix .tcl,$(CELLS)))
	CELLS="$(CELLS)" $(MAGIC) layout/views.tcl </dev/null

# Refresh the committed views from build/
views: build
	mkdir -p spice verilog lef
	for cell in $(CELLS); do \
		cp build/spice/$$cell.spice spice/ && \
		cp build/verilog/$$cell.v verilog/ && \
		cp build/lef/$$cell.lef lef/ || exit 1; \
	done

sizing: check-kit
	mkdir -p build
	tclsh benches/sizing/run.tcl > build/sizing.txt
	mv build/sizing.txt benches/sizing/results.txt

# Rail balance of the extracted gates, kept as a short report
rails: check-kit
	mkdir -p build
	signoff extract $(CONFIG) fisbox_and2_1 fisbox_xor2_1
	{ echo "# tclsh benches/rails.tcl build/extracted/CELL.spice Q/Q_N A/A_N B/B_N, $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- layout cells || echo ' with uncommitted layout changes')"; \
	  for cell in fisbox_and2_1 fisbox_xor2_1; do \
		echo "# $$cell"; \
		tclsh benches/rails.tcl build/extracted/$$cell.spice Q/Q_N A/A_N B/B_N || exit 1; \
	  done; } > build/rails.txt
	mv build/rails.txt benches/rails_cells.txt

unit:
	tclsh tests/all.tcl

signoff: build
	signoff run $(CONFIG)

test: build unit signoff

clean:
	rm -rf build
