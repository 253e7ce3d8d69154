# the stock global route step writes its reference SDC by redefining the clock
# from its period alone, which drops the 40 % waveform for every later step.
# the constraints are read again to put it back
source $::env(SAR_CAL_SDC)
set_propagated_clock [all_clocks]
