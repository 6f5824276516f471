* Mixer macro: the analog level and its wake-up sequencer

.subckt erdgilbertmixer VDD VSS RFP RFN LOP LON IFP IFN IREF PD CLK READY
xanalog VDD VSS RFP RFN LOP LON IFP IFN IREF BIAS_EN LO_EN IF_EN mixer_analog
* ports in the order of the routed block's netlist (6_final.v), which differs from the RTL's
xsequencer BIAS_EN CLK IF_EN LO_EN PD READY VDD VSS wake_sequencer
.ends erdgilbertmixer
