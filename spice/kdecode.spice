* Tracking enable decoder
.subckt kdecode KSEL0 KSEL1 TEN0 TEN1 TEN2 TEN3 TEN4 TEN5 TEN6 TEN7 VDD VSS VSUB

* Decode k = 2 (KSEL = 01)
Xk1b KSEL1 KSEL1B VDD VSS VSUB kdecode_inv
Xk2b KSEL0 KSEL1B K2B VDD VSS VSUB kdecode_nand2
Xk2 K2B K2 VDD VSS VSUB kdecode_inv

* The lines are static, since KSEL is. An unselected line holds its cells'
* pull-downs off and leaves their inner nodes floating between accesses of
* the row; the read bench's back-to-back reads and the ksel bench's reads at
* k = 2 after a write, a read and idle show the history that this leaves.

* Outer columns, on for k = 8
Xten0 KSEL1B TEN0 VDD VSS VSUB kdecode_driver
Xten1 KSEL1B TEN1 VDD VSS VSUB kdecode_driver
Xten6 KSEL1B TEN6 VDD VSS VSUB kdecode_driver
Xten7 KSEL1B TEN7 VDD VSS VSUB kdecode_driver

* Middle columns, off only for k = 2
Xten2 K2 TEN2 VDD VSS VSUB kdecode_driver
Xten5 K2 TEN5 VDD VSS VSUB kdecode_driver

* Centre columns, always on
XPten3 TEN3 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u $ tie high, as strong as a driver pull-up
XPten4 TEN4 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u $ tie high, as strong as a driver pull-up
.ends kdecode

* TEN line driver
.subckt kdecode_driver A Y VDD VSS VSUB
XN Y A VSS VSUB sg13_lv_nmos w=0.3u l=0.13u $ static, minimum, its leakage counts in standby
XP Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ holds a selected line at VDD, so its cells pull down like a bitcell
.ends kdecode_driver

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
