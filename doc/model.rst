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

======================  ==========================================================
Term                    Value
======================  ==========================================================
Wordline rise           ``T_WL`` after the clock edge
Replica to the trip     t_rep = C_RBL (VDD - V_trip) / (k I_track)
Bitline fall            dV(t) = (1 - exp(-d I_cell t / C_BL)) / d
Split at the trip       split_trip = dV(t_rep - T_CELL_LAG)
Split at SAE            split_SAE = dV(t_rep - T_CELL_LAG + T_DET)
Q of a read             T_WL + t_rep + T_DET + T_OUT after the clock edge
End of a write          T_WL + t_rep + T_WRITE after the clock edge
Next accepted edge      ``T_READY`` after the replica's trip
======================  ==========================================================

The cell's current rises with its wordline, so the bitline discharge starts
``T_CELL_LAG`` behind the wordline's half-supply crossing. As the bitline
falls, the cell's current falls by the fraction d (``CELL_DROOP``) per volt
of fall, which gives the exponential above. A write may end before the
replica trips, and then ``T_WRITE`` is negative.

Q holds its value until the next read. A rising edge that arrives before the
access has ended is ignored, as the input latches of the macro stay closed. A
read whose split at SAE is below ``SPLIT_MIN`` gives an unknown Q, and so does
a read with an unknown address, WE or KSEL. A write with unknown inputs leaves
the word unknown.

I_cell and I_track are scaled by the offsets of the accessed row's ground and of
the substrate from VSS, taken when the wordline rises. Each current is
multiplied by 1 + slope x + curve x^2 for each offset x, with the slope and
curve characterised from steps of +100 mV and -100 mV.

Parameters
----------

Every parameter can be given as a module parameter or as a plusarg of the same
name (``+I_CELL=5.4e-5``), in SI units. A plusarg applies to every instance.

==========================  =================================================================
Parameter                   Meaning
==========================  =================================================================
I_CELL                      Bitcell read current at its row ground, bitlines high
I_TRACK                     Current that one enabled tracking cell delivers to RBL
C_BL, C_RBL                 Bitline and replica line capacitance with their loads
TRIP_RATIO                  Detector trip over VDD
T_WL, T_DET, T_OUT          Clock to wordline, trip to SAE, SAE to Q
T_WRITE, T_READY            Trip to the end of a write, trip to the next accepted edge
SPLIT_MIN                   Smallest split at SAE that the sense amplifiers resolve
T_CELL_LAG                  Start of the bitline discharge behind the wordline at half supply
CELL_DROOP                  Relative loss of cell current per volt of bitline fall
K00, K01, K10, K11          Tracking strength of each KSEL code (4, 2, 8 and 8)
CELL_ROW_SLOPE, ...         Offset slope and curve of each current (row ground, substrate)
==========================  =================================================================

Characterisation
----------------

The ``model`` testbench (``scripts/model_bench.py``) takes the parameters from
block simulations at the corner it is given, runs one whole-macro read with the
extracted array for comparison, and then runs the model and its testbench
(``model/model_bench.sv``) in Icarus with those parameters.

============  ==========================================================================
Run           What it gives
============  ==========================================================================
cells         I_cell and a tracking cell's current at five offsets, k of each KSEL code
              from kdecode driving one row of tracking cells, the detector trip on a
              slow fall, the cell's current against its wordline on a 50 ns wordline
              ramp, and its current with BL held 0.5 V below VDD, which gives d
loads         C_BL from a 0.2 V dip of BL0 while idle, and C_RBL (with the accessed
              strap) from a fall to half supply with the wordline up and the tracking
              cells off
replica       Clock to wordline, wordline to trip and trip to SAE with the periphery,
              kdecode at KSEL = 00 and the extracted array, the bitlines held, and
              T_CELL_LAG from this run's wordline and the current table of the cells run
write         T_WRITE and T_READY from a write that flips one cell of word 15 through
              its write driver and the extracted array, the other columns held high
periphery     SAE to Q, with the bitlines and RBL falling at the rates found above
sense         SPLIT_MIN from 38 sense amplifiers on static splits of 0.5 to 100 mV of
              both polarities
read          The whole macro reading word 15 and then word 0, every bit of Q toggling
============  ==========================================================================

The tracking cell's own current overstates what reaches RBL, because the
select device works as a source follower. The model therefore takes I_TRACK
as C_RBL (VDD - V_trip) / (k t_rep), with t_rep from the replica run, and the
bench prints both currents. I_TRACK is an effective current that already holds
the tracking cells' own rise with the wordline, so the replica has no lag of
its own.

T_CELL_LAG is the time from the wordline's half-supply crossing to the trip,
less the charge that the cell has drawn by the trip in units of its full
current. The charge comes from the replica run's wordline, mapped through the
cell's current against its wordline from the cells run.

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

The figures below come from ``signoff sim`` of the bench on the extracted
array, run on the working branch at commit a886742 and not in CI::

    signoff sim signoff/cuatracksram.toml model --corner tt
    signoff sim signoff/cuatracksram.toml model --corner slow

The run at tt took 69 s on the machine's shared cores (1 min 47 s of CPU), and
the run at slow 68 s.

==================================  ============  ============  ============  ============
Figure                              tt, trans.    tt, model     slow, trans.  slow, model
==================================  ============  ============  ============  ============
Access time                         1.772 ns      1.772 ns      2.775 ns      2.769 ns
Clock to wordline                   0.826 ns      0.825 ns      1.273 ns      1.270 ns
Wordline to the replica's trip      0.158 ns      0.157 ns      0.276 ns      0.277 ns
Trip to SAE                         0.188 ns      0.189 ns      0.306 ns      0.304 ns
Split at the replica's trip         229 mV        238 mV        219 mV        230 mV
Split at SAE                        566 mV        593 mV        535 mV        547 mV
==================================  ============  ============  ============  ============

At tt the access error is 0.05 %, against the specification's 15 %, and the
split errors are 3.6 % at the trip and 4.9 % at SAE. At slow they are 0.20 %,
5.2 % and 2.2 %.

============  ==========  ==========
Parameter     tt          slow
============  ==========  ==========
T_WRITE       20 ps       3 ps
T_READY       2.261 ns    3.254 ns
SPLIT_MIN     1 mV        1 mV
T_CELL_LAG    37.8 ps     66.8 ps
CELL_DROOP    0.167 /V    0.190 /V
============  ==========  ==========

The block simulations at tt give k = 4.000, 1.999, 8.001 and 8.001 at
KSEL = 00, 01, 10 and 11, I_cell = 53.8 uA, 14.0 uA delivered per tracking
cell, C_BL = 26.5 fF, C_RBL = 14.9 fF and a trip of 0.608 V.

The model's splits stay a few per cent above the transistors', mostly because
the model holds the high bitline at VDD. In the transistor read at tt it falls
by 19 mV by the trip and by 37 mV by SAE while the low bitline falls beside it. The bench's runs sample the wordline's rise at about
40 ps, which leaves a few picoseconds of doubt in T_CELL_LAG. The project row
model_split holds the split error at SAE to 15 % at tt.
