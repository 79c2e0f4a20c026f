Real-number model
=================

``model/cuatracksram.sv`` holds a behavioural SystemVerilog model of the two
levels of the macro, ``cuatracksram`` and ``sram16x16``. It has the pins of the
SPICE levels. VDD, VSS and VSUB are real inputs, and ``sram16x16`` adds the row
grounds VSSR0 to VSSR15 as real inputs. The model runs in Icarus Verilog
(``iverilog -g2012``) and contains no synthesisable logic.

Timing
------

An access starts at a rising edge of CLK with EN high. The model follows the
macro's own sequence and computes every term when the wordline rises:

======================  ==============================================================
Term                    Value
======================  ==============================================================
Wordline rise           ``T_WL`` after the clock edge
Strap level             V_TS where k I_t(V_TS) = I_sel(V_TS, V_RBL)
Replica current         I_rep(V_RBL) = I_sel(V_TS, V_RBL)
Replica to the trip     t_rep = T_REP_LAG + integral of C_RBL dV / I_rep(V), from
                        VDD - RBL_DROP down to V_trip
Trip to SAE             t_det = T_DET + DET_VOLTS C_RBL / I_rep(V_trip)
Bitline fall            dV(t) = (1 - exp(-d I_cell t / C_BL)) / d
Split at the trip       split_trip = dV(t_rep - T_CELL_LAG)
Split at SAE            split_SAE = dV(t_rep - T_CELL_LAG + t_det)
Q of a read             T_WL + t_rep + t_det + T_OUT after the clock edge
End of a write          T_WL + t_rep + T_WRITE after the clock edge
Next accepted edge      ``T_READY`` after the replica's trip
======================  ==============================================================

The replica follows its circuit. RBL discharges through the accessed row's
select device (gate on the wordline, drain on RBL, source on the row's
tracking strap TS) into the k enabled tracking cells, which pull TS towards
the row ground. The select works as a source follower, so TS settles where
the k cells sink exactly what the select passes. I_t(V_TS) is one tracking
cell's current with its strap at V_TS, and I_sel(V_TS, V_RBL) is the select's
current with its gate at VDD. Both come from tables of block simulations, and
the model interpolates them linearly. It solves for V_TS by bisection at 50
levels of RBL and integrates the fall by the midpoint rule. At tt, V_TS is
about 0.30, 0.21 and 0.13 V at k = 2, 4 and 8, so the replica current grows
much more slowly than k.

TS is held at its row ground in idle and RBL is precharged to VDD. RBL has
already fallen by ``RBL_DROP`` when the wordline rises, in the time between
the end of the precharge and the wordline's rise. The replica starts ``T_REP_LAG`` of its code behind the
wordline's half-supply crossing, because the select and the tracking cells
conduct only as the wordline rises. The detector's trip inverter sees a
slower input at a weaker code, so the time from the trip to SAE grows with
the fall time of RBL, which the ``DET_VOLTS`` term holds.

The cell's current rises with its wordline, so the bitline discharge starts
``T_CELL_LAG`` behind the wordline's half-supply crossing. As the bitline
falls, the cell's current falls by the fraction d (``CELL_DROOP``) per volt
of fall, which gives the exponential above. A write may end before the
replica trips, and then ``T_WRITE`` is negative.

Q holds its value until the next read. A rising edge that arrives before the
access has ended is ignored, as the input latches of the macro stay closed. A
read whose split at SAE is below ``SPLIT_MIN`` gives an unknown Q, and so does
a read with an unknown address, WE or KSEL. A write with an unknown address,
WE, EN or KSEL leaves unknown every word that its address could reach, and an
unknown WE leaves Q unknown as well.

