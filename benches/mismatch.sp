annexbias mismatch testbench
* ------------------------------------------------------------------------------
* mismatch.sp  output deviation from the mean of four
* ------------------------------------------------------------------------------

.include ../spice/annexbias.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
* Controls are tied high through 1 kOhm, so the macro sits in RUN.
vdd   VDD 0 {vdd}
vch   VCH 0 {vch}
rref  VDD REF_ON 1k
rdum  VDD DUM_ON 1k
rrun  VDD RUN    1k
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
op
let i0 = i(v.xl0.vdiode)
let i1 = i(v.xl1.vdiode)
let i2 = i(v.xl2.vdiode)
let i3 = i(v.xl3.vdiode)
let mean = (i0 + i1 + i2 + i3) / 4
let dev0_pct = (i0 / mean - 1) * 100
let dev1_pct = (i1 / mean - 1) * 100
let dev2_pct = (i2 / mean - 1) * 100
let dev3_pct = (i3 / mean - 1) * 100
let mean_ua = mean * 1e6
print dev0_pct dev1_pct dev2_pct dev3_pct mean_ua
.endc
.end
