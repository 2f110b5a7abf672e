annexbias power switch testbench
* ------------------------------------------------------------------------------
* power.sp  ab_power with the gate-level sequencer on its switched supply
* ------------------------------------------------------------------------------
* The synthesised sequencer (kit cells, built by make gates) hangs on VSEQ as
* the load.
* Times: VDD ramps in 1 us with SLEEP high, SLEEP falls at 2.2 us, BG rises
* 4 us later as the reference would, BG is forced low from 17.3 to 18.3 us in
* RUN, SLEEP rises at 32.3 us with CLK running, and the sleep current is
* averaged from 72.3 to 82.3 us, 40 us after the entry.

.include ../build/gates/annexbias_seq_gates.spice

* ---- supplies ----------------------------------------------------------------
* vpp carries all of ab_power's supply, and with it the switched domain's;
* vseqp carries the domain's share alone.
vdd   VDD  0    pwl(0 0 1u {vdd})
vpp   VDD  VDDP 0

* ---- inputs through 1 kOhm, 2 ns edges ---------------------------------------
* Each edge is a 2 ns ramp written with a corner every 0.5 ns and flat corners
* 0.5 to 8 ns after it. The corners are breakpoints, which keep ngspice's steps
* short while the flip-flops switch; see the note under simulator below.
* CLK is 1 MHz: rising at 0.5 us, falling at 1.0 us, repeated from 0.5 us.
vclk   CLKS   0 pwl(
+ 0n 0 500n 0 500.5n {0.25*vdd} 501n {0.5*vdd} 501.5n {0.75*vdd}
+ 502n {vdd} 502.5n {vdd} 503n {vdd} 504n {vdd} 506n {vdd}
+ 510n {vdd} 1000n {vdd} 1000.5n {0.75*vdd} 1001n {0.5*vdd} 1001.5n {0.25*vdd}
+ 1002n 0 1002.5n 0 1003n 0 1004n 0 1006n 0
+ 1010n 0 1500n 0
+ ) r=500n
vsleep SLEEPS 0 pwl(
+ 0n 0 1000n {vdd} 2200n {vdd} 2200.5n {0.75*vdd} 2201n {0.5*vdd}
+ 2201.5n {0.25*vdd} 2202n 0 2202.5n 0 2203n 0 2204n 0
+ 2206n 0 2210n 0 32300n 0 32300.5n {0.25*vdd} 32301n {0.5*vdd}
+ 32301.5n {0.75*vdd} 32302n {vdd} 32302.5n {vdd} 32303n {vdd} 32304n {vdd}
+ 32306n {vdd} 32310n {vdd}
+ )
vbg    BGS    0 pwl(
+ 0n 0 6200n 0 6200.5n {0.25*vdd} 6201n {0.5*vdd} 6201.5n {0.75*vdd}
+ 6202n {vdd} 6202.5n {vdd} 6203n {vdd} 6204n {vdd} 6206n {vdd}
+ 6210n {vdd} 17300n {vdd} 17300.5n {0.75*vdd} 17301n {0.5*vdd} 17301.5n {0.25*vdd}
+ 17302n 0 17302.5n 0 17303n 0 17304n 0 17306n 0
+ 17310n 0 18300n 0 18300.5n {0.25*vdd} 18301n {0.5*vdd} 18301.5n {0.75*vdd}
+ 18302n {vdd} 18302.5n {vdd} 18303n {vdd} 18304n {vdd} 18306n {vdd}
+ 18310n {vdd} 32800n {vdd} 32800.5n {0.75*vdd} 32801n {0.5*vdd} 32801.5n {0.25*vdd}
+ 32802n 0 32802.5n 0 32803n 0 32804n 0 32806n 0
+ 32810n 0
+ )
* time-step pacers: breakpoints every 0.5 ns over the wake (VSEQ ramp, SEQ_OK,
* SLEEP_INT) and over the entry into sleep (clamp, isolation)
vpacew PACEW  0 pulse(0 1 2.0u 0.5n 0.5n 0 1n 800)
vpacee PACEE  0 pulse(0 1 32.3u 0.5n 0.5n 0 1n 500)
rpacew PACEW  0 1meg
rpacee PACEE  0 1meg
rclk   CLKS   CLK   1k
rsleep SLEEPS SLEEP 1k
rbg    BGS    BG    1k
* input wire loads
cclk   CLK    0 5f
csleep SLEEP  0 5f
cbg    BG     0 5f

