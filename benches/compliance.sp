annexbias compliance testbench
* ------------------------------------------------------------------------------
* compliance.sp  output current against forced pin voltage
* ------------------------------------------------------------------------------

.include ../spice/annexbias.spice
.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
vdd   VDD 0 {vdd}
vpin  VPIN 0 0.65
rref  VDD REF_ON 1k
rdum  VDD DUM_ON 1k
rrun  VDD RUN    1k
ren   VDD EN     1k

* ---- macro with forced pins --------------------------------------------------
xdut VDD 0 EN EN EN EN IOUT0 IOUT1 IOUT2 IOUT3
+    REF_ON DUM_ON RUN BG
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 annexbias_analog
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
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
meas dc vds0 find v(xdut.xcore.xcell0_xs) at=0.4
meas dc vds1 find v(xdut.xcore.xcell1_xs) at=0.4
meas dc vds2 find v(xdut.xcore.xcell2_xs) at=0.4
meas dc vds3 find v(xdut.xcore.xcell3_xs) at=0.4
meas dc v_nc find v(xdut.nc) at=0.4
meas dc v_ng find v(xdut.ng) at=0.4
meas dc v_nd find v(xdut.nd) at=0.4
print iout_change_pct

* ---- saturation margins and gain at 0.4 and 0.7 V ----------------------------
* The extracted core renumbers its devices, so each margin is read from a
* replica whose terminals copy the real ones through unity voltage sources.
* The replica's vsat is Vds - Vdsat at the same bias, and a source replica is
* one drawn unit. The gain error is the mean output against the input leg's
* current, twice its unit replica's.
set gain_worst = 0
foreach level 400 700
  let pin_voltage = $level / 1000
  alter vpin dc = $&pin_voltage
  op
  let source_margin = @n.xrs0.nsg13_lv_nmos[vsat]
  let source1 = @n.xrs1.nsg13_lv_nmos[vsat]
  let source2 = @n.xrs2.nsg13_lv_nmos[vsat]
  let source3 = @n.xrs3.nsg13_lv_nmos[vsat]
  let cascode_margin = @n.xrc0.nsg13_lv_nmos[vsat]
  let cascode1 = @n.xrc1.nsg13_lv_nmos[vsat]
  let cascode2 = @n.xrc2.nsg13_lv_nmos[vsat]
  let cascode3 = @n.xrc3.nsg13_lv_nmos[vsat]

  * the cell index is not substituted inside @ names, hence the copies above
  foreach cell 1 2 3
    if source$cell < source_margin
      let source_margin = source$cell
    end
    if cascode$cell < cascode_margin
      let cascode_margin = cascode$cell
    end
  end
  let source_margin_$level = source_margin
  let cascode_margin_$level = cascode_margin
  let input_source_margin_$level = @n.xrsin.nsg13_lv_nmos[vsat]
  let input_cascode_margin_$level = @n.xrcin.nsg13_lv_nmos[vsat]
  let input_current = 2 * @n.xrsin.nsg13_lv_nmos[ids]
  let output_mean = (i(vp0) + i(vp1) + i(vp2) + i(vp3)) / 4
  let gain_err_pct_$level = (output_mean / input_current - 1) * 100
  print source_margin_$level cascode_margin_$level
  print input_source_margin_$level input_cascode_margin_$level gain_err_pct_$level
  let gain_abs = abs(gain_err_pct_$level)
  if gain_abs > $gain_worst
    set gain_worst = "$&gain_abs"
  end
end
let gain_err_pct = $gain_worst
print gain_err_pct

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

* ---- replica probes ----------------------------------------------------------
exs0  RXS0 0 xdut.xcore.xcell0_xs 0 1
exs1  RXS1 0 xdut.xcore.xcell1_xs 0 1
exs2  RXS2 0 xdut.xcore.xcell2_xs 0 1
exs3  RXS3 0 xdut.xcore.xcell3_xs 0 1
exy0  RXY0 0 xdut.xcore.xcell0_y  0 1
exy1  RXY1 0 xdut.xcore.xcell1_y  0 1
exy2  RXY2 0 xdut.xcore.xcell2_y  0 1
exy3  RXY3 0 xdut.xcore.xcell3_y  0 1
exin  RXIN 0 xdut.xcore.xin       0 1
exyin RXYIN 0 xdut.xcore.yin      0 1
xrs0  RXS0  xdut.ng 0    0 sg13_lv_nmos w=6u l=10u ng=1 m=1
xrs1  RXS1  xdut.ng 0    0 sg13_lv_nmos w=6u l=10u ng=1 m=1
xrs2  RXS2  xdut.ng 0    0 sg13_lv_nmos w=6u l=10u ng=1 m=1
xrs3  RXS3  xdut.ng 0    0 sg13_lv_nmos w=6u l=10u ng=1 m=1
xrc0  RXY0  xdut.nc RXS0 0 sg13_lv_nmos w=8u l=2u  ng=1 m=1
xrc1  RXY1  xdut.nc RXS1 0 sg13_lv_nmos w=8u l=2u  ng=1 m=1
xrc2  RXY2  xdut.nc RXS2 0 sg13_lv_nmos w=8u l=2u  ng=1 m=1
xrc3  RXY3  xdut.nc RXS3 0 sg13_lv_nmos w=8u l=2u  ng=1 m=1
xrsin RXIN  xdut.ng 0    0 sg13_lv_nmos w=6u l=10u ng=1 m=1
xrcin RXYIN xdut.nc RXIN 0 sg13_lv_nmos w=8u l=2u  ng=1 m=1
.end
