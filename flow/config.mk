# wake_sequencer on sky130hd, stock flow

export DESIGN_NAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs
export SEQUENCER_SDC = $(SEQUENCER_ROOT)/flow/constraint.sdc

# Floorplan
# The die fills the free north-east corner of mixer_analog, beside the two m5 supply straps that
# reach it. The core still holds a VDD and a VSS strap of the stock grid on met4 and on met5.
export DIE_AREA = 0 0 38.64 48.96
export CORE_AREA = 2.76 2.72 35.88 46.24
export PLACE_DENSITY = 0.5

# Pins on the sides that face their wires in the macro
export IO_CONSTRAINTS = $(SEQUENCER_ROOT)/flow/pins.tcl

# Corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing repair after the tree
# The SDC is sourced again after the tree is built, so that repair sees
# propagated clocks and the derate
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# The stock arguments without dummy loads. A dummy load's open output stops
# the final report's image step (GUI-0111), and the run never returns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Padding for the tie cell in every step that legalises
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_ROOT)/flow/pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQUENCER_ROOT)/flow/pad_tie.tcl
export PRE_CTS_TCL = $(SEQUENCER_ROOT)/flow/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_ROOT)/flow/pad_tie.tcl

# No metrics reports; flow/timing.tcl reads the slack
export SKIP_REPORT_METRICS = 1

export OR_SEED = 7
