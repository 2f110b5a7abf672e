annexbias model extraction: reference start-up
* ------------------------------------------------------------------------------
* model_ref.sp  reference current and start-up after REF_ON
* ------------------------------------------------------------------------------
* The model command defines v_ng and v_ibg, the voltages that the line and the
* bias-good diode hold on the two copies.

.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
vdd   VDD  0 {vdd}
vref  REFS 0 pwl(0 0 1u 0 1.002u {vdd})
rref  REFS REF_ON 1k

* ---- reference with its start-up ---------------------------------------------
xref    VDD 0 REF_ON PB NB IB IBG
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ab_ref
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xstart  VDD 0 REF_ON PB NB ZERO                   ab_startup
vib     IB  LINE 0
vline   LINE 0 {v_ng}
vibg    IBGS IBG 0
vbgood  IBGS 0 {v_ibg}

* With REF_ON low the drawn reference's resistor chain floats between open
* switches, and the first operating point at fast found no pivot; 1e15 ohm
* from every node to ground, 1 fA at 1 V, gives the solver one.
.option rshunt=1e15

.control
tran 5n 21u 0 5n
let supply = v(vdd)
let half = supply[0] / 2
meas tran t_on when v(ref_on)=$&half rise=1
meas tran i_ref avg i(vib) from=16u to=21u
let i_10 = 0.1 * i_ref
let i_63 = (1 - exp(-1)) * i_ref
* REF_ON's edge couples a spike of about 12% into IB through the drawn
* reference, so the rise is timed at the last crossing of each level.
meas tran t_10 when i(vib)=$&i_10 cross=last
meas tran t_63 when i(vib)=$&i_63 cross=last
let rise_10 = t_10 - t_on
let rise_63 = t_63 - t_on
echo "i_ref = $&i_ref"
echo "rise_10 = $&rise_10"
echo "rise_63 = $&rise_63"
.endc
.end
