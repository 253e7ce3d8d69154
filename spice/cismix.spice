* cismix, the whole mixer with its calibration

.subckt cismix RFP RFN LOP LON IFP IFN IREF CLK RST_N DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xcore RFP RFN LOP LON IFP IFN FP FN IBRF VLO VBP VCMFB VCAS CMS VDD VSS mixer_core
xbias IREF IBRF VBP VCAS VLO VCMREF IOTA IDAC VDD VSS bias
xota CMS VCMREF VCMFB IOTA VDD VSS cmfb_ota
xdac TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF FP FN IDAC VDD VSS trim_dac
xcmp IFP IFN CLK CMP_EN RST_N DEC VDD VSS strongarm

* search logic
asense [CLK RST_N DEC] [clk_d reset_d decision_d] sense
asearch [clk_d reset_d decision_d] [~trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d half_d enable_d] search
adrive [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d half_d enable_d] [TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DONE HALF CMP_EN] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model search d_cosim(simulation="$ROOT/build/cosim/sar_cal_cosim.so")
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1e-15)
.ends
