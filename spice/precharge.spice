* Bitline precharge and equaliser
.subckt precharge BL BLB PREB VDD

* Pull-ups
Xpull BL PREB VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ 0 V to VDD - 50 mV in about 0.55 ns at ss with 25 fF
Xpullb BLB PREB VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ 0 V to VDD - 50 mV in about 0.55 ns at ss with 25 fF

* Equaliser
Xequal BL PREB BLB VDD sg13_lv_pmos w=0.2u l=0.13u $ small on PREB, the pull-ups restore a write swing alone
.ends precharge
