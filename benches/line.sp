annexbias line testbench
* ------------------------------------------------------------------------------
* line.sp  output change over the supply range
* ------------------------------------------------------------------------------

.include ../spice/annexbias.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
* Controls hang on VDD, so they follow the sweep.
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
dc vdd 1.08 1.32 0.01
let current0 = i(v.xl0.vdiode)
let current1 = i(v.xl1.vdiode)
let current2 = i(v.xl2.vdiode)
let current3 = i(v.xl3.vdiode)
let worst = 0
foreach channel 0 1 2 3
  let current = current$channel
  meas dc nominal find current at=1.2
  meas dc highest max current
  meas dc lowest min current
  let change = (highest - nominal) / nominal * 100
  if (nominal - lowest) / nominal * 100 > change
    let change = (nominal - lowest) / nominal * 100
  end
  if change > worst
    let worst = change
  end
end
let iout_change_pct = worst
print iout_change_pct
.endc
.end
