BUILD   := build
CELLS   := kunoff_bias kunoff_stage1 kunoff_stage2 kunoff_dac_ref kunoff_dac_msb \
           kunoff_dac_mid kunoff_dac_unit kunoff_comparator kunoff_ctrl kunoff_header
BENCHES := cal wake wake_supply ac sleep startup noise drift drift_grid dac stages comparator header
CORNER  ?= typ
SAMPLES ?= 0
JOBS    ?= 1
CONFIG  := signoff/kunoff.toml

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
COSIM    := $(BUILD)/verilator/kunoff_search_cosim.so
RTL      := sim/kunoff_search_cosim.v rtl/kunoff_search_aon.sv rtl/kunoff_search_core.sv rtl/kunoff_search.sv \
            sim/sg13g2_slgcp_1.v sim/sg13g2_dlhrq_1.v

LAYOUT   := $(BUILD)/layout/kunoff_comparator.gds
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists cosim layout aon picture lint test signoff crossings $(BENCHES) cal-offsets cal-mismatch \
        switched-sleep \
        datasheet plots clean

all: netlists cosim layout aon

# NETLISTS
# xschem wants a writable ~/.xschem, so it gets a home of its own under build/.
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/xschem $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no netlist for $*, see $(BUILD)/xschem/$*.log"; exit 1; }

