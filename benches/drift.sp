annexbias drift testbench
* ------------------------------------------------------------------------------
* drift.sp  output drift over temperature by the box method
* ------------------------------------------------------------------------------

.include ../spice/annexbias.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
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
dc temp -20 85 1
let mean = (i(v.xl0.vdiode) + i(v.xl1.vdiode) + i(v.xl2.vdiode) + i(v.xl3.vdiode)) / 4
meas dc nominal find mean at=27
meas dc highest max mean
meas dc lowest min mean
meas dc cold find mean at=-20
meas dc hot find mean at=85
let drift_pct_per_c = (highest - lowest) / nominal / 105 * 100
let slope_pct_per_c = (hot - cold) / nominal / 105 * 100
let cold_ua = cold * 1e6
let hot_ua = hot * 1e6
print drift_pct_per_c slope_pct_per_c cold_ua hot_ua

let iout0 = i(v.xl0.vdiode)
let iout1 = i(v.xl1.vdiode)
let iout2 = i(v.xl2.vdiode)
let iout3 = i(v.xl3.vdiode)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata drift.txt iout0 iout1 iout2 iout3
.endc
.end
