# Runs outside CI: stack margins at every corner and crossing, and each row's bench at the crossings

CROSSINGS_CONFIG := crossings/crossings.toml
ALL_CORNERS := tt ss_cold ss_hot ff_hot ff_hot_lowv ss_cold_rlow ss_hot_rlow ff_hot_low
CROSSINGS := ss_cold_rlow ss_hot_rlow ff_hot_low
CROSSING_BENCHES := conversion twotone cmfb_loop wake powerdown limiter

.PHONY: headroom crossings

# Schematic only: the margins come from device probes inside the core
headroom: all build/seq/wake_sequencer.vvp
	@mkdir -p build/headroom
	@for corner in $(ALL_CORNERS); do \
	  signoff sim $(CROSSINGS_CONFIG) headroom --corner $$corner --schematic --out build/headroom/$$corner \
	    > build/headroom/$$corner.log 2>&1 & \
	done; wait
	@echo "Stack margins at -13 dBm tones, schematic (Vds - Vdsat, least over 40 to 60 ns)"
	@for corner in $(ALL_CORNERS); do \
	  grep -E '^headroom ' build/headroom/$$corner.log || { echo "headroom: $$corner failed, see build/headroom/$$corner.log"; exit 1; }; \
	done

crossings: all build/seq/wake_sequencer.vvp
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner \
	      > build/crossings/$$bench-$$corner.log 2>&1 & \
	  done; wait; \
	done
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    grep -E "^($$bench |row )" build/crossings/$$bench-$$corner.log || echo "$$bench $$corner: no figures, see build/crossings/$$bench-$$corner.log"; \
	  done; \
	done
