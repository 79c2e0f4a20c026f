* Wordline driver of a 64-column row
.subckt wldriver64 SELB WL VWL VDD VSS VSUB

* The 64-column wordline carries about 150 fF (128 access gates, 8 tracking
* access gates, the select gate and 270 um of Metal3), four times the
* 16-column row. One stage that size would load the row gate with 40 fF, so
* the row gate drives a taper of three stages at a fanout of about four.

* Stage 1, the row gate's only load
XP1 A SELB VWL VDD sg13_lv_pmos w=1.5u l=0.13u $ timed rise of A, on VWL because A is low in standby
XN1 A SELB VSS VSUB sg13_lv_nmos w=0.4u l=0.13u $ wordline fall, not timed

* Stage 2
XN2 B A VSS VSUB sg13_lv_nmos w=2.5u l=0.13u $ timed fall of B, 8 fF of driver gate per um
XP2 B A VDD VDD sg13_lv_pmos w=1u l=0.13u $ wordline fall, not timed

* Output stage
XP3 WL B VWL VDD sg13_lv_pmos w=20u l=0.13u ng=4 $ 150 fF wordline rise, four times the 16-column driver
XN3 WL B VSS VSUB sg13_lv_nmos w=6u l=0.13u ng=2 $ 150 fF wordline fall before the precharge, four times the 16-column driver
.ends wldriver64
