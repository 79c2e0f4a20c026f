* Sense amplifier with a planted offset
.subckt senseamp_planted BL BLB SAE OUT OUTB VDD VSS VSUB plant=0

* Lower the amplifier's BL input by plant, so it balances at a split of +plant
Vplant BL BLINNER dc={plant}
Xsa BLINNER BLB SAE OUT OUTB VDD VSS VSUB senseamp
.ends senseamp_planted
