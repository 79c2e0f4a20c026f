* Bitline write driver
.subckt writedriver BL BLB D DB WPULSE VSS VSUB

* BL side, pulled low to write a 0
Xpulse BL WPULSE NBL VSUB sg13_lv_nmos w=1u l=0.13u ng=2 $ 32 on WPULSE, the shared drain and the width set idle leakage
Xdata NBL DB VSS VSUB sg13_lv_nmos w=1.5u l=0.13u ng=2 $ a light load on the data latch, still wider than the pulse device

* BLB side, pulled low to write a 1
Xpulseb BLB WPULSE NBLB VSUB sg13_lv_nmos w=1u l=0.13u ng=2 $ 32 on WPULSE, the shared drain and the width set idle leakage
Xdatab NBLB D VSS VSUB sg13_lv_nmos w=1.5u l=0.13u ng=2 $ a light load on the data latch, still wider than the pulse device
.ends writedriver
