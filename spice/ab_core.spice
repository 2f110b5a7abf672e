* ------------------------------------------------------------------------------
* ab_core.spice  matched mirror input and four steering cells
* ------------------------------------------------------------------------------

.subckt ab_core VDD VSS NG NC ND EN0 EN1 EN2 EN3 RUN DUM_ON IOUT0 IOUT1 IOUT2 IOUT3 DUM

* mirror input, the same devices as a cell's source, cascode and output switch
* The input current enters at ND, and ab_mirror's follower sets NG from it, so
* the input source sits at the cells' Vds rather than at its own gate voltage.
XMINA  XIN NG  VSS VSS sg13_lv_nmos w=6u   l=10u  ng=1 m=1
XMINB  XIN NG  VSS VSS sg13_lv_nmos w=6u   l=10u  ng=1 m=1
XMCIN  YIN NC  XIN VSS sg13_lv_nmos w=8u   l=2u   ng=1 m=1
XMSIN  ND  VDD YIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* steering cells
xcell0 VDD VSS NG NC EN0 RUN DUM_ON IOUT0 DUM ab_steer
xcell1 VDD VSS NG NC EN1 RUN DUM_ON IOUT1 DUM ab_steer
xcell2 VDD VSS NG NC EN2 RUN DUM_ON IOUT2 DUM ab_steer
xcell3 VDD VSS NG NC EN3 RUN DUM_ON IOUT3 DUM ab_steer

.ends ab_core
