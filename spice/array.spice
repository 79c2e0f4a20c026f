* Bitcell array with tracking column

.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+ WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13
+ BLB14 BLB15 TEN0 TEN1 TEN2 TEN3 TEN4 TEN5 TEN6 TEN7 RBL IDLE VSSR0 VSSR1
+ VSSR2 VSSR3 VSSR4 VSSR5 VSSR6 VSSR7 VSSR8 VSSR9 VSSR10 VSSR11 VSSR12 VSSR13
+ VSSR14 VSSR15 VDD VSS VSUB

* Every row repeats the same per-row devices:
*   XSEL, 0.75u select. Each um adds 0.72 fF to RBL in every row, mostly
*   gate overlap, and the replica delay is least near this width.
*   XRESET, 0.15u strap reset to the row ground, gate IDLE.
* Rows 2m and 2m+1 share one select drain stripe on RBL, so each select
* takes half of it (ad, pd) and has its own source end on TS (as, ps).
* TS is held at its row ground in idle, not at VDD. The select
* then conducts as soon as the wordline passes a threshold, instead of
* waiting for the tracking cells to pull the strap 0.8 V down first. In
* idle the tracking access devices carry no voltage, which saves more
* leakage than the off selects add.

* row 0
XB0_0 BL0 BLB0 WL0 VDD VSSR0 VSUB bitcell
XB0_1 BL1 BLB1 WL0 VDD VSSR0 VSUB bitcell
XB0_2 BL2 BLB2 WL0 VDD VSSR0 VSUB bitcell
XB0_3 BL3 BLB3 WL0 VDD VSSR0 VSUB bitcell
XB0_4 BL4 BLB4 WL0 VDD VSSR0 VSUB bitcell
XB0_5 BL5 BLB5 WL0 VDD VSSR0 VSUB bitcell
XB0_6 BL6 BLB6 WL0 VDD VSSR0 VSUB bitcell
XB0_7 BL7 BLB7 WL0 VDD VSSR0 VSUB bitcell
XT0_0 TS0 WL0 TEN0 VDD VSSR0 VSUB trackcell
XT0_1 TS0 WL0 TEN1 VDD VSSR0 VSUB trackcell
XT0_2 TS0 WL0 TEN2 VDD VSSR0 VSUB trackcell
XT0_3 TS0 WL0 TEN3 VDD VSSR0 VSUB trackcell
XT0_4 TS0 WL0 TEN4 VDD VSSR0 VSUB trackcell
XT0_5 TS0 WL0 TEN5 VDD VSSR0 VSUB trackcell
XT0_6 TS0 WL0 TEN6 VDD VSSR0 VSUB trackcell
XT0_7 TS0 WL0 TEN7 VDD VSSR0 VSUB trackcell
XSEL0 RBL WL0 TS0 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET0 TS0 IDLE VSSR0 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB0_8 BL8 BLB8 WL0 VDD VSSR0 VSUB bitcell
XB0_9 BL9 BLB9 WL0 VDD VSSR0 VSUB bitcell
XB0_10 BL10 BLB10 WL0 VDD VSSR0 VSUB bitcell
XB0_11 BL11 BLB11 WL0 VDD VSSR0 VSUB bitcell
XB0_12 BL12 BLB12 WL0 VDD VSSR0 VSUB bitcell
XB0_13 BL13 BLB13 WL0 VDD VSSR0 VSUB bitcell
XB0_14 BL14 BLB14 WL0 VDD VSSR0 VSUB bitcell
XB0_15 BL15 BLB15 WL0 VDD VSSR0 VSUB bitcell

* row 1
XB1_0 BL0 BLB0 WL1 VDD VSSR1 VSUB bitcell
XB1_1 BL1 BLB1 WL1 VDD VSSR1 VSUB bitcell
XB1_2 BL2 BLB2 WL1 VDD VSSR1 VSUB bitcell
XB1_3 BL3 BLB3 WL1 VDD VSSR1 VSUB bitcell
XB1_4 BL4 BLB4 WL1 VDD VSSR1 VSUB bitcell
XB1_5 BL5 BLB5 WL1 VDD VSSR1 VSUB bitcell
XB1_6 BL6 BLB6 WL1 VDD VSSR1 VSUB bitcell
XB1_7 BL7 BLB7 WL1 VDD VSSR1 VSUB bitcell
XT1_0 TS1 WL1 TEN0 VDD VSSR1 VSUB trackcell
XT1_1 TS1 WL1 TEN1 VDD VSSR1 VSUB trackcell
XT1_2 TS1 WL1 TEN2 VDD VSSR1 VSUB trackcell
XT1_3 TS1 WL1 TEN3 VDD VSSR1 VSUB trackcell
XT1_4 TS1 WL1 TEN4 VDD VSSR1 VSUB trackcell
XT1_5 TS1 WL1 TEN5 VDD VSSR1 VSUB trackcell
XT1_6 TS1 WL1 TEN6 VDD VSSR1 VSUB trackcell
XT1_7 TS1 WL1 TEN7 VDD VSSR1 VSUB trackcell
XSEL1 RBL WL1 TS1 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET1 TS1 IDLE VSSR1 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB1_8 BL8 BLB8 WL1 VDD VSSR1 VSUB bitcell
XB1_9 BL9 BLB9 WL1 VDD VSSR1 VSUB bitcell
XB1_10 BL10 BLB10 WL1 VDD VSSR1 VSUB bitcell
XB1_11 BL11 BLB11 WL1 VDD VSSR1 VSUB bitcell
XB1_12 BL12 BLB12 WL1 VDD VSSR1 VSUB bitcell
XB1_13 BL13 BLB13 WL1 VDD VSSR1 VSUB bitcell
XB1_14 BL14 BLB14 WL1 VDD VSSR1 VSUB bitcell
XB1_15 BL15 BLB15 WL1 VDD VSSR1 VSUB bitcell

