# ------------------------------------------------------------------------------
# Makefile   build, simulate and test the okapipe ADC macro
# ------------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD     := build
NETLIST   := $(BUILD)/netlist
RTL_OUT   := $(BUILD)/rtl
LAYOUT    := $(BUILD)/layout
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(NETLIST)/%.spice,$(SCHEMATICS))
RTL        := rtl/adc_logic_cosim.sv rtl/adc_logic.sv rtl/alignment.sv \
              rtl/calibration.sv rtl/trim_select.sv rtl/thermometer.sv
CONFIGS    := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl sim cost gains ramp residue crossings layout layout-plot test pytest signoff clean

all: netlist rtl

# ------------------------------------------------------------------------------
# Leaf cell netlists
# ------------------------------------------------------------------------------
# Several xschem runs that start together can exit with no netlist unless the
# undo buffer is kept in memory.

netlist: $(NETLISTS)

$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLIST) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------

rtl: $(RTL_OUT)/adc_logic.vvp

$(RTL_OUT)/adc_logic.vvp: $(RTL)
	@mkdir -p $(RTL_OUT)
	iverilog -g2012 -Wall -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Stage 1 layout
# ------------------------------------------------------------------------------

layout: $(LAYOUT)/stage1.gds
	$(PYTHON_EXE) scripts/layout_rules.py $(LAYOUT)/stage1.gds

layout-plot: layout
	$(PYTHON_EXE) scripts/layout_plot.py $(LAYOUT)/stage1.gds doc/stage1_layout.png

STAGE1_LEAVES := cap_array1 trim_dac1 mdac_switches1 input_switch ramp_source ramp_control \
                 strongarm_p decision zcd

$(LAYOUT)/stage1.gds: layout/stage1.tcl scripts/extblock.py spice/mdac_stage1.spice \
                     $(patsubst %,$(NETLIST)/%.spice,$(STAGE1_LEAVES))
	@mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage1.tcl < /dev/null > $(LAYOUT)/stage1.log 2>&1 \
	  || { tail -20 $(LAYOUT)/stage1.log; exit 1; }
	@test -s $(LAYOUT)/stage1.spice || { echo "stage1.tcl wrote no extracted netlist"; exit 1; }
	$(PYTHON_EXE) scripts/extblock.py $(LAYOUT)/*.gds

# ------------------------------------------------------------------------------
# Whole ADC on a ramp at typical
# ------------------------------------------------------------------------------

sim: all
	signoff sim bench/tools.toml transfer --corner tt --out $(BUILD)/sim/transfer
	$(PYTHON) scripts/transfer_plot.py $(BUILD)/sim/transfer/spec/transfer/tt/transfer.dat \
	  doc/transfer_tt.png

cost: all
	signoff sim bench/tools.toml cost --corner tt --out $(BUILD)/sim/cost_tt
	signoff sim bench/tools.toml cost --corner ss_cold --out $(BUILD)/sim/cost_ss_cold

gains: all
	signoff sim signoff/okapipe.toml stage_gains --corner tt --out $(BUILD)/sim/stage_gains_tt

ramp: all
	signoff sim bench/tools.toml ramp --corner tt --out $(BUILD)/sim/ramp_tt
	signoff sim bench/tools.toml ramp --corner ss_cold --out $(BUILD)/sim/ramp_ss_cold
	signoff sim bench/tools.toml ramp --corner ff_hot --out $(BUILD)/sim/ramp_ff_hot

residue: all
	signoff sim bench/tools.toml residue --corner tt --out $(BUILD)/sim/residue_tt
	signoff sim bench/tools.toml residue --corner ss_cold --out $(BUILD)/sim/residue_ss_cold
	signoff sim bench/tools.toml residue --corner ff_hot --out $(BUILD)/sim/residue_ff_hot

# ------------------------------------------------------------------------------
# Block benches at the crossing corners
# ------------------------------------------------------------------------------
# Every bench runs at every crossing even after a miss, and the target fails
# at the end if any corner missed a row or could not run. JOBS is the number
# of ngspice runs at once.

CROSSINGS     := ss_cold_typ ff_hot_low ss_cold_bcs ff_hot_wcs
BLOCK_BENCHES := zcd_headroom stage_timing trim_step boot_r switch_r lag \
                 comparator_p comparator_n flash_levels clock_phases
JOBS          ?= 2

crossings: all
	@mkdir -p $(BUILD)/sim/crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
	  signoff sim bench/crossings.toml $(BLOCK_BENCHES) --corner $$corner -j $(JOBS) \
	    --out $(BUILD)/sim/crossings/$$corner > $(BUILD)/sim/crossings/$$corner.log 2>&1 \
	    || status=1; \
	  cat $(BUILD)/sim/crossings/$$corner.log; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
