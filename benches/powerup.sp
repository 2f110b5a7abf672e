annexbias power-up testbench with SLEEP low
* ------------------------------------------------------------------------------
* powerup.sp  supply ramp with SLEEP held low, clock running
* ------------------------------------------------------------------------------
* The pins forbid this power-up, because SEQ_OK gives no power-on reset. The
* bench records what the macro does anyway. The sequencer is its synthesised
* netlist of kit cells on the switched supply, so its flip-flops come up from
* their own power-up. t_ramp is given by the sweep (signoff sim --at).

.include ../spice/annexbias_gates.spice
.include channel_load.spice
.include trim_pins.spice

* A truncation tolerance of 1 instead of 7 keeps the steps short where the
* kit cells switch, as in the supply bench.
.options trtol=1
.csparam t_stop={t_ramp + 35u}

* ---- supplies ----------------------------------------------------------------
* VDD ramps from zero in t_ramp. The channels' own supply is already up.
vdd  VDD 0 pwl(0 0 {t_ramp} {vdd})
vch  VCH 0 {vch}

* ---- inputs through 1 kOhm ---------------------------------------------------
* The host runs on the same supply, so CLK and the enables swing to VDD as it
* ramps. The clock is the supply bench's 1 MHz edge shape, scaled by VDD.
vclku  CLKU   0 pwl(
+ 0n 0 500n 0 500.5n 0.25 501n 0.5 501.5n 0.75
+ 502n 1 502.5n 1 503n 1 504n 1 506n 1 510n 1
+ 1000n 1 1000.5n 0.75 1001n 0.5
+ 1001.5n 0.25 1002n 0 1002.5n 0 1003n 0 1004n 0 1006n 0 1010n 0 1500n 0
+ ) r=500n
rclku  CLKU   0     1meg
bclk   CLKS   0     v = v(VDD) * v(CLKU)
rclk   CLKS   CLK   1k
rsleep 0      SLEEP 1k
ren    VDD    EN    1k

* ---- macro and channel loads -------------------------------------------------
xdut VDD 0 SLEEP CLK EN EN EN EN IOUT0 IOUT1 IOUT2 IOUT3 BGOOD
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 annexbias_gates
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xl0 VCH IOUT0 channel_load
xl1 VCH IOUT1 channel_load
xl2 VCH IOUT2 channel_load
xl3 VCH IOUT3 channel_load

.control
save v(VDD) v(xdut.sleep_int) v(xdut.vseq) v(xdut.bg) v(xdut.run) v(BGOOD)
+    i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
tran 10n $&t_stop 0 5n

linearize v(VDD) v(xdut.sleep_int) v(xdut.vseq) v(xdut.bg) v(xdut.run) v(BGOOD)
+    i(v.xl0.vdiode) i(v.xl1.vdiode) i(v.xl2.vdiode) i(v.xl3.vdiode)
let supply = v(VDD)
let sleep_int = v(xdut.sleep_int)
let vseq = v(xdut.vseq)
let bg = v(xdut.bg)
let run = v(xdut.run)
let bgood = v(BGOOD)
let iout0 = i(v.xl0.vdiode)
let iout1 = i(v.xl1.vdiode)
let iout2 = i(v.xl2.vdiode)
let iout3 = i(v.xl3.vdiode)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerup.txt supply sleep_int vseq bg run bgood iout0 iout1 iout2 iout3
.endc
.end
