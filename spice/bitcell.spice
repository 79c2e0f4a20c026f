* 6T bitcell
.subckt bitcell BL BLB WL VDD VSSR VSUB

* pull-ups, minimum so the access device wins a write
XPUQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPUQB QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* pull-downs, 2x the access width for read stability
XPDQ Q QB VSSR VSUB sg13_lv_nmos w=0.3u l=0.13u
XPDQB QB Q VSSR VSUB sg13_lv_nmos w=0.3u l=0.13u

* access devices, minimum width
XAXQ BL WL Q VSUB sg13_lv_nmos w=0.15u l=0.13u
XAXQB BLB WL QB VSUB sg13_lv_nmos w=0.15u l=0.13u

.ends bitcell
