RC step for the wrdata reader test
* ------------------------------------------------------------------------------
* rc_step.sp  first-order step written with wrdata
* ------------------------------------------------------------------------------

vin in 0 pwl(0 0 1u 0 1.002u 1.2)
r1  in out 1k
c1  out 0 1n

.control
set num_threads=1
tran 50n 20u
let vin = v(in)
let vout = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata rc_step.txt vin vout
.endc
.end
