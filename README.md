# cuatracksram

cuatracksram is a 16-word by 16-bit single-port 6T SRAM hard macro for IHP SG13G2 at 1.2 V, built from the kit's sg13_lv devices. Every access is self-timed. The sense amplifiers fire when a replica bitline, discharged by k tracking cells that sit on the accessed row's own wordline and own ground line, crosses a detector's trip point. Because the tracking cells share the accessed row's ground and substrate, a ground or substrate bounce slows the replica together with the cells being read.

Every block is a hand-written SPICE subcircuit in `spice/`, and the whole macro is simulated in transistors in ngspice.

## Block diagram

```
   A[3:0] D[15:0] WE EN CLK                        KSEL[1:0]
        |         |   |  |                             |
   +----v---------v---v--v----+     IDLE     +---------v--------+
   | datapath: input latches  |<-------------| kdecode          |--TEN[7:0]--+
   | control: busy, strobes   |------------->|                  |            |
   +--+--------+--------+-----+              +------------------+            |
      | WLEN   | PREB   | RD WPULSE LATCH                                    |
   +--v-----+  |   +----v-------------- array --------------------------------v--+
   | rowdec |--WL[15:0]-> bit columns 0-7 | 8 tracking cells + select | bit columns 8-15 |
   +--------+  |   |      row grounds VSSR[15:0], tracking straps TS[15:0]            |
               |   +---BL/BLB[15:0]-----------------------RBL---------------------+
               +--> precharge, senseamp, writedriver (x16)  |  replica precharge
                          ^ SAE                          detector --DET--> control
   Q[15:0] <--- output latches (open only while LATCH is high, in reads)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | An access starts at the rising edge |
| EN | input | Access enable, latched with the address |
| WE | input | 1 writes D to word A, 0 reads word A to Q |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read |
| KSEL[1:0] | static input | Tracking strength: 00 gives k = 4, 01 gives k = 2, 10 and 11 give k = 8 |
| VDD, VSS | supply | 1.2 V and ground |
| VSUB | bias | Substrate and NMOS bodies, tied to VSS at chip level |

The level `sram16x16` has the same pins and the row grounds VSSR[15:0]. The level `cuatracksram` joins the row grounds to VSS.

A, D, WE and EN are latched while CLK is low and the macro is ready, and captured at the rising edge of CLK. The minimum clock period is 6 ns with a 50 % duty cycle from 1.08 V up, checked at the slow corner by the `cycle` testbench. At 0.96 V the macro is run with a 10 ns clock. A rising clock edge that arrives before the previous access has finished its precharge is ignored.

## Results

The table gives each figure of the specification with the run that made it. Figures marked *schematic* come from the transistor netlist with estimated wire loads, because the array core is not drawn yet.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Pattern errors, tt | 0 | see CI | `signoff run`, CI |

## Commands

Run the main job, the full pattern at the typical corner:

    make pattern

Run the tests of the measurement scripts:

    make test

`make sim BENCH=read CORNER=slow` runs any testbench at one corner. `make signoff` runs the whole sign-off, which takes about half an hour on 8 cores.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/cuatracksram.toml` runs every testbench at its corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists the parts not built yet.
