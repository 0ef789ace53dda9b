# TAVEL build

CELLS    := tavel_ama1_1 tavel_cma_1 tavel_cfglat_1 tavel_lutmx4_1
JOBS     ?= $(shell nproc)
CMAKE_BUILD := build/cmake
TAVEL    := $(CMAKE_BUILD)/tavel
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

BENCH_CELLS := $(CELLS)

# Most transients of one cell at one corner, and of one ngspice process;
# characterisation fails past either
CHAR_TRANSIENTS ?= 2000
CHAR_JOB_TRANSIENTS ?= 80

.PHONY: all packages tavel cells lib leakcheck charref cfglat lutmx4 setupcheck test signoff views bench widths again clean FORCE

all: tavel cells lib

# Install the Debian packages of scripts/packages.txt that are missing; the
# build of tavel waits for it, so `make` and `make test` both set up a fresh
# machine
packages:
	bash scripts/install_packages.sh

# Build the generator. CMake relinks it only when a source changed, and the
# cells below are generated again only then.
tavel: $(TAVEL)

$(TAVEL): FORCE | packages
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# Generate layout, GDS and LEF for every cell
cells: $(foreach c,$(CELLS),build/lef/$(c).lef)

.PRECIOUS: build/mag/%.mag
.SECONDEXPANSION:
build/mag/%.mag: cells/$$*/$$*.cdl cells/$$*/$$*.toml $(TAVEL)
	$(TAVEL) gen $* --out build

build/lef/%.lef build/gds/%.gds: build/mag/%.mag scripts/magic/gds_lef.tcl
	mkdir -p build/lef build/gds build/log
	CELL=$* $(MAGIC) scripts/magic/gds_lef.tcl > build/log/magic_$*.log 2>&1 || { tail -20 build/log/magic_$*.log; exit 1; }

# Extract every cell with signoff and characterise it at every corner into
# build/lib and build/verilog
lib: build/lib/tavel_tt.lib

build/lib/tavel_tt.lib: $(foreach c,$(CELLS),build/lef/$(c).lef build/gds/$(c).gds) signoff/tavel.toml signoff/tavel.limits.toml $(TAVEL)
	signoff extract signoff/tavel.toml $(CELLS)
	$(TAVEL) char $(CELLS) --transients $(CHAR_TRANSIENTS) --job-transients $(CHAR_JOB_TRANSIENTS) --jobs $(JOBS)

# Hold the Liberty's least leakage of each cell at tt to an operating point
# at a gmin a thousand times lower, in a deck written apart from tavel char
leakcheck: build/lib/tavel_tt.lib
	@for cell in $(CELLS); do \
		bash scripts/leakage_check.sh $$cell build/lib/tavel_tt.lib build/extracted/$$cell.spice || exit 1; \
	done

# Hold tavel_cfglat_1's setup at the tables' first point to a deck written
# apart from tavel char, at tt and ss
setupcheck: build/lib/tavel_tt.lib
	bash scripts/setup_check.sh tavel_cfglat_1 build/lib/tavel_tt.lib build/extracted/tavel_cfglat_1.spice tt 1.8 25
	bash scripts/setup_check.sh tavel_cfglat_1 build/lib/tavel_ss.lib build/extracted/tavel_cfglat_1.spice ss 1.6 100

# Characterise tavel_cma_1 at tt by a 1 ps, every-state reference and by the
# CI method with each of its means added in turn, characterise the library
# as CI does, and write reports/characterisation.md (outside CI)
CHARREF_CELL ?= tavel_cma_1
charref: $(foreach c,$(CELLS),build/lef/$(c).lef build/gds/$(c).gds) signoff/tavel.toml $(TAVEL)
	signoff extract signoff/tavel.toml $(CELLS)
	mkdir -p reports
	$(TAVEL) charref $(CHARREF_CELL) $(foreach c,$(CELLS),--library $(c)) --corner tt \
		--transients $(CHAR_TRANSIENTS) --job-transients $(CHAR_JOB_TRANSIENTS) --jobs $(JOBS) \
		--report reports/characterisation.md --command "make charref" --commit $$(git rev-parse --short HEAD)

# Characterise a cell and its kit peer in the same runs and write
# reports/TARGET.md (outside CI)
cfglat: PEER_CELL := tavel_cfglat_1
cfglat: PEER_KIT := sky130_fd_sc_hd__dlxtp_1
cfglat: build/lef/tavel_cfglat_1.lef build/gds/tavel_cfglat_1.gds
lutmx4: PEER_CELL := tavel_lutmx4_1
lutmx4: PEER_KIT := sky130_fd_sc_hd__mux4_1
lutmx4: build/lef/tavel_lutmx4_1.lef build/gds/tavel_lutmx4_1.gds
cfglat lutmx4: signoff/tavel.toml $(TAVEL)
	signoff extract signoff/tavel.toml $(PEER_CELL) $(PEER_KIT)
	mkdir -p reports
	$(TAVEL) peer $(PEER_CELL) --transients $(CHAR_TRANSIENTS) --job-transients $(CHAR_JOB_TRANSIENTS) \
		--jobs $(JOBS) --report reports/$@.md --command "make $@" --commit $$(git rev-parse --short HEAD)

