* Tiny top level
.include blocks.spice

.subckt sram16x16 CLK Q VDD VSS
Xcontrol CLK PREB VDD VSS control
Xprecharge0 PREB BL0 VDD precharge
Xprecharge1 PREB BL1
+ VDD precharge
Xsenseamp0 BL0 Q VSS senseamp
Cload Q VDD 1f
.ends sram16x16
