annexbias model extraction: bias-good delay
* ------------------------------------------------------------------------------
* model_bgood.sp  comparator delay for a step of the gate line
* ------------------------------------------------------------------------------
* The model command defines v_nc and i_bg from the working macro, and v_step.
* NG steps from zero to v_step, where the line current lies halfway between
* the bias-good threshold and its full value, the mean overdrive while the
* line settles on a wake.

* ---- supplies and controls ---------------------------------------------------
vdd   VDD  0 {vdd}
ron   VDD  ON   1k
rzero ZERO 0    1k

* ---- comparator with its working bias ----------------------------------------
xbgood VDD 0 ON ZERO NG NC IBG BG                 ab_bgood
ibg    IBG 0 {i_bg}
vnc    NCS 0 {v_nc}
rnc    NCS NC 1k
vng    NGS 0 pwl(0 0 1u 0 1.002u {v_step})
rng    NGS NG 1k

.control
tran 1n 5u 0 1n
let supply = v(vdd)
let half = supply[0] / 2
let ng_half = v(ngs)[length(v(ngs)) - 1] / 2
meas tran t_step when v(ng)=$&ng_half rise=1
meas tran t_flag when v(bg)=$&half rise=1
let t_bg = t_flag - t_step
echo "t_bg = $&t_bg"
.endc
.end
