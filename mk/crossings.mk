CROSSING_BENCHES := dco divider frontend outputs
CROSSING_POINTS  := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_DIR     := build/crossings

crossing_ss_cold          := --corner ss --at temp=-40
crossing_ff_hot_low       := --corner ff --at temp=125 --at vdd=0.665
crossing_ss_passives_low  := --corner ss --at rscale=0.8 --at cscale=0.8
crossing_ff_passives_high := --corner ff --at rscale=1.2 --at cscale=1.2

CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach point,$(CROSSING_POINTS),$(CROSSING_DIR)/$(bench)-$(point).log))

.PHONY: crossings crossings-clean

crossings: $(CROSSING_LOGS)
	@for log in $(CROSSING_LOGS); do echo "== $$log"; grep -E "^[a-z]+ [a-z_0-9]+:|exit status" $$log; done

# one signoff run a log; a failed run is recorded and the others go on, two at a time under make -j2
$(CROSSING_DIR)/%.log:
	@mkdir -p $(CROSSING_DIR)
	bench=$$(echo $* | cut -d- -f1); point=$$(echo $* | cut -d- -f2); \
	case $$point in \
	  ss_cold) at="$(crossing_ss_cold)";; \
	  ff_hot_low) at="$(crossing_ff_hot_low)";; \
	  ss_passives_low) at="$(crossing_ss_passives_low)";; \
	  ff_passives_high) at="$(crossing_ff_passives_high)";; \
	esac; \
	start=$$(date +%s); \
	signoff sim -j 1 signoff/azorq.toml $$bench $$at --out $(CROSSING_DIR)/$* > $@.tmp 2>&1; status=$$?; \
	echo "exit status $$status, $$(awk "BEGIN {printf \"%.1f\", ($$(date +%s) - $$start) / 60}") min, command: signoff sim -j 1 signoff/azorq.toml $$bench $$at" >> $@.tmp; \
	mv $@.tmp $@

crossings-clean:
	rm -rf $(CROSSING_DIR)
