* Input latches and output latches
.subckt datapath VDD VSS VSUB LOPEN CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 WE EN OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13 OUTB14
+ OUTB15 LATCH AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11
+ DL12 DL13 DL14 DL15 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 DLB8 DLB9 DLB10 DLB11 DLB12 DLB13
+ DLB14 DLB15 WEL ENL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* The supplies lead the port list, because ngspice reads a node past the 99th of
* a subcircuit call as a parameter when a parameter of that name exists.

* Close the input latches straight from CLK
* LEI falls one gate after CLK and LEB two, well inside a kit flip-flop's
* clock-to-output, so a register on CLK can drive the pins. LOPEN only
* reopens the latches, once CLK is low and the macro is ready.
Xclkb CLK CLKB VDD VSS VSUB datapath_clkb
Xleb CLKB LOPEN LEB VDD VSS VSUB datapath_leb
Xlei CLK LEB LEI VDD VSS VSUB datapath_lei
XCleb LEB VSUB cparasitic c=20f
XClei LEI VSUB cparasitic c=20f

* Address latches
Xa0 A0 LEI LEB AL0 ALB0 VDD VSS VSUB datapath_latch
Xa1 A1 LEI LEB AL1 ALB1 VDD VSS VSUB datapath_latch
Xa2 A2 LEI LEB AL2 ALB2 VDD VSS VSUB datapath_latch
Xa3 A3 LEI LEB AL3 ALB3 VDD VSS VSUB datapath_latch

* Data latches
Xd0 D0 LEI LEB DL0 DLB0 VDD VSS VSUB datapath_latch
Xd1 D1 LEI LEB DL1 DLB1 VDD VSS VSUB datapath_latch
Xd2 D2 LEI LEB DL2 DLB2 VDD VSS VSUB datapath_latch
Xd3 D3 LEI LEB DL3 DLB3 VDD VSS VSUB datapath_latch
Xd4 D4 LEI LEB DL4 DLB4 VDD VSS VSUB datapath_latch
Xd5 D5 LEI LEB DL5 DLB5 VDD VSS VSUB datapath_latch
Xd6 D6 LEI LEB DL6 DLB6 VDD VSS VSUB datapath_latch
Xd7 D7 LEI LEB DL7 DLB7 VDD VSS VSUB datapath_latch
Xd8 D8 LEI LEB DL8 DLB8 VDD VSS VSUB datapath_latch
Xd9 D9 LEI LEB DL9 DLB9 VDD VSS VSUB datapath_latch
Xd10 D10 LEI LEB DL10 DLB10 VDD VSS VSUB datapath_latch
Xd11 D11 LEI LEB DL11 DLB11 VDD VSS VSUB datapath_latch
Xd12 D12 LEI LEB DL12 DLB12 VDD VSS VSUB datapath_latch
Xd13 D13 LEI LEB DL13 DLB13 VDD VSS VSUB datapath_latch
Xd14 D14 LEI LEB DL14 DLB14 VDD VSS VSUB datapath_latch
Xd15 D15 LEI LEB DL15 DLB15 VDD VSS VSUB datapath_latch

* Control latches
Xwe WE LEI LEB WEL WELB VDD VSS VSUB datapath_latch
Xen EN LEI LEB ENL ENLB VDD VSS VSUB datapath_latch

* Output latch strobe, active low along the 16 bits
Xstrobe LATCH STROBEB VDD VSS VSUB datapath_strobe
XCstrobe STROBEB VSUB cparasitic c=20f $ STROBEB wire across the columns

* Output latches
Xq0 OUT0 OUTB0 STROBEB Q0 VDD VSS VSUB datapath_outbit
Xq1 OUT1 OUTB1 STROBEB Q1 VDD VSS VSUB datapath_outbit
Xq2 OUT2 OUTB2 STROBEB Q2 VDD VSS VSUB datapath_outbit
Xq3 OUT3 OUTB3 STROBEB Q3 VDD VSS VSUB datapath_outbit
Xq4 OUT4 OUTB4 STROBEB Q4 VDD VSS VSUB datapath_outbit
Xq5 OUT5 OUTB5 STROBEB Q5 VDD VSS VSUB datapath_outbit
Xq6 OUT6 OUTB6 STROBEB Q6 VDD VSS VSUB datapath_outbit
Xq7 OUT7 OUTB7 STROBEB Q7 VDD VSS VSUB datapath_outbit
Xq8 OUT8 OUTB8 STROBEB Q8 VDD VSS VSUB datapath_outbit
Xq9 OUT9 OUTB9 STROBEB Q9 VDD VSS VSUB datapath_outbit
Xq10 OUT10 OUTB10 STROBEB Q10 VDD VSS VSUB datapath_outbit
Xq11 OUT11 OUTB11 STROBEB Q11 VDD VSS VSUB datapath_outbit
Xq12 OUT12 OUTB12 STROBEB Q12 VDD VSS VSUB datapath_outbit
Xq13 OUT13 OUTB13 STROBEB Q13 VDD VSS VSUB datapath_outbit
Xq14 OUT14 OUTB14 STROBEB Q14 VDD VSS VSUB datapath_outbit
Xq15 OUT15 OUTB15 STROBEB Q15 VDD VSS VSUB datapath_outbit
.ends datapath

