SEQUENCER_BUILD  := build/rtl
SEQUENCER_SOURCE := rtl/sequencer.sv
SEQUENCER_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIB    := $(SEQUENCER_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: sequencer
sequencer: $(SEQUENCER_BUILD)/sequencer.spice $(SEQUENCER_BUILD)/sequencer_logic.vvp

$(SEQUENCER_BUILD):
	mkdir -p $@

# KIT CELL PORTS
# write_spice orders instance pins by the cell module it knows, so the stubs take the
# order of the kit's transistor netlists. The supplies are dropped here and added back below.
$(SEQUENCER_BUILD)/sg13g2_ports.v: $(SEQUENCER_CELLS)/spice/sg13g2_stdcell.spice | $(SEQUENCER_BUILD)
	awk 'tolower($$1) == ".subckt" && NF > 4 { \
	    ports = $$3; for (i = 4; i <= NF - 2; i++) ports = ports ", " $$i; \
	    printf "(* blackbox *) module %s (%s);\n  inout %s;\nendmodule\n", $$2, ports, ports }' \
	    $< > $@

# SYNTHESIS
define SEQUENCER_SYNTH
read_liberty -lib $(SEQUENCER_LIB)
read_slang --top sequencer $(SEQUENCER_SOURCE)
hierarchy -check -top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $(SEQUENCER_LIB)
opt
abc -liberty $(SEQUENCER_LIB)
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -format _
opt_clean -purge
tee -o $(SEQUENCER_BUILD)/sequencer_stat.txt stat -liberty $(SEQUENCER_LIB)
write_verilog -noattr $(SEQUENCER_BUILD)/sequencer_netlist.v
setattr -mod -unset top
read_verilog -lib -overwrite $(SEQUENCER_BUILD)/sg13g2_ports.v
write_spice $(SEQUENCER_BUILD)/sequencer_raw.spice
endef

# The top attribute is cleared before write_spice, which otherwise leaves out the .SUBCKT lines.
# Any element that is not a kit cell (a DC jumper for a bare wire) fails the build.
$(SEQUENCER_BUILD)/sequencer.spice: $(SEQUENCER_SOURCE) $(SEQUENCER_BUILD)/sg13g2_ports.v
	$(file > $(SEQUENCER_BUILD)/sequencer_synth.ys,$(SEQUENCER_SYNTH))
	yosys -q -l $(SEQUENCER_BUILD)/sequencer_synth.log -s $(SEQUENCER_BUILD)/sequencer_synth.ys
	sed -e '/^\.SUBCKT sequencer /s/$$/ VDD VSS/' \
	    -e 's/^\(X[^ ]* .*\) \(sg13g2_[a-z0-9_]*\)$$/\1 VDD VSS \2/' \
	    $(SEQUENCER_BUILD)/sequencer_raw.spice > $@.tmp
	! grep -v -e '^\*' -e '^$$' -e '^\.SUBCKT sequencer ' -e '^\.ENDS' -e ' VDD VSS sg13g2_' $@.tmp
	mv $@.tmp $@

# COSIMULATION MODEL
# Icarus runs sequencer_logic, without the output buffers, which the wake-up bench adds as kit
# cells in SPICE. Only the clock gate is taken from the kit's models. Icarus prints a warning for
# every edge-sensitive ifnone path in the full library, and none of those cells is used here.
$(SEQUENCER_BUILD)/sg13g2_lgcp_1.v: $(SEQUENCER_CELLS)/verilog/sg13g2_stdcell.v | $(SEQUENCER_BUILD)
	awk '/^`timescale/ && !done { print; done = 1 } /^module sg13g2_lgcp_1 /, /^endmodule/' $< > $@

$(SEQUENCER_BUILD)/sequencer_logic.vvp: $(SEQUENCER_SOURCE) $(SEQUENCER_BUILD)/sg13g2_lgcp_1.v
	iverilog -g2012 -s sequencer_logic -o $@ $^ $(SEQUENCER_CELLS)/verilog/sg13g2_udp.v