* ---- simulator ---------------------------------------------------------------
* The kit cells on a switched supply make ngspice's Newton iteration diverge
* now and then on a flip-flop's stack node at an edge (the PSP models have no
* voltage limiting); the diverged attempt leaves NaN behind and the run stops
* with a time step too small. Short steps at the edges (the breakpoints of the inputs and pacers)
* and a truncation tolerance of 1 instead of 7 avoid it.
.option trtol=1

* ---- block under test and its load -------------------------------------------
xdut  VDDP 0 SLEEP BG SEQ_DUM_ON SEQ_RUN SEQ_BGOOD VSEQ SLEEP_INT REF_ON DUM_ON RUN BGOOD
+     ab_power
vseqp VSEQ VSEQL 0
xseq  VSEQL 0 SLEEP_INT CLK BG SEQ_BGOOD SEQ_RUN SEQ_DUM_ON annexbias_seq_gates
* wire and gate loads of the outputs until the top level is drawn
cref  REF_ON    0 20f
cdum  DUM_ON    0 20f
crun  RUN       0 20f
cbgd  BGOOD     0 20f
csint SLEEP_INT 0 10f

* ---- header off-current ------------------------------------------------------
* A second, sleeping ab_power with VSEQ held at 0 V by a source: its clamp has
* no voltage across it, so vhoff carries the header's off-current, with the
* gate leakage of the two detector devices that VSEQ drives (an upper bound).
vph   VDD  VDDH 0
vhoff VSEQH 0   0
xhoff VDDH 0 VDD 0 0 0 0 VSEQH SINTH REFH DUMH RUNH BGOODH ab_power

* ---- supply capacitance of the sequencer -------------------------------------
* A copy of the sequencer on an ideal supply that ramps from 0 to vdd in
* 100 ns at 2 us, with its inputs static (SLEEP high, CLK and BG low). The
* charge it draws over the ramp, less its leakage, divided by vdd, is the
* capacitance that stands in for the cells on VSEQ.
vaux  VAUX 0    pwl(0 0 2u 0 2.1u {vdd})
vsa   SLA  0    {vdd}
xaux  VAUX 0 SLA 0 0 BGA RUNA DUMA annexbias_seq_gates

.control
save v(SLEEP) v(BG) v(VDD) v(VSEQ) v(SLEEP_INT) v(REF_ON) v(DUM_ON) v(RUN) v(BGOOD)
+    v(SEQ_DUM_ON) v(SEQ_RUN) v(SEQ_BGOOD) v(xdut.seq_ok) v(VAUX) i(vpp) i(vseqp) i(vhoff) i(vph) i(vaux)
* Steps are held to 5 ns, as in the sleep bench, for the flip-flops on the ramps.
tran 1n 83u 0 5n
let half = {vdd} / 2
let idut = i(vpp)
let iseq = i(vseqp)
let drop = v(VDD) - v(VSEQ)

* ---- wake at 2.2 us ----------------------------------------------------------
meas tran t_rel    when v(SLEEP)=half fall=1 td=2u
meas tran t_ok     when v(xdut.seq_ok)=half rise=1 td=2.2u
meas tran t_sint   when v(SLEEP_INT)=half fall=1 td=2.2u
meas tran t_ref    when v(REF_ON)=half rise=1 td=2.2u
meas tran t_vseq80 when v(VSEQ)={0.8*vdd} rise=1 td=2.2u
meas tran sint_ramp min v(SLEEP_INT) from=1u to=2.2u
meas tran glitch_dum max v(DUM_ON) from=0 to=4u
meas tran glitch_run max v(RUN) from=0 to=4u
meas tran glitch_bgd max v(BGOOD) from=0 to=4u
let t_seqok_us     = (t_ok - t_rel) * 1e6
let t_sleepint_us  = (t_sint - t_rel) * 1e6
let t_vseq80_us    = (t_vseq80 - t_rel) * 1e6
let t_refon_ns     = (t_ref - t_rel) * 1e9
let sleepint_ramp_v = sint_ramp
let glitch_mv = max(max(glitch_dum, glitch_run), glitch_bgd) * 1e3
* domain charge over the wake ramp, as a cross-check of the static figure
meas tran q_wake integ iseq from=t_rel to=t_ok
meas tran vseq_ok find v(VSEQ) at=t_ok
let cseq_wake_pf = q_wake / vseq_ok * 1e12

