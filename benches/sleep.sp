annexbias sleep testbench
* ------------------------------------------------------------------------------
* sleep.sp  sleep current entered from RUN, clock running
* ------------------------------------------------------------------------------
* The sequencer is its synthesised netlist of kit cells on the switched
* supply, so the figure includes the header's off-current and the cells'
* own power-up on the wake before it.

.include ../spice/annexbias_gates.spice
.include channel_load.spice
.include trim_pins.spice

* A truncation tolerance of 1 instead of 7 keeps the steps short where the
* kit cells switch, for the reason given with the inputs below.
.options trtol=1

* ---- supplies ----------------------------------------------------------------
* VDD ramps up in 1 us with SLEEP high, as the macro requires. The channels'
* own supply is already up, so an idle output rests near VCH.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 {vch}

* ---- inputs through 1 kOhm ---------------------------------------------------
* Each edge is a 2 ns ramp written with a corner every 0.5 ns and flat corners
* up to 8 ns after it, and two pacers put a breakpoint every nanosecond over
* the wake of the switched supply and over the entry into sleep. The kit
* cells' PSP models have no voltage limiting, and a long step across an edge
* made the Newton iteration diverge and stop the run with a time step too
* small. CLK rises at 0.5 us and falls at 1.0 us, repeated every 1 us.
* SLEEP is released at 2.51 us and rises again at 16.3 us, 6 us after RUN.
vclk   CLKS   0 pwl(
+ 0n 0 500n 0 500.5n {0.25*vdd} 501n {0.5*vdd} 501.5n {0.75*vdd}
+ 502n {vdd} 502.5n {vdd} 503n {vdd} 504n {vdd} 506n {vdd} 510n {vdd}
+ 1000n {vdd} 1000.5n {0.75*vdd} 1001n {0.5*vdd}
+ 1001.5n {0.25*vdd} 1002n 0 1002.5n 0 1003n 0 1004n 0 1006n 0 1010n 0 1500n 0
+ ) r=500n
vsleep SLEEPS 0 pwl(
+ 0n 0 1000n {vdd} 2510n {vdd} 2510.5n {0.75*vdd} 2511n {0.5*vdd}
+ 2511.5n {0.25*vdd} 2512n 0 2512.5n 0 2513n 0 2514n 0 2516n 0 2520n 0
+ 16300n 0 16300.5n {0.25*vdd} 16301n {0.5*vdd} 16301.5n {0.75*vdd}
+ 16302n {vdd} 16302.5n {vdd} 16303n {vdd} 16304n {vdd} 16306n {vdd}
+ 16310n {vdd}
+ )
vpacew PACEW  0 pulse(0 1 2.5u 0.5n 0.5n 0 1n 800)
rpacew PACEW  0 1meg
vpacee PACEE  0 pulse(0 1 16.3u 0.5n 0.5n 0 1n 500)
rpacee PACEE  0 1meg
ven    ENS    0 {vdd}
rclk   CLKS   CLK   1k
rsleep SLEEPS SLEEP 1k
ren    ENS    EN    1k

* ---- macro and channel loads -------------------------------------------------
xdut VDD 0 SLEEP CLK EN EN EN EN IOUT0 IOUT1 IOUT2 IOUT3 BGOOD
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 annexbias_gates
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xl0 VCH IOUT0 channel_load
xl1 VCH IOUT1 channel_load
xl2 VCH IOUT2 channel_load
xl3 VCH IOUT3 channel_load

* ---- time step ---------------------------------------------------------------
* The kit cells need a largest step of 5 ns, for the reason given with the
* inputs. make step-check runs the deck again with step_scale at 0.5.
.param step_scale = 1
.csparam tmax = {step_scale * 5n}

.control
save i(vdd) i(v.xl0.vpin) i(v.xl1.vpin) i(v.xl2.vpin) i(v.xl3.vpin) v(SLEEP) v(BGOOD)
+    v(xdut.run) v(xdut.vseq) i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
tran 10n 46.3u 0 $&tmax
let isupply = -i(vdd) + i(v.xl0.vpin) + i(v.xl1.vpin) + i(v.xl2.vpin) + i(v.xl3.vpin)
* The current still falls by 1 to 5% in each 10 us here, so the window 20
* to 30 us after the entry reads it 2 to 11% above the one 50 us after, and
* the window before it is printed to show the trend.
meas tran isleep avg isupply from=36.3u to=46.3u
meas tran isleep_before avg isupply from=26.3u to=36.3u
meas tran idd_sleep avg i(vdd) from=36.3u to=46.3u
meas tran vseq_sleep avg v(xdut.vseq) from=36.3u to=46.3u
let isleep_na = isleep * 1e9
let isleep_before_na = isleep_before * 1e9
let ivdd_na = -idd_sleep * 1e9
let vseq_sleep_mv = vseq_sleep * 1e3
print isleep_na isleep_before_na ivdd_na vseq_sleep_mv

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