* row 2
XB2_0 BL0 BLB0 WL2 VDD VSSR2 VSUB bitcell
XB2_1 BL1 BLB1 WL2 VDD VSSR2 VSUB bitcell
XB2_2 BL2 BLB2 WL2 VDD VSSR2 VSUB bitcell
XB2_3 BL3 BLB3 WL2 VDD VSSR2 VSUB bitcell
XB2_4 BL4 BLB4 WL2 VDD VSSR2 VSUB bitcell
XB2_5 BL5 BLB5 WL2 VDD VSSR2 VSUB bitcell
XB2_6 BL6 BLB6 WL2 VDD VSSR2 VSUB bitcell
XB2_7 BL7 BLB7 WL2 VDD VSSR2 VSUB bitcell
XT2_0 TS2 WL2 TEN0 VDD VSSR2 VSUB trackcell
XT2_1 TS2 WL2 TEN1 VDD VSSR2 VSUB trackcell
XT2_2 TS2 WL2 TEN2 VDD VSSR2 VSUB trackcell
XT2_3 TS2 WL2 TEN3 VDD VSSR2 VSUB trackcell
XT2_4 TS2 WL2 TEN4 VDD VSSR2 VSUB trackcell
XT2_5 TS2 WL2 TEN5 VDD VSSR2 VSUB trackcell
XT2_6 TS2 WL2 TEN6 VDD VSSR2 VSUB trackcell
XT2_7 TS2 WL2 TEN7 VDD VSSR2 VSUB trackcell
XSEL2 RBL WL2 TS2 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET2 TS2 IDLE VSSR2 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB2_8 BL8 BLB8 WL2 VDD VSSR2 VSUB bitcell
XB2_9 BL9 BLB9 WL2 VDD VSSR2 VSUB bitcell
XB2_10 BL10 BLB10 WL2 VDD VSSR2 VSUB bitcell
XB2_11 BL11 BLB11 WL2 VDD VSSR2 VSUB bitcell
XB2_12 BL12 BLB12 WL2 VDD VSSR2 VSUB bitcell
XB2_13 BL13 BLB13 WL2 VDD VSSR2 VSUB bitcell
XB2_14 BL14 BLB14 WL2 VDD VSSR2 VSUB bitcell
XB2_15 BL15 BLB15 WL2 VDD VSSR2 VSUB bitcell

* row 3
XB3_0 BL0 BLB0 WL3 VDD VSSR3 VSUB bitcell
XB3_1 BL1 BLB1 WL3 VDD VSSR3 VSUB bitcell
XB3_2 BL2 BLB2 WL3 VDD VSSR3 VSUB bitcell
XB3_3 BL3 BLB3 WL3 VDD VSSR3 VSUB bitcell
XB3_4 BL4 BLB4 WL3 VDD VSSR3 VSUB bitcell
XB3_5 BL5 BLB5 WL3 VDD VSSR3 VSUB bitcell
XB3_6 BL6 BLB6 WL3 VDD VSSR3 VSUB bitcell
XB3_7 BL7 BLB7 WL3 VDD VSSR3 VSUB bitcell
XT3_0 TS3 WL3 TEN0 VDD VSSR3 VSUB trackcell
XT3_1 TS3 WL3 TEN1 VDD VSSR3 VSUB trackcell
XT3_2 TS3 WL3 TEN2 VDD VSSR3 VSUB trackcell
XT3_3 TS3 WL3 TEN3 VDD VSSR3 VSUB trackcell
XT3_4 TS3 WL3 TEN4 VDD VSSR3 VSUB trackcell
XT3_5 TS3 WL3 TEN5 VDD VSSR3 VSUB trackcell
XT3_6 TS3 WL3 TEN6 VDD VSSR3 VSUB trackcell
XT3_7 TS3 WL3 TEN7 VDD VSSR3 VSUB trackcell
XSEL3 RBL WL3 TS3 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET3 TS3 IDLE VSSR3 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB3_8 BL8 BLB8 WL3 VDD VSSR3 VSUB bitcell
XB3_9 BL9 BLB9 WL3 VDD VSSR3 VSUB bitcell
XB3_10 BL10 BLB10 WL3 VDD VSSR3 VSUB bitcell
XB3_11 BL11 BLB11 WL3 VDD VSSR3 VSUB bitcell
XB3_12 BL12 BLB12 WL3 VDD VSSR3 VSUB bitcell
XB3_13 BL13 BLB13 WL3 VDD VSSR3 VSUB bitcell
XB3_14 BL14 BLB14 WL3 VDD VSSR3 VSUB bitcell
XB3_15 BL15 BLB15 WL3 VDD VSSR3 VSUB bitcell

