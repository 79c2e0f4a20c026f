* Tracking cell
.subckt trackcell TS WL TEN VDD VSSR VSUB

* access and pull-down, the bitcell's sizes
XAX TS WL Q VSUB sg13_lv_nmos w=0.15u l=0.13u
XPD Q TEN VSSR VSUB sg13_lv_nmos w=0.3u l=0.13u

* The pull-up shares its gate poly with the pull-down, so it sits on TEN. Its
* source is cut from VDD in metal but still drawn, so the extracted cell keeps
* the device and LVS needs it here. The source gets a node of its own.
XPU Q TEN CUT VDD sg13_lv_pmos w=0.15u l=0.13u

* The other half of the cell is shorted dummies in the layout. It is left out
* because LVS drops shorted devices and it would only cost simulation time.

.ends trackcell
