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
xbuflo LO_OFF VSS VSS VDD VDD LO_ON sky130_fd_sc_hd__inv_1
xinvif IF_EN VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__inv_1
xbufif CLAMP VSS VSS VDD VDD CLAMP_B sky130_fd_sc_hd__inv_1

* wire load estimates
cwrfp RFP VSS 40f
cwrfn RFN VSS 40f
xlowiring LOP LON LOP_O LON_O LOP_I LON_I VSS lo_wiring
.ends mixer_analog

* LO wiring from the limiter to the quad gates, estimated until the limiter and this level are drawn.
* The limiter bench loads the limiter with this same subcircuit.
.subckt lo_wiring LOP LON OP ON LOP_I LON_I VSS

* Output MIM bottom plates, which the kit's cap_mim_m3_1 model leaves out. Magic's generator draws
* met3 1.86 um wider and 0.26 um taller than the capm, so 27.9 x 26.3 um under the 26 um caps, and the
* kit's extraction rules give met3 over field 12.37 aF/um2 and 40.99 aF/um of edge.
cbottomp OP VSS 13.5f
cbottomn ON VSS 13.5f

* About 25 um of 1 um met2 from the pair's drains, loads and dump pair to each plate
cstrapp OP VSS 3f
cstrapn ON VSS 3f

* The core is 93 x 165 um, and its LO trunks sit 24 um either side of its axis, 42 um above its south
* edge. With the limiter beside it in a macro of 0.05 mm2, each line runs about 100 um of 1 um met4
* from its MIM top plate to its trunk, mostly over the core's met1 and met2 (about 0.1 fF/um) and
* across some ten met3 trunks (about 0.23 fF/um where it crosses one).
cwirep LOP_I VSS 12f
cwiren LON_I VSS 12f

* The two lines side by side for about 30 um at 2 um spacing
cwirepn LOP_I LON_I 1f

* Input MIM bottom plates (33.9 x 32.3 um of met3) on the LO pins, which the 25 ohm source drives
cinputp LOP VSS 19f
cinputn LON VSS 19f
.ends lo_wiring
