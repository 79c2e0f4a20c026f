* Latch sense amplifier
.subckt senseamp BL BLB SAE OUT OUTB VDD VSS VSUB

* Bitline isolation
Xiso OUT SAE BL VDD sg13_lv_pmos w=0.5u l=0.13u $ small, it loads SAE and injects charge
Xisob OUTB SAE BLB VDD sg13_lv_pmos w=0.5u l=0.13u $ small, it loads SAE and injects charge

* Input pair
Xpair OUT OUTB TAIL VSUB sg13_lv_nmos w=1.5u l=0.4u ng=2 $ 0.6 um2 for about 7 mV, shared drain
Xpairb OUTB OUT TAIL VSUB sg13_lv_nmos w=1.5u l=0.4u ng=2 $ 0.6 um2 for about 7 mV, shared drain

* Load pair
Xload OUT OUTB VDD VDD sg13_lv_pmos w=0.7u l=0.2u $ restores the winner, small on the bitline
Xloadb OUTB OUT VDD VDD sg13_lv_pmos w=0.7u l=0.2u $ restores the winner, small on the bitline

* Tail delay
* The tail fires two gate delays after SAE, once the isolation is off, so
* the bitlines never see the latch and the edge adds no offset.
Xdelayn FIREB SAE VSS VSUB sg13_lv_nmos w=0.15u l=0.13u $ minimum, SAE load
Xdelayp FIREB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, SAE load
Xfiren FIRE FIREB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u
Xfirep FIRE FIREB VDD VDD sg13_lv_pmos w=0.4u l=0.18u $ long for idle leakage, it adds delay

* Tail
Xtail TAIL FIRE VSS VSUB sg13_lv_nmos w=0.8u l=0.13u $ speed against idle leakage
.ends senseamp
