cismix noise cross-check: the checked path commutated by the running LO, seeded trrandom
.include blocks.spice
.include noise_case.inc
.include check.spice

* stands for the drain noise of M1 on the quad source node
icheck dp 0 dc 0 ac 0 trrandom(2 {check_step} 0 {check_sigma} 0)

.options interp
.control
set num_threads=1
set filetype=ascii
save v(ifp) v(ifn)
tran 0.5n 12.5u 0 10p
write check.raw
.endc
.end
