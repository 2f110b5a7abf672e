* ------------------------------------------------------------------------------
* annexbias_seq.spice  sequencer in d_cosim with its bridges
* ------------------------------------------------------------------------------

.subckt annexbias_seq VSEQ VSS SLEEP_INT CLK BG BGOOD RUN DUM_ON

* ---- inputs ------------------------------------------------------------------

Ain [%vd(BG VSS) %vd(SLEEP_INT VSS) %vd(CLK VSS)] [bg_d sleep_d clk_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n

* ---- logic -------------------------------------------------------------------

* The library is built by make seq. The first node of each vector is its
* most significant bit, so the order is {BG, SLEEP_INT, CLK} and
* {BGOOD, RUN, DUM_ON}.
Alogic [bg_d sleep_d clk_d] [bgood_d run_d dum_on_d] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/seq/annexbias_seq_cosim.so" delay=1n

* ---- outputs -----------------------------------------------------------------

Aout [bgood_d run_d dum_on_d] [%vd(BGOOD VSS) %vd(RUN VSS) %vd(DUM_ON VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=2n t_fall=2n

* ---- supply ------------------------------------------------------------------
* The bridges draw nothing from VSEQ, so the cells' own supply capacitance
* stands in for them on the header.
cseq VSEQ VSS 0.27p

.ends annexbias_seq
