* Sense amplifier that never fires
.subckt senseamp_dead BL BLB SAE OUT OUTB VDD VSS VSUB

* Hold the amplifier's SAE low, so the outputs only follow the bitlines
Xsa BL BLB VSS OUT OUTB VDD VSS VSUB senseamp
.ends senseamp_dead