* row 4
XB4_0 BL0 BLB0 WL4 VDD VSSR4 VSUB bitcell
XB4_1 BL1 BLB1 WL4 VDD VSSR4 VSUB bitcell
XB4_2 BL2 BLB2 WL4 VDD VSSR4 VSUB bitcell
XB4_3 BL3 BLB3 WL4 VDD VSSR4 VSUB bitcell
XB4_4 BL4 BLB4 WL4 VDD VSSR4 VSUB bitcell
XB4_5 BL5 BLB5 WL4 VDD VSSR4 VSUB bitcell
XB4_6 BL6 BLB6 WL4 VDD VSSR4 VSUB bitcell
XB4_7 BL7 BLB7 WL4 VDD VSSR4 VSUB bitcell
XT4_0 TS4 WL4 TEN0 VDD VSSR4 VSUB trackcell
XT4_1 TS4 WL4 TEN1 VDD VSSR4 VSUB trackcell
XT4_2 TS4 WL4 TEN2 VDD VSSR4 VSUB trackcell
XT4_3 TS4 WL4 TEN3 VDD VSSR4 VSUB trackcell
XT4_4 TS4 WL4 TEN4 VDD VSSR4 VSUB trackcell
XT4_5 TS4 WL4 TEN5 VDD VSSR4 VSUB trackcell
XT4_6 TS4 WL4 TEN6 VDD VSSR4 VSUB trackcell
XT4_7 TS4 WL4 TEN7 VDD VSSR4 VSUB trackcell
XSEL4 RBL WL4 TS4 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET4 TS4 IDLE VSSR4 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB4_8 BL8 BLB8 WL4 VDD VSSR4 VSUB bitcell
XB4_9 BL9 BLB9 WL4 VDD VSSR4 VSUB bitcell
XB4_10 BL10 BLB10 WL4 VDD VSSR4 VSUB bitcell
XB4_11 BL11 BLB11 WL4 VDD VSSR4 VSUB bitcell
XB4_12 BL12 BLB12 WL4 VDD VSSR4 VSUB bitcell
XB4_13 BL13 BLB13 WL4 VDD VSSR4 VSUB bitcell
XB4_14 BL14 BLB14 WL4 VDD VSSR4 VSUB bitcell
XB4_15 BL15 BLB15 WL4 VDD VSSR4 VSUB bitcell

* row 5
XB5_0 BL0 BLB0 WL5 VDD VSSR5 VSUB bitcell
XB5_1 BL1 BLB1 WL5 VDD VSSR5 VSUB bitcell
XB5_2 BL2 BLB2 WL5 VDD VSSR5 VSUB bitcell
XB5_3 BL3 BLB3 WL5 VDD VSSR5 VSUB bitcell
XB5_4 BL4 BLB4 WL5 VDD VSSR5 VSUB bitcell
XB5_5 BL5 BLB5 WL5 VDD VSSR5 VSUB bitcell
XB5_6 BL6 BLB6 WL5 VDD VSSR5 VSUB bitcell
XB5_7 BL7 BLB7 WL5 VDD VSSR5 VSUB bitcell
XT5_0 TS5 WL5 TEN0 VDD VSSR5 VSUB trackcell
XT5_1 TS5 WL5 TEN1 VDD VSSR5 VSUB trackcell
XT5_2 TS5 WL5 TEN2 VDD VSSR5 VSUB trackcell
XT5_3 TS5 WL5 TEN3 VDD VSSR5 VSUB trackcell
XT5_4 TS5 WL5 TEN4 VDD VSSR5 VSUB trackcell
XT5_5 TS5 WL5 TEN5 VDD VSSR5 VSUB trackcell
XT5_6 TS5 WL5 TEN6 VDD VSSR5 VSUB trackcell
XT5_7 TS5 WL5 TEN7 VDD VSSR5 VSUB trackcell
XSEL5 RBL WL5 TS5 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET5 TS5 IDLE VSSR5 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB5_8 BL8 BLB8 WL5 VDD VSSR5 VSUB bitcell
XB5_9 BL9 BLB9 WL5 VDD VSSR5 VSUB bitcell
XB5_10 BL10 BLB10 WL5 VDD VSSR5 VSUB bitcell
XB5_11 BL11 BLB11 WL5 VDD VSSR5 VSUB bitcell
XB5_12 BL12 BLB12 WL5 VDD VSSR5 VSUB bitcell
XB5_13 BL13 BLB13 WL5 VDD VSSR5 VSUB bitcell
XB5_14 BL14 BLB14 WL5 VDD VSSR5 VSUB bitcell
XB5_15 BL15 BLB15 WL5 VDD VSSR5 VSUB bitcell

