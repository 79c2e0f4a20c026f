* Bitline precharge and equaliser
.subckt precharge BL BLB PREB VDD

* Pull-ups
Xpull BL PREB VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ restores a written bitline in about 0.6 ns at ss, scaled from 0.41 ns at 0.6 um
Xpullb BLB PREB VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ restores a written bitline in about 0.6 ns at ss, scaled from 0.41 ns at 0.6 um

* Equaliser
Xequal BL PREB BLB VDD sg13_lv_pmos w=0.2u l=0.13u $ small on PREB, the pull-ups restore a write swing alone
.ends precharge
