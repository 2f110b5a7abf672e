annexbias model extraction: supply current awake
* ------------------------------------------------------------------------------
* model_awake.sp  macro supply current awake, all channels on
* ------------------------------------------------------------------------------
* The whole macro with ab_power and the d_cosim sequencer, whose bridges draw
* nothing from VSEQ. The channel loads hang on VCH, so the VDD current leaves
* the four output currents out. Timing as in the supply bench.

.include ../spice/annexbias.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies ----------------------------------------------------------------
* VDD ramps up in 1 us with SLEEP high, so the run starts from a defined
* power-up instead of an operating point.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 {vch}

* ---- inputs through 1 kOhm ---------------------------------------------------
* SLEEP falls 10 ns after a rising CLK edge and stays low for 42.5 us.
vclk   CLKS   0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vsleep SLEEPS 0 pwl(0 0 1u {vdd} 2.51u {vdd} 2.512u 0)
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
save i(vdd) v(BGOOD)
tran 10n 45u 0 40n
meas tran i_vdd     avg i(vdd) from=40u to=45u
meas tran i_before  avg i(vdd) from=35u to=40u
meas tran bgood_min min v(BGOOD) from=40u to=45u
let i_macro = -i_vdd
let i_settle = -i_before
echo "i_macro = $&i_macro"
echo "i_settle = $&i_settle"
echo "bgood_min = $&bgood_min"
.endc
.end
