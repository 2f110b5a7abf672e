* ------------------------------------------------------------------------------
* ab_core.spice  matched mirror input and four steering cells
* ------------------------------------------------------------------------------

.subckt ab_core VDD VSS NG NC EN0 EN1 EN2 EN3 RUN DUM_ON IOUT0 IOUT1 IOUT2 IOUT3 DUM

* mirror input, same devices as each cell's source and cascode
XMIN   XIN NG VSS VSS sg13_lv_nmos w=4u l=15u ng=1 m=1
XMCIN  NG  NC XIN VSS sg13_lv_nmos w=4u l=2u  ng=1 m=1

* steering cells
xcell0 VDD VSS NG NC EN0 RUN DUM_ON IOUT0 DUM ab_steer
xcell1 VDD VSS NG NC EN1 RUN DUM_ON IOUT1 DUM ab_steer
xcell2 VDD VSS NG NC EN2 RUN DUM_ON IOUT2 DUM ab_steer
xcell3 VDD VSS NG NC EN3 RUN DUM_ON IOUT3 DUM ab_steer

.ends ab_core
