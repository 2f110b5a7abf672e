annexbias func testbench
* ------------------------------------------------------------------------------
* func.sp  whole macro through sleep, wake, enables and sleep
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
* sleep to 10.51 us, wake, EN1 off 50-80 us, EN2 and EN3 off 110-140 us,
* sleep 170-200.51 us, wake again, a 300 ns sleep pulse at 240 us in RUN.
* The wakes at 10.51 and 200.51 us fall just after a rising CLK edge for a
* period tclk of 0.5, 1 or 2 us.
.param tclk = 1u
vclk   CLKS   0 pulse(0 {vdd} 0.5u 2n 2n {tclk/2-2n} {tclk})
vsleep SLEEPS 0 pwl(0 0 1u {vdd} 10.51u {vdd} 10.512u 0 170u 0 170.002u {vdd} 200.51u {vdd}
+                   200.512u 0 240u 0 240.002u {vdd} 240.3u {vdd} 240.302u 0)
ven0   EN0S   0 {vdd}
ven1   EN1S   0 pwl(0 {vdd} 50u {vdd} 50.002u 0 80u 0 80.002u {vdd})
ven23  EN23S  0 pwl(0 {vdd} 110u {vdd} 110.002u 0 140u 0 140.002u {vdd})
rclk   CLKS   CLK   1k
rsleep SLEEPS SLEEP 1k
ren0   EN0S   EN0   1k
ren1   EN1S   EN1   1k
ren2   EN23S  EN2   1k
ren3   EN23S  EN3   1k

* ---- macro and channel loads -------------------------------------------------
xdut VDD 0 SLEEP CLK EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3 BGOOD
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
* The sources are open until DUM_ON rises, and the drawn core's devices are
* renumbered, so a source's current is read from the comparator's replica,
* two drawn-source units under a cascode on NG and NC. It follows a source
* until the comparator trips and N falls.
save v(SLEEP) v(BGOOD) v(xdut.bg) v(EN0) v(EN1) v(EN2) v(EN3) i(vdd)
+    i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
+    v(xdut.xanalog.nb) v(xdut.xanalog.ng) v(xdut.dum_on) v(xdut.run)
+    @n.xdut.xanalog.xbgood.xmrs1.nsg13_lv_nmos[ids]
+    @n.xdut.xanalog.xbgood.xmrs2.nsg13_lv_nmos[ids]
tran 10n 275u 0 $&tmax
let sleep = v(SLEEP)
let bgood = v(BGOOD)
let bg = v(xdut.bg)
let en0 = v(EN0)
let en1 = v(EN1)
let en2 = v(EN2)
let en3 = v(EN3)
let iout0 = i(v.xl0.vdiode)
let iout1 = i(v.xl1.vdiode)
let iout2 = i(v.xl2.vdiode)
let iout3 = i(v.xl3.vdiode)
let idd = -i(vdd)
let nb = v(xdut.xanalog.nb)
let ng = v(xdut.xanalog.ng)
let dum_on = v(xdut.dum_on)
let run = v(xdut.run)
let isource = @n.xdut.xanalog.xbgood.xmrs1.nsg13_lv_nmos[ids]
+           + @n.xdut.xanalog.xbgood.xmrs2.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata func.txt sleep bgood bg en0 en1 en2 en3 iout0 iout1 iout2 iout3 idd nb ng dum_on run
+       isource
.endc
.end
