annexbias sleep testbench
* ------------------------------------------------------------------------------
* sleep.sp  sleep current entered from RUN, clock running
* ------------------------------------------------------------------------------
* The sequencer is its synthesised netlist of kit cells on the switched
* supply, so the figure includes the header's off-current and the cells'
* own power-up on the wake before it.

.include ../spice/annexbias_gates.spice
.include channel_load.spice

* The kit cells on the switched supply stopped the transient with a time step
* too small as their reset was released. Absolute tolerances of 10 pA and
* 10 uV let it pass and leave the averaged currents within 0.1%.
.options abstol=1e-11 vntol=1e-5

* ---- supplies ----------------------------------------------------------------
* VDD ramps up in 1 us with SLEEP high, as the macro requires. The channels'
* own supply is already up, so an idle output rests near VCH.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 {vch}

* ---- inputs through 1 kOhm ---------------------------------------------------
* SLEEP falls at 2.51 us, just after a rising CLK edge, and rises again at
* 30.3 us from RUN. The sleep current is the mean from 80.3 to 90.3 us.
vclk   CLKS   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vsleep SLEEPS 0 pwl(0 0 1u {vdd} 2.51u {vdd} 2.512u 0 30.3u 0 30.302u {vdd})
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
save i(vdd) i(v.xl0.vpin) i(v.xl1.vpin) i(v.xl2.vpin) i(v.xl3.vpin) v(SLEEP) v(BGOOD)
+    v(xdut.run) v(xdut.vseq) i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
tran 10n 90.3u 0 5n
let isupply = -i(vdd) + i(v.xl0.vpin) + i(v.xl1.vpin) + i(v.xl2.vpin) + i(v.xl3.vpin)
meas tran isleep avg isupply from=80.3u to=90.3u
meas tran idd_sleep avg i(vdd) from=80.3u to=90.3u
meas tran vseq_sleep avg v(xdut.vseq) from=80.3u to=90.3u
let isleep_na = isleep * 1e9
let ivdd_na = -idd_sleep * 1e9
let vseq_sleep_mv = vseq_sleep * 1e3
print isleep_na ivdd_na vseq_sleep_mv

* the wake before the entry, for the post script
linearize v(SLEEP) v(BGOOD) v(xdut.run) i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
let sleep = v(SLEEP)
let bgood = v(BGOOD)
let run = v(xdut.run)
let iout0 = i(v.xl0.vdiode)
let iout1 = i(v.xl1.vdiode)
let iout2 = i(v.xl2.vdiode)
let iout3 = i(v.xl3.vdiode)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sleep.txt sleep bgood run iout0 iout1 iout2 iout3
.endc
.end
