* ------------------------------------------------------------------------------
* annexbias_gates.spice  bias macro with the gate-level sequencer
* ------------------------------------------------------------------------------

* The sequencer netlist is built by make gates.
.include annexbias.spice
.include ../build/gates/annexbias_seq_gates.spice

.subckt annexbias_gates VDD VSS SLEEP CLK EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3 BGOOD

xanalog VDD VSS EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3
+       SEQ_REF_ON SEQ_DUM_ON SEQ_RUN SEQ_BGOOD BG BGOOD annexbias_analog
xseq    VDD VSS SLEEP CLK BG SEQ_BGOOD SEQ_RUN SEQ_DUM_ON SEQ_REF_ON annexbias_seq_gates

.ends annexbias_gates
