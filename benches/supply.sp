annexbias supply testbench
* ------------------------------------------------------------------------------
* supply.sp  supply current awake with all channels on
* ------------------------------------------------------------------------------
* The channel loads hang on VCH, so the VDD current leaves the four output
* currents out. The sequencer is its synthesised netlist of kit cells, so its
* own current at 1 MHz is counted.

.include ../spice/annexbias_gates.spice
.include channel_load.spice

* The kit cells on the switched supply stopped the transient with a time step
* too small as their reset was released. Absolute tolerances of 10 pA and
* 10 uV let it pass and leave the averaged currents within 0.1%.
.options abstol=1e-11 vntol=1e-5

* ---- supplies ----------------------------------------------------------------
* VDD ramps up in 1 us with SLEEP high, as the macro requires, so the run
* starts from a defined power-up instead of an operating point. The channels'
* own supply is already up, so an idle output rests near VCH.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 {vch}

* ---- inputs through 1 kOhm ---------------------------------------------------
vclk   CLKS   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vsleep SLEEPS 0 pwl(0 0 1u {vdd} 2.51u {vdd} 2.512u 0)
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
save i(vdd) v(BGOOD)
tran 10n 50u 0 5n
meas tran idd avg i(vdd) from=40u to=50u
meas tran bgood_end find v(BGOOD) at=50u
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
