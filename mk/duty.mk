# the duty SAR alone for d_cosim, and its one full run on the transistor obuf and dcd at tt
TRIM_COSIM := build/logic/azorq_cosim_trim.so
TRIM_RTL   := rtl/azorq_dsar.sv rtl/azorq_cosim_trim.sv
NGSPICE    ?= ngspice

.PHONY: logic-cosim-trim duty-sar

logic-cosim-trim: $(TRIM_COSIM)

# vlnggen writes ".so" for SystemVerilog sources, as for the loop's wrapper
$(TRIM_COSIM): $(TRIM_RTL) mk/duty.mk
	rm -rf build/logic/vl-trim && mkdir -p build/logic/vl-trim
	cd build/logic/vl-trim && $(NGSPICE) vlnggen -- -j 1 --top-module azorq_cosim_trim -Wno-fatal \
	    $(addprefix $(CURDIR)/,$(TRIM_RTL)) > vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	test -f build/logic/vl-trim/.so || { tail -30 build/logic/vl-trim/vlnggen.log; exit 1; }
	mv build/logic/vl-trim/.so $@

duty-sar: $(TRIM_COSIM)
	signoff sim -j 1 benches/dsar_cosim.toml duty-sar --corner tt --out build/duty-sar/tt