* row 6
XB6_0 BL0 BLB0 WL6 VDD VSSR6 VSUB bitcell
XB6_1 BL1 BLB1 WL6 VDD VSSR6 VSUB bitcell
XB6_2 BL2 BLB2 WL6 VDD VSSR6 VSUB bitcell
XB6_3 BL3 BLB3 WL6 VDD VSSR6 VSUB bitcell
XB6_4 BL4 BLB4 WL6 VDD VSSR6 VSUB bitcell
XB6_5 BL5 BLB5 WL6 VDD VSSR6 VSUB bitcell
XB6_6 BL6 BLB6 WL6 VDD VSSR6 VSUB bitcell
XB6_7 BL7 BLB7 WL6 VDD VSSR6 VSUB bitcell
XT6_0 TS6 WL6 TEN0 VDD VSSR6 VSUB trackcell
XT6_1 TS6 WL6 TEN1 VDD VSSR6 VSUB trackcell
XT6_2 TS6 WL6 TEN2 VDD VSSR6 VSUB trackcell
XT6_3 TS6 WL6 TEN3 VDD VSSR6 VSUB trackcell
XT6_4 TS6 WL6 TEN4 VDD VSSR6 VSUB trackcell
XT6_5 TS6 WL6 TEN5 VDD VSSR6 VSUB trackcell
XT6_6 TS6 WL6 TEN6 VDD VSSR6 VSUB trackcell
XT6_7 TS6 WL6 TEN7 VDD VSSR6 VSUB trackcell
XSEL6 RBL WL6 TS6 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET6 TS6 IDLE VSSR6 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB6_8 BL8 BLB8 WL6 VDD VSSR6 VSUB bitcell
XB6_9 BL9 BLB9 WL6 VDD VSSR6 VSUB bitcell
XB6_10 BL10 BLB10 WL6 VDD VSSR6 VSUB bitcell
XB6_11 BL11 BLB11 WL6 VDD VSSR6 VSUB bitcell
XB6_12 BL12 BLB12 WL6 VDD VSSR6 VSUB bitcell
XB6_13 BL13 BLB13 WL6 VDD VSSR6 VSUB bitcell
XB6_14 BL14 BLB14 WL6 VDD VSSR6 VSUB bitcell
XB6_15 BL15 BLB15 WL6 VDD VSSR6 VSUB bitcell

* row 7
XB7_0 BL0 BLB0 WL7 VDD VSSR7 VSUB bitcell
XB7_1 BL1 BLB1 WL7 VDD VSSR7 VSUB bitcell
XB7_2 BL2 BLB2 WL7 VDD VSSR7 VSUB bitcell
XB7_3 BL3 BLB3 WL7 VDD VSSR7 VSUB bitcell
XB7_4 BL4 BLB4 WL7 VDD VSSR7 VSUB bitcell
XB7_5 BL5 BLB5 WL7 VDD VSSR7 VSUB bitcell
XB7_6 BL6 BLB6 WL7 VDD VSSR7 VSUB bitcell
XB7_7 BL7 BLB7 WL7 VDD VSSR7 VSUB bitcell
XT7_0 TS7 WL7 TEN0 VDD VSSR7 VSUB trackcell
XT7_1 TS7 WL7 TEN1 VDD VSSR7 VSUB trackcell
XT7_2 TS7 WL7 TEN2 VDD VSSR7 VSUB trackcell
XT7_3 TS7 WL7 TEN3 VDD VSSR7 VSUB trackcell
XT7_4 TS7 WL7 TEN4 VDD VSSR7 VSUB trackcell
XT7_5 TS7 WL7 TEN5 VDD VSSR7 VSUB trackcell
XT7_6 TS7 WL7 TEN6 VDD VSSR7 VSUB trackcell
XT7_7 TS7 WL7 TEN7 VDD VSSR7 VSUB trackcell
XSEL7 RBL WL7 TS7 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET7 TS7 IDLE VSSR7 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB7_8 BL8 BLB8 WL7 VDD VSSR7 VSUB bitcell
XB7_9 BL9 BLB9 WL7 VDD VSSR7 VSUB bitcell
XB7_10 BL10 BLB10 WL7 VDD VSSR7 VSUB bitcell
XB7_11 BL11 BLB11 WL7 VDD VSSR7 VSUB bitcell
XB7_12 BL12 BLB12 WL7 VDD VSSR7 VSUB bitcell
XB7_13 BL13 BLB13 WL7 VDD VSSR7 VSUB bitcell
XB7_14 BL14 BLB14 WL7 VDD VSSR7 VSUB bitcell
XB7_15 BL15 BLB15 WL7 VDD VSSR7 VSUB bitcell

