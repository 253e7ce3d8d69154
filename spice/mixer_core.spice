* mixer core: gm pair, switching quad and folded output

.subckt mixer_core RFP RFN LOP LON IFP IFN FP FN IBRF VLO VBP VCMFB VCAS CMS VDD VSS
xgm RFP RFN DP DN IBRF VSS rf_gm
xquad LOP LON DP DN FP FN VLO VSS lo_quad
xfold FP FN IFP IFN VBP VCMFB VCAS CMS VDD VSS fold_out
.ends
