* Tiny blocks
.subckt control CLK PREB VDD VSS
R1 CLK PREB 1k
.ends control

.subckt precharge PREB BL VDD
R1 BL VDD 1k
.ends precharge

.subckt senseamp BL Q VSS
R1 BL Q 1k
.ends senseamp
