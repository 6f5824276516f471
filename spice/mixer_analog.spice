* Mixer macro, analog part: core, LO limiter, bias, RF gate bias and enable inverters

.subckt mixer_analog VDD VSS RFP RFN LOP LON IFP IFN IREF BIAS_EN LO_EN IF_EN
xbias IREF BIAS_ON BIAS_OFF VBT VBP VBL VBN VRFCM VLOCM VREF VDD VSS bias_mirror
xlimiter LOP LON LOP_I LON_I LOP_O LON_O VBL VLOCM LO_ON LO_OFF VDD VSS lo_limiter
xcore RFP RFN LOP_I LON_I IFP IFN VBT VBP VBN VREF VCMFB VCMFB CLAMP CLAMP_B BIAS_ON BIAS_OFF VDD VSS mixer_core

* RF gate bias, 10 kohm each side so the source sees the gates alone
xrbiasp VRFCM RFP VSS sky130_fd_pr__res_high_po_0p35 L=9
xrbiasn VRFCM RFN VSS sky130_fd_pr__res_high_po_0p35 L=9

* enables and their complements
xinvbias BIAS_EN VSS VSS VDD VDD BIAS_OFF sky130_fd_sc_hd__inv_1
xbufbias BIAS_OFF VSS VSS VDD VDD BIAS_ON sky130_fd_sc_hd__inv_1
xinvlo LO_EN VSS VSS VDD VDD LO_OFF sky130_fd_sc_hd__inv_1
* LO_ON drives the limiter's 80 um enable switch, so it must rise soon after LO_OFF falls
xbuflo LO_OFF VSS VSS VDD VDD LO_ON sky130_fd_sc_hd__inv_4
xinvif IF_EN VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__inv_1
xbufif CLAMP VSS VSS VDD VDD CLAMP_B sky130_fd_sc_hd__inv_1
.ends mixer_analog