* row 8
XB8_0 BL0 BLB0 WL8 VDD VSSR8 VSUB bitcell
XB8_1 BL1 BLB1 WL8 VDD VSSR8 VSUB bitcell
XB8_2 BL2 BLB2 WL8 VDD VSSR8 VSUB bitcell
XB8_3 BL3 BLB3 WL8 VDD VSSR8 VSUB bitcell
XB8_4 BL4 BLB4 WL8 VDD VSSR8 VSUB bitcell
XB8_5 BL5 BLB5 WL8 VDD VSSR8 VSUB bitcell
XB8_6 BL6 BLB6 WL8 VDD VSSR8 VSUB bitcell
XB8_7 BL7 BLB7 WL8 VDD VSSR8 VSUB bitcell
XT8_0 TS8 WL8 TEN0 VDD VSSR8 VSUB trackcell
XT8_1 TS8 WL8 TEN1 VDD VSSR8 VSUB trackcell
XT8_2 TS8 WL8 TEN2 VDD VSSR8 VSUB trackcell
XT8_3 TS8 WL8 TEN3 VDD VSSR8 VSUB trackcell
XT8_4 TS8 WL8 TEN4 VDD VSSR8 VSUB trackcell
XT8_5 TS8 WL8 TEN5 VDD VSSR8 VSUB trackcell
XT8_6 TS8 WL8 TEN6 VDD VSSR8 VSUB trackcell
XT8_7 TS8 WL8 TEN7 VDD VSSR8 VSUB trackcell
XSEL8 RBL WL8 TS8 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET8 TS8 IDLE VSSR8 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB8_8 BL8 BLB8 WL8 VDD VSSR8 VSUB bitcell
XB8_9 BL9 BLB9 WL8 VDD VSSR8 VSUB bitcell
XB8_10 BL10 BLB10 WL8 VDD VSSR8 VSUB bitcell
XB8_11 BL11 BLB11 WL8 VDD VSSR8 VSUB bitcell
XB8_12 BL12 BLB12 WL8 VDD VSSR8 VSUB bitcell
XB8_13 BL13 BLB13 WL8 VDD VSSR8 VSUB bitcell
XB8_14 BL14 BLB14 WL8 VDD VSSR8 VSUB bitcell
XB8_15 BL15 BLB15 WL8 VDD VSSR8 VSUB bitcell

* row 9
XB9_0 BL0 BLB0 WL9 VDD VSSR9 VSUB bitcell
XB9_1 BL1 BLB1 WL9 VDD VSSR9 VSUB bitcell
XB9_2 BL2 BLB2 WL9 VDD VSSR9 VSUB bitcell
XB9_3 BL3 BLB3 WL9 VDD VSSR9 VSUB bitcell
XB9_4 BL4 BLB4 WL9 VDD VSSR9 VSUB bitcell
XB9_5 BL5 BLB5 WL9 VDD VSSR9 VSUB bitcell
XB9_6 BL6 BLB6 WL9 VDD VSSR9 VSUB bitcell
XB9_7 BL7 BLB7 WL9 VDD VSSR9 VSUB bitcell
XT9_0 TS9 WL9 TEN0 VDD VSSR9 VSUB trackcell
XT9_1 TS9 WL9 TEN1 VDD VSSR9 VSUB trackcell
XT9_2 TS9 WL9 TEN2 VDD VSSR9 VSUB trackcell
XT9_3 TS9 WL9 TEN3 VDD VSSR9 VSUB trackcell
XT9_4 TS9 WL9 TEN4 VDD VSSR9 VSUB trackcell
XT9_5 TS9 WL9 TEN5 VDD VSSR9 VSUB trackcell
XT9_6 TS9 WL9 TEN6 VDD VSSR9 VSUB trackcell
XT9_7 TS9 WL9 TEN7 VDD VSSR9 VSUB trackcell
XSEL9 RBL WL9 TS9 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET9 TS9 IDLE VSSR9 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB9_8 BL8 BLB8 WL9 VDD VSSR9 VSUB bitcell
XB9_9 BL9 BLB9 WL9 VDD VSSR9 VSUB bitcell
XB9_10 BL10 BLB10 WL9 VDD VSSR9 VSUB bitcell
XB9_11 BL11 BLB11 WL9 VDD VSSR9 VSUB bitcell
XB9_12 BL12 BLB12 WL9 VDD VSSR9 VSUB bitcell
XB9_13 BL13 BLB13 WL9 VDD VSSR9 VSUB bitcell
XB9_14 BL14 BLB14 WL9 VDD VSSR9 VSUB bitcell
XB9_15 BL15 BLB15 WL9 VDD VSSR9 VSUB bitcell

