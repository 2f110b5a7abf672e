annexbias wake testbench
* ------------------------------------------------------------------------------
* wake.sp  wake-up from sleep with all channels enabled
* ------------------------------------------------------------------------------

.include ../spice/annexbias.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies ----------------------------------------------------------------
* VDD ramps up in 1 us with SLEEP high, as the macro requires, so the run
* starts from a defined power-up instead of an operating point. The channels'
* own supply is already up, so an idle output rests near VCH.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 {vch}

* ---- inputs through 1 kOhm ---------------------------------------------------
* SLEEP falls 10 ns after a rising CLK edge. The reset follows SEQ_OK, 0.2 to
* 0.35 us later, so a release that much earlier in the cycle frees the reset
* just after an edge and wakes up to 0.35 us later than this run.
vclk   CLKS   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vsleep SLEEPS 0 pwl(0 0 1u {vdd} 5.51u {vdd} 5.512u 0)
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

* ---- time step ---------------------------------------------------------------
* The largest step is stated, since ngspice takes the print step otherwise.
* make step-check runs the deck again with step_scale at 0.5.
.param step_scale = 1
.csparam tmax = {step_scale * 40n}

.control
save v(SLEEP) v(xdut.bg) v(BGOOD) i(vdd) i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
tran 10n 50u 0 $&tmax
let sleep = v(SLEEP)
let bg = v(xdut.bg)
let bgood = v(BGOOD)
let iout0 = i(v.xl0.vdiode)
let iout1 = i(v.xl1.vdiode)
let iout2 = i(v.xl2.vdiode)
let iout3 = i(v.xl3.vdiode)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.txt sleep bg bgood iout0 iout1 iout2 iout3 idd
.endc
.end
