annexbias reference overshoot at wake
* ------------------------------------------------------------------------------
* ref_wake.sp  reference current, ZERO and BG after a release
* ------------------------------------------------------------------------------

.include ../spice/ab_core.spice
.include trim_pins.spice

* ---- supply and REF_ON -------------------------------------------------------
vdd   VDD 0 pwl(0 0 1u {vdd})
vcmd  COMMAND 0 pwl(0 0 10u 0 10.002u {vdd})
rref  COMMAND REF_ON 1k

* ---- reference, start-up and every load on the line --------------------------
xref    VDD 0 REF_ON PB NB IB IBG
+       TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5         ab_ref
xtrim   VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5     trim_pins
xstart  VDD 0 REF_ON PB NB ZERO                     ab_startup
vib     IB  ND 0
xmirror VDD 0 REF_ON PB NG NC ND                    ab_mirror
xcore   VDD 0 NG NC ND 0 0 0 0 0 0 HOLD HOLD HOLD HOLD DUM ab_core
xdummy  VDD 0 REF_ON NG DUM                         ab_dummy
xbgood  VDD 0 REF_ON ZERO NG NC IBG BG              ab_bgood
vhold   HOLD 0 0.7
cwng    NG  0 50f
cwnc    NC  0 30f
cwdum   DUM 0 30f

.control
save v(VDD) v(ZERO) v(BG) i(vib)
tran 10n 50u 0 10n
let half = v(VDD)[length(v(VDD)) - 1] / 2
meas tran i_final avg i(vib) from=45u to=50u
meas tran i_peak max i(vib) from=10u to=40u
let i_95 = 0.95 * i_final
meas tran t_95 when i(vib)=$&i_95 rise=1
meas tran t_zero when v(ZERO)=$&half fall=last
meas tran t_bg when v(BG)=$&half rise=1
let overshoot = i_peak / i_final
let t_95_us = (t_95 - 10u) * 1e6
let t_zero_us = (t_zero - 10u) * 1e6
let t_bg_us = (t_bg - 10u) * 1e6
echo "overshoot = $&overshoot"
echo "t_95_us = $&t_95_us"
echo "t_zero_us = $&t_zero_us"
echo "t_bg_us = $&t_bg_us"
.endc
.end