* row 10
XB10_0 BL0 BLB0 WL10 VDD VSSR10 VSUB bitcell
XB10_1 BL1 BLB1 WL10 VDD VSSR10 VSUB bitcell
XB10_2 BL2 BLB2 WL10 VDD VSSR10 VSUB bitcell
XB10_3 BL3 BLB3 WL10 VDD VSSR10 VSUB bitcell
XB10_4 BL4 BLB4 WL10 VDD VSSR10 VSUB bitcell
XB10_5 BL5 BLB5 WL10 VDD VSSR10 VSUB bitcell
XB10_6 BL6 BLB6 WL10 VDD VSSR10 VSUB bitcell
XB10_7 BL7 BLB7 WL10 VDD VSSR10 VSUB bitcell
XT10_0 TS10 WL10 TEN0 VDD VSSR10 VSUB trackcell
XT10_1 TS10 WL10 TEN1 VDD VSSR10 VSUB trackcell
XT10_2 TS10 WL10 TEN2 VDD VSSR10 VSUB trackcell
XT10_3 TS10 WL10 TEN3 VDD VSSR10 VSUB trackcell
XT10_4 TS10 WL10 TEN4 VDD VSSR10 VSUB trackcell
XT10_5 TS10 WL10 TEN5 VDD VSSR10 VSUB trackcell
XT10_6 TS10 WL10 TEN6 VDD VSSR10 VSUB trackcell
XT10_7 TS10 WL10 TEN7 VDD VSSR10 VSUB trackcell
XSEL10 RBL WL10 TS10 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET10 TS10 IDLE VSSR10 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB10_8 BL8 BLB8 WL10 VDD VSSR10 VSUB bitcell
XB10_9 BL9 BLB9 WL10 VDD VSSR10 VSUB bitcell
XB10_10 BL10 BLB10 WL10 VDD VSSR10 VSUB bitcell
XB10_11 BL11 BLB11 WL10 VDD VSSR10 VSUB bitcell
XB10_12 BL12 BLB12 WL10 VDD VSSR10 VSUB bitcell
XB10_13 BL13 BLB13 WL10 VDD VSSR10 VSUB bitcell
XB10_14 BL14 BLB14 WL10 VDD VSSR10 VSUB bitcell
XB10_15 BL15 BLB15 WL10 VDD VSSR10 VSUB bitcell

* row 11
XB11_0 BL0 BLB0 WL11 VDD VSSR11 VSUB bitcell
XB11_1 BL1 BLB1 WL11 VDD VSSR11 VSUB bitcell
XB11_2 BL2 BLB2 WL11 VDD VSSR11 VSUB bitcell
XB11_3 BL3 BLB3 WL11 VDD VSSR11 VSUB bitcell
XB11_4 BL4 BLB4 WL11 VDD VSSR11 VSUB bitcell
XB11_5 BL5 BLB5 WL11 VDD VSSR11 VSUB bitcell
XB11_6 BL6 BLB6 WL11 VDD VSSR11 VSUB bitcell
XB11_7 BL7 BLB7 WL11 VDD VSSR11 VSUB bitcell
XT11_0 TS11 WL11 TEN0 VDD VSSR11 VSUB trackcell
XT11_1 TS11 WL11 TEN1 VDD VSSR11 VSUB trackcell
XT11_2 TS11 WL11 TEN2 VDD VSSR11 VSUB trackcell
XT11_3 TS11 WL11 TEN3 VDD VSSR11 VSUB trackcell
XT11_4 TS11 WL11 TEN4 VDD VSSR11 VSUB trackcell
XT11_5 TS11 WL11 TEN5 VDD VSSR11 VSUB trackcell
XT11_6 TS11 WL11 TEN6 VDD VSSR11 VSUB trackcell
XT11_7 TS11 WL11 TEN7 VDD VSSR11 VSUB trackcell
XSEL11 RBL WL11 TS11 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET11 TS11 IDLE VSSR11 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB11_8 BL8 BLB8 WL11 VDD VSSR11 VSUB bitcell
XB11_9 BL9 BLB9 WL11 VDD VSSR11 VSUB bitcell
XB11_10 BL10 BLB10 WL11 VDD VSSR11 VSUB bitcell
XB11_11 BL11 BLB11 WL11 VDD VSSR11 VSUB bitcell
XB11_12 BL12 BLB12 WL11 VDD VSSR11 VSUB bitcell
XB11_13 BL13 BLB13 WL11 VDD VSSR11 VSUB bitcell
XB11_14 BL14 BLB14 WL11 VDD VSSR11 VSUB bitcell
XB11_15 BL15 BLB15 WL11 VDD VSSR11 VSUB bitcell

