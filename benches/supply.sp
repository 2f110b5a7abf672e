annexbias supply testbench
* ------------------------------------------------------------------------------
* supply.sp  supply current awake with all channels on
* ------------------------------------------------------------------------------
* The channel loads hang on VCH, so the VDD current leaves the four output
* currents out. The sequencer is its synthesised netlist of kit cells, so its
* own current at 1 MHz is counted.

.include ../spice/annexbias_gates.spice
.include channel_load.spice
.include trim_pins.spice

* A truncation tolerance of 1 instead of 7 keeps the steps short where the
* kit cells switch, for the reason given with the inputs below.
.options trtol=1

* ---- supplies ----------------------------------------------------------------
* VDD ramps up in 1 us with SLEEP high, as the macro requires, so the run
* starts from a defined power-up instead of an operating point. The channels'
* own supply is already up, so an idle output rests near VCH.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 {vch}

* ---- inputs through 1 kOhm ---------------------------------------------------
* Each edge is a 2 ns ramp written with a corner every 0.5 ns and flat corners
* up to 8 ns after it, and a pacer puts a breakpoint every nanosecond over the
* wake of the switched supply. The kit
* cells' PSP models have no voltage limiting, and a long step across an edge
* made the Newton iteration diverge and stop the run with a time step too
* small. CLK rises at 0.5 us and falls at 1.0 us, repeated every 1 us.
vclk   CLKS   0 pwl(
+ 0n 0 500n 0 500.5n {0.25*vdd} 501n {0.5*vdd} 501.5n {0.75*vdd}
+ 502n {vdd} 502.5n {vdd} 503n {vdd} 504n {vdd} 506n {vdd} 510n {vdd}
+ 1000n {vdd} 1000.5n {0.75*vdd} 1001n {0.5*vdd}
+ 1001.5n {0.25*vdd} 1002n 0 1002.5n 0 1003n 0 1004n 0 1006n 0 1010n 0 1500n 0
+ ) r=500n
vsleep SLEEPS 0 pwl(
+ 0n 0 1000n {vdd} 2510n {vdd} 2510.5n {0.75*vdd} 2511n {0.5*vdd}
+ 2511.5n {0.25*vdd} 2512n 0 2512.5n 0 2513n 0 2514n 0 2516n 0 2520n 0
+ )
vpacew PACEW  0 pulse(0 1 2.5u 0.5n 0.5n 0 1n 800)
rpacew PACEW  0 1meg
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
save i(vdd) v(BGOOD)
tran 10n 30u 0 $&tmax
* At typical the current holds within 0.01% from 15 to 50 us, so it is
* averaged from 20 us.
meas tran idd avg i(vdd) from=20u to=30u
meas tran bgood_end find v(BGOOD) at=30u
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