You must hold A, D, WE and EN for ``T_HOLD`` after an accepted clock edge.
If A, WE or EN changes inside that window, a read gives an all-X Q and a
possible write leaves unknown every word that the address could have reached,
while a change of D in a write leaves only the changed bits unknown. An access
is a possible write where WE is 1 or unknown at the edge or at any time inside
the window. EN rising inside the window of an edge that found it low starts
such an unknown access too. The macro's hold is 0 ns at tt and fast and
-0.03 ns at slow (datasheet, Timing), so at the default the window is empty
and inputs may move at the edge itself. Pass a positive ``T_HOLD`` to check
your own margin.

I_cell and I_t are scaled by the offsets of the accessed row's ground and of
the substrate from VSS, taken when the wordline rises. Each current is
multiplied by 1 + slope x + curve x^2 for each offset x, with the slope and
curve characterised from steps of +100 mV and -100 mV.

Parameters
----------

Every parameter can be given as a module parameter or as a plusarg of the same
name (``+I_CELL=5.4e-5``), in SI units. A plusarg applies to every instance.
The tables are comma-separated numbers without spaces. A table with a wrong
count, a value that is not a number, or a tracking current that does not rise
with the strap stops the simulation with a fatal error. The defaults are the
figures of the typical corner (tt, 1.2 V, 27 C) that the model testbench
derived from the blocks and the extracted array in the clean-clone CI run of
commit 54cd8d5, so the model at its defaults gives the results below at tt. At
another corner you pass that corner's figures as plusargs. The tables are
given in the model's source.

===============  ==================  ============================================================
Parameter        Default             Meaning
===============  ==================  ============================================================
I_CELL           53.77 uA            Bitcell read current at its row ground, bitlines high
TRACK_TABLE      13 values           I_t at TS = 0 to 0.6 V in 50 mV steps
SELECT_TABLE     78 values           I_sel at the same TS levels for RBL = 0.4 to 1.4 V in
                                     200 mV steps, TS stepping fastest
C_BL             26.05 fF            Bitline capacitance with its loads
C_RBL            24.71 fF            Replica line capacitance with its loads, the strap left out
RBL_DROP         15.15 mV            Fall of RBL below VDD when the wordline rises
TRIP_RATIO       0.5065              Detector trip over VDD
T_WL             832.7 ps            Clock to wordline
T_DET            150.5 ps            Trip to SAE on a step input
DET_VOLTS        148.3 mV            Trip-to-SAE delay added per unit of RBL fall time
T_OUT            499.9 ps            SAE to Q, with 10 fF on each Q
T_REP_LAG00      64.71 ps            Start of the replica's discharge behind the wordline at
                                     KSEL = 00
T_REP_LAG01      63.14 ps            The same at KSEL = 01
T_REP_LAG10      65.54 ps            The same at KSEL = 10
T_REP_LAG11      65.46 ps            The same at KSEL = 11
T_WRITE          2.0 ps              Trip to the end of a write
T_READY          2.232 ns            Trip to the next accepted edge
T_HOLD           0 ps                Hold time of A, D, WE and EN after the clock edge
SPLIT_MIN        4 mV                Smallest split at SAE that the sense amplifiers resolve
T_CELL_LAG       52.26 ps            Start of the bitline discharge behind the wordline at half
                                     supply
CELL_DROOP       0.1674 /V           Relative loss of cell current per volt of bitline fall
K00              3.996               Tracking strength at KSEL = 00
K01              2.002               Tracking strength at KSEL = 01
K10              7.999               Tracking strength at KSEL = 10
K11              8.005               Tracking strength at KSEL = 11
CELL_ROW_SLOPE   -2.683 /V           Relative change of I_cell per volt of row-ground offset
CELL_ROW_CURVE   0.7394 /V2          The same, per volt squared
CELL_SUB_SLOPE   0.3620 /V           Relative change of I_cell per volt of substrate offset
CELL_SUB_CURVE   0.1190 /V2          The same, per volt squared
TRACK_ROW_SLOPE  -2.683 /V           Relative change of I_t per volt of row-ground offset
TRACK_ROW_CURVE  0.7329 /V2          The same, per volt squared
TRACK_SUB_SLOPE  0.3620 /V           Relative change of I_t per volt of substrate offset
TRACK_SUB_CURVE  0.1192 /V2          The same, per volt squared
===============  ==================  ============================================================

