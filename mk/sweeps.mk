# Long records on the real-number model in Icarus, outside CI: blocker and close two-tone sweeps

SWEEP_SOURCES := model/sweep_pkg.sv model/tone_meter.sv model/mixer_rn.sv model/sweep_tb.sv
METER_BAD_INPUTS := partial empty nan zero untuned

.PHONY: sweeps sweeps-test

# Both sweeps run at once, each on one core; the report rewrites doc/sweeps.md and the blocker curve
sweeps: build/model/sweep_tb.vvp
	@rm -rf build/sweeps
	@mkdir -p build/sweeps/blocker build/sweeps/two_tone
	@vvp -n $< +sweep=blocker +out=build/sweeps/blocker > build/sweeps/blocker.log 2>&1 & blocker=$$!; \
	vvp -n $< +sweep=two_tone +out=build/sweeps/two_tone > build/sweeps/two_tone.log 2>&1 & two_tone=$$!; \
	status=0; \
	wait $$blocker || { echo "sweeps: the blocker sweep failed, see build/sweeps/blocker.log"; status=1; }; \
	wait $$two_tone || { echo "sweeps: the two-tone sweep failed, see build/sweeps/two_tone.log"; status=1; }; \
	exit $$status
	tclsh scripts/sweeps_report.tcl build/sweeps

build/model/sweep_tb.vvp: $(SWEEP_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/model/tone_meter_tb.vvp: model/sweep_pkg.sv model/tone_meter.sv tests/model/tone_meter_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# The meter's known answers, then every bad input must stop it with its own message
sweeps-test: build/model/tone_meter_tb.vvp
	@vvp -n $< > build/model/tone_meter.log 2>&1 || { cat build/model/tone_meter.log; exit 1; }
	@grep '^failures = 0$$' build/model/tone_meter.log
	@for input in $(METER_BAD_INPUTS); do \
	  if vvp -n $< +case=$$input > build/model/tone_meter_$$input.log 2>&1; then \
	    echo "tone_meter: +case=$$input ran through"; exit 1; \
	  fi; \
	  grep -q '^tone_meter: ' build/model/tone_meter_$$input.log || \
	    { echo "tone_meter: +case=$$input stopped for another reason"; cat build/model/tone_meter_$$input.log; exit 1; }; \
	done; \
	echo "tone_meter: every bad input stopped ($(METER_BAD_INPUTS))"
	tclsh tests/sweeps.test

unit: sweeps-test
