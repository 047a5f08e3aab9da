LOGIC_RTL   := rtl/azorq_bbf.sv rtl/azorq_fcnt.sv rtl/azorq_est.sv rtl/azorq_lock.sv \
               rtl/azorq_dsar.sv rtl/azorq_seq.sv rtl/azorq_logic.sv
LOGIC_BUILD := build/logic
NGSPICE     ?= ngspice

.PHONY: logic-cosim logic-cosim-check logic-bench logic-reset logic-synth logic-tables logic-sta

logic-cosim: $(LOGIC_BUILD)/azorq_cosim.so

# vlnggen names its output after the first *.v argument, so with SystemVerilog sources it writes
# ".so" in the folder it runs in, which is renamed here
$(LOGIC_BUILD)/azorq_cosim.so: $(LOGIC_RTL) rtl/azorq_cosim.sv mk/logic.mk
	rm -rf $(LOGIC_BUILD)/vl && mkdir -p $(LOGIC_BUILD)/vl
	cd $(LOGIC_BUILD)/vl && $(NGSPICE) vlnggen -- -j 2 --top-module azorq_cosim -Wno-fatal \
	    $(addprefix $(CURDIR)/,$(LOGIC_RTL) rtl/azorq_cosim.sv) > vlnggen.log 2>&1 \
	    || { tail -30 vlnggen.log; exit 1; }
	test -f $(LOGIC_BUILD)/vl/.so || { tail -30 $(LOGIC_BUILD)/vl/vlnggen.log; exit 1; }
	mv $(LOGIC_BUILD)/vl/.so $@

logic-cosim-check: $(LOGIC_BUILD)/azorq_cosim.so
	cd $(LOGIC_BUILD) && $(NGSPICE) -b $(CURDIR)/rtl/tb/cosim_smoke.sp > cosim_smoke.log 2>&1
	grep -q AZQ_RUN_COMPLETE $(LOGIC_BUILD)/cosim_smoke.log
	cd $(LOGIC_BUILD) && python3 $(CURDIR)/rtl/tb/cosim_smoke.py cosim_smoke.txt

logic-bench:
	bash benches/logic.sh

# the bench's dco tables from the dco bench's measured ones
logic-tables:
	$(PYTHON) tools/azq/gen_tables.py

logic-reset:
	bash benches/reset.sh

logic-synth:
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_RTL); synth -top azorq_logic; stat" \
	    > /dev/null
	grep -A40 "=== azorq_logic ===" $(LOGIC_BUILD)/synth.log | head -60

# synthesis on the kit's slow libraries and static timing of the netlist, 5 % derate
ASAP7_NLDM := $(FLOW_HOME)/platforms/asap7/lib/NLDM
STA_DIR    := $(LOGIC_BUILD)/sta
STA_LIBS   := AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120 SIMPLE_RVT_SS_nldm_211120

logic-sta: $(LOGIC_RTL) tools/sta/logic_synth.tcl tools/sta/logic.sdc tools/sta/logic_sta.tcl
	rm -rf $(STA_DIR) && mkdir -p $(STA_DIR)/lib $(STA_DIR)/tmp
	for lib in $(STA_LIBS); do gunzip -c $(ASAP7_NLDM)/asap7sc7p5t_$$lib.lib.gz > $(STA_DIR)/lib/$$lib.lib || exit 1; done
	cp $(ASAP7_NLDM)/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib $(STA_DIR)/lib/SEQ_RVT_SS_nldm_220123.lib
	STA_DIR=$(STA_DIR) LOGIC_RTL="$(LOGIC_RTL)" TMPDIR=$(CURDIR)/$(STA_DIR)/tmp yosys -q -l $(STA_DIR)/synth.log \
	    -c tools/sta/logic_synth.tcl > /dev/null
	STA_DIR=$(STA_DIR) STA_SDC=tools/sta/logic.sdc openroad -no_init -no_splash -threads 1 -exit tools/sta/logic_sta.tcl \
	    > $(STA_DIR)/sta.log 2>&1 || { tail -20 $(STA_DIR)/sta.log; exit 1; }
	grep -E '^[a-z0-9_]+ = ' $(STA_DIR)/sta.log
