cuatracksram datasheet
======================

cuatracksram is a 16-word by 16-bit single-port 6T SRAM hard macro for IHP
SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C), built from the kit's sg13_lv
devices. Every access is self-timed. The sense amplifiers fire when a replica
bitline, discharged by k tracking cells on the accessed row's own wordline and
own ground line, crosses the detector's trip at about half supply. A bounce of
that row's ground or of the substrate slows the accessed cells and the replica
together, so the bitline split at sense enable holds without fixed delay
padding.

Unless a row says otherwise, every figure below comes from the clean-clone CI
run of commit 54cd8d5 (``bash .ci/run``), with the drawn array core extracted
with its wire capacitance and the periphery as schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - An access starts at the rising edge
   * - EN
     - input
     - Access enable, latched with the address
   * - WE
     - input
     - 1 writes D to word A, 0 reads word A to Q
   * - A[3:0]
     - input
     - Word address
   * - D[15:0]
     - input
     - Write data
   * - Q[15:0]
     - output
     - Read data, held until the next read
   * - KSEL[1:0]
     - static input
     - Tracking strength: 00 gives k = 4, 01 gives k = 2, 10 and 11 give
       k = 8
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - VSUB
     - bias
     - Substrate and NMOS bodies, tied to VSS at chip level

The level ``sram16x16`` has the same pins and the row grounds VSSR[15:0]; the
level ``cuatracksram`` joins them to VSS.

Timing
------

A, D, WE and EN are latched while CLK is low and the macro is ready, and are
captured at the rising edge of CLK. They must be stable from the set-up time
before that edge to the hold time after it. The hold time is not above zero,
so registers clocked by CLK, such as the March C- engine's, can drive the pins
directly: the ``registered`` testbench drives every input from a kit
sg13g2_dfrbpq_1 on the macro's own clock and reads every bit right at tt, slow
and fast. The other testbenches, with 10 fF on each Q pin, change the inputs a
quarter period after each rising edge (1.5 ns into a 6 ns cycle).

Set-up and hold were found by ``make timing`` (``signoff sim`` at commit
5e1248e), with every input moving at once, in steps of 10 ps. The offsets are
taken between the 50 % points of CLK and of the inputs. A negative hold means
that the inputs may change that long before the edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set-up
     - Hold
   * - slow
     - 0.11 ns
     - -0.03 ns
   * - tt
     - 0.09 ns
     - 0 ns
   * - fast
     - 0.08 ns
     - 0 ns

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Condition and source
   * - Clock to Q, read
     - 2.94 ns at most
     - slow corner, -40 C (2.92 ns at 85 C), under the steps
   * - Clock to Q, read
     - 1.33 ns at most
     - fast corner
   * - Minimum clock period
     - 6 ns, 50 % duty
     - from 1.08 V up; back-to-back reads and writes at the slow corner gave
       no error (cycle bench)
   * - Clock period at 0.96 V
     - 10 ns
     - the full pattern at 0.96 V, slow and cold, gave no error

A rising edge that arrives before the previous access has finished its
precharge is ignored.

.. figure:: access_corners.png
   :alt: Access time and split at sense enable over the corners

   Access time and the smallest split at sense enable of the read bench at
   each corner, under the steps (drawn by ``scripts/plot_datasheet.py``, as
   ``make plots`` does, from the run folders of the clean-clone CI run of
   commit 54cd8d5).

Specification and project rows
-------------------------------