Characterisation
----------------

The ``model`` testbench (``scripts/model_bench.py``) takes the parameters from
block simulations at the corner it is given, reads the whole macro with the
extracted array at KSEL = 00, 01 and 10 for comparison, and then runs the
model and its testbench (``model/model_bench.sv``) in Icarus with those
parameters. The three whole-macro reads run one after the other, beside the
chain of block runs, so that two ngspice runs are active at a time. The select
device is taken from ``spice/array.spice`` and every other block from the
netlists in ``spice/``, so the figures follow the circuits as they are at run
time.

============  ==========================================================================
Run           What it gives
============  ==========================================================================
cells         I_cell and a tracking cell's current at five offsets, k of each KSEL code
              from kdecode driving one row of tracking cells, the detector trip on a
              slow fall, the cell's current against its wordline on a 50 ns wordline
              ramp, and its current with BL held 0.5 V below VDD, which gives d.
              Also TRACK_TABLE and SELECT_TABLE from a tracking cell and a select at
              each table point, a replica row of each code on the slow wordline
              ramp with RBL held at VDD, and DET_VOLTS from the detector on falls
              of 2 and 8 V/ns
loads         C_BL from a 0.2 V dip of BL0 while idle, and C_RBL from a dip of RBL
              to the trip while idle, with its precharge held off
replica       Clock to wordline, wordline to trip and trip to SAE with the periphery,
              kdecode at KSEL = 00 and the extracted array, the bitlines held.
              T_CELL_LAG and each T_REP_LAG come from this run's wordline and the
              current tables of the cells run, RBL_DROP from RBL at the wordline's
              rise, and T_DET from the trip-to-SAE delay less DET_VOLTS over the
              fall rate of RBL at the trip
write         T_WRITE and T_READY from a write that flips one cell of word 15 through
              its write driver and the extracted array, the other columns held high
periphery     SAE to Q, with the bitlines and RBL falling at the rates found above
sense         SPLIT_MIN from 38 sense amplifiers on static splits of 0.5 to 100 mV of
              both polarities
read          The whole macro reading word 15 and then word 0, every bit of Q toggling
read01,       The whole macro reading word 15 at KSEL = 01 and at 10, each stopped
read10        3 ns after its clock edge, once SAE has risen
============  ==========================================================================

T_CELL_LAG is the time from the wordline's half-supply crossing to the trip,
less the charge that the cell has drawn by the trip in units of its full
current. The charge comes from the replica run's wordline, mapped through the
cell's current against its wordline from the cells run. T_REP_LAG of each code
is found the same way from that code's replica row, whose current is counted
against its value with the wordline at VDD and RBL high.

C_RBL leaves out the strap because TS stays close to its settled level while
RBL falls (by 40 mV at most at tt). The dip runs to the trip, so that the
detector's input capacitance, which grows near the trip, is counted as it is
in a read. DET rises during the dip, which only holds the idle control's busy
latch reset.

T_WRITE runs from the replica's trip to the time at which both nodes of the
written cell have covered 90 % of their swing.

T_READY runs from the replica's trip to the earliest clock edge that starts a
correct access, which is the later of two events. The control must have
re-armed its start gate (ARM through half supply), and BL0, BLB0 and RBL must
stay within 50 mV of VDD, the level that the precharge is sized to reach. The
write deck holds CLK high for 1 ns only, so that the control re-arms as soon
as it is ready and the clock's own low phase does not enter the figure. The
cycle bench checks the same condition at the minimum clock period, 6 ns with
a 50 % duty cycle at the slow corner. T_WL + t_rep + T_READY is 3.24 ns at tt
and 4.80 ns at slow, so the model accepts every edge of that clock, as the
macro does, and its testbench fails if a 6 ns period drops a read.

