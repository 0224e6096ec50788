IVERILOG = iverilog
YOSYS = yosys
PYTHON = python3
SIGNOFF = signoff
BUILD = build

RTL_VVP = $(BUILD)/rtl/rx_ctrl.vvp
LAYOUT_CELLS = rx_core corefilter postamp preamp strongarm loadsup
LAYOUT_GDS = $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
MAGIC = magic
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELL_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_JSON = $(BUILD)/synth/rx_ctrl.json
CTRL_CELLS = $(BUILD)/synth/rx_ctrl_cells.spice

all: $(RTL_VVP) $(LAYOUT_GDS) $(CTRL_CELLS)

# RTL FOR D_COSIM
$(RTL_VVP): rtl/rx_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s rx_ctrl -o $@ $<

# RX_CTRL IN CELLS
# Mapped to the kit's sky130_fd_sc_hd cells at typical, clock gate included, and written out as
# transistors for the pd bench. The other whole-circuit benches keep the RTL in Icarus.
$(CTRL_JSON): rtl/rx_ctrl.sv synth/rx_ctrl.tcl
	mkdir -p $(@D)
	RTL=$< LIBERTY=$(CELL_LIBERTY) JSON=$@ REPORT=$(@D)/rx_ctrl.stat \
	  $(YOSYS) -q -l $(@D)/yosys.log -c synth/rx_ctrl.tcl

$(CTRL_CELLS): $(CTRL_JSON) synth/cells_spice.py
	$(PYTHON) synth/cells_spice.py $< $(CELL_SPICE) $@

cells: $(CTRL_CELLS)

# DRAWN BLOCKS
# Magic reports a script error only in its log, so the GDS is removed first and must exist after.
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(@D)
	rm -f $@
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(@D)/$*.magic.log; exit 1; }

layout: $(LAYOUT_GDS)

# Pictures of the drawn core and of the floorplan with every drawn block, for doc/layout.rst;
# drawn by KLayout's Python module, not part of CI.
PYTHON_EXE ?= python3   # a Python that can import klayout
layout-png: $(LAYOUT_GDS) layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py doc/rx_core_layout.png $(BUILD)/layout/rx_core.gds
	$(PYTHON_EXE) layout/layout_png.py doc/floorplan.png $(LAYOUT_GDS) --floorplan

# MAIN JOB
# The whole receiver at typical through wake-up, calibration and one 10 uA pulse.
demo: all
	$(SIGNOFF) sim signoff/mazlit.toml wake --corner tt

# TESTS
# Known answers for the measurement fragments of the benches and for the cell netlist writer
check:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration, whole; the last line of each run is its verdict.
test: all check
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# OUTSIDE CI
# Each block's shortest bench at the crossings of process, supply, temperature and passives
# that the locked corners leave out. The loop rows run at -20 and 85 C at every crossing. The pd
# bench simulates rx_ctrl as transistors and takes about 6.5 minutes a crossing.
JOBS ?= 3
CROSSINGS = ss_cold,ss_cold_hv,ff_hot_lv,ff_cold_hv,sf_cold_lv,fs_cold_lv,sf_hot_hv,fs_hot_hv,ss_hot_rclow,ff_hot_rchigh
crossings: all
	$(SIGNOFF) sim crossings/mazlit.crossings.toml ac loop startup dac wake pd \
	  --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/crossings

# Calibration in the dark and with ambient light over 64 mismatch samples at typical
mismatch: all
	$(SIGNOFF) sim mismatch/mazlit.mismatch.toml cal ambient --corner tt --samples 64 -j $(JOBS) \
	  --out $(BUILD)/mismatch
	$(PYTHON) bench/spread.py $(BUILD)/mismatch/spec cal ambient

# Bandwidth in both gains and noise in high gain against the photodiode capacitance, 0.5 to 1.5 pF
# with the 160 nH inductor, at the four corners, for doc/datasheet/photodiode.rst and its plot.
# PHOTODIODE_RUN_NAME names the run in the table (for example PHOTODIODE_RUN_NAME="the photodiode
# run of commit abc1234").
PHOTODIODE_RUN = $(BUILD)/photodiode
photodiode: $(LAYOUT_GDS)
	@test -n "$(PHOTODIODE_RUN_NAME)" || { echo "photodiode: set PHOTODIODE_RUN_NAME to name the run"; exit 1; }
	PIP_NO_CACHE_DIR=1 PIP_ROOT_USER_ACTION=ignore PIP_BREAK_SYSTEM_PACKAGES=1 \
	  $(PYTHON) -m pip install --quiet numpy matplotlib
	$(SIGNOFF) sim photodiode/mazlit.photodiode.toml photodiode --corner tt,ss_cold,ss_hot,ff_hot \
	  -j $(JOBS) --out $(PHOTODIODE_RUN)
	$(PYTHON) doc/photodiode.py $(PHOTODIODE_RUN)/spec doc/datasheet "$(PHOTODIODE_RUN_NAME)"

# DATASHEET
# Plots and the characteristics tables of doc/datasheet.rst, read from a full signoff run in
# SIGNOFF_RUN, whose ac, noise, supply, wake and model benches write the curves. RUN_NAME names the
# full run in the tables (for example RUN_NAME="the full run of commit abc1234"). Not part of CI.
SIGNOFF_RUN ?= $(BUILD)/signoff/mazlit
datasheet: $(LAYOUT_GDS)
	@test -n "$(RUN_NAME)" || { echo "datasheet: set RUN_NAME to the full run in $(SIGNOFF_RUN)"; exit 1; }
	PIP_NO_CACHE_DIR=1 PIP_ROOT_USER_ACTION=ignore PIP_BREAK_SYSTEM_PACKAGES=1 \
	  $(PYTHON) -m pip install --quiet numpy matplotlib
	$(PYTHON) doc/datasheet.py $(SIGNOFF_RUN)/spec $(SIGNOFF_RUN)/spec "$(RUN_NAME)" doc/datasheet

clean:
	rm -rf $(BUILD)

.DELETE_ON_ERROR:
.PHONY: all cells layout layout-png demo check test crossings mismatch photodiode datasheet clean
