* Gilbert core: gm stage, switching quad, split loads and CMFB amplifier
* VCMFB (amplifier output) and VSTEER (steered load gates) are joined one level up

.subckt mixer_core RFP RFN LOP_I LON_I IFP IFN VBT VBP VBN VREF VCMFB VSTEER CLAMP CLAMP_B EN EN_B VDD VSS
xgm RFP RFN DP DN VBT VSS gm_stage
xquad DP DN LOP_I LON_I IFP IFN VSS switch_quad
xload IFP IFN VBP VSTEER VSNS CLAMP CLAMP_B VDD VSS load_cmfb
xamp VSNS VREF VCMFB VBN EN EN_B VDD VSS cmfb_amp
.ends mixer_core