SPLIT_MIN is the smallest split at SAE from which every larger split of the
same polarity gives a correct full-swing decision within T_OUT of SAE. Each
sense amplifier is loaded by its output latch, its bitlines hold C_BL behind
2 kohm as in the offset testbench, and SAE has an 80 ps edge. The worse
polarity is taken. The figure is the nominal devices' limit, set by the
amplifier's resolution time, and lies on the grid of the run (0.5, 1, 2 mV
and up). It is taken from the stepped split rather than from the offset,
because the model is deterministic and is held to a transistor read without
mismatch. The offset's spread is held by the specification's offset and
split rows. To keep a mismatch margin in a chip simulation, give
``+SPLIT_MIN=0.045`` (three sigmas at the specification's 15 mV).

Run it at one corner with::

    signoff sim signoff/cuatracksram.toml model --corner tt

Results
-------

The tt figures below come from the model bench in the clean-clone CI run of
commit 54cd8d5, and the slow figures from ``signoff sim`` of the bench on
commit 7d2f425, not in CI and not run again since the input latches changed
at commit 41d3bc2::

    signoff sim signoff/cuatracksram.toml model --corner slow

A run at tt by hand on commit 7d2f425 took 2 min 20 s (4 min 26 s of CPU).

The split is the smallest over the 16 columns of word 15, at the replica's
trip and at SAE's half-supply crossing.

======  ========  ================  ================  ================  ================
Corner  KSEL (k)  Trip, trans.      Trip, model       SAE, trans.       SAE, model
======  ========  ================  ================  ================  ================
tt      01 (2)    387 mV            388 mV (0.2 %)    761 mV            760 mV (0.2 %)
tt      00 (4)    261 mV            252 mV (3.2 %)    596 mV            599 mV (0.4 %)
tt      10 (8)    192 mV            189 mV (1.5 %)    506 mV            524 mV (3.5 %)
slow    01 (2)    393 mV            381 mV (3.0 %)    769 mV            740 mV (3.8 %)
slow    00 (4)    250 mV            241 mV (3.5 %)    570 mV            557 mV (2.3 %)
slow    10 (8)    179 mV            177 mV (1.2 %)    466 mV            471 mV (1.2 %)
======  ========  ================  ================  ================  ================

The project rows model_split_trip_k2 to model_split_sae_k8 hold each error to
15 % at tt. The access time at KSEL = 00 is 1.708 ns in the transistors and
1.691 ns in the model at tt (1.0 %), and 2.782 ns against 2.754 ns at slow
(1.0 %).

=============  ==========  ==========
Parameter      tt          slow
=============  ==========  ==========
C_BL           26.1 fF     26.1 fF
C_RBL          24.7 fF     24.2 fF
RBL_DROP       15 mV       3 mV
V_trip         0.608 V     0.499 V
T_REP_LAG00    64.7 ps     106.6 ps
T_REP_LAG01    63.1 ps     105.6 ps
T_REP_LAG10    65.5 ps     107.4 ps
T_DET          151 ps      215 ps
DET_VOLTS      148 mV      231 mV
T_WRITE        2 ps        -23 ps
T_READY        2.232 ns    3.219 ns
SPLIT_MIN      4 mV        2 mV
T_CELL_LAG     52.3 ps     90.9 ps
CELL_DROOP     0.167 /V    0.190 /V
=============  ==========  ==========

The block simulations at tt give k = 3.996, 2.002, 7.999 and 8.005 at
KSEL = 00, 01, 10 and 11, I_cell = 53.8 uA, and a tracking cell that carries
30 uA with its strap at 0.2 V against 54 uA with it at VDD.

The model's split at the trip stays 1 to 4 % below the transistors' at
k = 4 and 8, because its replica trips early: at k = 4 and tt it takes
177 ps from the wordline to the trip against 190 ps in the transistors. The wordline in the transistor read is still 10 to 30 mV below VDD
while RBL falls, which slows the select, whereas the model takes its tables
with the wordline at VDD.
