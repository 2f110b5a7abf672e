* ------------------------------------------------------------------------------
* annexbias_model.spice  analog macro as its Verilog-A model
* ------------------------------------------------------------------------------
* The parameters are .param values that the model command extracts at the
* same corner. The OSDI library built by make model must be loaded through
* the simulator's init file.

.subckt annexbias_analog VDD VSS EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3
+ REF_ON DUM_ON RUN BG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

nmacro VDD VSS EN0 EN1 EN2 EN3 IOUT0 IOUT1 IOUT2 IOUT3
+      REF_ON DUM_ON RUN BG annexbias_fit

.model annexbias_fit annexbias_model
+ iref    = {iref}
+ t_start = {t_start}
+ tau_ref = {tau_ref}
+ c_ng    = {c_ng}
+ n_ng    = {n_ng}
+ v_ng    = {v_ng}
+ k_out   = {k_out}
+ v_knee  = {v_knee}
+ f_bg    = {f_bg}
+ tau_bg  = {tau_bg}
+ i_sleep = {i_sleep}
+ i_awake = {i_awake}

.ends annexbias_analog
