annexbias mirror loop testbench
* ------------------------------------------------------------------------------
* mirror_loop.sp  gate-line follower loop gain and phase margin
* ------------------------------------------------------------------------------
* The loop runs from the follower's gate through NG, the input source and its
* cascode back to ND. It is broken at the follower's gate, which the Makefile
* brings out of a copy of ab_mirror as port FG. ND keeps its compensation
* capacitor on the driving side, and the inductor closes the loop at DC only.

.include ../build/loop/ab_mirror_open.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies and controls ---------------------------------------------------
vdd   VDD 0 {vdd}
vch   VCH 0 {vch}
rref  VDD REF_ON 1k
rdum  VDD DUM_ON 1k
rrun  VDD RUN    1k
ren   VDD EN     1k

* ---- reference, mirror, core and loads ---------------------------------------
xref    VDD 0 REF_ON PB NB ND IBG
+       TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ab_ref
xtrim   VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xstart  VDD 0 REF_ON PB NB ZERO             ab_startup
xmirror VDD 0 REF_ON PB NG NC ND FG         ab_mirror_open
xcore   VDD 0 NG NC ND EN EN EN EN RUN DUM_ON
+       IOUT0 IOUT1 IOUT2 IOUT3 DUM         ab_core
xdummy  VDD 0 REF_ON NG DUM                 ab_dummy
xbgood  VDD 0 REF_ON ZERO NG NC IBG BG      ab_bgood
xl0 VCH IOUT0 channel_load
xl1 VCH IOUT1 channel_load
xl2 VCH IOUT2 channel_load
xl3 VCH IOUT3 channel_load

* ---- loop break --------------------------------------------------------------
lbreak  ND     FG 1e9
cinject INJECT FG 1
vinject INJECT 0  dc 0 ac 1

.control
op
let v_nd = v(ND)
let v_ng = v(NG)
print v_nd v_ng

ac dec 40 100 1g
let loop_gain = -v(ND) / v(FG)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let dc_gain_db = gain_db[0]
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
let pm_deg = 180 + phase_unity
print dc_gain_db f_unity pm_deg
.endc
.end
