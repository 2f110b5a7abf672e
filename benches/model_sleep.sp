annexbias model extraction: supply current asleep
* ------------------------------------------------------------------------------
* model_sleep.sp  supply current of the analog macro asleep
* ------------------------------------------------------------------------------

.include ../spice/annexbias.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
* Every sequencer output is held low through 1 kOhm.
vdd   VDD 0 {vdd}
vch   VCH 0 {vch}
rref  0   REF_ON 1k
rdum  0   DUM_ON 1k
rrun  0   RUN    1k
ren   VDD EN     1k

* ---- macro and channel loads -------------------------------------------------
xdut VDD 0 EN EN EN EN IOUT0 IOUT1 IOUT2 IOUT3
+    REF_ON DUM_ON RUN BG
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 annexbias_analog
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xl0 VCH IOUT0 channel_load
xl1 VCH IOUT1 channel_load
xl2 VCH IOUT2 channel_load
xl3 VCH IOUT3 channel_load

.control
save i(vdd)
tran 10n 20u 0 10n
meas tran i_vdd avg i(vdd) from=10u to=20u
let i_sleep = -i_vdd
echo "i_sleep = $&i_sleep"
.endc
.end
