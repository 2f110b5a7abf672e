* ------------------------------------------------------------------------------
* annexbias.spice  bias macro top level with its sequencer
* ------------------------------------------------------------------------------

.include ab_core.spice
.include annexbias_seq.spice

* ---- analog macro ------------------------------------------------------------
* The reference's IB branch feeds the mirror input at ND, the input cascode's
* drain, and ab_mirror's follower drives NG from it.

.subckt annexbias_analog VDD VSS EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3
+ REF_ON DUM_ON RUN BG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

xref    VDD VSS REF_ON PB NB ND IBG
+       TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5  ab_ref
xstart  VDD VSS REF_ON PB NB ZERO                   ab_startup
xmirror VDD VSS REF_ON PB NG NC ND                  ab_mirror
xcore   VDD VSS NG NC ND EN0 EN1 EN2 EN3 RUN DUM_ON
+       IOUT0 IOUT1 IOUT2 IOUT3 DUM                 ab_core
xdummy  VDD VSS REF_ON NG DUM                       ab_dummy
xbgood  VDD VSS REF_ON ZERO NG NC IBG BG            ab_bgood


.ends annexbias_analog

* ---- macro with sequencer ----------------------------------------------------
* The sequencer sits on the switched supply VSEQ behind ab_power.

.subckt annexbias VDD VSS SLEEP CLK EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3 BGOOD
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

xanalog VDD VSS EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3
+       REF_ON DUM_ON RUN BG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+       annexbias_analog
xpower  VDD VSS SLEEP BG SEQ_DUM_ON SEQ_RUN SEQ_BGOOD
+       VSEQ SLEEP_INT REF_ON DUM_ON RUN BGOOD      ab_power
xseq    VSEQ VSS SLEEP_INT CLK BG
+       SEQ_BGOOD SEQ_RUN SEQ_DUM_ON                annexbias_seq

* input wire loads, the clock's a routed wire of about 0.5 mm; with 10 fF
* the gate-level transient stopped with a time step too small on CLK
cwclk   CLK   VSS 100f
cwsleep SLEEP VSS 10f

* the reset net to the ten flip-flops; without it the gate-level wake at slow
* stopped with a time step too small as the reset was released
cwsint  SLEEP_INT VSS 20f

.ends annexbias