# Generate every cell a second time and require byte-identical layout
again: $(foreach c,$(CELLS),again-$(c))

again-%: build/mag/%.mag FORCE
	mkdir -p build/again
	$(TAVEL) gen $* --out build/again > build/again/$*.txt 2>&1 || { tail -5 build/again/$*.txt; exit 1; }
	cmp build/mag/$*.mag build/again/mag/$*.mag || { echo "$*: second generation differs"; exit 1; }
	@echo "$*: second generation is byte-identical"

# Run the unit tests
test: tavel
	cd $(CMAKE_BUILD) && ctest --output-on-failure -j $(JOBS)

# Judge the library
signoff: cells
	signoff run signoff/tavel.toml

# Copy built views into the committed tree (never run in CI)
views: cells lib
	mkdir -p lef lib verilog
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	cp build/lib/tavel_tt.lib build/lib/tavel_ss.lib lib/
	cp $(foreach c,$(CELLS),build/verilog/$(c).v) verilog/

# Generate the benchmark cells once on one core and write reports/generator.md
bench: tavel
	mkdir -p reports
	$(TAVEL) bench $(BENCH_CELLS) --out build/bench --magic "$(MAGIC)" --report reports/generator.md \
		--command "make bench" --commit $$(git rev-parse --short HEAD)

# Generate every cell at the corners of its sizing range, one cell a core,
# and write reports/widths.md (outside CI)
WIDTH_TABLES := $(foreach c,$(CELLS),build/widths/$(c).md)

widths: $(TAVEL)
	rm -rf build/widths
	$(MAKE) --no-print-directory -j $(JOBS) $(WIDTH_TABLES)
	mkdir -p reports
	{ printf '# Sizing range\n\n'; \
	  printf 'This file is generated by `make widths` at commit %s. Each cell was generated on one core at every corner of its sizing range: the committed widths, each sizing group at the least (0.42 um) and at the largest one-finger width (nfet 0.65 um, pfet 1.00 um) with the others as committed, and all groups at each. The widths column names the groups that differ from the committed CDL. A corner with the widths of an earlier one is not generated again. Met1 and wire are the generator'"'"'s costs, and seconds are wall time of the whole generation.\n\n' $$(git rev-parse --short HEAD); \
	  printf '| cell | corner | widths (um) | result | sites | met1 cost | wire cost | seconds |\n|---|---|---|---|---|---|---|---|\n'; \
	  cat $(WIDTH_TABLES); } > reports/widths.md
	@grep -c "| failed" reports/widths.md | xargs -I{} echo "widths: {} corners failed to route (reports/widths.md)"

build/widths/%.md: $(TAVEL)
	mkdir -p build/widths
	$(TAVEL) widths $* --out build/widths --table $@ > build/widths/$*.txt 2>&1 || { tail -5 build/widths/$*.txt; exit 1; }
	@echo "widths: $* done"

# Place and route the tavel_le4 slice with OpenROAD-flow-scripts in build/slice
# The views are named by absolute path so that no rule here matches them. The
# slice then uses them as they are and never starts tavel or characterisation,
# even when build/cmake/tavel is newer than the layout.
# One worker, so that the route with OR_SEED is the same run after run
SLICE_CORES ?= 1
FLOW_HOME ?= /opt/orfs/flow

.PHONY: slice
slice: $(foreach c,$(CELLS),$(CURDIR)/build/lef/$(c).lef $(CURDIR)/build/gds/$(c).gds) \
        $(CURDIR)/build/lib/tavel_tt.lib slice/tavel_le4.v slice/tavel_le4.sdc slice/config.mk
	@test -d "$(FLOW_HOME)" || { echo "slice: FLOW_HOME ($(FLOW_HOME)) is not the flow directory of OpenROAD-flow-scripts"; exit 1; }
	rm -rf build/slice
	mkdir -p build/slice
	@start=$$(date +%s); \
	for stage in synth floorplan place cts route finish; do \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/slice/config.mk \
			NUM_CORES=$(SLICE_CORES) $$stage > build/slice/$$stage.log 2>&1 \
			|| { tail -30 build/slice/$$stage.log; echo "slice: $$stage failed, see build/slice/$$stage.log"; exit 1; }; \
		echo "slice: $$stage done in $$(( $$(date +%s) - begin )) s"; \
	done; \
	echo "slice: flow took $$(( $$(date +%s) - start )) s on $(SLICE_CORES) cores"
	@echo "slice: build/slice/results/sky130hd/tavel_le4/base/6_final.odb and 6_final.gds"
	sta -no_init -exit slice/carry_delay.tcl

clean:
	rm -rf build