* ---- RUN, BGOOD gated by BG --------------------------------------------------
meas tran t_run    when v(RUN)=half rise=1
meas tran t_bgd    when v(BGOOD)=half rise=1
meas tran t_bgfall when v(BG)=half fall=1 td=17u
meas tran t_bgdf   when v(BGOOD)=half fall=1 td=17u
let t_run_us        = (t_run - t_rel) * 1e6
let t_bgood_us      = (t_bgd - t_rel) * 1e6
let t_bgood_fall_ns = (t_bgdf - t_bgfall) * 1e9

* ---- awake: droop, clock charge and idle current -----------------------------
meas tran droop max drop from=4u to=32.2u
meas tran vseq_awake avg v(VSEQ) from=28u to=32u
meas tran iawake avg idut from=28u to=32u
meas tran iseq_awake avg iseq from=28u to=32u
let droop_mv        = droop * 1e3
let iawake_ua       = iawake * 1e6
let iawake_power_ua = (iawake - iseq_awake) * 1e6
let qcycle_fc       = iseq_awake * 1e-6 * 1e15
* the domain is quiet between edges, so its current there is its leakage in RUN;
* the rest of a cycle's charge is what the clock edges draw
meas tran ileak_run avg iseq from=28.30u to=28.45u
let ileak_run_na    = ileak_run * 1e9
let qcycle_dyn_fc   = (iseq_awake - ileak_run) * 1e-6 * 1e15

* ---- entry at 32.3 us --------------------------------------------------------
meas tran t_sleep  when v(SLEEP)=half rise=1 td=32u
meas tran t_sint_e when v(SLEEP_INT)=half rise=1 td=32u
meas tran t_dum_e  when v(DUM_ON)=half fall=1 td=32u
meas tran t_run_e  when v(RUN)=half fall=1 td=32u
meas tran t_bgd_e  when v(BGOOD)=half fall=1 td=32u
meas tran t_vs_e   when v(VSEQ)={0.1*vdd} fall=1 td=32u
let t_entry_sleepint_ns = (t_sint_e - t_sleep) * 1e9
let t_entry_dumon_ns    = (t_dum_e - t_sleep) * 1e9
let t_entry_run_ns      = (t_run_e - t_sleep) * 1e9
let t_entry_bgood_ns    = (t_bgd_e - t_sleep) * 1e9
let t_vseq_off_ns       = (t_vs_e - t_sleep) * 1e9

* ---- sleep, 40 us after the entry --------------------------------------------
meas tran isleep  avg idut from=72.3u to=82.3u
meas tran iseq_sl avg iseq from=72.3u to=82.3u
meas tran ihoff   avg i(vhoff) from=72.3u to=82.3u
meas tran ihdut   avg i(vph) from=72.3u to=82.3u
meas tran vseq_sl max v(VSEQ) from=72.3u to=82.3u
let isleep_power_na  = isleep * 1e9
let isleep_domain_na = iseq_sl * 1e9
let iheader_off_na   = ihoff * 1e9
let igates_sleep_na  = (ihdut - ihoff) * 1e9
let vseq_sleep_mv    = vseq_sl * 1e3

* ---- supply capacitance of the sequencer, ideal ramp with static inputs ------
meas tran q_aux integ i(vaux) from=2u to=2.6u
meas tran i_aux avg i(vaux) from=3u to=3.5u
meas tran v_aux find v(VAUX) at=3u
let cseq_pf = -(q_aux - i_aux * 0.6e-6) / v_aux * 1e12
let ileak_seq_na = -i_aux * 1e9
let seqok_frac = vseq_ok / v_aux

print t_seqok_us t_sleepint_us t_vseq80_us t_refon_ns sleepint_ramp_v glitch_mv
print t_run_us t_bgood_us t_bgood_fall_ns
print droop_mv vseq_awake iawake_ua iawake_power_ua qcycle_fc qcycle_dyn_fc ileak_run_na
print t_entry_sleepint_ns t_entry_dumon_ns t_entry_run_ns t_entry_bgood_ns t_vseq_off_ns
print isleep_power_na isleep_domain_na iheader_off_na igates_sleep_na vseq_sleep_mv
print cseq_pf cseq_wake_pf ileak_seq_na seqok_frac
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power.txt v(SLEEP) v(BG) v(VSEQ) v(xdut.seq_ok) v(SLEEP_INT) v(DUM_ON) v(RUN) v(BGOOD) idut iseq
.endc
.end
