annexbias iout testbench
* ------------------------------------------------------------------------------
* iout.sp  output currents awake with all channels on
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
let lowest = vecmin(i0)
if i1 < lowest
  let lowest = i1
end
if i2 < lowest
  let lowest = i2
end
if i3 < lowest
  let lowest = i3
end
let highest = i0
if i1 > highest
  let highest = i1
end
if i2 > highest
  let highest = i2
end
if i3 > highest
  let highest = i3
end
let iout_min_ua = lowest * 1e6
let iout_max_ua = highest * 1e6
let v_nc = v(xdut.nc)
let v_ng = v(xdut.ng)
let iout0_ua = i0 * 1e6
print iout_min_ua iout_max_ua v_nc v_ng iout0_ua
.endc
.end
