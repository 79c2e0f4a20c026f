* Row decoder and wordline drivers
.subckt rowdec A0 A1 A2 A3 AB0 AB1 AB2 AB3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS VSUB

* Predecode A1 A0
Xlo0 AB1 AB0 LO0 VDD VSS VSUB rowdec_and2
Xlo1 AB1 A0 LO1 VDD VSS VSUB rowdec_and2
Xlo2 A1 AB0 LO2 VDD VSS VSUB rowdec_and2
Xlo3 A1 A0 LO3 VDD VSS VSUB rowdec_and2

* Predecode A3 A2 with WLEN
* WLEN enters here rather than in every row gate, so it sees four gate loads
* instead of sixteen and needs no buffer stage.
Xhi0 AB3 AB2 WLEN HI0 VWL VDD VSS VSUB rowdec_and3
Xhi1 AB3 A2 WLEN HI1 VWL VDD VSS VSUB rowdec_and3
Xhi2 A3 AB2 WLEN HI2 VWL VDD VSS VSUB rowdec_and3
Xhi3 A3 A2 WLEN HI3 VWL VDD VSS VSUB rowdec_and3

* Gate the driver supply
* The wordline drivers and the A3 A2 predecoder outputs are low in standby, so
* their PMOS take VWL and the one header sets their leakage. VWL droops by
* about 0.1 V in standby and after a supply ramp it charges through the
* header's leakage alone, within about 100 ns at the fast corner.
Xhg WLEN HGB VDD VSS VSUB rowdec_inv
XPh VWL HGB VDD VDD sg13_lv_pmos w=8u l=0.2u ng=2 $ one row driver at a time, long L for leakage
XCvwl VWL VSUB cparasitic c=10f

* Row gates and wordline drivers
Xrow0 LO0 HI0 WL0 VWL VDD VSS VSUB rowdec_row
Xrow1 LO1 HI0 WL1 VWL VDD VSS VSUB rowdec_row
Xrow2 LO2 HI0 WL2 VWL VDD VSS VSUB rowdec_row
Xrow3 LO3 HI0 WL3 VWL VDD VSS VSUB rowdec_row
Xrow4 LO0 HI1 WL4 VWL VDD VSS VSUB rowdec_row
Xrow5 LO1 HI1 WL5 VWL VDD VSS VSUB rowdec_row
Xrow6 LO2 HI1 WL6 VWL VDD VSS VSUB rowdec_row
Xrow7 LO3 HI1 WL7 VWL VDD VSS VSUB rowdec_row
Xrow8 LO0 HI2 WL8 VWL VDD VSS VSUB rowdec_row
Xrow9 LO1 HI2 WL9 VWL VDD VSS VSUB rowdec_row
Xrow10 LO2 HI2 WL10 VWL VDD VSS VSUB rowdec_row
Xrow11 LO3 HI2 WL11 VWL VDD VSS VSUB rowdec_row
Xrow12 LO0 HI3 WL12 VWL VDD VSS VSUB rowdec_row
Xrow13 LO1 HI3 WL13 VWL VDD VSS VSUB rowdec_row
Xrow14 LO2 HI3 WL14 VWL VDD VSS VSUB rowdec_row
Xrow15 LO3 HI3 WL15 VWL VDD VSS VSUB rowdec_row
.ends rowdec

* Row gate and wordline driver
.subckt rowdec_row LO HI WL VWL VDD VSS VSUB
XNhi WLB HI N1 VSUB sg13_lv_nmos w=1u l=0.13u $ late input next to the output
XNlo N1 LO VSS VSUB sg13_lv_nmos w=1u l=0.13u $ stack of two into the driver gate
XPhi WLB HI VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ wordline fall
XPlo WLB LO VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ address path, not timed
XNwl WL WLB VSS VSUB sg13_lv_nmos w=1.5u l=0.13u $ 38 fF wordline fall
XPwl WL WLB VWL VDD sg13_lv_pmos w=5u l=0.13u $ 38 fF wordline rise, in series with the header
.ends rowdec_row

* Predecoder gate with WLEN
.subckt rowdec_and3 A B EN Y VWL VDD VSS VSUB
XNen YB EN N1 VSUB sg13_lv_nmos w=1u l=0.13u $ late input next to the output
XNb N1 B N2 VSUB sg13_lv_nmos w=1u l=0.13u $ stack of three into the group driver
XNa N2 A VSS VSUB sg13_lv_nmos w=1u l=0.13u $ stack of three into the group driver
XPen YB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ wordline fall
XPb YB B VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ address path, not timed
XPa YB A VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ address path, not timed
XN Y YB VSS VSUB sg13_lv_nmos w=0.8u l=0.13u $ wordline fall
XP Y YB VWL VDD sg13_lv_pmos w=2.5u l=0.13u $ four row gates and 10 um of wire
XCy Y VSUB cparasitic c=4f
.ends rowdec_and3

* Predecoder gate
.subckt rowdec_and2 A B Y VDD VSS VSUB
XNa YB A N1 VSUB sg13_lv_nmos w=0.3u l=0.13u $ address path, minimum
XNb N1 B VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ address path, minimum
XPa YB A VDD VDD sg13_lv_pmos w=0.3u l=0.2u $ long L for leakage, address path
XPb YB B VDD VDD sg13_lv_pmos w=0.3u l=0.2u $ long L for leakage, address path
XN Y YB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ address path, minimum
XP Y YB VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ four row gates and 50 um of wire, long L for leakage
XCy Y VSUB cparasitic c=8f
.ends rowdec_and2

* Header gate inverter
.subckt rowdec_inv A Y VDD VSS VSUB
XN Y A VSS VSUB sg13_lv_nmos w=0.6u l=0.13u $ 23 fF header gate
XP Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ header turn-off, not timed
.ends rowdec_inv