* row 12
XB12_0 BL0 BLB0 WL12 VDD VSSR12 VSUB bitcell
XB12_1 BL1 BLB1 WL12 VDD VSSR12 VSUB bitcell
XB12_2 BL2 BLB2 WL12 VDD VSSR12 VSUB bitcell
XB12_3 BL3 BLB3 WL12 VDD VSSR12 VSUB bitcell
XB12_4 BL4 BLB4 WL12 VDD VSSR12 VSUB bitcell
XB12_5 BL5 BLB5 WL12 VDD VSSR12 VSUB bitcell
XB12_6 BL6 BLB6 WL12 VDD VSSR12 VSUB bitcell
XB12_7 BL7 BLB7 WL12 VDD VSSR12 VSUB bitcell
XT12_0 TS12 WL12 TEN0 VDD VSSR12 VSUB trackcell
XT12_1 TS12 WL12 TEN1 VDD VSSR12 VSUB trackcell
XT12_2 TS12 WL12 TEN2 VDD VSSR12 VSUB trackcell
XT12_3 TS12 WL12 TEN3 VDD VSSR12 VSUB trackcell
XT12_4 TS12 WL12 TEN4 VDD VSSR12 VSUB trackcell
XT12_5 TS12 WL12 TEN5 VDD VSSR12 VSUB trackcell
XT12_6 TS12 WL12 TEN6 VDD VSSR12 VSUB trackcell
XT12_7 TS12 WL12 TEN7 VDD VSSR12 VSUB trackcell
XSEL12 RBL WL12 TS12 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET12 TS12 IDLE VSSR12 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB12_8 BL8 BLB8 WL12 VDD VSSR12 VSUB bitcell
XB12_9 BL9 BLB9 WL12 VDD VSSR12 VSUB bitcell
XB12_10 BL10 BLB10 WL12 VDD VSSR12 VSUB bitcell
XB12_11 BL11 BLB11 WL12 VDD VSSR12 VSUB bitcell
XB12_12 BL12 BLB12 WL12 VDD VSSR12 VSUB bitcell
XB12_13 BL13 BLB13 WL12 VDD VSSR12 VSUB bitcell
XB12_14 BL14 BLB14 WL12 VDD VSSR12 VSUB bitcell
XB12_15 BL15 BLB15 WL12 VDD VSSR12 VSUB bitcell

* row 13
XB13_0 BL0 BLB0 WL13 VDD VSSR13 VSUB bitcell
XB13_1 BL1 BLB1 WL13 VDD VSSR13 VSUB bitcell
XB13_2 BL2 BLB2 WL13 VDD VSSR13 VSUB bitcell
XB13_3 BL3 BLB3 WL13 VDD VSSR13 VSUB bitcell
XB13_4 BL4 BLB4 WL13 VDD VSSR13 VSUB bitcell
XB13_5 BL5 BLB5 WL13 VDD VSSR13 VSUB bitcell
XB13_6 BL6 BLB6 WL13 VDD VSSR13 VSUB bitcell
XB13_7 BL7 BLB7 WL13 VDD VSSR13 VSUB bitcell
XT13_0 TS13 WL13 TEN0 VDD VSSR13 VSUB trackcell
XT13_1 TS13 WL13 TEN1 VDD VSSR13 VSUB trackcell
XT13_2 TS13 WL13 TEN2 VDD VSSR13 VSUB trackcell
XT13_3 TS13 WL13 TEN3 VDD VSSR13 VSUB trackcell
XT13_4 TS13 WL13 TEN4 VDD VSSR13 VSUB trackcell
XT13_5 TS13 WL13 TEN5 VDD VSSR13 VSUB trackcell
XT13_6 TS13 WL13 TEN6 VDD VSSR13 VSUB trackcell
XT13_7 TS13 WL13 TEN7 VDD VSSR13 VSUB trackcell
XSEL13 RBL WL13 TS13 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET13 TS13 IDLE VSSR13 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB13_8 BL8 BLB8 WL13 VDD VSSR13 VSUB bitcell
XB13_9 BL9 BLB9 WL13 VDD VSSR13 VSUB bitcell
XB13_10 BL10 BLB10 WL13 VDD VSSR13 VSUB bitcell
XB13_11 BL11 BLB11 WL13 VDD VSSR13 VSUB bitcell
XB13_12 BL12 BLB12 WL13 VDD VSSR13 VSUB bitcell
XB13_13 BL13 BLB13 WL13 VDD VSSR13 VSUB bitcell
XB13_14 BL14 BLB14 WL13 VDD VSSR13 VSUB bitcell
XB13_15 BL15 BLB15 WL13 VDD VSSR13 VSUB bitcell

