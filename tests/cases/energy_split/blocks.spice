* Tiny blocks
.subckt control CLK PREB VDD VSS
R1 CLK PREB 1k
Xinv1 CLK N1 VDD VSS tiny_inv $ first stage
Xinv2 N1 N2 VDD VSS tiny_inv
Xbuf N2 PREB VDD VSS tiny_inv wn=1u
.ends control

* Numbered devices, as an extracted block has them
.subckt precharge PREB BL VDD
R1 BL VDD 1k
X0 BL PREB VDD VDD tiny_pmos
X1 BL PREB VDD VDD tiny_pmos
.ends precharge

.subckt senseamp BL Q VSS
R1 BL Q 1k
.ends senseamp

.subckt tiny_inv A Y VDD VSS wn=0.3u
R1 A Y 1k
R2 Y VDD 1k
.ends tiny_inv

.subckt tiny_pmos D G S B
R1 D S 1k
.ends tiny_pmos
