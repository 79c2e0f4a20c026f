* Input latches and output latches
.subckt datapath VDD VSS VSUB LOPEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 WE EN OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13 OUTB14
+ OUTB15 LATCH AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11
+ DL12 DL13 DL14 DL15 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 DLB8 DLB9 DLB10 DLB11 DLB12 DLB13
+ DLB14 DLB15 WEL ENL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* The supplies lead the port list, because ngspice reads a node past the 99th of
* a subcircuit call as a parameter when a parameter of that name exists.

* Make both latch phases from LOPEN
* When LOPEN falls, LEB turns the input gate PMOS off one gate before LEI turns
* the NMOS off, so the hold time is about one inverter delay.
Xleb LOPEN LEB VDD VSS VSUB datapath_leb
Xlei LEB LEI VDD VSS VSUB datapath_lei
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

* Output latches
Xq0 OUT0 OUTB0 LATCH Q0 VDD VSS VSUB datapath_outbit
Xq1 OUT1 OUTB1 LATCH Q1 VDD VSS VSUB datapath_outbit
Xq2 OUT2 OUTB2 LATCH Q2 VDD VSS VSUB datapath_outbit
Xq3 OUT3 OUTB3 LATCH Q3 VDD VSS VSUB datapath_outbit
Xq4 OUT4 OUTB4 LATCH Q4 VDD VSS VSUB datapath_outbit
Xq5 OUT5 OUTB5 LATCH Q5 VDD VSS VSUB datapath_outbit
Xq6 OUT6 OUTB6 LATCH Q6 VDD VSS VSUB datapath_outbit
Xq7 OUT7 OUTB7 LATCH Q7 VDD VSS VSUB datapath_outbit
Xq8 OUT8 OUTB8 LATCH Q8 VDD VSS VSUB datapath_outbit
Xq9 OUT9 OUTB9 LATCH Q9 VDD VSS VSUB datapath_outbit
Xq10 OUT10 OUTB10 LATCH Q10 VDD VSS VSUB datapath_outbit
Xq11 OUT11 OUTB11 LATCH Q11 VDD VSS VSUB datapath_outbit
Xq12 OUT12 OUTB12 LATCH Q12 VDD VSS VSUB datapath_outbit
Xq13 OUT13 OUTB13 LATCH Q13 VDD VSS VSUB datapath_outbit
Xq14 OUT14 OUTB14 LATCH Q14 VDD VSS VSUB datapath_outbit
Xq15 OUT15 OUTB15 LATCH Q15 VDD VSS VSUB datapath_outbit
.ends datapath

* Input latch bit
.subckt datapath_latch D LEI LEB Q QB VDD VSS VSUB
XNin D LEI X VSUB sg13_lv_nmos w=0.3u l=0.13u $ pin load of one small gate
XPin D LEB X VDD sg13_lv_pmos w=0.3u l=0.13u $ pin load of one small gate
XNfb Q LEB X VSUB sg13_lv_nmos w=0.15u l=0.13u $ hold only, minimum
XPfb Q LEI X VDD sg13_lv_pmos w=0.15u l=0.13u $ hold only, minimum
XNb QB X VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ 10 fF of decoder or write-driver gates and wire
XPb QB X VDD VDD sg13_lv_pmos w=0.5u l=0.3u $ long L for leakage, output settles before the strobe
XNq Q QB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ 10 fF of decoder or write-driver gates and wire
XPq Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.3u $ long L for leakage, output settles before the strobe
.ends datapath_latch

* Output latch bit
* The buffer PMOS sources sit on LATCH, so OA and OB stay low while the latch
* is closed and the buffers draw no standby current. The strong Q pull-up is
* gated by SB and the strong pull-down by OA, so Q moves one gate after the
* strobe gate or the buffer. A weak inverter from QB holds Q in between.
.subckt datapath_outbit OUT OUTB LATCH Q VDD VSS VSUB
XNa OA OUT VSS VSUB sg13_lv_nmos w=0.4u l=0.13u $ trip near mid-supply
XPa OA OUT LATCH VDD sg13_lv_pmos w=0.5u l=0.13u $ drives one strobe gate and the reset stack, small on LATCH
XNb OB OUTB VSS VSUB sg13_lv_nmos w=0.4u l=0.13u $ same as OUT, for equal sense amplifier loads
XPb OB OUTB LATCH VDD sg13_lv_pmos w=0.5u l=0.13u $ same as OUT
Xset OB LATCH SB VDD VSS VSUB datapath_gate
Xreset OA LATCH RB VDD VSS VSUB datapath_gate
Xq SB QB QI VDD VSS VSUB datapath_keep
Xqb RB QI QB VDD VSS VSUB datapath_keep
XPset Q SB VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ 10 fF pin load, long L for leakage
XPhold Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.3u $ holds Q high, weak against the reset stack
XNhold Q SB N1 VSUB sg13_lv_nmos w=0.3u l=0.13u $ holds Q low, released by a set
XNholdb N1 QB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ holds Q low
XNreset Q OA N2 VSUB sg13_lv_nmos w=1u l=0.13u $ 10 fF pin load, overrides the weak hold
XNresetb N2 LATCH VSS VSUB sg13_lv_nmos w=0.4u l=0.13u $ stacked for standby leakage, narrow on LATCH
.ends datapath_outbit

* Strobe gate, late input A next to the output
.subckt datapath_gate A B Y VDD VSS VSUB
XNa Y A N1 VSUB sg13_lv_nmos w=0.5u l=0.13u $ drives the strong Q pull-up gate
XNb N1 B VSS VSUB sg13_lv_nmos w=0.4u l=0.13u $ LATCH, settled before A, narrow for the LATCH load
XPa Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ on in standby
XPb Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ on in standby, minimum on LATCH
.ends datapath_gate

* Set-reset latch gate
.subckt datapath_keep A B Y VDD VSS VSUB
XNa Y A N1 VSUB sg13_lv_nmos w=0.3u l=0.13u $ minimum, not on the Q path
XNb N1 B VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ minimum, not on the Q path
XPa Y A VDD VDD sg13_lv_pmos w=0.4u l=0.3u $ flips within the strobe, long L for leakage
XPb Y B VDD VDD sg13_lv_pmos w=0.3u l=0.3u $ holds the state, long L for leakage
.ends datapath_keep

* Latch phase drivers
.subckt datapath_leb A Y VDD VSS VSUB
XN Y A VSS VSUB sg13_lv_nmos w=1u l=0.13u $ 44 gates and 100 um of wire
XP Y A VDD VDD sg13_lv_pmos w=3u l=0.2u $ 44 gates and wire, off in standby, long L for leakage
.ends datapath_leb

.subckt datapath_lei A Y VDD VSS VSUB
XN Y A VSS VSUB sg13_lv_nmos w=1u l=0.13u $ off in standby
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ 44 gates and 100 um of wire
.ends datapath_lei

