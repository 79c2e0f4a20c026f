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

A, D, WE and EN are latched while CLK is low and the macro is ready, and captured at the rising edge of CLK. Their set-up time is at most 0.11 ns and their hold time at most 0 ns over the corners (datasheet, Timing), so registers clocked by CLK can drive them. The minimum clock period is 6 ns with a 50 % duty cycle from 1.08 V up, checked at the slow corner by the `cycle` testbench. At 0.96 V the macro is run with a 10 ns clock. A rising clock edge that arrives before the previous access has finished its precharge is ignored.

The [datasheet](doc/datasheet.rst) gives the pins, timing, every row with its source, energy, the step impedances and the tester procedure for k = 2 and k = 8. The 64-column variant `sram16x64` is simulated as its critical row (below).

## Results

The table gives each figure of the specification and of the project's own rows, with 10 fF on each Q pin. Every value comes from the clean-clone CI run (`bash .ci/run`) of commit 54cd8d5 on 25 Dec 2026, whose verdicts were SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn array, unless a row names another run. The column *Netlist* says where a figure comes from: *extracted* figures simulate the drawn array core extracted with its wire capacitance and the periphery as schematics, and *schematic* figures come from the transistor netlists of blocks that hold no array.

| Figure | Limit | Value | Netlist | Status |
|---|---|---|---|---|
| Pattern bit errors, 96 accesses under the steps, tt, slow, fast, sf and fs | 0 | 0 at every corner | extracted | met |
| Pattern bit errors, tt | 0 | 0 | extracted | met |
| Access time, slow corner at -40 and 85 C | at most 5 ns | 2.938 ns (-40 C), 2.877 ns (85 C) | extracted | met |
| Bitline split at sense enable | at least 90 mV | 422 mV at sf (tt 518, slow 458, fast 542, fs 506) | extracted | met |
| Sense-amplifier offset sigma, 50 samples, tt | at most 15 mV | 7.84 mV | schematic | met |
| Read SNM, mean minus 3 sigma at 1.08 V, 50 samples a corner | at least 60 mV | 110 mV at fs | schematic | met |
| Standby current, fast, 1.32 V, 85 C | at most 1 uA | 0.862 uA | extracted | met |
| Energy, mean of one read and one write, tt | at most 2 pJ | 1.927 pJ (read 2.098, write 1.755) | extracted | met |
| Model access time against the extracted transistors, tt | within 15 % | 1.03 % | model against extracted | met |
| Project: model split at sense enable against the extracted transistors, tt | at most 15 % | 0.40 % (model 599 mV, transistors 596 mV) | model against extracted | met |
| Project: model split at the replica's trip and at sense enable against the extracted transistors at k = 2, 4 and 8, tt | at most 15 % each | 3.54 % at worst (trip 0.21, 3.21 and 1.48 %, sense enable 0.23, 0.40 and 3.54 %) | model against extracted | met |
| Project: failed checks of the model's own testbench, tt | 0 | 0 | model | met |
| Project: tracking strength k at KSEL = 00, from block simulations | 3.5 to 4.5 | 4.00 | schematic | met |
| March C- bench failures, reset unknowns, flow violations and slack | 0, 0, 0, no negative slack | 0, 0, 0, 2.958 ns setup and 0.108 ns hold | RTL around the model, and flow | met |
| Stretch: pattern bit errors at 0.96 V, slow and cold, 10 ns clock | 0 | 0 | extracted | met |
| Stretch: access time, slow corner | at most 3.5 ns | 2.938 ns | extracted | met |
| Project: tracking ratio at the replica's trip, smallest over both row-ground steps | at least 90 % | 95.9 % at slow (tt 97.7, fast 98.9, sf 96.8, fs 97.6) | extracted | met |
| Project: smallest split at sense enable, 16 mismatch samples, sf | at least 90 mV | 294 mV (sample 10) | extracted | met |
| Project: split at the replica's trip under a +100 mV row-ground step, array alone | at least 150 mV | 211 mV at slow (tt 244, fast 274, sf 219, fs 229) | extracted | met |
| Project figures: 64-column critical row, slow | none | 1.462 ns wordline to data, 428 mV at sense enable, 216 mV at the trip, 96.3 % ratio at the trip and 89.2 % at sense enable, 0 errors | schematic | measured |
| Project: bit errors at the 6 ns minimum cycle, slow | 0 | 0 | extracted | met |
| Project: bit errors with every input from a kit flip-flop on CLK, tt, slow and fast | 0 | 0 at every corner | extracted | met |
| Project: bit errors at KSEL 01, 10 and 11, slow and sf | 0 | 0 | extracted | met |
| Project: least fall of the split from k = 2 to 4 and from 4 to 8, slow | above 0 mV | 88 mV | extracted | met |
| Project: spread of the replica's time at k = 2 over reads after a write, a read and idle, slow and sf | at most 5 ps | 1.84 ps at slow (sf 0.76) | extracted | met |
| Project goal: split at the replica's trip, k = 4, tt | 100 to 200 mV | 254 mV (223 to 284 mV over the corners) | extracted | not met |
| Project goal: tracking ratio at sense enable | at least 90 % | 87.8 % at tt, 81.5 to 91.2 % over the corners | extracted | not met |
| Project figure: time from the replica's trip to sense enable | none | 202 ps at tt, 133 to 389 ps over the corners | extracted | measured |
| Project figure: RBL below VDD when the accessed wordline crosses half supply | none | 23.0 mV at tt, 2.2 to 28.7 mV over the corners | extracted | measured |
| Project figure: lowest bitline voltage in a read, tt | none | 2.3 mV | extracted | measured |
| Project figure: split at the trip and at sense enable for k = 2, 4 and 8, slow | none | 325, 221, 167 mV at the trip; 728, 556, 466 mV at sense enable | extracted | measured |

