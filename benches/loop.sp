annexbias reference loop-gain testbench
* ------------------------------------------------------------------------------
* loop.sp  self-biasing loop gain of the reference
* ------------------------------------------------------------------------------
* The loop is broken at the gate of MP2, which the Makefile brings out of a
* copy of ab_ref as port PBX. The inductor closes the loop at DC only, so the
* operating point is the running one, and a copy of MP2 whose drain follows NC
* keeps the gate load on PB. The CTAT follower MCT takes its gate from NC,
* so this one break opens both paths from PB back to PB.

.include ../build/loop/ab_ref_open.spice
.include trim_pins.spice

* ---- supply and control ------------------------------------------------------
vdd   VDD 0 {vdd}
rref  VDD REF_ON 1k

* ---- reference, start-up and loads -------------------------------------------
xref     VDD     0 REF_ON PB NB IB IBG
+        TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PBX ab_ref_open
xtrim    VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xstart   VDD     0 REF_ON PB NB ZERO        ab_startup
vib      IB      IB_LOAD 0
xibload  IB_LOAD IB_LOAD 0   0   sg13_lv_nmos w=4u l=10u ng=1 m=1
xibgload IBG     IBG     VDD VDD sg13_lv_pmos w=2u l=4u  ng=1 m=1

* ---- loop break --------------------------------------------------------------
lbreak  PB     PBX 1e9
cinject INJECT PBX 1
vinject INJECT 0   dc 0 ac 1
bdrain  DRAIN  0   v = v(xref.nc)
xgate   DRAIN  PB VDD VDD sg13_lv_pmos w=16u l=16u ng=2 m=1

* The operating point at fast failed to converge from the solver's own start
* once the start-up's sense device grew, so it starts near the running state.
.nodeset v(PB)=0.85 v(PBX)=0.85 v(NB)=0.3 v(xref.nc)=0.42

.control
op
let iref_ua = i(vib) * 1e6
print iref_ua

ac dec 20 1 1g
let gain = mag(v(PB) / v(PBX))
let gain_max = vecmax(gain)
print gain_max
.endc
.end