# SEARCH BLOCK FOR D_COSIM
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf $(BUILD)/verilator && mkdir -p $(BUILD)/verilator
	cd $(BUILD)/verilator && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen failed, see $(BUILD)/verilator/vlnggen.log"; exit 1; }
	@grep -A1 'lines,29,0' $(BUILD)/verilator/*_obj_dir/outputs.h | grep -q 'status,17,0' \
	  || { echo "vlnggen put the output vectors in another order than spice/kunoff.sp expects"; exit 1; }

# ALWAYS-ON PART OF THE SEARCH BLOCK
# The stock flow routes the always-on part alone, and the cells of its final
# netlist become the SPICE instances that the sleep bench simulates. The
# flow's own make gets none of this make's flags.
AON_NETLIST   := $(BUILD)/aon/orfs/results/ihp-sg13g2/kunoff_search_aon/base/6_final.v
AON_SPICE     := $(BUILD)/aon/kunoff_search_aon.spice
AON_SOURCES   := rtl/kunoff_search_aon.sv flow/config.mk flow/kunoff_search_aon.sdc \
                 flow/make_tracks.tcl flow/fastroute.tcl
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
FLOW_CORES    ?= 2

aon: $(AON_SPICE)

$(AON_NETLIST): $(AON_SOURCES)
	rm -rf $(BUILD)/aon && mkdir -p $(BUILD)/aon
	MAKEFLAGS= make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) KUNOFF_PART=aon \
	  WORK_HOME=$(abspath $(BUILD)/aon/orfs) NUM_CORES=$(FLOW_CORES) finish > $(BUILD)/aon/orfs.log 2>&1 \
	  || { tail -n 15 $(BUILD)/aon/orfs.log; exit 1; }
	@test -f $@ || { echo "the flow left no $@, see $(BUILD)/aon/orfs.log"; exit 1; }

$(AON_SPICE): $(AON_NETLIST) flow/spice_instances.tcl benches/sleep.sp
	tclsh flow/spice_instances.tcl $(AON_NETLIST) kunoff_search_aon $(STDCELL_SPICE) aon_ vdd_aon 0 $@ benches/sleep.sp

# COMPARATOR LAYOUT
# Magic draws the cell and writes its GDS, then KLayout adds the rppd EXTBlock
# that Magic leaves out.
layout: $(LAYOUT)

$(LAYOUT): layout/kunoff_comparator.tcl layout/extblock.py
	@mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kunoff_comparator.tcl > $(BUILD)/layout.log 2>&1 \
	  || { tail -n 3 $(BUILD)/layout.log; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@ >> $(BUILD)/layout.log 2>&1 \
	  || { rm -f $@; tail -n 3 $(BUILD)/layout.log; exit 1; }

# Not part of all: the picture in doc/ is committed.
picture: $(LAYOUT)
	klayout -b -r layout/plot.py

lint:
	verilator --lint-only -Wall $(RTL)

# TESTS
test: lint all
	tclsh tests/test_settle.tcl
	tclsh tests/test_datasheet.tcl
	tclsh tests/test_model.tcl

# BENCHES, ONE CORNER
# Mismatch samples are left out unless SAMPLES is given.
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS)

# LONG RUNS
# Outside CI. Each leaves its table (spec/table.md, spec/values.csv) in its own
# folder under build/.
OFFSETS          := -0.012,-0.009,-0.006,-0.003,0,0.003,0.006,0.009,0.012
MISMATCH_CORNERS ?= typ,slow,fast
MISMATCH_SAMPLES ?= 30
MISMATCH_SEED    ?= 1000

# Cal at typ over the DAC range, nominal and five CI samples at each offset.
cal-offsets: all
	signoff sim $(CONFIG) cal --corner typ --samples 5 --at vos=$(OFFSETS) \
	  -j $(JOBS) --out $(BUILD)/cal_offsets

# The routed switched part of the search block at transistor level, asleep
# behind its header at the fast corner (about 6,000 MOS).
CORE_NETLIST := $(BUILD)/core/orfs/results/ihp-sg13g2/kunoff_search_core/base/6_final.v
CORE_SPICE   := $(BUILD)/core/kunoff_search_core.spice

$(CORE_NETLIST): rtl/kunoff_search_core.sv flow/config.mk flow/kunoff_search_core.sdc \
                 flow/make_tracks.tcl flow/fastroute.tcl
	rm -rf $(BUILD)/core && mkdir -p $(BUILD)/core
	MAKEFLAGS= make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) KUNOFF_PART=core \
	  WORK_HOME=$(abspath $(BUILD)/core/orfs) NUM_CORES=$(FLOW_CORES) finish > $(BUILD)/core/orfs.log 2>&1 \
	  || { tail -n 15 $(BUILD)/core/orfs.log; exit 1; }
	@test -f $@ || { echo "the flow left no $@, see $(BUILD)/core/orfs.log"; exit 1; }

$(CORE_SPICE): $(CORE_NETLIST) flow/spice_instances.tcl benches/switched_sleep.sp
	tclsh flow/spice_instances.tcl $(CORE_NETLIST) kunoff_search_core $(STDCELL_SPICE) core_ vdd_sw 0 $@ benches/switched_sleep.sp

switched-sleep: all $(CORE_SPICE)
	signoff sim $(CONFIG) switched_sleep --corner fast --samples 0 --out $(BUILD)/switched_sleep

# Cal at +-8 mV with a draw of samples other than the five that CI runs.
cal-mismatch: all
	signoff sim $(CONFIG) cal --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
	  --seed $(MISMATCH_SEED) --at vos=0.008,-0.008 -j $(JOBS) --out $(BUILD)/cal_mismatch

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/kunoff_comparator.toml
	signoff run signoff/crossings.toml

# Every block bench at the crossings of supply, temperature and process
crossings: all
	signoff run signoff/crossings.toml

# DATASHEET
# From the spec/values.csv of the last sign-off runs (make signoff) and of make
# cal-mismatch. DATASHEET_RUN names that run in the text. The plots are made
# from runs of their own, and both are committed under doc/.
DATASHEET_RUN   ?= the sign-off runs in $(BUILD)/signoff
MISMATCH_VALUES ?= $(BUILD)/cal_mismatch/spec/values.csv

datasheet:
	tclsh scripts/datasheet.tcl -run "$(DATASHEET_RUN)" \
	  -channel $(BUILD)/signoff/kunoff/spec/values.csv \
	  -comparator $(BUILD)/signoff/kunoff_comparator/spec/values.csv \
	  -crossings $(BUILD)/signoff/crossings/spec/values.csv \
	  -mismatch $(MISMATCH_VALUES) -out doc/datasheet.md

plots: all
	JOBS=$(JOBS) tclsh scripts/plots.tcl

# SEARCH BLOCK FLOW
# The stock OpenROAD flow on the search block's two parts with their slack and power
# figures, as signoff runs it (needs FLOW_HOME).
.PHONY: flow test-flow

flow:
	signoff sim $(CONFIG) flow --out $(BUILD)/flow

test: test-flow

test-flow: $(AON_NETLIST)
	tclsh tests/test_flow.tcl
	tclsh tests/test_spice_instances.tcl
	tclsh tests/test_isolation.tcl
	tclsh tests/test_sleep_deck.tcl
	tclsh flow/isolation.tcl $(AON_NETLIST) kunoff_search_aon 'core_*' core_reset_n

# MODEL BENCHES
# Block runs, then the real-number model, one corner (make sweep CORNER=slow).
# The model bench also runs the transistor calibration, so it takes minutes.
MODEL_BENCHES := model sweep ripple

.PHONY: $(MODEL_BENCHES)

$(MODEL_BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS)

clean:
	rm -rf $(BUILD)

# SEARCH BLOCK
# Icarus benches of kunoff_search at the typical corner, and their measures' tests.
.PHONY: test-search reset logic

test: test-search

test-search:
	tclsh tests/test_reset_trace.tcl
	tclsh tests/test_logic_results.tcl

reset:
	signoff sim $(CONFIG) reset --corner typ

logic: netlists layout
	signoff sim $(CONFIG) logic --corner typ
