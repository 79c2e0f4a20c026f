* Replica bitline detector
.subckt detector RBL RD SAE DET VDD VSS VSUB

* Trip inverter
Xtripn TRIP RBL VSS VSUB sg13_lv_nmos w=0.8u l=0.13u $ ratio 2.25 puts the trip at 0.49 to 0.55 VDD over corners
Xtripp TRIP RBL VDD VDD sg13_lv_pmos w=1.8u l=0.13u $ ratio 2.25 puts the trip at 0.49 to 0.55 VDD over corners

* DET buffer to the control
Xbuffern DETB TRIP VSS VSUB sg13_lv_nmos w=0.15u l=0.13u $ minimum, keeps TRIP fast
Xbufferp DETB TRIP VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, keeps TRIP fast
Xdetn DET DETB VSS VSUB sg13_lv_nmos w=0.6u l=0.13u $ about 10 fF of control gates
Xdetp DET DETB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ about 10 fF of control gates

* SAE gate, reads only
Xnandn SAEB TRIP NAND VSUB sg13_lv_nmos w=2u l=0.13u $ fast fall, it sets the SAE rise
Xnandrdn NAND RD VSS VSUB sg13_lv_nmos w=2u l=0.13u $ fast fall, it sets the SAE rise
Xnandp SAEB TRIP VDD VDD sg13_lv_pmos w=1u l=0.13u $ SAEB rise is not timed
Xnandrdp SAEB RD VDD VDD sg13_lv_pmos w=1u l=0.13u $ SAEB rise is not timed

* SAE driver
Xdriven SAE SAEB VSS VSUB sg13_lv_nmos w=3u l=0.13u
Xdrivep SAE SAEB VDD VDD sg13_lv_pmos w=10u l=0.15u $ 16 senseamps and wire, long for idle leakage

* SAE wire, about 100 um
XCsae SAE VSS cparasitic c=20f
.ends detector
