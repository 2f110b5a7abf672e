annexbias core testbench
* ------------------------------------------------------------------------------
* core.sp  steering core enable settling on its own
* ------------------------------------------------------------------------------

* The core's configuration supplies ab_core alone, so the reference, the
* mirror and the dummy come from the leaves' own netlists.
.include ../build/xschem/ab_ref.spice
.include ../build/xschem/ab_startup.spice
.include ../build/xschem/ab_mirror.spice
.include ../build/xschem/ab_dummy.spice
.include channel_load.spice
.include trim_pins.spice

* ---- supplies ----------------------------------------------------------------
* VDD ramps up in 1 us with REF_ON, DUM_ON and RUN low, as in the macro's
* power-up, so the run starts from a defined state instead of an operating
* point. The channels' own supply is already up.
vdd  VDD 0 pwl(0 0 1u {vdd})
vch  VCH 0 {vch}

* ---- controls through 1 kOhm -------------------------------------------------
* The wake order of the sequencer at fixed times: reference at 2.5 us, sources
* into the dummy at 8 us, RUN at 12 us. EN3 rises 48 us after RUN and falls
* 40 us later. Its node rests near VCH until then.
vrefon REFS 0 pwl(0 0 2.5u 0 2.502u {vdd})
vdumon DUMS 0 pwl(0 0 8u 0 8.002u {vdd})
vrun   RUNS 0 pwl(0 0 12u 0 12.002u {vdd})
ven    ENS  0 {vdd}
ven3   EN3S 0 pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0)
rrefon REFS REF_ON 1k
rdumon DUMS DUM_ON 1k
rrun   RUNS RUN    1k
ren0   ENS  EN0    1k
ren1   ENS  EN1    1k
ren2   ENS  EN2    1k
ren3   EN3S EN3    1k

* ---- reference ---------------------------------------------------------------
* The project's own reference, start-up and mirror bias the core, so the input
* current is the corner's own and follows any change of the reference, which a
* fixed source would not. The mirror's follower drives NG from ND.
vib     IB ND 0
xref    VDD 0 REF_ON PB NB IB IBG
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ab_ref
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xstart  VDD 0 REF_ON PB NB ZERO            ab_startup
xmirror VDD 0 REF_ON PB NG NC ND           ab_mirror

* ---- core, dummy and channel loads -------------------------------------------
* No estimated wire loads, because the extracted core brings its own. On the
* schematic the figure therefore reads about 2% below the macro's enable
* bench, whose 20 fF on each IOUT stands for that wiring.
xdut   VDD 0 NG NC ND EN0 EN1 EN2 EN3 RUN DUM_ON IOUT0 IOUT1 IOUT2 IOUT3 DUM ab_core
xdummy VDD 0 REF_ON NG DUM                 ab_dummy
xl0 VCH IOUT0 channel_load
xl1 VCH IOUT1 channel_load
xl2 VCH IOUT2 channel_load
xl3 VCH IOUT3 channel_load

* ---- time step ---------------------------------------------------------------
* The largest step is stated, since ngspice takes the print step otherwise.
* make step-check runs the deck again with step_scale at 0.5.
.param step_scale = 1
.csparam tmax = {step_scale * 20n}

.control
save v(EN0) v(EN1) v(EN2) v(EN3) v(RUN) v(NC) v(ND) v(NG) v(IOUT3) i(vib)
+    i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
tran 10n 140u 0 $&tmax

* bias before the enable
meas tran i_ref avg i(vib) from=55u to=60u
meas tran v_nc avg v(NC) from=55u to=60u
meas tran v_nd avg v(ND) from=55u to=60u
meas tran v_ng avg v(NG) from=55u to=60u
meas tran v_idle3 avg v(IOUT3) from=55u to=60u
let i_ref_ua = i_ref * 1e6
print i_ref_ua

let iout0 = i(v.xl0.vdiode)
let iout1 = i(v.xl1.vdiode)
let iout2 = i(v.xl2.vdiode)
let iout3 = i(v.xl3.vdiode)
let en0 = v(EN0)
let en1 = v(EN1)
let en2 = v(EN2)
let en3 = v(EN3)
let run = v(RUN)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata core.txt iout0 iout1 iout2 iout3 en0 en1 en2 en3 run
.endc
.end
