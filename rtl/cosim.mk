build/cosim/sar_cal_cosim.so: rtl/sar_cal_cosim.v rtl/sar_cal.sv
	@mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath rtl/sar_cal_cosim.v) $(abspath rtl/sar_cal.sv)
	test -f $@
