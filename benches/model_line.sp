annexbias model extraction: gate line, outputs and bias-good trip
* ------------------------------------------------------------------------------
* model_line.sp  gate line slope, output gain and comparator trip
* ------------------------------------------------------------------------------
* The drawn core's wiring on NG comes with its extracted netlist.

.include ../spice/ab_core.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
vdd  VDD 0 {vdd}
vch  VCH 0 {vch}
ron  VDD ON 1k

* ---- reference and every load on NG ------------------------------------------
xref    VDD 0 ON PB NB IB IBGR
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ab_ref
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xstart  VDD 0 ON PB NB ZERO                       ab_startup
vib     IB  ND   0
vibg    IBG IBGR 0
xmirror VDD 0 ON PB NG NC ND                      ab_mirror
xcore   VDD 0 NG NC ND ON ON ON ON ON ON
+       IOUT0 IOUT1 IOUT2 IOUT3 DUM               ab_core
xdummy  VDD 0 ON NG DUM                           ab_dummy
xbgood  VDD 0 ON ZERO NG NC IBG BG                ab_bgood

* ---- test current out of ND --------------------------------------------------
* The follower drives NG, so the line's own state is ND, where the input
* current is taken away; v_ng and v_75 are read there for the model's line.
itest ND TEST dc 0
vtest TEST 0 0

* ---- three channel loads and one forced pin ----------------------------------
xl0  VCH IOUT0 channel_load
xl1  VCH IOUT1 channel_load
xl2  VCH IOUT2 channel_load
vpin IOUT3 0 {vdd/2}

.control
op
let i_line = i(vib)
let v_ng   = v(nd)
let v_nc   = v(nc)
let i_bg   = i(vibg)
let v_ibg  = v(ibg)
let v_out  = v(iout0)
let supply = v(vdd)
let half   = supply / 2
let k_out  = (i(v.xl0.vdiode) + i(v.xl1.vdiode) + i(v.xl2.vdiode)) / (3 * i_line)
echo "i_line = $&i_line"
echo "v_ng = $&v_ng"
echo "v_nc = $&v_nc"
echo "i_bg = $&i_bg"
echo "v_ibg = $&v_ibg"
echo "k_out = $&k_out"

* Line current raised from half to full, the direction of a wake
let pull = 0.5 * i_line
let step = pull / 250
dc itest $&pull 0 -$&step
let i_device = i(vib) - i(vtest)
let i_75 = 0.75 * op1.i_line
meas dc v_75 find v(nd) when i_device=$&i_75
meas dc i_trip find i_device when v(bg)=$&op1.half rise=1
let f_bg = i_trip / op1.i_line
echo "v_75 = $&v_75"
echo "f_bg = $&f_bg"

* Compliance of the forced pin
dc vpin 0 $&op1.supply 5m
let i_pin = -i(vpin)
meas dc i_load find i_pin at=$&op1.v_out
let i_90 = 0.9 * i_load
meas dc v_90 when i_pin=$&i_90 rise=1
echo "v_90 = $&v_90"
.endc
.end
