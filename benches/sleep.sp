annexbias sleep testbench
* ------------------------------------------------------------------------------
* sleep.sp  sleep current with the clock running
* ------------------------------------------------------------------------------
* The sequencer is its synthesised netlist of kit cells, so the figure
* includes its leakage and the clock gate's own switching.

.include ../spice/annexbias_gates.spice
.include channel_load.spice

* ---- supplies ----------------------------------------------------------------
* VDD ramps up in 1 us with SLEEP high, as the macro requires, so the run
* starts from a defined power-up instead of an operating point. The channels'
* own supply is already up, so an idle output rests near VCH.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 {vch}

* ---- inputs through 1 kOhm ---------------------------------------------------
vclk   CLKS   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vsleep SLEEPS 0 pwl(0 0 1u {vdd})
ven    ENS    0 {vdd}
rclk   CLKS   CLK   1k
rsleep SLEEPS SLEEP 1k
ren    ENS    EN    1k

* ---- macro and channel loads -------------------------------------------------
xdut VDD 0 SLEEP CLK EN EN EN EN IOUT0 IOUT1 IOUT2 IOUT3 BGOOD annexbias_gates
xl0 VCH IOUT0 channel_load
xl1 VCH IOUT1 channel_load
xl2 VCH IOUT2 channel_load
xl3 VCH IOUT3 channel_load

.control
save i(vdd) i(v.xl0.vpin) i(v.xl1.vpin) i(v.xl2.vpin) i(v.xl3.vpin)
* Steps are held to 5 ns because the flip-flops resolve near 0.5 V on the ramp,
* where 10 ns steps stopped the run at slow with a timestep too small.
tran 10n 60u 0 5n
let isupply = -i(vdd) + i(v.xl0.vpin) + i(v.xl1.vpin) + i(v.xl2.vpin) + i(v.xl3.vpin)
meas tran isleep avg isupply from=50u to=60u
meas tran idd_sleep avg i(vdd) from=50u to=60u
let isleep_na = isleep * 1e9
let ivdd_na = -idd_sleep * 1e9
print isleep_na ivdd_na
.endc
.end