* Input latch bit
.subckt datapath_latch D LEI LEB Q QB VDD VSS VSUB
XNin D LEI X VSUB sg13_lv_nmos w=0.3u l=0.13u $ passes a falling input, sets the ENL margin after a read
XPin D LEB X VDD sg13_lv_pmos w=0.2u l=0.13u $ small on LEB, the NMOS helps a rising input
XNfb Q LEB X VSUB sg13_lv_nmos w=0.15u l=0.13u $ hold only, minimum
XPfb Q LEI X VDD sg13_lv_pmos w=0.15u l=0.13u $ hold only, minimum
XNb QB X VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ 10 fF of decoder or write-driver gates and wire
XPb QB X VDD VDD sg13_lv_pmos w=0.5u l=0.3u $ long L for leakage, output settles before the strobe
XNq Q QB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ 10 fF of decoder or write-driver gates and wire
XPq Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.3u $ long L for leakage, output settles before the strobe
.ends datapath_latch

* Output latch bit
* The sense output that falls pulls QI (OUTB, a 1) or QB (OUT, a 0) up through
* the strobe PMOS, which both sides share. The same sense output cuts the
* pull-down of the node that it pulls up, so a flip never fights the keeper,
* and a bit whose sense outputs both stay high keeps its value.
.subckt datapath_outbit OUT OUTB STROBEB Q VDD VSS VSUB
XPstrobe S STROBEB VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ the only gate of a bit on the strobe, shared by set and reset
XPset QI OUTB S VDD sg13_lv_pmos w=0.4u l=0.13u $ flips QI within the strobe at 0.96 V, slow and cold
XPreset QB OUT S VDD sg13_lv_pmos w=0.4u l=0.13u $ same as the set side, equal sense amplifier loads
XNqi QI QB N1 VSUB sg13_lv_nmos w=0.3u l=0.13u $ holds QI low
XNqiout N1 OUTB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ released by a set, so the set never fights it
XNqb QB QI N2 VSUB sg13_lv_nmos w=0.3u l=0.13u $ holds QB low and pulls it down in a set, on the Q path
XNqbout N2 OUT VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ released by a reset
XPqi QI QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds QI high, minimum
XPqb QB QI VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds QB high, minimum
XNq Q QB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ 10 fF pin load, small to keep QB light
XPq Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 10 fF pin load, small to keep QB light
.ends datapath_outbit

* Output latch strobe driver
.subckt datapath_strobe A Y VDD VSS VSUB
XN Y A VSS VSUB sg13_lv_nmos w=0.4u l=0.13u $ 16 strobe gates and 100 um of wire, off in standby
XP Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ closes the strobe ahead of the SAE fall
.ends datapath_strobe

* Latch phase drivers
.subckt datapath_clkb A Y VDD VSS VSUB
XN Y A VSS VSUB sg13_lv_nmos w=2u l=0.13u $ its fall closes the input PMOS through LEB
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends datapath_clkb

.subckt datapath_leb CLKB OPEN Y VDD VSS VSUB
XPclk Y CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u $ closes the input PMOS, 44 gates and 100 um of wire
XPopen Y OPEN VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ holds the latches closed while busy, long L for leakage
XNclk Y CLKB N1 VSUB sg13_lv_nmos w=1.5u l=0.13u $ opens the input gates
XNopen N1 OPEN VSS VSUB sg13_lv_nmos w=1.5u l=0.13u
.ends datapath_leb

.subckt datapath_lei CLK LEB Y VDD VSS VSUB
XNclk Y CLK VSS VSUB sg13_lv_nmos w=2.5u l=0.13u $ closes the input NMOS one gate after CLK
XNleb Y LEB VSS VSUB sg13_lv_nmos w=0.4u l=0.13u $ holds the latches closed while busy
XPclk N1 CLK VDD VDD sg13_lv_pmos w=3u l=0.13u $ opens the input gates, series pair
XPleb Y LEB N1 VDD sg13_lv_pmos w=3u l=0.13u
.ends datapath_lei