* row 14
XB14_0 BL0 BLB0 WL14 VDD VSSR14 VSUB bitcell
XB14_1 BL1 BLB1 WL14 VDD VSSR14 VSUB bitcell
XB14_2 BL2 BLB2 WL14 VDD VSSR14 VSUB bitcell
XB14_3 BL3 BLB3 WL14 VDD VSSR14 VSUB bitcell
XB14_4 BL4 BLB4 WL14 VDD VSSR14 VSUB bitcell
XB14_5 BL5 BLB5 WL14 VDD VSSR14 VSUB bitcell
XB14_6 BL6 BLB6 WL14 VDD VSSR14 VSUB bitcell
XB14_7 BL7 BLB7 WL14 VDD VSSR14 VSUB bitcell
XT14_0 TS14 WL14 TEN0 VDD VSSR14 VSUB trackcell
XT14_1 TS14 WL14 TEN1 VDD VSSR14 VSUB trackcell
XT14_2 TS14 WL14 TEN2 VDD VSSR14 VSUB trackcell
XT14_3 TS14 WL14 TEN3 VDD VSSR14 VSUB trackcell
XT14_4 TS14 WL14 TEN4 VDD VSSR14 VSUB trackcell
XT14_5 TS14 WL14 TEN5 VDD VSSR14 VSUB trackcell
XT14_6 TS14 WL14 TEN6 VDD VSSR14 VSUB trackcell
XT14_7 TS14 WL14 TEN7 VDD VSSR14 VSUB trackcell
XSEL14 RBL WL14 TS14 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET14 TS14 IDLE VSSR14 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB14_8 BL8 BLB8 WL14 VDD VSSR14 VSUB bitcell
XB14_9 BL9 BLB9 WL14 VDD VSSR14 VSUB bitcell
XB14_10 BL10 BLB10 WL14 VDD VSSR14 VSUB bitcell
XB14_11 BL11 BLB11 WL14 VDD VSSR14 VSUB bitcell
XB14_12 BL12 BLB12 WL14 VDD VSSR14 VSUB bitcell
XB14_13 BL13 BLB13 WL14 VDD VSSR14 VSUB bitcell
XB14_14 BL14 BLB14 WL14 VDD VSSR14 VSUB bitcell
XB14_15 BL15 BLB15 WL14 VDD VSSR14 VSUB bitcell

* row 15
XB15_0 BL0 BLB0 WL15 VDD VSSR15 VSUB bitcell
XB15_1 BL1 BLB1 WL15 VDD VSSR15 VSUB bitcell
XB15_2 BL2 BLB2 WL15 VDD VSSR15 VSUB bitcell
XB15_3 BL3 BLB3 WL15 VDD VSSR15 VSUB bitcell
XB15_4 BL4 BLB4 WL15 VDD VSSR15 VSUB bitcell
XB15_5 BL5 BLB5 WL15 VDD VSSR15 VSUB bitcell
XB15_6 BL6 BLB6 WL15 VDD VSSR15 VSUB bitcell
XB15_7 BL7 BLB7 WL15 VDD VSSR15 VSUB bitcell
XT15_0 TS15 WL15 TEN0 VDD VSSR15 VSUB trackcell
XT15_1 TS15 WL15 TEN1 VDD VSSR15 VSUB trackcell
XT15_2 TS15 WL15 TEN2 VDD VSSR15 VSUB trackcell
XT15_3 TS15 WL15 TEN3 VDD VSSR15 VSUB trackcell
XT15_4 TS15 WL15 TEN4 VDD VSSR15 VSUB trackcell
XT15_5 TS15 WL15 TEN5 VDD VSSR15 VSUB trackcell
XT15_6 TS15 WL15 TEN6 VDD VSSR15 VSUB trackcell
XT15_7 TS15 WL15 TEN7 VDD VSSR15 VSUB trackcell
XSEL15 RBL WL15 TS15 VSUB sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.255p ps=2.18u
XRESET15 TS15 IDLE VSSR15 VSUB sg13_lv_nmos w=0.15u l=0.13u
XB15_8 BL8 BLB8 WL15 VDD VSSR15 VSUB bitcell
XB15_9 BL9 BLB9 WL15 VDD VSSR15 VSUB bitcell
XB15_10 BL10 BLB10 WL15 VDD VSSR15 VSUB bitcell
XB15_11 BL11 BLB11 WL15 VDD VSSR15 VSUB bitcell
XB15_12 BL12 BLB12 WL15 VDD VSSR15 VSUB bitcell
XB15_13 BL13 BLB13 WL15 VDD VSSR15 VSUB bitcell
XB15_14 BL14 BLB14 WL15 VDD VSSR15 VSUB bitcell
XB15_15 BL15 BLB15 WL15 VDD VSSR15 VSUB bitcell

.ends array
