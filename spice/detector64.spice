* Replica bitline detector of the 64-column row
.subckt detector64 RBL RD SAE DET VDD VSS VSUB

* Trip inverter
Xtripn TRIP RBL VSS VSUB sg13_lv_nmos w=0.8u l=0.13u $ the 16-column sizes, so RBL keeps its load and trip point
Xtripp TRIP RBL VDD VDD sg13_lv_pmos w=1.8u l=0.13u $ the 16-column sizes, so RBL keeps its load and trip point

* DET buffer to the control
Xbuffern DETB TRIP VSS VSUB sg13_lv_nmos w=0.15u l=0.13u $ minimum, keeps TRIP fast
Xbufferp DETB TRIP VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, keeps TRIP fast
Xdetn DET DETB VSS VSUB sg13_lv_nmos w=0.6u l=0.13u $ about 10 fF of control gates
Xdetp DET DETB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ about 10 fF of control gates

* SAE gate, reads only
Xnandn SAEB TRIP NAND VSUB sg13_lv_nmos w=4u l=0.13u $ twice the 16-column gate, a fanout of about five into the driver
Xnandrdn NAND RD VSS VSUB sg13_lv_nmos w=4u l=0.13u $ twice the 16-column gate, a fanout of about five into the driver
Xnandp SAEB TRIP VDD VDD sg13_lv_pmos w=1u l=0.13u $ SAEB rise is not timed
Xnandrdp SAEB RD VDD VDD sg13_lv_pmos w=1u l=0.13u $ SAEB rise is not timed

* SAE driver
Xdriven SAE SAEB VSS VSUB sg13_lv_nmos w=6u l=0.13u ng=2
Xdrivep SAE SAEB VDD VDD sg13_lv_pmos w=24u l=0.15u ng=4 $ 64 sense amplifiers and 270 um of wire, about 3.5 times the 16-column load

* SAE wire, about 270 um
XCsae SAE VSS cparasitic c=55f
.ends detector64
