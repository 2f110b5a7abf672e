annexbias model duty-cycle record
* ------------------------------------------------------------------------------
* model_duty.sp  twenty sleep and wake cycles on the model
* ------------------------------------------------------------------------------
* The model command puts the Verilog-A model in place of annexbias_analog.
* Each cycle is 40 us asleep and 40 us awake, and SLEEP falls 10 ns after a
* rising CLK edge as in the wake bench. The supply current is written too,
* for the average against duty cycle.

.include ../spice/annexbias.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies ----------------------------------------------------------------
* Both supplies ramp up in 1 us with SLEEP high, as in the wake bench.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 pwl(0 0 1u {vch})

* ---- inputs through 1 kOhm ---------------------------------------------------
vclk   CLKS   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vsleep SLEEPS 0 pulse({vdd} 0 5.51u 2n 2n 40u 80u)
ven    ENS    0 {vdd}
rclk   CLKS   CLK   1k
rsleep SLEEPS SLEEP 1k
ren    ENS    EN    1k

* ---- macro and channel loads -------------------------------------------------
xdut VDD 0 SLEEP CLK EN EN EN EN IOUT0 IOUT1 IOUT2 IOUT3 BGOOD
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 annexbias
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xl0 VCH IOUT0 channel_load
xl1 VCH IOUT1 channel_load
xl2 VCH IOUT2 channel_load
xl3 VCH IOUT3 channel_load

.control
save i(vdd) v(SLEEP) v(xdut.bg) i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
tran 10n 1600u 0 10n
let sleep = v(SLEEP)
let bg = v(xdut.bg)
let iout0 = i(v.xl0.vdiode)
let iout1 = i(v.xl1.vdiode)
let iout2 = i(v.xl2.vdiode)
let iout3 = i(v.xl3.vdiode)
let ivdd = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.txt sleep bg iout0 iout1 iout2 iout3 ivdd
.endc
.end
