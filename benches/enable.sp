annexbias enable testbench
* ------------------------------------------------------------------------------
* enable.sp  channel enable and disable with the reference running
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
* EN3 rises after 60 us off and falls 40 us later. Then every channel is
* switched off and, 40 us on, all four rise together.
vclk   CLKS   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vsleep SLEEPS 0 pwl(0 0 1u {vdd} 2.51u {vdd} 2.512u 0)
ven    ENS    0 pwl(0 {vdd} 140u {vdd} 140.002u 0 180u 0 180.002u {vdd})
ven3   EN3S   0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0 180u 0 180.002u {vdd})
rclk   CLKS   CLK   1k
rsleep SLEEPS SLEEP 1k
ren0   ENS    EN0   1k
ren1   ENS    EN1   1k
ren2   ENS    EN2   1k
ren3   EN3S   EN3   1k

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
save v(EN0) v(EN1) v(EN2) v(EN3) i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
+    v(IOUT3) v(VCH)
tran 10n 220u 0 $&tmax

* load gm and idle node voltage of channel 3
meas tran v_idle3 avg v(IOUT3) from=55u to=60u
meas tran v_on3 avg v(IOUT3) from=95u to=100u
meas tran i_on3 avg i(v.xl3.vdiode) from=95u to=100u
let i_90 = 0.9 * i_on3
let i_99 = 0.99 * i_on3
meas tran v_90 find v(IOUT3) when i(v.xl3.vdiode)=$&i_90 rise=1 td=60u
meas tran v_99 find v(IOUT3) when i(v.xl3.vdiode)=$&i_99 rise=1 td=60u
let gm_load_us = (i_99 - i_90) / (v_90 - v_99) * 1e6
meas tran vch_on find v(VCH) at=99u
let vsg_on3 = vch_on - v_on3
print gm_load_us vsg_on3

let iout0 = i(v.xl0.vdiode)
let iout1 = i(v.xl1.vdiode)
let iout2 = i(v.xl2.vdiode)
let iout3 = i(v.xl3.vdiode)
let en0 = v(EN0)
let en1 = v(EN1)
let en2 = v(EN2)
let en3 = v(EN3)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata enable.txt iout0 iout1 iout2 iout3 en0 en1 en2 en3
.endc
.end
