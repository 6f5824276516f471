# Blocker desensitisation on transistors at the model's 0.5, 1 and 2 dB levels, outside CI

BLOCKER_OUT ?= build/blocker
BLOCKER_RUN := $(BLOCKER_OUT)/blocker_levels/spec/blocker_levels/tt

.PHONY: blocker

# The levels come from the model's recorded sweep (doc/curves/blocker.txt); make sweeps then puts the
# transistor figures beside the model's in doc/sweeps.md
blocker: all
	@rm -rf $(BLOCKER_OUT)
	@mkdir -p $(BLOCKER_OUT)
	@signoff sim $(CURVES_CONFIG) blocker_levels --corner tt --samples 0 --out $(BLOCKER_OUT)/blocker_levels \
	  > $(BLOCKER_OUT)/blocker_levels.log 2>&1 || { echo "blocker: the run failed, see $(BLOCKER_OUT)/blocker_levels.log"; exit 1; }
	@grep -E '^blocker_levels ' $(BLOCKER_OUT)/blocker_levels.log
	tclsh scripts/blocker_record.tcl $(BLOCKER_RUN) doc/curves/blocker_transistor.txt
