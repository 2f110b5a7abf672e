annexbias compliance testbench
* ------------------------------------------------------------------------------
* compliance.sp  output current against forced pin voltage
* ------------------------------------------------------------------------------

.include ../spice/annexbias.spice

* ---- supplies and controls ---------------------------------------------------
vdd   VDD 0 {vdd}
vpin  VPIN 0 0.65
rref  VDD REF_ON 1k
rdum  VDD DUM_ON 1k
rrun  VDD RUN    1k
ren   VDD EN     1k

* ---- macro with forced pins --------------------------------------------------
xdut VDD 0 EN EN EN EN IOUT0 IOUT1 IOUT2 IOUT3
+    REF_ON DUM_ON RUN BG annexbias_analog
vp0 VPIN IOUT0 0
vp1 VPIN IOUT1 0
vp2 VPIN IOUT2 0
vp3 VPIN IOUT3 0

.control
dc vpin 0.4 0.9 0.01
let worst = 0
foreach channel 0 1 2 3
  let current = i(vp$channel)
  meas dc nominal find current at=0.65
  meas dc highest max current
  meas dc lowest min current
  let change = (highest - lowest) / nominal * 100
  if change > worst
    let worst = change
  end
end
let iout_change_pct = worst
meas dc vds0 find v(xdut.xcore.xcell0.xs) at=0.4
meas dc vds1 find v(xdut.xcore.xcell1.xs) at=0.4
meas dc vds2 find v(xdut.xcore.xcell2.xs) at=0.4
meas dc vds3 find v(xdut.xcore.xcell3.xs) at=0.4
meas dc v_nc find v(xdut.nc) at=0.4
print iout_change_pct

* ---- saturation margins at 0.4 V ---------------------------------------------
* Each kit MOS is a subcircuit around one PSP instance, nsg13_lv_nmos, whose
* operating-point output vsat is Vds - Vdsat. It is read after an operating
* point at the lowest pin voltage, as @n.<instance path>.nsg13_lv_nmos[vsat].
alter vpin dc = 0.4
op
let source_margin = @n.xdut.xcore.xmin.nsg13_lv_nmos[vsat]
let cascode_margin = @n.xdut.xcore.xmcin.nsg13_lv_nmos[vsat]
let source0 = @n.xdut.xcore.xcell0.xms.nsg13_lv_nmos[vsat]
let source1 = @n.xdut.xcore.xcell1.xms.nsg13_lv_nmos[vsat]
let source2 = @n.xdut.xcore.xcell2.xms.nsg13_lv_nmos[vsat]
let source3 = @n.xdut.xcore.xcell3.xms.nsg13_lv_nmos[vsat]
let cascode0 = @n.xdut.xcore.xcell0.xmc.nsg13_lv_nmos[vsat]
let cascode1 = @n.xdut.xcore.xcell1.xmc.nsg13_lv_nmos[vsat]
let cascode2 = @n.xdut.xcore.xcell2.xmc.nsg13_lv_nmos[vsat]
let cascode3 = @n.xdut.xcore.xcell3.xmc.nsg13_lv_nmos[vsat]

* The cell index is not substituted inside @ names, hence the copies above.
foreach cell 0 1 2 3
  if source$cell < source_margin
    let source_margin = source$cell
  end
  if cascode$cell < cascode_margin
    let cascode_margin = cascode$cell
  end
end
let input_source_margin = @n.xdut.xcore.xmin.nsg13_lv_nmos[vsat]
let input_cascode_margin = @n.xdut.xcore.xmcin.nsg13_lv_nmos[vsat]
print source_margin cascode_margin input_source_margin input_cascode_margin

* ---- pin current from 0 to 1.2 V, data only ----------------------------------
dc vpin 0 1.2 0.01
let iout0 = i(vp0)
let iout1 = i(vp1)
let iout2 = i(vp2)
let iout3 = i(vp3)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata compliance.txt iout0 iout1 iout2 iout3
.endc
.end