Every row that the sign-off holds, in the order of its configuration, from the
clean-clone CI run of commit 54cd8d5. *Extracted* rows simulate the drawn
array core extracted with its wire capacitance and the periphery as
schematics. *Schematic* rows come from the transistor netlists of blocks that
hold no array. The split at the trip of the array alone comes from the array's
own configuration in the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Corner
     - Source
   * - **Specification rows**
     -
     -
     -
     -
   * - Pattern bit errors, 96 accesses under the steps
     - 0
     - 0 at every corner
     - tt, slow, fast, sf, fs
     - extracted
   * - Pattern bit errors at the typical corner
     - 0
     - 0
     - tt
     - extracted
   * - Clock to Q under the steps
     - at most 5 ns
     - 2.938 ns (2.877 ns at 85 C)
     - slow, -40 C
     - extracted
   * - Bitline split at sense enable under the steps
     - at least 90 mV
     - 422 mV (tt 518, slow 458, fast 542, fs 506)
     - sf
     - extracted
   * - Sense-amplifier offset sigma, 50 samples
     - at most 15 mV
     - 7.84 mV
     - tt
     - schematic
   * - Read SNM, mean minus 3 sigma at 1.08 V, 50 samples a corner
     - at least 60 mV
     - 110 mV
     - fs
     - schematic
   * - Standby current, clock stopped
     - at most 1 uA
     - 0.862 uA
     - fast, 1.32 V, 85 C
     - extracted
   * - Energy, mean of one read and one write
     - at most 2 pJ
     - 1.927 pJ
     - tt
     - extracted
   * - Model access time against the transistors
     - within 15 %
     - 1.03 %
     - tt
     - model against extracted
   * - March C- bench failures
     - 0
     - 0
     - none (logic)
     - RTL around the model
   * - Unknown outputs after reset
     - 0
     - 0
     - none (logic)
     - RTL
   * - Routing violations of the March C- engine
     - 0
     - 0
     - none (flow)
     - stock OpenROAD flow
   * - Worst setup slack, 5 % derate
     - at least 0
     - 2.958 ns
     - worst of slow and fast
     - stock OpenROAD flow
   * - Worst hold slack, 5 % derate
     - at least 0
     - 0.108 ns
     - worst of slow and fast
     - stock OpenROAD flow
   * - Stretch: pattern bit errors at 0.96 V, 10 ns clock
     - 0
     - 0
     - slow, 0.96 V
     - extracted
   * - Stretch: clock to Q
     - at most 3.5 ns
     - 2.938 ns
     - slow, -40 C
     - extracted
   * - **Project rows**
     -
     -
     -
     -
   * - Tracking ratio at the replica's trip, +-100 mV row step
     - at least 90 %
     - 95.9 % (up to 98.9 % over the corners)
     - slow
     - extracted
   * - Split at sense enable, 16 mismatch samples
     - at least 90 mV
     - 294 mV (sample 10)
     - sf
     - extracted
   * - Bit errors at the 6 ns minimum cycle
     - 0
     - 0
     - slow
     - extracted
   * - Bit errors at KSEL 01, 10 and 11
     - 0
     - 0
     - slow, sf
     - extracted
   * - Bit errors with every input from a kit flip-flop on CLK
     - 0
     - 0 at every corner
     - tt, slow, fast
     - extracted
   * - Least fall of the split from k = 2 to 4 and from 4 to 8
     - at least 0 mV
     - 88 mV
     - slow
     - extracted
   * - Tracking strength k at KSEL = 00
     - 3.5 to 4.5
     - 4.00
     - tt
     - schematic (kdecode and tracking cells)
   * - Failed checks of the model's own testbench
     - 0
     - 0
     - tt
     - model
   * - Model split at sense enable against the transistors
     - at most 15 %
     - 0.40 %
     - tt
     - model against extracted
   * - Model split at the replica's trip, k = 2, 4 and 8
     - at most 15 % each
     - 0.21, 3.21 and 1.48 %
     - tt
     - model against extracted
   * - Model split at sense enable, k = 2, 4 and 8
     - at most 15 % each
     - 0.23, 0.40 and 3.54 %
     - tt
     - model against extracted
   * - Spread of the replica's time at k = 2 after a write, a read and idle
     - at most 5 ps
     - 1.84 ps (0.76 ps at sf)
     - slow, sf
     - extracted
   * - Split at the replica's trip, array alone, +100 mV row step
     - at least 150 mV
     - 211 mV (array configuration)
     - slow
     - extracted
   * - **Project goals**
     -
     -
     -
     -
   * - Split at the replica's trip, k = 4
     - 100 to 200 mV
     - 254 mV, not met
     - tt
     - extracted
   * - Tracking ratio at sense enable, +-100 mV row step
     - at least 90 %
     - 87.8 %, not met (81.5 to 91.2 % over the corners)
     - tt
     - extracted
   * - **Project figures, no limit**
     -
     -
     -
     -
   * - Split at the replica's trip, k = 4, no step
     - none
     - 254 mV (223 to 284 mV over the corners)
     - tt
     - extracted
   * - Smallest split at the trip over the read bench's reads
     - none
     - 251 mV (221 to 281 mV)
     - tt
     - extracted
   * - Time from the replica's trip to sense enable
     - none
     - 202 ps (133 to 389 ps)
     - tt
     - extracted
   * - Lowest bitline voltage in a read
     - none
     - 2.3 mV
     - tt
     - extracted
   * - RBL below VDD as the accessed wordline crosses half supply
     - none
     - 23.0 mV (2.2 to 28.7 mV)
     - tt
     - extracted
   * - Split at sense enable, k = 2 and k = 8
     - none
     - 733 mV and 508 mV
     - tt
     - extracted
   * - Split at the trip, k = 2, 4 and 8
     - none
     - 325, 221 and 167 mV
     - slow
     - extracted
   * - Split at sense enable, k = 2, 4 and 8
     - none
     - 728, 556 and 466 mV
     - slow
     - extracted
   * - 64-column row: wordline driver input to data
     - none
     - 1.462 ns
     - slow
     - schematic
   * - 64-column row: smallest split at sense enable
     - none
     - 428 mV
     - slow
     - schematic
   * - 64-column row: split at the trip, no step
     - none
     - 216 mV
     - slow
     - schematic
   * - 64-column row: tracking ratio at the trip and at sense enable
     - none
     - 96.3 % and 89.2 %
     - slow
     - schematic
   * - 64-column row: full-column outputs read wrong
     - none
     - 0
     - slow
     - schematic
   * - 64-column row: rise of the far end of its row ground
     - none
     - 102 mV
     - slow
     - schematic

