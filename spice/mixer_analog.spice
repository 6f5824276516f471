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

* LO wiring from the limiter to the quad gates, estimated until this level is drawn. The limiter's
* own extraction holds its MIM bottom plates and drain straps. The limiter bench loads the limiter
* with this same subcircuit.
.subckt lo_wiring LOP LON OP ON LOP_I LON_I VSS

* The limiter sits directly south of the core on the same axis, so each line runs about 45 um of met4
* from its MIM top plate at x = -24 or +24 up to the core's LO trunk, 42 um above the core's south
* edge, mostly over the core's met1 and met2 (about 0.1 fF/um, so some 5 fF). The 12 fF of the
* earlier floorplan, where the limiter sat beside the core, is kept as margin.
cwirep LOP_I VSS 12f
cwiren LON_I VSS 12f

* The two lines are 48 um apart here, and the 1 fF kept from the earlier floorplan bounds what they
* couple through the core's wiring
cwirepn LOP_I LON_I 1f
.ends lo_wiring