The array's own configuration (`signoff/cuatracksram_array.toml`) passed whole in that run: the kit's DRC with zero errors on the array, the bitcell and the tracking cell, LVS, extraction, its row and the fault layout_slip. Everything that failed stands in `signoff/pending`. The CI run took 82 minutes on 8 cores (70 of them in the macro's benches and 10 in its three faults), over the 30 minutes that CI aims at (see the simulation cost in the design notes). The design notes give the attempts on the split and the energy, the account of the energy by line before and after its cuts, the crossings and the mismatch run.

## Commands

Run the main job, the full pattern at the typical corner:

    make pattern

Every target that simulates the macro (`pattern`, `sim`, `crossings`, `energy-split` and `signoff`) draws the array core first, so it runs in a fresh clone.

Split the energy bench's supply current at tt by block and by line, and list the fifteen lines with the most charge in a read and in a write:

    make energy-split

Run the tests of the measurement scripts:

    make test

Draw the array core (build/gds/array.gds, with bitcell.gds and trackcell.gds for their own checks) and its picture, doc/array_layout.png:

    make layout
    make layout-png

`signoff run signoff/cuatracksram_array.toml --only drc,lvs` checks the drawn core with the kit's DRC and Magic and netgen, and `signoff extract signoff/cuatracksram_array.toml array` writes its extracted netlist to build/extracted/array.spice.

![Drawn array core: left bit columns 0 to 7, tap strap, eight tracking columns, select strap, bit columns 8 to 15](doc/array_layout.png)

After a whole sign-off run (`make signoff`, which CI runs too), draw the datasheet's plots of a read with and without a row-ground step, of access time over the corners and of the split at k = 2, 4 and 8 into build/plots:

    make plots

The copies in doc/ come from the CI run that the datasheet names.

Run the 64-column variant, simulated as its critical row from the schematics of the blocks, at the slow corner (about 50 s of one core):

    make sim BENCH=variant CORNER=slow

Run the March C- self-test engine (`rtl/cuatracksram_bist.sv`) in its self-checking Icarus testbench with the reset test, and the kit's stock OpenROAD flow on it:

    make bist
    make flow

The testbench runs the engine around the real-number model (`model/cuatracksram.sv`, see [the model's guide](doc/model.rst)). In the CI run of commit 54cd8d5 it gave 0 failures and 0 unknown outputs after reset, and the flow routed the engine with no violation, 2.958 ns of worst setup slack and 0.108 ns of worst hold slack at a 10 ns clock with a 5 % derate (240 cells and 3453 um2 through `signoff sim` at branch commit 3d299b6).

In the CI run of commit 54cd8d5 it read both data values under all four steps with no error, with 1.462 ns from the wordline driver's input to data, 428 mV at sense enable, 216 mV at the replica's trip and a tracking ratio of 96.3 % at the trip and 89.2 % at sense enable (design notes, 64-column variant).

Search the set-up and hold times of the input latches at the slow, typical and fast corners on the extracted array, one corner after the other on two cores:

    make timing

Each trial runs the whole macro for seven clock cycles (two writes, two reads, a write, an idle cycle and a read, between words 5 and 10 with data 5555 and aaaa) with A, D, WE and EN all moving at one offset from the clock: the offset after the edge before for hold, the offset before the operation's own edge for set-up. The offsets are taken between the 50 % points of the clock and input sources, each behind 100 ohm. A trial fails on any wrong bit of Q after an operation or of the sixteen words at the end. The set-up and hold searches run side by side and bisect a grid of 128 steps of 10 ps from -0.32 ns, so each takes seven trials. A search whose grid does not hold the boundary stops with an error, and `python3 scripts/timing.py search --help` gives the options that move it. The table goes to build/timing/timing.csv, with a worst row over the corners, and each trial's deck and wrong bits stay under build/timing/signoff/spec/timing/CORNER.

At commit 5e1248e (`signoff sim` of the three corners side by side) the search found a set-up of 0.11 ns at slow, 0.09 ns at tt and 0.08 ns at fast, and a hold of -0.03 ns at slow and 0 ns at tt and fast, which the datasheet gives. It took 14 trials and 52.5, 56.8 and 60.3 core-minutes at the three corners.

`make sim BENCH=read CORNER=slow` runs any testbench at one corner. `make signoff` runs the whole sign-off. The whole CI run, tests included, took 82 minutes in the run of commit 54cd8d5 on 8 cores.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/cuatracksram.toml` runs every testbench at its corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists the parts not built yet.
