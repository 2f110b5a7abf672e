annexbias model extraction: gate line charge
* ------------------------------------------------------------------------------
* model_charge.sp  charge on the line from zero to its working voltage
* ------------------------------------------------------------------------------
* The model command defines v_ng, the working voltage of ND, which the
* follower turns into NG. ND is ramped up and down at the same rate, so the
* device currents cancel in the difference of the two charges and half of it
* is the charge that the reference must bring.

.include ../spice/ab_core.spice
.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
vdd  VDD 0 {vdd}
vch  VCH 0 {vch}
ron  VDD ON 1k

* ---- reference and every load on NG ------------------------------------------
xref    VDD 0 ON PB NB IB IBG
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ab_ref
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xstart  VDD 0 ON PB NB ZERO                       ab_startup
xmirror VDD 0 ON PB NG NC ND                      ab_mirror
xcore   VDD 0 NG NC ND ON ON ON ON ON ON
+       VCH VCH VCH VCH DUM                       ab_core
xdummy  VDD 0 ON NG DUM                           ab_dummy
xbgood  VDD 0 ON ZERO NG NC IBG BG                ab_bgood

* ---- forced line -------------------------------------------------------------
* The reference copy IB runs into ND as in the macro, and the input leg takes it.
vib    IB ND 0
vforce ND 0 pwl(0 0 2u 0 7u {v_ng} 8u {v_ng} 13u 0 14u 0)

.control
tran 5n 14u 0 5n
meas tran q_up   integ i(vforce) from=2u to=7u
meas tran q_down integ i(vforce) from=8u to=13u
let q_line = (q_down - q_up) / 2
echo "q_line = $&q_line"
.endc
.end
