# Crossing corners, run once outside CI: each block's shortest bench at slow and hot, fast and
# cold, fast and hot at low supply, and passives against devices. Every run keeps its log, and a
# failed run is recorded with its exit status instead of stopping the others.

CROSSING_CORNERS := ss_hot ff_cold ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := delay cin cal_path
CROSSING_LOGS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),build/crossings/$(b).$(c).log))

.PHONY: crossings
crossings: all
	$(MAKE) --no-print-directory -k $(CROSSING_LOGS)
	@for log in $(CROSSING_LOGS); do printf '%s: ' $$(basename $$log .log); \
	  grep -E '^[a-z_]+ [a-z_]+: |exit status' $$log | tr '\n' ' '; echo; done

build/crossings/%.log: benches/crossings.toml
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  -j 1 --out build/crossings/$* > $@ 2>&1; echo "exit status $$?" >> $@
