annexbias model extraction: sequencer current in RUN
* ------------------------------------------------------------------------------
* model_seq.sp  synthesised sequencer's supply current in RUN
* ------------------------------------------------------------------------------
* The sequencer's kit cells (built by make gates) alone on an ideal VSEQ. Its
* reset is held from the start, so the operating point is the reset state.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/gates/annexbias_seq_gates.spice

* A truncation tolerance of 1 instead of 7 keeps the steps short where the
* kit cells switch, as in the supply bench.
.options trtol=1

* ---- supply ------------------------------------------------------------------
vseq VSEQ 0 {vdd}

* ---- inputs through 1 kOhm ---------------------------------------------------
* Each edge is a 2 ns ramp written with a corner every 0.5 ns and flat corners
* up to 8 ns after it, for the kit cells' PSP models, which have no voltage
* limiting. CLK rises at 0.5 us and falls at 1.0 us, repeated every 1 us.
* SLEEP_INT falls 10 ns after a rising edge, and BG is high throughout, so
* RUN is high from 8.5 us and BGOOD from 10.5 us. The current is averaged
* over five whole cycles from 11.25 us, between edges.
vclk   CLKS   0 pwl(
+ 0n 0 500n 0 500.5n {0.25*vdd} 501n {0.5*vdd} 501.5n {0.75*vdd}
+ 502n {vdd} 502.5n {vdd} 503n {vdd} 504n {vdd} 506n {vdd} 510n {vdd}
+ 1000n {vdd} 1000.5n {0.75*vdd} 1001n {0.5*vdd}
+ 1001.5n {0.25*vdd} 1002n 0 1002.5n 0 1003n 0 1004n 0 1006n 0 1010n 0 1500n 0
+ ) r=500n
vsint  SINTS  0 pwl(
+ 0n {vdd} 510n {vdd} 510.5n {0.75*vdd} 511n {0.5*vdd}
+ 511.5n {0.25*vdd} 512n 0 512.5n 0 513n 0 514n 0 516n 0 520n 0
+ )
vbg    BGS    0 {vdd}
rclk   CLKS   CLK       1k
rsint  SINTS  SLEEP_INT 1k
rbg    BGS    BG        1k

* clock wire load of the top level
cclk   CLK    0 100f

* ---- sequencer ---------------------------------------------------------------
xseq VSEQ 0 SLEEP_INT CLK BG BGOOD RUN DUM_ON annexbias_seq_gates

.control
save i(vseq) v(BGOOD) v(RUN) v(DUM_ON)
tran 10n 16.5u 0 5n
meas tran i_vseq   avg i(vseq) from=11.25u to=16.25u
meas tran run_min  min v(RUN) from=11.25u to=16.25u
meas tran dum_min  min v(DUM_ON) from=11.25u to=16.25u
meas tran good_min min v(BGOOD) from=11.25u to=16.25u
let i_seq = -i_vseq
echo "i_seq = $&i_seq"
echo "run_min = $&run_min"
echo "dum_min = $&dum_min"
echo "good_min = $&good_min"
.endc
.end