Energy and standby
------------------

A read takes 2.098 pJ and a write 1.755 pJ at tt, 1.2 V and 27 C, a mean of
1.927 pJ against the specification's 2 pJ. The largest item of both is the
bitline restore, 0.62 pJ of a read and 0.53 pJ of a write, because the read
wordline is ended through the control's delayed DET and the low bitline of a
read reaches 2.3 mV. The output path takes 0.26 pJ of a read. Standby current
with the clock stopped is 0.862 uA at the fast corner, 1.32 V and 85 C. The
design notes give the energy by block and by line (``make energy-split``).

Ground and substrate steps
--------------------------

The testbenches step the accessed row's ground by +100 mV or -100 mV through
20 ohm with a 100 ps edge, at the clock edge, at the wordline's rise or at the
detector's trip. Separately they step VSUB by the same amounts through 20 ohm,
with 2 pF of substrate capacitance. Every other row ground returns to ground
through its own 20 ohm.

The replica slows with the accessed row. Under a +-100 mV row step the
split at the replica's trip keeps 95.9 % to 98.9 % of its unstepped value
over the corners, and the split at sense enable keeps 81.5 % to 91.2 %. With
the tracking cells' sources moved to VSS, which makes the replica an edge
replica that the row's ground never reaches, the ratio at the trip falls to
74.3 % at tt and 62.0 % at slow (62.0 % to 81.6 % over the corners), and the
ratio at sense enable to 60.5 % to 81.6 % (fault tracking_on_vss, run by
the sign-off in the same CI run).

.. list-table::
   :header-rows: 1

   * - Replica
     - Ratio at the trip, tt
     - Ratio at the trip, slow
     - Ratio at sense enable, over the corners
   * - Tracking cells on the row's ground
     - 97.7 %
     - 95.9 %
     - 81.5 % to 91.2 %
   * - Edge replica (tracking cells on VSS)
     - 74.3 %
     - 62.0 %
     - 60.5 % to 81.6 %

.. figure:: read_waveforms.png
   :alt: A read at tt with and without a row-ground step

   A read of word 5 at tt with no step and with the row ground stepped by
   +100 mV at the wordline's rise. BLB0 is the falling bitline of column 0.
   The step slows the cells and the replica together, so the trip and SAE
   come later (track bench, ``make plots`` in the
   clean-clone CI run of commit 54cd8d5).

Start-up
--------

The macro holds no feedback amplifier, reference or self-biased block. The
standby bench ramps the supply from 0 to 1.32 V in 5 ns with every input held
low and averages the supply current over the last 100 ns of 400 ns. The
macro then sits in idle with no access pending, and the standby current
above is that average.

Tester procedure for sense timing
---------------------------------

KSEL sets how many tracking cells discharge the replica, and so how much split
the bitlines build before sense enable. Run March C- with the self-test engine
(``rtl/cuatracksram_bist.sv``) at two settings:

1. KSEL = 10 (k = 8) screens for weak sense margin. The replica is twice as
   strong as at k = 4, so the sense amplifiers fire on a smaller split. A part
   that passes at k = 4 and fails here has little margin.
2. KSEL = 01 (k = 2) confirms a failure as sense timing. The replica is half
   as strong, so a failure that was sense timing disappears here, while a
   stuck or coupling fault stays.

Change KSEL only while the macro is idle. The split that each k gives at the
slow corner (ksel bench), and at tt in the transistors and in the real-number
model (model bench, the smallest of the far word's columns):

.. list-table::
   :header-rows: 1

   * - KSEL
     - k
     - Trip, slow
     - Sense enable, slow
     - Trip, tt, transistors / model
     - Sense enable, tt, transistors / model
   * - 01
     - 2
     - 325 mV
     - 728 mV
     - 387 / 388 mV
     - 761 / 760 mV
   * - 00
     - 4
     - 221 mV
     - 556 mV
     - 261 / 252 mV
     - 596 / 599 mV
   * - 10
     - 8
     - 167 mV
     - 466 mV
     - 192 / 189 mV
     - 506 / 524 mV

Going from k = 4 to k = 8 removes 88 mV, 16 % of the split at sense enable.
The detector's fixed delay from the trip to sense enable (389 ps at the slow
corner) keeps most of the split at any k, so k = 8 is a mild screen: it finds
parts whose margin is short by tens of millivolts, not by hundreds. The model
follows the transistors within 3.6 % at every code, so a tester program can
take the split at each k from it.

.. figure:: ksel_split.png
   :alt: Bitline split against time at k = 2, 4 and 8

   The smallest bitline split of one read, of word 9, at the slow corner for
   each k; the table above gives the smallest over the bench's reads. Every
   k sees the same bitline slope, and k only moves the trip and, with it,
   sense enable (ksel bench, ``make plots`` in the clean-clone CI run of
   commit 54cd8d5).

Layout
------

The array core is 98.90 um by 47.20 um, drawn by ``scripts/draw_array.py``
(``make layout``), and passes the kit's DRC and LVS.

.. image:: array_layout.png
   :alt: Drawn array core
