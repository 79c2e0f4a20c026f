* Tracking enable decoder
.subckt kdecode KSEL0 KSEL1 IDLE TEN0 TEN1 TEN2 TEN3 TEN4 TEN5 TEN6 TEN7 VDD VSS VSUB

* Decode k = 2 (KSEL = 01)
Xk1b KSEL1 KSEL1B VDD VSS VSUB kdecode_inv
Xk2b KSEL0 KSEL1B K2B VDD VSS VSUB kdecode_nand2
Xk2 K2B K2 VDD VSS VSUB kdecode_inv

* Outer columns, on for k = 8 or in idle
* A line that k selects is held at the full supply by a static PMOS, so its
* cells pull down like a bitcell. An unselected line only has to ground its
* cells' inner nodes in idle, so an NMOS raises it to about VDD - Vt (0.77 V
* at tt) and each access moves two thirds of the charge of a full swing.
Xouter KSEL1 IDLE OUTERB VDD VSS VSUB kdecode_nor2
Xten0 OUTERB IDLE KSEL1B TEN0 VDD VSS VSUB kdecode_driver
Xten1 OUTERB IDLE KSEL1B TEN1 VDD VSS VSUB kdecode_driver
Xten6 OUTERB IDLE KSEL1B TEN6 VDD VSS VSUB kdecode_driver
Xten7 OUTERB IDLE KSEL1B TEN7 VDD VSS VSUB kdecode_driver

* Middle columns, off only for k = 2 outside idle
Xmiddle K2B IDLE MIDDLEB VDD VSS VSUB kdecode_nor2
Xten2 MIDDLEB IDLE K2 TEN2 VDD VSS VSUB kdecode_driver
Xten5 MIDDLEB IDLE K2 TEN5 VDD VSS VSUB kdecode_driver

* Centre columns, always on
XPten3 TEN3 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u $ tie high, as strong as a driver pull-up
XPten4 TEN4 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u $ tie high, as strong as a driver pull-up
.ends kdecode

* TEN line driver
.subckt kdecode_driver OFF IDLE ONB Y VDD VSS VSUB
XN Y OFF VSS VSUB sg13_lv_nmos w=1u l=0.13u $ 15 fF fall before the wordline rises
XNidle VDD IDLE Y VSUB sg13_lv_nmos w=0.3u l=0.13u $ idle reset, minimum
XP Y ONB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ static, on for selected lines only
.ends kdecode_driver

* Enable gate
* IDLE is on the PMOS next to the output, so its fall meets a charged
* internal node.
.subckt kdecode_nor2 A IDLE Y VDD VSS VSUB
XPa N1 A VDD VDD sg13_lv_pmos w=2u l=0.13u $ static input
XPidle Y IDLE N1 VDD sg13_lv_pmos w=2u l=0.13u $ series pair for two or four driver gates
XNa Y A VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ minimum, fall not timed
XNidle Y IDLE VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ minimum, keeps the IDLE load small
XCy Y VSUB cparasitic c=3f
.ends kdecode_nor2

* Static gates
.subckt kdecode_nand2 A B Y VDD VSS VSUB
XNa Y A N1 VSUB sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XNb N1 B VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XPa Y A VDD VDD sg13_lv_pmos w=0.3u l=0.2u $ static, long L for leakage
XPb Y B VDD VDD sg13_lv_pmos w=0.3u l=0.2u $ static, long L for leakage
.ends kdecode_nand2

.subckt kdecode_inv A Y VDD VSS VSUB
XN Y A VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.2u $ static, long L for leakage
.ends kdecode_inv
