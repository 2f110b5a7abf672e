annexbias reference release testbench
* ------------------------------------------------------------------------------
* ref.sp  reference start-up from releases of REF_ON
* ------------------------------------------------------------------------------

* ---- supply ------------------------------------------------------------------
* One fast ramp with REF_ON low; the pins forbid a ramp while awake.
vdd   VDD 0 pwl(0 0  1u {vdd})

* ---- REF_ON through 1 kOhm ---------------------------------------------------
* The command is a 0 to 1 level scaled by the supply, so the high level
* follows the ramp. Releases at 11 us and at 101 us, after 40 us of sleep.
* Falling edges are centred on a 10 ns row of the written data, so the end of
* each release is read before the reference starts to shut down.
vcmd  COMMAND 0 pwl(0 0  11u 0  11.002u 1  60.999u 1  61.001u 0  101u 0  101.002u 1)
bref  REF_SOURCE 0 v = v(VDD) * v(COMMAND)
rref  REF_SOURCE REF_ON 1k

* The blocks come from their own netlists, because the reference's
* configuration supplies ab_ref alone.
.include ../build/xschem/ab_ref.spice
.include ../build/xschem/ab_startup.spice
.include ../build/xschem/ab_mirror.spice
.include ../build/xschem/ab_dummy.spice
.include ../build/xschem/ab_bgood.spice
.include ../build/core/ab_core.spice
.include trim_pins.spice

.include reference_stage.spice

* ---- time step ---------------------------------------------------------------
* The largest step is stated, since ngspice takes the print step otherwise.
* make step-check runs the deck again with step_scale at 0.5.
.param step_scale = 1
.csparam tmax = {step_scale * 40n}

.control
* N is the comparator's node, whose clamp must hold from each release.
save v(REF_ON) v(ZERO) v(BG) v(xbgood.n) i(vib) i(vpref) i(vpstart)
tran 10n 151u 0 $&tmax

* block supply currents, running before the sleep and 30 us into it
meas tran start_awake avg i(vpstart) from=56u to=61u
meas tran start_sleep avg i(vpstart) from=91u to=101u
meas tran ref_awake   avg i(vpref)   from=56u to=61u
meas tran ref_sleep   avg i(vpref)   from=91u to=101u
let startup_awake_na = start_awake * 1e9
let startup_sleep_na = start_sleep * 1e9
let ref_awake_ua     = ref_awake * 1e6
let ref_sleep_na     = ref_sleep * 1e9
print startup_awake_na startup_sleep_na ref_awake_ua ref_sleep_na

* Rows are resampled every 10 ns, since time points closer than the printed
* digits would repeat a time value.
linearize v(REF_ON) v(ZERO) v(BG) v(xbgood.n) i(vib)
let ref_on = v(REF_ON)
let iref   = i(vib)
let zero   = v(ZERO)
let bg     = v(BG)
let n      = v(xbgood.n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt ref_on iref zero bg n
.endc
.end
