* Gilbert core: gm stage, switching quad, split loads and CMFB amplifier

.subckt mixer_core RFP RFN LOP_I LON_I IFP IFN VBT VBP VBN VREF CLAMP CLAMP_B EN EN_B VDD VSS
xgm RFP RFN DP DN VBT VSS gm_stage
xquad DP DN LOP_I LON_I IFP IFN VSS switch_quad
xload IFP IFN VBP VCMFB VSNS CLAMP CLAMP_B VDD VSS load_cmfb
xamp VSNS VREF VCMFB VBN EN EN_B VDD VSS cmfb_amp

* wire load estimates, until the core is drawn
cwdp DP VSS 20f
cwdn DN VSS 20f
cwifp IFP VSS 30f
cwifn IFN VSS 30f
cwsns VSNS VSS 10f
cwcmfb VCMFB VSS 15f
.ends mixer_core
