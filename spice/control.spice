* Access control
.subckt control CLK ENL WEL DET WLEN PREB PREBR RD WPULSE LATCH IDLE LOPEN VDD VSS VSUB

* Ready and input latch enable
* The next access is held off until the second delayed DET has fallen, which is a
* replica of the precharge having restored RBL and then the main bitlines.
Xready BUSYL DET2 READYB VDD VSS VSUB control_or2
Xle CLK READYB LEI VDD VSS VSUB control_nor2 wn=0.3u wp=1.2u $ series PMOS, minimum NMOS
Xleb LEI LEB VDD VSS VSUB control_inv wn=0.3u wp=0.6u
Xled LEB LOPEN VDD VSS VSUB control_inv wn=0.5u wp=1u $ the arm latch and the datapath's LEB gate

* Arm latch, set while the latches are open, cleared once busy locks
Xarm BUSYL ARMB ARM VDD VSS VSUB control_nor2
Xarmb LOPEN ARM ARMB VDD VSS VSUB control_nor2

* Start on the rising clock edge of an enabled access
Xstart CLK ARM ENL STARTB VDD VSS VSUB control_nand3 wn=0.6u wp=0.6u $ first gate of the access path

* Busy latch, reset by the second delayed DET and held in reset while it is high
Xdone DET2 DONEB VDD VSS VSUB control_inv
Xbusy STARTB BUSYB BUSY VDD VSS VSUB control_nand2 wn=0.6u wp=0.6u $ drives the precharge buffer
Xbusyb DONEB BUSY BUSYB VDD VSS VSUB control_nand2
Xbusyl BUSYB BUSYL VDD VSS VSUB control_inv wn=0.6u wp=1.8u lp=0.2u $ long PMOS, off in idle
Xidle BUSYL IDLE VDD VSS VSUB control_inv wn=0.5u wp=1u $ the 16 strap resets and their wire

* Precharge off, a strong buffer for 16 precharge blocks
Xpre1 BUSY PRE1 VDD VSS VSUB control_inv wn=0.6u wp=1.2u $ taper into the PREB driver
Xpre2 PRE1 PREB VDD VSS VSUB control_inv wn=2u wp=5.5u lp=0.2u $ about 65 fF, long PMOS off in idle
XCpreb PREB VSS cparasitic c=20f $ PREB wire across the columns

* Replica precharge, held on until IDLE has fallen
* IDLE runs beside RBL through the select strap (1.3 fF in the extracted array),
* and its fall pulled a floating RBL 65 mV down at the slow corner before the
* wordline rose.
Xprer PRE1 IDLE PREBR VDD VSS VSUB control_nor2 $ one precharge block and its wire

* Go, once the precharge is off
Xgo1 PREB GOB VDD VSS VSUB control_inv
Xgo2 GOB GO VDD VSS VSUB control_inv

* Read and write qualifiers
Xrd BUSYB WEL RD VDD VSS VSUB control_nor2 wn=0.6u wp=2.4u $ detector gate and two control gates
Xrddet RD DET RDDETB VDD VSS VSUB control_nand2

* Sense delay: the latch strobe, the write extension and the wordline fall
Xd1 DET DET1 VDD VSS VSUB control_delay
Xd2 DET1 DET2 VDD VSS VSUB control_delay

* Wordline enable: ends at DET in a read and at the delayed DET in a write
Xwlen GO RDDETB DET1B WLENB VDD VSS VSUB control_nand3 wn=1u wp=1u $ on the wordline path both ways
Xwlend WLENB WLEN VDD VSS VSUB control_inv wn=1u wp=3u lp=0.2u $ four predecoder gates and the header, 14 fF

* Write pulse for 16 write drivers
* The pulse ends at the delayed DET, with the wordline. Ended by busy it
* overlapped the precharge by a few gates, and every written column drew
* crowbar current through its pull-up and write driver.
Xwp1 DET1B WEL GO WPB VDD VSS VSUB control_nand3
Xwp2 WPB WP2 VDD VSS VSUB control_inv wn=0.6u wp=1.8u lp=0.2u $ taper, long PMOS off in idle
Xwp3 WP2 WP3 VDD VSS VSUB control_inv wn=0.8u wp=1.6u $ taper
Xwp4 WP3 WPULSE VDD VSS VSUB control_inv wn=2u wp=5u lp=0.2u $ 32 write-driver gates, about 55 fF, sized for switching energy

* Output latch strobe, open from DET to the second delayed DET
* One delay stage was too short for an output latch to flip at 0.96 V, slow
* and cold. The strobe closes before SAE falls, and a bit whose sense outputs
* are both high is neither set nor reset.
Xd1i DET1 DET1B VDD VSS VSUB control_inv
Xd2i DET2 DET2B VDD VSS VSUB control_inv
Xlat1 RD DET DET2B LATB VDD VSS VSUB control_nand3
Xlat2 LATB LATCH VDD VSS VSUB control_inv wn=0.3u wp=0.9u lp=0.2u $ one strobe driver in the datapath, long PMOS off in idle
.ends control

* Inverter
.subckt control_inv A Y VDD VSS VSUB wn=0.3u wp=0.6u lp=0.13u
* The default is the minimum inverter; the callers size their drivers.
XN Y A VSS VSUB sg13_lv_nmos w={wn} l=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp}
.ends control_inv

* Two-input NAND
.subckt control_nand2 A B Y VDD VSS VSUB wn=0.4u wp=0.6u
XNA Y A N1 VSUB sg13_lv_nmos w={wn} l=0.13u
XNB N1 B VSS VSUB sg13_lv_nmos w={wn} l=0.13u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends control_nand2

* Three-input NAND
.subckt control_nand3 A B C Y VDD VSS VSUB wn=0.5u wp=0.6u
XNA Y A N1 VSUB sg13_lv_nmos w={wn} l=0.13u
XNB N1 B N2 VSUB sg13_lv_nmos w={wn} l=0.13u
XNC N2 C VSS VSUB sg13_lv_nmos w={wn} l=0.13u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends control_nand3

* Two-input NOR
.subckt control_nor2 A B Y VDD VSS VSUB wn=0.3u wp=1.2u
XNA Y A VSS VSUB sg13_lv_nmos w={wn} l=0.13u
XNB Y B VSS VSUB sg13_lv_nmos w={wn} l=0.13u
XPA N1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B N1 VDD sg13_lv_pmos w={wp} l=0.13u
.ends control_nor2

* Two-input OR
.subckt control_or2 A B Y VDD VSS VSUB
Xnor A B N1 VDD VSS VSUB control_nor2
Xinv N1 Y VDD VSS VSUB control_inv
.ends control_or2

* Delay stage, two inverters long on the rising edge only
* Only the rise of DET is timed (the latch strobe and the write extension).
* Its fall comes once the precharge has lifted RBL past the trip, and a slow
* fall left the input latches too little time before the next 6 ns edge at
* the slow corner, hot.
.subckt control_delay A Y VDD VSS VSUB
XN1 N1 A VSS VSUB sg13_lv_nmos w=0.3u l=0.7u $ long L for delay with few devices
XP1 N1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ fall of Y, not delayed
XN2 Y N1 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u $ fall of Y, not delayed
XP2 Y N1 VDD VDD sg13_lv_pmos w=0.6u l=0.7u $ rise of Y, delayed
.ends control_delay
