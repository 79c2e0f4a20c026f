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
Split at the trip       split_trip = I_cell t_rep / C_BL
Split at SAE            split_SAE = split_trip + I_cell T_DET / C_BL
Q of a read             T_WL + t_rep + T_DET + T_OUT after the clock edge
End of a write          T_WL + t_rep + T_WRITE after the clock edge
Next accepted edge      ``T_READY`` after the replica's trip
======================  ==========================================================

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
K00, K01, K10, K11          Tracking strength of each KSEL code (4, 2, 8 and 8)
CELL_ROW_SLOPE, ...         Offset slope and curve of each current (row ground, substrate)
==========================  =================================================================

T_WRITE, T_READY and SPLIT_MIN are not characterised yet and keep their
defaults (0.4 ns, 2.0 ns and 45 mV).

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
              from kdecode driving one row of tracking cells, and the detector trip on a
              slow fall
loads         C_BL from a 0.2 V dip of BL0 while idle, and C_RBL (with the accessed
              strap) from a fall to half supply with the wordline up and the tracking
              cells off
replica       Clock to wordline, wordline to trip and trip to SAE with the periphery,
              kdecode at KSEL = 00 and the extracted array, the bitlines held
periphery     SAE to Q, with the bitlines and RBL falling at the rates found above
read          The whole macro reading word 15 and then word 0, every bit of Q toggling
============  ==========================================================================

The tracking cell's own current overstates what reaches RBL, because the
select device works as a source follower. The model therefore takes I_TRACK
as C_RBL (VDD - V_trip) / (k t_rep), with t_rep from the replica run, and the
bench prints both currents.

Run it at one corner with::

    signoff sim signoff/cuatracksram.toml model --corner tt

Results at tt
-------------

``signoff sim`` of the bench at tt, extracted array, 90 s on the machine's
shared cores (2 min 29 s of CPU):

==================================  ==============  ==============
Figure                              Transistors     Model
==================================  ==============  ==============
Access time                         1.780 ns        1.776 ns
Clock to wordline                   0.831 ns        0.828 ns
Wordline to the replica's trip      0.159 ns        0.156 ns
Trip to SAE                         0.188 ns        0.189 ns
Split at the replica's trip         230 mV          317 mV
Split at SAE                        570 mV          701 mV
==================================  ==============  ==============

The access error is 0.27 %, against the specification's 15 %. The block
simulations give k = 4.000, 1.999, 8.001 and 8.001 at KSEL = 00, 01, 10 and 11,
I_cell = 53.8 uA, 14.1 uA delivered per tracking cell, C_BL = 26.5 fF,
C_RBL = 14.9 fF and a trip of 0.608 V.

The model's splits are 23 to 38 % above the transistors', because it starts the
bitline discharge at full cell current when the wordline crosses half supply.
No row holds the model's split yet, and it has been compared at tt only.
