# ----------------------------------------------------------------------------
# Makefile   etagear build, simulation and sign-off
# ----------------------------------------------------------------------------

PYTHON   ?= python3
PDK      := ihp-sg13g2
CELLS    := etagear_pt etagear_dbl etagear_drv etagear_cmp etagear_vdiv etagear_dec
CONFIG   := signoff/etagear.toml
BUILD    := build
export PDK

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist rtl sim converter losses count signoff test check clean

all: netlist rtl

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*_*_*.sch) $(wildcard xschem/*_*_*.sym)
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/netlist -N $*.spice $<
	@grep -q '^.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Ratio logic: co-simulation library and gate-level netlist
# ----------------------------------------------------------------------------

LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

rtl: $(BUILD)/rtl/ratio_sel_cosim.so $(BUILD)/logic/etagear_logic_gates.spice

# vlnggen names the library after the first file and reads .v files, so the
# sources are copied under that extension and read as SystemVerilog.
$(BUILD)/rtl/ratio_sel_cosim.so: rtl/ratio_sel_cosim.sv rtl/ratio_sel.sv Makefile
	@rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cp rtl/ratio_sel_cosim.sv $(BUILD)/rtl/ratio_sel_cosim.v
	cp rtl/ratio_sel.sv $(BUILD)/rtl/ratio_sel.v
	cd $(BUILD)/rtl && ngspice vlnggen -- -sv --x-initial-edge ratio_sel_cosim.v ratio_sel.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 $(BUILD)/rtl/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }

$(BUILD)/logic/ratio_sel.json: rtl/ratio_sel.sv
	@mkdir -p $(BUILD)/logic
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/synth.log -p "read_slang $<; synth -top ratio_sel -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	  stat -liberty $(LIBERTY); write_json $@; write_verilog -noattr $(BUILD)/logic/ratio_sel_gates.v"

$(BUILD)/logic/etagear_logic_gates.spice: $(BUILD)/logic/ratio_sel.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< $(KIT_CELLS) $@

# ----------------------------------------------------------------------------
# Simulation, sign-off and tests
# ----------------------------------------------------------------------------

CORNER ?= tt
BENCH  ?= vinstep

sim: netlist rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

converter: netlist rtl
	signoff sim $(CONFIG) converter --corner tt

# supply split of every block at 2 mA, a record outside CI
VIN ?= 2.4

losses: netlist rtl
	signoff sim signoff/records/losses.toml losses --corner $(CORNER) --at vin=$(VIN) --out $(BUILD)/losses/$(CORNER)_$(VIN)

# MOS instances of one converter bench, kit-cell transistors included
count: netlist
	$(PYTHON) tools/count_mos.py etagear spice/etagear.spice spice/etagear_logic_cosim.spice \
	  $(CELLS:%=$(BUILD)/netlist/%.spice) $(KIT_CELLS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist rtl
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# unit tests first, then the sign-off of every configuration
check: test signoff

# ----------------------------------------------------------------------------
# Ratio logic testbench, Vin falls and starved output
# ----------------------------------------------------------------------------

.PHONY: logic_fall

logic_fall:
	$(PYTHON) tests/logic/run_fall_tb.py

# ----------------------------------------------------------------------------
# Block benches at crossed corners, a record outside CI
# ----------------------------------------------------------------------------

CROSSED_CORNERS := ss_hot ss_cold_high ff_hot_low ff_cold ff_wcs ss_bcs
CROSSED_BENCHES := cmp vdiv pt
CROSSED         ?= $(BUILD)/crossed
JOBS            ?= 3

.PHONY: crossed

# one run folder per bench and corner, at most JOBS simulations at once
crossed: netlist
	@mkdir -p $(CROSSED)
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim signoff/records/crossed.toml $$0 --corner $$1 \
	    --out $(CROSSED)/$${0}_$$1 > $(CROSSED)/$${0}_$$1.log 2>&1 || \
	    { echo "$$0 at $$1 failed, see $(CROSSED)/$${0}_$$1.log"; exit 1; }'
