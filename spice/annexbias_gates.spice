* ------------------------------------------------------------------------------
* annexbias_gates.spice  bias macro with the gate-level sequencer
* ------------------------------------------------------------------------------

* The sequencer netlist is built by make gates. Its kit cells take their
* supply from VSEQ, so their leakage and switching reach VDD through the
* header in ab_power.
.include annexbias.spice
.include ../build/gates/annexbias_seq_gates.spice

.subckt annexbias_gates VDD VSS SLEEP CLK EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3 BGOOD
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

xanalog VDD VSS EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3
+       REF_ON DUM_ON RUN BG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+       annexbias_analog
xpower  VDD VSS SLEEP BG SEQ_DUM_ON SEQ_RUN SEQ_BGOOD
+       VSEQ SLEEP_INT REF_ON DUM_ON RUN BGOOD      ab_power
xseq    VSEQ VSS SLEEP_INT CLK BG
+       SEQ_BGOOD SEQ_RUN SEQ_DUM_ON                annexbias_seq_gates

* input wire loads, the clock's a routed wire of about 0.5 mm; with 10 fF
* the gate-level transient stopped with a time step too small on CLK
cwclk   CLK   VSS 100f
cwsleep SLEEP VSS 10f

* the reset net to the ten flip-flops; without it the gate-level wake at slow
* stopped with a time step too small as the reset was released
cwsint  SLEEP_INT VSS 20f

.ends annexbias_gates
