# ---------------------------------------------------------------------------
# Makefile: build and test the Yolt cell library
# ---------------------------------------------------------------------------

CELLS      := inv_1 inv_4 buf_2 conb_1 nor2_1 nand2_1 tspcff_1 tap_1 fill_1 fill_2
BUILD      := build
YOLT       := target/release/yolt
SOURCES    := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
VIEW_KINDS := sch mag lef cdl lib verilog
CORNERS    := tt_027C_1v80 ss_125C_1v80
BENCHES    := $(wildcard benches/*.sp)
PYTHON     ?= $(or $(PYTHON_EXE),python3)
JOBS       ?= $(shell nproc)
COMMIT     := $(shell git describe --always --dirty 2> /dev/null || echo none)

export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES       ?= $(JOBS)

GDS  := $(CELLS:%=$(BUILD)/gds/yolt__%.gds)
SCH  := $(CELLS:%=$(BUILD)/views/sch/yolt__%.sch)
REF  := $(CELLS:%=$(BUILD)/xschem/yolt__%.spice)
CDL  := $(CELLS:%=$(BUILD)/views/cdl/yolt__%.cdl)
EXT  := $(CELLS:%=$(BUILD)/extracted/yolt__%.spice)

# Each datasheet sets the cell beside the nearest sky130_fd_sc_hd cell.
DATASHEETS := inv_1:sky130_fd_sc_hd__inv_1 buf_2:sky130_fd_sc_hd__buf_2 conb_1:sky130_fd_sc_hd__conb_1 nor2_1:sky130_fd_sc_hd__nor2_1 nand2_1:sky130_fd_sc_hd__nand2_1 inv_4:sky130_fd_sc_hd__inv_4 tspcff_1:sky130_fd_sc_hd__dfxtp_1 fill_2:sky130_fd_sc_hd__fill_2 tap_1:sky130_fd_sc_hd__tapvpwrvgnd_1 fill_1:sky130_fd_sc_hd__fill_1

# Both cells of a pair are extracted alike: with R and C where both hold a MOS device, into extracted/ and
# extracted/kit/, and with C only otherwise, into extracted/c/ and extracted/c/kit/. yolt extraction reads the two
# netlists of each pair and writes its choice into datasheets.mk, which make reads once it is built.
ifneq ($(MAKECMDGOALS),clean)
include $(BUILD)/datasheets.mk
endif
pair-cell     = $(firstword $(subst :, ,$(1)))
pair-kit      = $(lastword $(subst :, ,$(1)))
pair-folder   = $(BUILD)/extracted$(if $(filter c,$(PARASITICS_$(call pair-cell,$(1)))),/c)
DATASHEET_EXT := $(foreach pair,$(DATASHEETS),$(call pair-folder,$(pair))/kit/$(call pair-kit,$(pair)).spice \
                     $(call pair-folder,$(pair))/yolt__$(call pair-cell,$(pair)).spice)

LIBS := $(CORNERS:%=$(BUILD)/views/lib/%/yolt12t.lib)
VLOG := $(CELLS:%=$(BUILD)/views/verilog/yolt__%.v)
SITE := $(BUILD)/views/lef/yolt12t_site.lef
CALIBRATION := $(BUILD)/xschem/calibration_inverter.spice

# Generator stress cells: layout cases signed off by signoff/stress.toml, not library cells
STRESS     := $(basename $(notdir $(wildcard tests/cases/layout/yolt__*.sp)))
STRESS_GDS := $(STRESS:%=$(BUILD)/stress/gds/%.gds)

# Library block: every row cell placed and routed by ORFS on the Yolt platform
PLATFORM_DIR  := flow/platform/yolt12t
BLOCK         := $(BUILD)/block/library
BLOCK_RUN     := $(BUILD)/block/run
BLOCK_NETLIST := $(BLOCK)/yolt_library.v
BLOCK_FINAL   := $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds
BLOCK_INPUTS  := $(BLOCK_NETLIST) $(GDS) $(SITE) $(LIBS) flow/route-violations \
                 $(wildcard block/library/*.mk block/library/*.sdc block/library/*.tcl $(PLATFORM_DIR)/*)

.PHONY: all cells block views test calibrate bench datasheets sizing clean
.SECONDARY:

all: cells block

cells: $(GDS) $(REF) $(CDL) $(SITE) $(CALIBRATION) $(LIBS) $(VLOG) $(DATASHEET_EXT) $(STRESS_GDS)

# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

$(YOLT): $(SOURCES)
	cargo build --release --locked
	@touch $@

# ---------------------------------------------------------------------------
# Layout path: GDS, .mag and LEF from one run
# ---------------------------------------------------------------------------

$(BUILD)/gds/yolt__%.gds: cells/%.sp template/yolt12t.toml $(YOLT)
	$(YOLT) cell $< --out $(BUILD)

$(BUILD)/stress/gds/%.gds: tests/cases/layout/%.sp template/yolt12t.toml $(YOLT)
	$(YOLT) cell $< --out $(BUILD)/stress

$(SITE): template/yolt12t.toml $(YOLT)
	$(YOLT) site --out $(BUILD)/views/lef

# ---------------------------------------------------------------------------
# Schematic path: xschem schematic, reference netlist, CDL
# ---------------------------------------------------------------------------

$(BUILD)/views/sch/yolt__%.sch: cells/%.sp $(YOLT)
	$(YOLT) sch $< --out $(BUILD)/views/sch

$(BUILD)/xschem/yolt__%.spice: $(BUILD)/views/sch/yolt__%.sch xschem/xschemrc scripts/xschem-netlist
	scripts/xschem-netlist $< $(BUILD)/xschem

$(BUILD)/views/cdl/yolt__%.cdl: $(BUILD)/xschem/yolt__%.spice $(YOLT)
	$(YOLT) cdl $< --out $(BUILD)/views/cdl

# ---------------------------------------------------------------------------
# Extraction and characterisation: Liberty per corner, Verilog from tt
# ---------------------------------------------------------------------------

$(BUILD)/extracted/yolt__%.spice: $(BUILD)/gds/yolt__%.gds $(BUILD)/xschem/yolt__%.spice
	signoff extract signoff/yolt.toml yolt__$* --out $(BUILD)/extract/yolt__$*

# Datasheet pairs: the kit cell with R and C or C only, and the Yolt cell again with C only
$(BUILD)/datasheets.mk: Makefile $(CELLS:%=cells/%.sp) $(YOLT)
	mkdir -p $(@D)
	for pair in $(DATASHEETS); do \
	    cell=$${pair%%:*}; kit=$${pair#*:}; \
	    parasitics=$$($(YOLT) extraction cells/$$cell.sp $$kit) || exit 1; \
	    echo "PARASITICS_$$cell := $$parasitics"; \
	done > $@.new
	mv $@.new $@

$(BUILD)/extracted/kit/%.spice: signoff/datasheet.toml
	signoff extract signoff/datasheet.toml $* -D cell=$* -D parasitics=rc --to $(BUILD)/extracted/kit \
	    --out $(BUILD)/extract/kit-$*

$(BUILD)/extracted/c/kit/%.spice: signoff/datasheet.toml
	signoff extract signoff/datasheet.toml $* -D cell=$* -D parasitics=c --to $(BUILD)/extracted/c/kit \
	    --out $(BUILD)/extract/c-kit-$*

$(BUILD)/extracted/c/yolt__%.spice: $(BUILD)/gds/yolt__%.gds $(BUILD)/xschem/yolt__%.spice signoff/datasheet.toml
	signoff extract signoff/datasheet.toml yolt__$* -D cell=yolt__$* -D parasitics=c -D 'layout=$(BUILD)/gds/{cell}.gds' \
	    -D 'schematic=$(BUILD)/xschem/{cell}.spice' --to $(BUILD)/extracted/c --out $(BUILD)/extract/c-yolt__$*

$(LIBS) $(VLOG) &: $(EXT) $(CELLS:%=cells/%.sp) signoff/yolt.limits.toml $(YOLT)
	$(YOLT) char $(CELLS:%=cells/%.sp) -j $(JOBS) --runs $(BUILD)/char

$(CALIBRATION): xschem/calibration_inverter.sch xschem/xschemrc scripts/xschem-netlist
	scripts/xschem-netlist $< $(BUILD)/xschem

# ---------------------------------------------------------------------------
# Library block through OpenROAD-flow-scripts
# ---------------------------------------------------------------------------

# run-block FOLDER: the flow from the netlist to the routed GDS in FOLDER, with the wall time in FOLDER/wall_s
# and a summary of the result in FOLDER/summary.txt. The flow runs as a make of its own, so that neither this
# make's jobs nor its variables reach it.
define run-block
	test -f $(FLOW_HOME)/Makefile || { echo "make: FLOW_HOME ($(FLOW_HOME)) holds no OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(1)
	start=$$(date +%s) && \
	env -u MAKEFLAGS -u MFLAGS make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/library/config.mk \
	    PLATFORM_DIR=$(CURDIR)/$(PLATFORM_DIR) WORK_HOME=$(1) NUM_CORES=$(FLOW_CORES) finish && \
	echo $$(( $$(date +%s) - start )) > $(1)/wall_s
	flow/route-violations --metrics $(1)/logs/yolt12t/library/base/5_2_route.json \
	    --report $(1)/reports/yolt12t/library/base/5_route_drc.rpt
	openroad -python -exit -no_init block/library/summary.py $(1)/results/yolt12t/library/base/6_final.odb \
	    > $(1)/summary.txt
endef

block: $(BLOCK_FINAL)

$(BLOCK_NETLIST): block/library/netlist.py signoff/yolt.toml $(CELLS:%=cells/%.sp) $(GDS)
	python3 block/library/netlist.py --config signoff/yolt.toml --out $@

$(BLOCK_FINAL) &: $(BLOCK_INPUTS)
	$(call run-block,$(BLOCK_RUN))
	cp $(BLOCK_RUN)/results/yolt12t/library/base/6_final.odb $(BLOCK)/6_final.odb
	cp $(BLOCK_RUN)/results/yolt12t/library/base/6_final.gds $(BLOCK)/6_final.gds
	@echo "block: the flow took $$(cat $(BLOCK_RUN)/wall_s) s on $(FLOW_CORES) cores"
	@grep '^yolt_library:' $(BLOCK_RUN)/summary.txt

# ---------------------------------------------------------------------------
# Calibration study and benchmarks
# ---------------------------------------------------------------------------

calibrate: $(YOLT) $(CALIBRATION)
	$(YOLT) calibrate $(CALIBRATION) -j $(JOBS) --runs $(BUILD)/calibration --out doc/calibration.md --commit $(COMMIT)

bench: $(YOLT) $(CALIBRATION) $(EXT) $(BLOCK_INPUTS)
	$(YOLT) cell $(CELLS:%=cells/%.sp) $(STRESS:%=tests/cases/layout/%.sp) --out $(BUILD)/bench/cells --report
	$(YOLT) calibrate $(CALIBRATION) -j $(JOBS) --runs $(BUILD)/bench/calibration --bench
	$(YOLT) char $(CELLS:%=cells/%.sp) -j $(JOBS) --runs $(BUILD)/bench/char --out $(BUILD)/bench/views
	$(call run-block,$(BUILD)/bench/block)
	@echo "bench: library block flow $$(cat $(BUILD)/bench/block/wall_s) s wall on $(FLOW_CORES) cores"
	@grep '^yolt_library:' $(BUILD)/bench/block/summary.txt | sed 's/^/bench: /'

# tspcff_1's candidate sizes beside dfxtp_1, into build/study/tspcff_1
sizing: $(YOLT)
	scripts/tspcff-sizing -j $(JOBS)

datasheets: cells
	mkdir -p doc/datasheets
	for pair in $(foreach pair,$(DATASHEETS),$(pair):$(call pair-folder,$(pair))); do \
	    cell=$${pair%%:*}; rest=$${pair#*:}; kit=$${rest%%:*}; folder=$${rest#*:}; \
	    $(PYTHON) scripts/layout-picture $(BUILD)/gds/yolt__$$cell.gds doc/datasheets/$$cell.png || exit 1; \
	    $(YOLT) datasheet cells/$$cell.sp --kit $$kit --extracted $$folder --picture $$cell.png \
	        --out doc/datasheets/$$cell.md -j $(JOBS) --commit $(COMMIT) || exit 1; \
	done

# ---------------------------------------------------------------------------
# Committed views, copied by hand and never in CI
# ---------------------------------------------------------------------------

views: cells
	for kind in $(VIEW_KINDS); do \
	    rm -rf views/$$kind && mkdir -p views/$$kind && cp -r $(BUILD)/views/$$kind/* views/$$kind/ || exit 1; \
	done

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: cells
	cargo test --release --locked
	$(PYTHON) -m unittest discover --start-directory tests --pattern 'test_*.py'
	$(YOLT) template --check
	for cell in $(CELLS); do \
	    $(YOLT) check-netlist cells/$$cell.sp $(BUILD)/xschem/yolt__$$cell.spice || exit 1; \
	done
	$(PYTHON) scripts/mag-xor $(CELLS:%=yolt__%)
	rm -rf $(BUILD)/repeat
	$(YOLT) cell $(CELLS:%=cells/%.sp) $(STRESS:%=tests/cases/layout/%.sp) --out $(BUILD)/repeat/first
	$(YOLT) cell $(CELLS:%=cells/%.sp) $(STRESS:%=tests/cases/layout/%.sp) --out $(BUILD)/repeat/second
	$(YOLT) same-files $(BUILD)/repeat/first $(BUILD)/repeat/second
	$(YOLT) invariants $(CELLS:%=cells/%.sp) $(BENCHES:%=--bench %) --pending signoff/pending
	signoff run signoff/yolt.toml
	signoff run signoff/yolt.toml -D view=mag -D 'layout=$(BUILD)/views/mag/{cell}.mag' \
	    --only drc,abutment,lvs,lef,pex,original
	signoff run signoff/stress.toml --only drc,abutment,lvs,lef,pex

clean:
	rm -rf $(BUILD)
