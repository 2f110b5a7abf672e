* ------------------------------------------------------------------------------
* channel_load.spice  modelled readout-channel load for the benches
* ------------------------------------------------------------------------------
* The probe sits in the diode's drain, so the output current excludes the
* 1 pF node current. The pin probe carries the pin current for DC and sleep.

.subckt channel_load VCH PIN
XMLOAD DRAIN NODE VCH VCH sg13_lv_pmos w=2u l=1u ng=1 m=1
vdiode DRAIN NODE 0
cnode  NODE  0    1p
vpin   NODE  PIN  0
.ends channel_load
