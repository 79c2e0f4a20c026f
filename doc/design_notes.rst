Design notes
============

These notes record each design failure met while the macro was brought up in
transistors, with its cause and fix, and the simulation cost that sets the
layout of continuous integration. Figures name the run that made them. A run
by hand means ngspice on the committed deck with the kit's corner library, in
a scratch folder outside the repository.

Failures and fixes
------------------

Wire loads on the substrate stalled the simulator
   The array's estimated wire loads were first tied to VSUB, the only array
   port below the wires. With about 1.5 pF on VSUB behind the bench's 200 ohm,
   ngspice stopped with "timestep too small, trouble with node vsub" during the
   supply ramp (track bench by hand at tt, reltol 1e-3). A substrate step also
   coupled straight into the bitlines through the wire capacitance, which the
   specification does not ask for, since the step must act through bodies and
   junctions. The array now has a VSS port and every wire load goes to VSS.

A long instance line lost its supply
   ngspice reads any node past the 99th of a subcircuit call as a parameter
   when a parameter of that name exists. The datapath has 117 ports and the
   testbench sets ``.param vdd``, so its supply became a floating net named
   ``{vdd}`` and every high output of the datapath sat near 0.7 V (track bench
   by hand at tt). A 100-port test subcircuit showed the same at node 100 and
   not at node 99. The datapath now takes VDD, VSS and VSUB as its first
   ports, and the generated top level wraps its lines.

A node named LE
   ``le`` is an operator in ngspice's control language, so ``v(le)`` could not
   be written. The input latch enable is called LOPEN.

Cells started balanced
   With the supply ramped from 0 V every bitcell and output latch is exactly
   symmetric, so it can stay at mid-supply and draw crowbar current for the
   whole run. Every whole-macro testbench sets one storage node of each cell,
   and of each output latch where the bench needs it, 0.3 V above the other
   at time zero, and the ramp amplifies that imbalance.

The substrate node stalled the simulator during power-up
   Even with no wire load on VSUB, ngspice stopped with "trouble with node
   vsub" while the supply ramped in 1 ns and the power-up access fired, in
   some runs and not others (read bench at the slow corner through signoff,
   ksel bench at the slow corner, track bench by hand at tt). Lowering the
   substrate's source impedance from 200 ohm to the row grounds' 20 ohm did
   not cure it alone. A supply ramp of 3 ns or 5 ns, or a 50 ps step limit,
   let the same deck through (read bench by hand at the slow corner, six
   variants). The benches ramp the supply in 5 ns and step the substrate
   through 20 ohm, which brings a step to the bodies faster than 200 ohm did,
   so the stress is not reduced. Starting from an operating point instead of
   a ramp was tried and dropped: after it each Newton iteration took about
   0.7 s instead of 30 ms (ksel bench by hand at the slow corner).

Integration method
   Gear integration at reltol 1e-3 still stopped on VSUB during accesses at
   the slow corner after the slower ramp (ksel bench by hand, at 30 ns). The
   same deck ran through with trapezoidal integration at reltol 1e-3 and
   5e-4 and with Gear at 5e-4, and the splits of the trapezoidal run at 5e-4
   lay within 0.5 % of Gear at 5e-4 (740 mV at k = 4, 587 mV at k = 8) in
   72 % of the time. The whole-macro benches use the trapezoidal rule at
   reltol 5e-4. The standby bench, which has no accesses, keeps Gear at 1e-4.

A 20 ps print step capped the time step
   ngspice bounds its internal step by the print step. With ``tran 20p`` every
   nanosecond cost at least 50 points. The benches now use 0.1 ns, which
   halved the time of a four-cycle run. A 0.3 ns step made a run at tt abort.

The substrate node stalled a pattern half at tt
   After the LATCH change the first pattern half at tt stopped at 241.6 ns
   with "timestep too small, trouble with node vsub" (pattern through
   ``signoff sim`` at tt). The same deck was run by hand with one option
   changed at a time. Trapezoidal damping of xmu = 0.4 stopped at 143 ns,
   abstol = 1e-10 at 229.5 ns, and vntol = 1e-5 and gmin = 1e-11 at the same
   241.6 ns. Three settings ran through with no error in the half: xmu = 0.3
   (620 s), Gear integration (792 s) and a 50 ps limit on the time step
   (523 s). The whole-macro benches now keep the 0.1 ns print step and limit
   the time step to 50 ps, the fastest of the three.

Split at sense enable far above its target
   The split at sense enable is about 770 mV at tt and 740 mV at the slow
   corner, against the plan's 150 mV. The cell reads 54 uA at tt into a
   bitline of about 25 fF, so the bitline falls at about 2.2 V/ns. The plan's
   split formula needs the detector delay to stay below a quarter of the
   replica time, but the replica reaches the trip 0.38 ns after the wordline at
   tt (0.66 ns at the slow corner) and the detector adds 0.25 to 0.43 ns. The
   select device also works as a source follower, so the tracking cells run
   at about 0.6 times the cell current. Both terms are fixed delays that do
   not track a row-ground step, so a +100 mV row-ground step lowers the split
   by 12 % at tt and 16 % at the slow corner, and the tracking ratio misses
   the 90 % goal. The specification's 90 mV minimum is met by a wide margin.
   A longer access device was tried by hand: at L = 0.8 um the cell still
   reads 22 uA at tt, so the current cannot be cut five-fold that way. The
   remaining routes are a faster replica (less capacitance on RBL and TS, a
   stronger select) together with a one-stage detector, and they are left
   for the corner work.

Energy above its limit
   The mean of one read and one write is 2.45 pJ at tt against the 2 pJ limit
   (energy bench through ``signoff sim`` at tt: read 2.77 pJ, write 2.13 pJ).
   A run by hand with a separate supply source for each block, made before
   the control's idle-off PMOS were lengthened, split the 2.75 pJ read into
   control 0.78 pJ (0.33 pJ of it the LATCH strobe and its 16 output latches,
   0.18 pJ the PREB line), bitline precharge 0.60 pJ, datapath 0.55 pJ (the
   10 fF pin loads of Q take 0.23 pJ when every bit toggles), sense
   amplifiers 0.23 pJ, detector 0.19 pJ, row decoder 0.18 pJ and kdecode
   0.17 pJ. The write spent 0.59 pJ in the control (WPULSE 0.19 pJ) and
   0.54 pJ in the precharge. The read bitline swings close to the full
   supply, because the wordline stays up for the detector delay and the
   wordline fall (0.34 ns at tt), and the LATCH line also supplies the output
   latches' input buffers. The row stays open in the pending list.

Standby current
   The first whole-macro standby run at ff, 1.32 V and 85 C gave 1.001 uA.
   Split by block (run by hand): array 400 nA, bitline leakage fed through
   the precharge 227 nA, control 140 nA, datapath 107 nA, row decoder 44 nA,
   kdecode and detector 30 nA each, sense amplifiers 21 nA. The control's
   drivers that are off in idle with the full supply across their PMOS were
   given L = 0.2 um, which brought the control to 86 nA and the macro to
   0.947 uA (standby bench through ``signoff sim`` at fast).

The pattern at 0.96 V
   The first run of the stretch row at 0.96 V, slow and cold, used the 6 ns
   clock of the other corners. Its second half gave 256 errors and its first
   half stopped with "timestep too small" on VSUB (pattern through ``signoff
   sim`` at the slow corner). A track run by hand at 0.96 V showed that a
   write then holds busy for about 6 ns, so every other clock edge arrived
   while the macro was busy and was ignored, and Q never changed. At an 8 ns
   clock 16 errors remained (pattern through ``signoff sim`` with the decks
   made at 8 ns). All of them were bits that had to rise under a negative
   substrate step. A run by hand of that half with the control nodes saved
   showed Q reaching 0.78 V during the 0.7 ns LATCH strobe and falling back
   once it closed, because the output latch's set-reset pair had not flipped.
   LATCH now stays open until the second delayed DET (about 1.2 ns at that
   corner) and still closes before SAE falls. In the run by hand with that
   change one write at 8 ns did not raise its wordline, which points to the
   address latches opening too close to the next clock edge once busy ends
   late. The address nodes were not saved, so this cause is not confirmed.
   Below 1.08 V the pattern therefore runs with a 10 ns clock, and with it
   the row is met (0 errors, pattern through ``signoff sim`` at the slow
   corner, both supplies). The minimum cycle at 0.96 V lies between 6 and
   10 ns and has not been measured.

The pattern timed out in sign-off
   In the first whole sign-off with the 96-access pattern no corner's pattern
   finished within its 40-minute time-out (``signoff run`` in CI at commit
   d94568f). signoff starts the pattern at all five corners together, ten
   halves, beside three read runs, so thirteen simulations shared eight
   cores. Runs by hand of one half each, eight at once, took 24 minutes at tt
   and 23 minutes at the slow corner with Sparse 1.3, 20 and 19 minutes with
   KLU, and 17 and 18 minutes with KLU at reltol 1e-3, all with 0 errors. KLU
   also gave the track bench's figures of Sparse 1.3 to the last printed digit.
   The whole-macro benches now use KLU at reltol 5e-4, the pattern's time-out
   is 90 minutes, and the 0.96 V pattern, the longest run, runs as four
   quarters. In the next sign-off every corner's pattern ended with 0 errors,
   each half after 30 to 33 minutes of wall time (``signoff run`` in CI at
   commit 3f9f1e3).

Mismatch samples stalled on VSUB
   The first fixed-seed mismatch run of the track bench (16 samples at tt,
   through ``signoff sim``) stopped in 5 samples with "timestep too small,
   trouble with node vsub", each exactly as the sense amplifiers fired in a
   stepped read (23.35 ns and 29.2 ns). Sample 7 was rerun by hand with one
   change at a time. Gear integration, xmu = 0.3, Sparse in place of KLU,
   rshunt = 1e10 and 100 fF from VSUB to ground all stopped at the same
   23.3476 ns, and 1 pF from VSUB to ground ran through. The track bench does
   not step the substrate, so it now holds VSUB with 1 pF beside its 20 ohm
   tap, which stands for the substrate's own capacitance and changes no
   stimulus. With it all 16 samples at sf ran (``signoff sim`` at sf). The
   benches that step the substrate were left without it at first (see
   below).

The substrate node stalled a stepped pattern half again
   With the design of commit 72992d7 the second pattern half at tt stopped
   at 137.3 ns with "timestep too small, trouble with node vsub", in the
   clean-clone CI run of that commit, while the other eight pattern runs
   went through. It is the stall that the mismatch samples met, now in a
   bench that steps the substrate. Every whole-macro bench now holds VSUB
   with the same 1 pF beside its 20 ohm source, the track bench's cure.
   Behind 20 ohm it adds a 20 ps time constant to the 100 ps step edge, a
   tenth of what the same capacitance adds behind the plan's 200 ohm, and
   the step's size is unchanged. The standby bench, which ties VSUB to
   ground through 20 ohm, had stalled the same way during the supply ramp
   at slow_bcs and holds the same capacitance.

The substrate node stalled the read on the extracted array
   With the extracted array in place, the read bench at tt stopped at
   83.2 ns with "timestep too small, trouble with node vsub" in the
   clean-clone CI run of commit 49aa8ee, while the other six read runs went
   through. The same deck was run by hand with one change at a time. Gear
   integration and a 25 ps step limit had not finished when the choice was
   made; xmu = 0.3 and 2 pF on VSUB in place of 1 pF both ran through, with
   0 errors and splits of 484 mV and 497 mV. Every whole-macro bench now
   holds VSUB with 2 pF, a change of the circuit's substrate and not of the
   integration, which adds a 40 ps time constant to the step's 100 ps edge
   behind its 20 ohm.

A zero-volt source in a logic supply stalled the power-up
   The first split of the energy by block put a zero-volt source in series
   with each block's VDD. The run went from 67 s to more than 17 minutes of
   CPU without finishing, stalling during the supply ramp whenever a logic
   block had its own source. Splitting the array, precharge and sense
   amplifiers alone did not slow it, and Gear integration and abstol = 1e-10
   did not help. ``scripts/energy_split.py`` therefore feeds each block
   through 1 mohm and takes its current from the drop. Its read and write
   totals match the energy bench to the last printed digit.

Inputs from registers on CLK leaked into the access
   The input latches closed through five gates after CLK: the control's NOR
   made LEI, two inverters made LEB and LOPEN, and the datapath's own LEB and
   LEI drivers, with about 20 fF on each line, followed. At tt they passed a
   rising input until about 0.3 ns and a falling one until about 0.45 ns
   after the edge. A kit flip-flop (sg13g2_dfrbpq_1) clocked by the macro's
   CLK moves its output 166 to 175 ps after the edge, so a self-test engine
   that registers the inputs on that edge wrote each word to the next
   operation's word or to a third one. The registered bench read 40, 40 and
   72 of its 96 bits wrong at tt, slow and fast (``signoff sim`` at commit
   739d6e8). No bench had seen it, because every other bench moves its
   inputs 1.5 ns after the edge and the model took its inputs with no hold.
   The datapath now takes CLK and closes its latches straight from it: LEI
   is a NOR of CLK and LEB, one gate after the edge, and LEB a NAND of CLK's
   inverse and LOPEN, two gates after it. LOPEN only reopens the latches.
   A first cut with LEB's pull-up at 2 um and L = 0.2 um still crossed half
   supply 169 ps after CLK at tt, behind the flip-flops, and the pull-up is
   now 4 um at L = 0.13 um. LEB crosses half supply 84, 132 and 58 ps after
   CLK at tt, slow and fast, against the flip-flops' 168, 279 and 116 ps
   (runs by hand on the schematic array, kit buffers on CLK). The
   registered bench then read every bit right at the three corners, energy
   rose from 1.898 to 1.927 pJ, standby from 0.840 to 0.862 uA, and the
   minimum cycle at slow kept 0 errors (``signoff sim`` at commit 41d3bc2).

Replica design point
--------------------

The specification puts the replica's trip at a bitline split of roughly
150 mV at k = 4, and the team's goal holds the split at the trip to 100 to
200 mV at tt. The track bench prints that split (``split_trip_mv``, the
smallest split over the 16 columns when RBL falls through half supply) with
its ratio under the row-ground steps. The first macro gave 395 mV at tt. An
AC check at the operating point (tt, by hand) put C_RBL at 25.5 fF (12.5 fF
of wire, 8.7 fF of select drains, 3.5 fF of trip inverter and 0.8 fF of
precharge), the accessed strap at 7 to 11 fF and C_BL at 22.3 fF. A bitcell
reads 53.8 uA, while a tracking cell gives 30 uA at TS = 0.2 V, because the
select works as a source follower and holds TS low. The replica line
therefore falls only about twice as fast as a bitline, where the 150 mV
point needs four times. Three attempts were made (track bench copies by hand
at tt, k = 4).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Split at the trip, tt
     - Result
   * - 1. Select widened from 0.75 um to 1.5 um and 3 um
     - 414 mV and 529 mV
     - dropped. Each micrometre adds about 0.72 fF to RBL in each of the 16
       rows, and TS rose only from 0.21 V to 0.31 V and 0.41 V.
   * - 2. Strap reset to the row ground in idle instead of a precharge to
       VDD
     - 314 mV (270 mV at the slow corner)
     - kept. The select conducts as soon as the wordline passes a threshold,
       instead of waiting for the tracking cells to pull the strap 0.8 V down.
       The ratio at the trip stayed at 96 % or more at every corner, and
       standby at fast fell from 0.948 uA to 0.902 uA, because the 128
       tracking access devices no longer hold the supply across them.
   * - 3. Attempt 2 with a trip inverter of 0.3/0.68 um instead of 0.8/1.8 um
     - 290 mV (252 mV at the slow corner)
     - dropped. The trip inverter's gate and Miller load fall by about 2 fF,
       but the time from the trip to SAE grows from 187 ps to 231 ps.

Two diagnostic runs bound what is left. With the whole 12.5 fF RBL wire
removed the split at the trip was still 242 mV, and with the select's gate
driven at 1.5 times the wordline it was 278 mV. The 100 to 200 mV band
therefore needs a change of the tracking column itself, such as fewer select
drains on RBL (a split replica line), a select gate driven above the supply,
or a lower trip, and the goal stays in the pending list with 316 mV.

The strap reset is driven by IDLE, which already frees the unselected TEN
lines before the wordline rises, so the array holds no gate of its own. It
goes to the row's own ground, so the strap starts every access from the same
charge as before.

Read wordline and detector
--------------------------

Ending the read wordline at the detector and turning the detector's NAND
into an inverter were meant to stop the low bitline near the split at SAE.
At the design point above they cost energy instead, because the bitline
falls at about 2.2 V/ns and is already below 0.5 V at SAE. Two versions were
built and measured (``signoff sim`` at tt on the merged design of commit
f408094, with the changes applied by hand).

.. list-table::
   :header-rows: 1

   * - Version
     - Trip to SAE, track bench
     - Energy, read / write / mean
     - Lowest read bitline
   * - As built (NAND with RD, wordline ended through WLEN)
     - 178 to 204 ps
     - 2.547 / 1.801 / 2.174 pJ
     - -11 mV
   * - a. SAE from an inverter, RD in a header of the SAE driver, and a kill
       from the trip and RD into the four A3 A2 predecoder gates
     - 166 to 193 ps
     - 2.671 / 1.831 / 2.251 pJ
     - 58 mV
   * - b. The same detector with the kill in every row gate, three stages
       after the trip
     - 177 to 208 ps
     - 2.719 / 1.837 / 2.278 pJ
     - 108 mV

In version b at tt the replica crossed half supply 1.04 ns after the clock,
SAE rose at 1.15 to 1.22 ns and the wordline fell at 1.30 to 1.45 ns, when
the low bitline had already reached 0.2 V. The kill line, with its 16 row
gates and about 60 um of wire, took the detector's read energy from 0.186 pJ
to 0.350 pJ (per-block split), more than the bitline saved. Two more variants were measured on the first macro's netlist (track and
energy benches at tt, by hand). A NAND whose RD device is a wide footer, in
place of the header, was no faster than the old NAND (120 ps against 118 ps
from TRIP to SAE in a test circuit of the detector, row decoder and sense
amplifiers), and at L = 0.13 um its driver leaked 19 nA more at fast.
Wider row drivers brought the kill to about 330 ps after TRIP but added 3 to
10 nA of idle leakage at fast. Both versions in the table were dropped, and
the macro keeps the detector and wordline path of the first macro. Their benefit returns only with a faster replica (see above).
The time from the trip to SAE is printed by the track bench at every corner
(``trip_to_sae_ps``).

Energy
------

The energy row (2 pJ, mean of one read and one write at tt) is still missed.
``make energy-split`` gives each block of ``sram16x16`` its own supply branch
in a copy of the energy bench and prints the read and write energy of each.
The table gives the split before this work (commit 851bafc) and after the
two rounds of cuts (commit bf38b95), in pJ, read / write.

.. list-table::
   :header-rows: 1

   * - Block
     - Before
     - After
   * - datapath
     - 0.550 / 0.268
     - 0.499 / 0.226
   * - control
     - 0.854 / 0.655
     - 0.706 / 0.574
   * - rowdec
     - 0.176 / 0.176
     - 0.175 / 0.177
   * - kdecode
     - 0.170 / 0.170
     - 0.121 / 0.122
   * - array
     - 0.012 / 0.062
     - 0.012 / 0.062
   * - precharge, 16 columns
     - 0.591 / 0.607
     - 0.579 / 0.466
   * - sense amplifiers, 16
     - 0.240 / 0.125
     - 0.229 / 0.121
   * - replica precharge
     - 0.042 / 0.042
     - 0.042 / 0.042
   * - detector
     - 0.190 / 0.032
     - 0.186 / 0.028
   * - total
     - 2.825 / 2.137
     - 2.549 / 1.818

A block's figure includes the nets that it drives into other blocks. The
control includes PREB, WPULSE, WLEN and, through LATCH, the output latches'
input buffers, the datapath includes the 10 fF Q pin loads, kdecode the TEN
lines and the detector SAE. The write drivers have no supply pin, and the
write's bitline restore appears under the precharge.

Each attempt is listed with the energy bench's figure at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mean energy
     - Change
   * - 1. Narrower drivers
     - 2.39 pJ (read 2.694, write 2.095)
     - The LATCH and WPULSE drivers, the output latch's devices on LATCH and
       the long-channel delay stages were narrowed. The delay stages took
       only 0.043 pJ per access, not the 0.1 pJ of the plan.
   * - 2. Write pulse, TEN swing, output latch and write drivers
     - 2.18 pJ (read 2.549, write 1.818)
     - See the notes below.
   * - 3. Read wordline ended at the detector
     - 2.25 and 2.28 pJ
     - Dropped, see "Read wordline and detector".

With the strap reset and the KSEL bench change merged, the design of commit
f408094 gave 2.174 pJ (read 2.547, write 1.801) by hand. The final design,
with the faster falling edge of the delay stage and the substrate's 1 pF in
the bench, gave 2.194 pJ (read 2.568, write 1.820) in the clean-clone CI run
of commit e9802c8. The remaining large items
are the write's full-swing bitline restore (0.47 pJ), the read's bitline
restore (0.58 pJ, which only a faster replica can cut), the PREB line
(0.18 pJ in each access), the output latches with the Q pin loads, and the
TEN lines.

Write pulse overlapping the precharge
   In a write, busy ended the write pulse four gates after it turned the
   precharge on, so each written column's pull-up fought its write driver for
   about 100 ps at tt and 160 ps at ss. The pulse now ends at the delayed
   DET, like the wordline, and the precharge restores a floating low
   bitline. The write fell from 2.095 pJ to 1.977 pJ, and the low bitline
   is back within 50 mV of VDD 0.48 ns after PREB falls at ss (copies of the
   cycle deck by hand). The ksel bench now also runs at sf, where the pulse
   is weakest against a fast pull-up.

Half-swing idle reset of the TEN lines
   Every TEN line swung fully in each access so that idle could ground the
   tracking cells' inner nodes. An unselected line is now lifted by an NMOS
   to VDD minus a threshold (0.77 V at tt, 0.55 V at the slow corner), while
   a line that k selects is held at VDD by a static PMOS. kdecode fell from
   0.170 pJ to 0.120 pJ per access. The inner node of an unselected cell sat
   at 55 uV in idle at the slow corner, and the replica's half-supply
   crossing after a write, after a read, after 28 ns of idle and after
   another read lay within 6.6 ps at k = 2 and 2.5 ps at k = 4 (copies of the
   track deck by hand at the slow corner, commit f408094), and within
   1.3 ps at tt.

Narrower output latch and write drivers
   The set PMOS of each output latch (2 um) and the strobe gate that drives
   it took about 32 fJ per set bit, close to the 10 fF Q load itself. They
   became 1.2 um and 0.5 um. Once the write pulse stopped fighting the
   precharge, the write drivers' data devices went from 4 um to 2 um and
   their pulse devices from 1.5 um to 1 um. The cell still flips 114 ps after
   the wordline rises at ss. At 0.96 V, slow and cold, Q still settles
   374 ps before LATCH closes (392 ps before, track deck copies by hand with
   a 10 ns clock).

Cuts tried and dropped
   A narrower PREB driver saved 0.009 pJ in the read but cost 0.012 pJ in
   the write, because the restore came later. A smaller LOPEN driver and a
   narrower kdecode enable gate saved 0.003 pJ each, within the run-to-run
   spread of about 0.01 pJ. Removing the equaliser saved 0.035 pJ but would
   also remove the replica's, so it was narrowed to 0.2 um instead.

A spurious read after a read at the slow corner, hot
   The read bench at the slow corner and 85 C gave 16 errors (``signoff sim``
   at commit f408094). The cycle after the far read has EN low, but the
   macro read word 0 at its clock edge. The narrower delay stages of the
   first energy round had stretched the fall of DET2, so the input latches
   opened 0.25 ns before the edge and ENL still held the old 1 when the
   clock rose (copy of the read deck by hand with the control nodes saved).
   The delay stages keep their long devices on the rising edge, which times
   the latch strobe and the write extension, and have short devices on the
   falling edge. ENL now falls 0.45 ns before the next edge at that corner,
   the read bench gives 0 errors and 2.99 ns, and the cycle bench gives
   0 errors at the slow corner at -40 C and 85 C (commit 2d2f85c). The
   cycle bench has no cycle with EN low, so the read bench is what covers
   this case.

Energy on the extracted array
-----------------------------

``make energy-split`` now gives every line inside each block its own supply
branch as well, in a copy of the energy bench at tt on the extracted array,
and lists the fifteen lines with the most charge in the read and in the
write. A line is an instance of a block, or the instances that differ only
in a trailing number (the 16 output bits, the stages of a driver), and
carries the charge of the nets that it drives. The 16 columns of the
precharge and the sense amplifiers are summed. Before this work (commit
400ca9d, the energy bench at 2.308 pJ, read 2.657 and write 1.958) the
account was as follows, in pC and pJ of one access.

.. list-table::
   :header-rows: 1

   * - Read
     - pC
     - pJ
     - Write
     - pC
     - pJ
   * - 16 output bits with their Q loads (datapath.q)
     - 0.318
     - 0.382
     - precharge pull-ups on BL, 16 columns (precharge.pull)
     - 0.227
     - 0.272
   * - precharge pull-ups on BL (precharge.pull)
     - 0.271
     - 0.326
     - precharge pull-ups on BLB (precharge.pullb)
     - 0.226
     - 0.272
   * - precharge pull-ups on BLB (precharge.pullb)
     - 0.271
     - 0.326
     - PREB driver (control.pre)
     - 0.120
     - 0.145
   * - LATCH driver and the output buffers on it (control.lat)
     - 0.197
     - 0.237
     - WPULSE driver (control.wp)
     - 0.110
     - 0.132
   * - PREB driver (control.pre)
     - 0.120
     - 0.144
     - TEN line drivers (kdecode.ten)
     - 0.103
     - 0.124
   * - TEN line drivers (kdecode.ten)
     - 0.102
     - 0.122
     - wordline header, the wordline itself (rowdec.ph)
     - 0.078
     - 0.094
   * - SAE driver (detector.drivep)
     - 0.091
     - 0.109
     - 16 data latches (datapath.d)
     - 0.078
     - 0.093
   * - wordline header, the wordline itself (rowdec.ph)
     - 0.078
     - 0.093
     - sense amplifier load on OUT (senseamp.load)
     - 0.059
     - 0.071
   * - sense amplifier load on OUTB (senseamp.loadb)
     - 0.054
     - 0.064
     - sense amplifier load on OUTB (senseamp.loadb)
     - 0.059
     - 0.070
   * - sense amplifier load on OUT (senseamp.load)
     - 0.054
     - 0.064
     - array cells (array)
     - 0.057
     - 0.068
   * - LEB driver (datapath.leb)
     - 0.053
     - 0.064
     - LEB driver (datapath.leb)
     - 0.055
     - 0.066
   * - sense amplifiers' tail drivers (senseamp.firep)
     - 0.048
     - 0.058
     - LEI driver (datapath.lei)
     - 0.049
     - 0.059
   * - LEI driver (datapath.lei)
     - 0.045
     - 0.054
     - header gate driver (rowdec.hg)
     - 0.040
     - 0.048
   * - RD side of the detector's NAND (detector.nandrdp)
     - 0.044
     - 0.053
     - delay stages (control.d)
     - 0.036
     - 0.044
   * - sense amplifiers' tail delay inverters (senseamp.delayp)
     - 0.042
     - 0.050
     - IDLE driver (control.idle)
     - 0.031
     - 0.037

The read's two largest items are the output path (0.62 pJ for 0.115 pJ of
Q load) and the bitline restore of a low side that reaches ground (4.1 mV).
Each change below was measured with the same bench and split, on the
design named, at tt.

Static TEN lines
   KSEL is static, so the TEN lines are now driven by static inverters, and
   IDLE leaves kdecode. An unselected line holds its cells' pull-downs off,
   so their inner nodes float between accesses of the row, the history that
   the idle reset was there to remove. In the ksel bench at the slow corner,
   three reads at k = 2 after a write, a read and two idle cycles put the
   replica's time from the wordline to the trip within 0.35 ps of each
   other (``signoff sim ... ksel --corner slow`` at commit a43c0e7), and the
   project row trip_history_k2 now holds that spread to 5 ps at slow and
   sf. The IDLE driver, which now drives only the 16 strap resets, shrank
   from 1.5 / 3 um to 0.5 / 1 um. kdecode's 0.122 pJ went, and with the
   replica's precharge held (below) the mean fell from 2.308 pJ to 2.151 pJ
   (read 2.500, write 1.803, commit a43c0e7).

Narrower bitline precharge
   The pull-ups went from 0.6 um to 0.45 um and the PREB driver from
   2.5 / 7 um to 2 / 5.5 um. A pull-up still restores a written bitline
   well inside the 6 ns cycle, and the cycle bench at the slow corner gave
   0 errors. The mean fell to 2.119 pJ (read 2.471, write 1.767, commit
   43b08bb).

Output latch
   The old output bit buffered each sense output through an inverter whose
   PMOS source sat on LATCH, a strobe gate, a set-reset latch and a strong Q
   stage, and the LATCH line with its three-stage driver charged 32 buffers
   in every read. Each bit now has one strobe PMOS on an active-low line
   STROBEB, shared by its set and reset sides. The sense output that falls
   pulls QI or QB up through it and cuts the pull-down of the node that it
   raises, so a flip never fights the keeper, and a bit whose sense outputs
   both stay high keeps its value. Q is a small inverter from QB. LATCH now
   drives only the datapath's STROBEB inverter, with 20 fF of estimated
   wire on STROBEB. The input latches' PMOS gates went from 0.3 um to
   0.2 um and the closing edges of LEB and LEI were weakened. The output
   path fell from 0.619 pJ to 0.264 pJ of each read and the mean to
   1.932 pJ (read 2.103, write 1.761, commit 71d350c). Q still settles
   351 ps before the strobe closes at 0.96 V, slow and cold (374 ps before),
   the read bench at the slow corner gave 0 errors and 2.889 ns at -40 C
   and 2.831 ns at 85 C, and standby at fast rose from 0.848 uA to
   0.858 uA (runs by hand on the branch of this change). Scaling the input
   latches further saved another 0.015 pJ, but ENL then fell only 0.419 ns
   before the next clock edge at slow, 85 C, against 0.522 ns, and it was
   dropped.

Wordline header
   Only one wordline is high at a time, so the header that supplies the
   drivers needs one driver's share, not twice it. It went from 16 um to
   8 um (L = 0.2 um, two fingers) and the NMOS of its gate inverter from
   1 um to 0.6 um, for 23 fF of gate instead of 45 fF. The mean fell from
   1.932 pJ to 1.910 pJ (read 2.079, write 1.741, commit bf2e08c). The
   header keeps its turn-off between accesses, which holds the row
   drivers' standby leakage; the header held on saved more but raised
   standby at fast past its limit (plan, energy).

Narrower precharge and write drivers, second step
   The precharge pull-ups went from 0.45 um to 0.4 um, and the write
   drivers' data devices from 2 um to 1.5 um, still wider than the 1 um
   pulse device in series. The mean fell to 1.898 pJ (read 2.072, write
   1.725, commit 16b9460), with the lowest read bitline at 1.1 mV.
   The write's wordline and its pulse are unchanged by every cut, so no
   mismatch write bench was added. In copies of the energy bench at the
   slow corner and at sf with row 7's cells saved (nominal devices, commit
   16b9460), the 16 cells of the written word flip 222 ps (slow) and 215 ps
   (sf) after the wordline crosses half supply, 11 and 13 ps later than
   with 2 um data devices, and the wordline falls 1.72 ns (slow) and
   1.36 ns (sf) after the last of them.

Read wordline ended at SAE
   Two more ways of ending the read wordline early were built on commit
   400ca9d and measured with the energy bench and its split at tt.

   a. Pulling VWL down when SAE rises, with the header turned off at the
      same moment. The driver PMOS sits in a well at VDD, so it left the
      wordline at about 0.6 V, and VWL carries about 110 fF, mostly the 16
      drivers' sources, so its pull-down drew 184 fC in a test circuit of
      the row decoder alone. The energy bench gave 2.408 pJ (read 2.815,
      write 2.002) with the lowest read bitline at 71 mV.
   b. SAE cutting the group drivers' supply through one 6 um PMOS and
      clearing the selected A3 A2 group line through a 1.5 um NMOS in each
      of the four group gates, with the row gate's fall devices widened
      (PMOS 1 um, driver NMOS 2 um) and a 4 um RD device in the detector's
      NAND. At tt the read wordline fell 211 ps after SAE instead of 529 ps
      and the lowest read bitline rose from 4.1 mV to 235 mV. The precharge's
      read energy fell from 0.651 to 0.595 pJ, about half of what
      16 C_BL VDD (VDD - V_low) predicts, and the new SAE load (+0.031 pJ in
      the detector) and the wider devices (+0.015 pJ in the row decoder in
      every access) took most of that back: 2.302 pJ (read 2.640, write
      1.964) against 2.308 pJ. The write's wordline rose about 60 ps later
      and was 48 ps shorter at tt and 68 ps shorter at slow, and read access
      at slow went from 2.94 ns to 3.04 ns (read bench, 0 errors).

   Both were dropped: b saved 6 fJ of the mean for a shorter write wordline
   and a slower read. The read wordline is still ended through WLEN, and the
   lowest read bitline is printed by the energy bench. The detector's trip
   inverter lags a slow RBL by about 70 ps, which no sizing after it
   removes, so the SAE taper was left as it is.

The account after the cuts
   ``make energy-split`` on commit 16b9460 (energy bench 1.898 pJ, read
   2.072, write 1.725, lowest read bitline 1.1 mV), by block and by line,
   against the same split of commit 400ca9d (its energy bench run again
   and split by the present script), in pJ, read / write:

   .. list-table::
      :header-rows: 1

      * - Block
        - 400ca9d
        - 16b9460
      * - datapath
        - 0.501 / 0.226
        - 0.360 / 0.210
      * - control
        - 0.719 / 0.590
        - 0.450 / 0.542
      * - rowdec
        - 0.176 / 0.177
        - 0.156 / 0.156
      * - kdecode
        - 0.143 / 0.144
        - 0.000 / 0.000
      * - array
        - 0.001 / 0.068
        - 0.000 / 0.074
      * - precharge, 16 columns
        - 0.651 / 0.543
        - 0.622 / 0.525
      * - sense amplifiers, 16
        - 0.237 / 0.141
        - 0.256 / 0.149
      * - replica precharge
        - 0.037 / 0.037
        - 0.038 / 0.038
      * - detector
        - 0.191 / 0.030
        - 0.191 / 0.030
      * - total
        - 2.657 / 1.958
        - 2.072 / 1.725

   The control fell most, by the LATCH line and the buffers on it
   (0.237 pJ of the read before, 0.016 pJ after) and the narrower PREB
   driver (0.144 to 0.118 pJ); kdecode's static TEN lines draw nothing in
   an access. The fifteen lines with the most charge after the cuts:

   .. list-table::
      :header-rows: 1

      * - Read
        - pC
        - pJ
        - Write
        - pC
        - pJ
      * - precharge pull-ups on BLB, 16 columns (precharge.pullb)
        - 0.259
        - 0.311
        - precharge pull-ups on BLB, 16 columns (precharge.pullb)
        - 0.219
        - 0.263
      * - precharge pull-ups on BL, 16 columns (precharge.pull)
        - 0.259
        - 0.311
        - precharge pull-ups on BL, 16 columns (precharge.pull)
        - 0.219
        - 0.263
      * - 16 output bits with their Q loads (datapath.q)
        - 0.169
        - 0.203
        - WPULSE driver (control.wp)
        - 0.110
        - 0.132
      * - PREB driver (control.pre)
        - 0.098
        - 0.118
        - PREB driver (control.pre)
        - 0.099
        - 0.118
      * - SAE driver (detector.drivep)
        - 0.090
        - 0.108
        - wordline header, the wordline itself (rowdec.ph)
        - 0.080
        - 0.096
      * - wordline header, the wordline itself (rowdec.ph)
        - 0.079
        - 0.095
        - 16 data latches (datapath.d)
        - 0.068
        - 0.082
      * - sense amplifier load on OUTB (senseamp.loadb)
        - 0.061
        - 0.073
        - sense amplifier load on OUT (senseamp.load)
        - 0.062
        - 0.075
      * - sense amplifier load on OUT (senseamp.load)
        - 0.061
        - 0.073
        - sense amplifier load on OUTB (senseamp.loadb)
        - 0.062
        - 0.074
      * - sense amplifiers' tail drivers (senseamp.firep)
        - 0.050
        - 0.059
        - array cells (array)
        - 0.062
        - 0.074
      * - LEB driver (datapath.leb)
        - 0.048
        - 0.058
        - LEB driver (datapath.leb)
        - 0.049
        - 0.059
      * - LEI driver (datapath.lei)
        - 0.045
        - 0.054
        - LEI driver (datapath.lei)
        - 0.049
        - 0.059
      * - RD side of the detector's NAND (detector.nandrdp)
        - 0.043
        - 0.052
        - delay stages (control.d)
        - 0.036
        - 0.043
      * - sense amplifiers' tail delay inverters (senseamp.delayp)
        - 0.042
        - 0.050
        - replica precharge on RBL (precharge_replica.pull)
        - 0.023
        - 0.028
      * - STROBEB driver and the 16 strobe PMOS (datapath.strobe)
        - 0.037
        - 0.044
        - WLEN's delayed copy (control.wlend)
        - 0.023
        - 0.028
      * - delay stages (control.d)
        - 0.036
        - 0.043
        - WLEN driver (control.wlen)
        - 0.021
        - 0.025

   The bitline restore is now the largest item of both the read and the
   write. A read bitline still reaches ground (1.1 mV), so the read pays
   its full restore; the two ways of ending the read wordline earlier
   (above) did not pay for their own lines. The mean of 1.898 pJ leaves
   0.102 pJ under the limit, of which 0.05 pJ is kept for the column
   periphery's wiring. The energy bench of the clean-clone CI run of commit
   334a7dc gave the same 1.898 pJ.

RBL's fall before the wordline
------------------------------

Once the precharge was off, RBL fell while IDLE fell, about half a
nanosecond before the wordline rose, so the replica started part of its
swing closer to the trip. The extracted array holds 1.27 fF between IDLE and
RBL, which run 1 um apart on Metal2 down the select strap. IDLE drives the
strap resets, so it cannot leave the strap. The replica's precharge now has
its own gate line PREBR, made in the control by a NOR of the precharge
buffer's input and IDLE, so the replica stays precharged until IDLE has
fallen and is released one gate later, still about half a nanosecond before
the wordline rises. The bitlines' precharge keeps PREB. The track bench now
prints RBL's level below VDD when the accessed wordline crosses half supply
(``rbl_droop_mv``). At the slow corner it was 33 mV at commit 400ca9d and
-6.7 mV at commit a43c0e7, where RBL sits slightly above VDD after the
rise of PREBR couples into it (``signoff sim ... track --corner slow
--samples 0`` on both commits; the figure of 400ca9d was read from its run
by the present measurement). At tt it was 7.1 mV at commit a43c0e7. The
split at the replica's trip rose with the later start, from 206 mV to
222 mV at slow.

Crossings
---------

The blocks' shortest benches were run at the crossings of the
specification's ranges with ``make crossings``, whose corners are the slow
corner (ss, 1.08 V, -40 C, worst passives), fast_low (ff, 1.08 V, 85 C, best
passives), slow_bcs (ss, 1.08 V, -40 C, best passives) and fast_wcs (ff,
1.32 V, 85 C, worst passives). Its first line was run at commit 65bf142,
whose sense amplifier and bitcell are those of the final design.

.. list-table::
   :header-rows: 1

   * - Bench, 50 samples
     - slow
     - fast_low
     - slow_bcs
     - fast_wcs
   * - offset sigma (limit 15 mV)
     - 7.00 mV
     - 8.27 mV
     - 7.00 mV
     - 9.22 mV
   * - read SNM, mean minus 3 sigma at 1.08 V (limit 60 mV)
     - 184 mV
     - 117 mV
     - 184 mV
     - 117 mV

Neither bench holds a kit passive, so the passive corner does not move them.
The second line of ``make crossings`` ran the track and standby benches at
fast_low, slow_bcs and fast_wcs (``signoff sim bench/crossings.toml track
standby --corner fast_low,slow_bcs,fast_wcs --samples 0``, on the design of
commit 72992d7). Every read of the track bench was correct and the ratio at
the trip met the 90 % row at all three:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Split at the trip, no step
     - Ratio at the trip
     - Split at SAE, smallest
     - Ratio at SAE
     - Trip to SAE
     - Standby
   * - fast_low
     - 307 mV
     - 97.3 %
     - 568 mV
     - 85.5 %
     - 200 ps
     - 0.716 uA
   * - slow_bcs
     - 283 mV
     - 95.5 %
     - 586 mV
     - 81.2 %
     - 390 ps
     - 0.010 uA
   * - fast_wcs
     - 348 mV
     - 98.8 %
     - 642 mV
     - 91.9 %
     - 138 ps
     - 0.851 uA

The first standby run at slow_bcs stopped with "timestep too small" on
VSUB during the supply ramp, the same stall that the mismatch samples of the
track bench met. The standby bench now gives VSUB the same 1 pF to ground as
the track bench, and the three standby figures above are from that bench
(run again with ``--corner fast_low,slow_bcs,fast_wcs``); the fast_low and
fast_wcs figures did not move. Standby stays under the 1 uA row at every
crossing, with 15 % of margin at fast_wcs.

At the five named corners the track bench gave the ratios at the trip and at
SAE below (``signoff sim`` at commit f408094), and standby at fast gave
0.852 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split at the trip, no step
     - Ratio at the trip
     - Split at SAE, smallest
     - Ratio at SAE
     - Trip to SAE
   * - tt
     - 316 mV
     - 98.1 %
     - 631 mV
     - 87.0 %
     - 203 ps
   * - slow
     - 275 mV
     - 96.0 %
     - 553 mV
     - 82.1 %
     - 405 ps
   * - fast
     - 358 mV
     - 99.2 %
     - 672 mV
     - 90.7 %
     - 132 ps
   * - sf
     - 282 mV
     - 97.1 %
     - 519 mV
     - 82.0 %
     - 281 ps
   * - fs
     - 301 mV
     - 96.9 %
     - 617 mV
     - 85.9 %
     - 278 ps

Mismatch of the read timing
---------------------------

The split at sense enable is smallest at sf, so the project row
split_mismatch runs the track bench there over 16 fixed-seed mismatch
samples and holds the smallest split over every sample and step case to
90 mV. In the clean-clone CI run of commit e9802c8 the samples gave 364 to
475 mV, the smallest in sample 9, and the ratio at the trip from 91.2 % to
96.6 %. The 16 runs took 26.3 core-minutes there, 1.6 to 1.8 CPU minutes
each. A run by hand before the second energy round (``signoff sim`` at sf,
between commits 44bb01e and 545ddfb) had given 387 to 470 mV.

The fault tracking_on_vss
-------------------------

The fault tracking_on_vss moves every tracking cell's pull-down source from
its row ground to VSS, which turns the replica into an edge replica that a
row-ground bounce does not slow. In ``signoff run --only faults`` at commit
250c7c6 the patched copy failed the row trip_tracking at every corner, with
74.3 % at tt and 60.8 % to 81.6 % over the corners, against the design's
96.0 % to 99.2 %. The clean reference run that the same command starts
holds the whole pattern and was stopped before it finished. The clean-clone
CI run of commit e9802c8 then ran the fault whole and passed it (faults, 1 of
1, 109 s): the patched copy failed trip_tracking.

Drawn array core
----------------

``scripts/draw_array.py`` draws the array core from the kit's nmos, pmos,
ptap1 and ntap1 PCells and writes ``build/gds/array.gds`` (``make layout``),
with the bitcell and the tracking cell alone beside it for their own checks.
The core is 98.90 um by 47.20 um. The bitcell is 3.60 um by 2.95 um, a half
cell mirrored about its centre, with its bitlines on Metal2, its wordline on
Metal3 and the cross-coupling on two Metal1 tracks between the NMOS and PMOS.
Odd rows are mirrored, so rows 2m and 2m+1 share the VDD rail and the NWell,
and rows 2m+1 and 2m+2 meet at their ground edges with two VSSR rails
0.2 um apart. No row is mirrored about its bitline contacts, so no bitline
contact is shared. The tracking cell keeps the bitcell's devices, poly and
contacts. Its pull-down and pull-up gate goes to a TEN line on Metal2, its
pull-up source is a Metal1 piece of its own, and the other half is three
dummies with every terminal on VSSR. The columns are, from the left: an edge
tap strap, bit columns 0 to 7, a tap strap, the eight tracking columns, the
select strap, bit columns 8 to 15 and a second edge strap. The straps hold
the substrate taps (VSUB only) and the n-well taps (VDD). In the select strap
each select NMOS is turned by 90 degrees with its drain on the VDD edge,
where the mirrored row's select shares it, and the strap reset NMOS sits
below it. A VDD line on Metal2 between neighbouring columns shields each
bitline from the next column's BLB.

The array's configuration, ``signoff/cuatracksram_array.toml``, runs the
kit's DRC, LVS through Magic and netgen, the extraction (capacitance only)
and the project row array_split_trip on ``bench/array_split.spice``: the
array with one precharge, sense amplifier and write driver a column, the
replica precharge and the detector, read at k = 4 with and without a
+100 mV step of the accessed row's ground. ``signoff run`` of that
configuration by hand (commit 26091f1 with the row added) passed DRC on the three cells in 12 s (zero
errors), LVS in 4 s (the array matches with 1952 devices and 77 ports, each
VSSR line a port of its own), the extraction in 4 s, and the row at every
corner: 244 mV at tt, 210 mV at slow, 275 mV at fast, 218 mV at sf and
229 mV at fs against its 150 mV bound, the replica's design point. On the
schematic with the estimated wire loads the same bench had given 279 to
370 mV. The models configuration now simulates the extracted array in every
whole-macro bench.

Extracted capacitance
   The extracted wire capacitance, read from the extracted netlist of the
   track run at tt, against the estimates that ``spice/array.spice`` held
   before the core was drawn:

   .. list-table::
      :header-rows: 1

      * - Net
        - Estimated
        - Extracted wire
      * - BL, BLB
        - 12.5 fF
        - 15.7 to 15.9 fF, with 16 access drains of 0.10 um2
      * - RBL
        - 12.5 fF
        - 12.4 fF, with 8 shared select drains of 0.285 um2
      * - TS (strap)
        - 5 fF
        - 8.0 fF, 1.4 fF of it to its wordline
      * - WL
        - 25 fF
        - 26.7 to 28.2 fF
      * - TEN
        - 12.5 fF
        - 23.1 fF
      * - IDLE
        - 12.5 fF
        - 9.9 fF
      * - VSSR
        - 25 fF
        - 27.1 to 43.0 fF

   The whole capacitance of RBL and of one bitline in the array alone was
   measured by hand with a 0.2 V/ns ramp on the node and every other port
   held (ngspice at tt, wordlines low, on the extracted netlist and on the
   schematic of commit e9802c8). RBL has 19.7 fF extracted against 21.0 fF
   on the schematic, and a bitline 18.5 fF against 14.7 fF, so C_RBL / C_BL
   fell from 1.43 to 1.06. The replica now reaches its trip earlier against
   the bitlines, and the split at the trip fell by about a quarter.

Figures that moved by more than 5 %
   Between the clean-clone CI runs of commit e9802c8 (schematic with the
   estimated wire loads) and commit 49aa8ee (extracted array), these
   figures moved by more than 5 %: the split at the replica's trip at tt
   from 316 mV to 234 mV, and over the corners from 275 to 360 mV to 206 to
   262 mV; the smallest split at sense enable from 517 mV to 402 mV (sf);
   the smallest mismatch sample's split at sense enable from 364 mV to
   289 mV; the splits of the ksel bench at the slow corner, at the trip from
   419, 275 and 205 mV to 295, 204 and 157 mV for k = 2, 4 and 8, and at
   sense enable from 883, 674 and 557 mV to 695, 537 and 453 mV; the
   array bench's split at the trip from 279 to 370 mV to 210 to 275 mV; the
   read energy from 2.568 pJ to 2.657 pJ and the write from 1.820 pJ to
   1.957 pJ (mean 2.194 to 2.307 pJ, 5.1 %); and the lowest read bitline
   voltage from -10 mV to 1.5 mV. The access time at the slow corner moved
   from 3.028 ns to 2.941 ns (2.9 %), the ratios at the trip by less than
   1.5 points and the standby current by 0.5 %.

Cost of the extracted array
   The track bench at tt (``signoff sim ... track --corner tt --samples 0
   -j 1``, one core) took 132 s with the extracted array and 119 s with the
   schematic, whose estimated wire loads were already removed, about 11 %
   more for each access cycle.

The extraction's dummy junction
   Magic gives one shorted dummy of each row's tracking cells the whole
   Metal1 area of that row's VSSR net as its source junction: about 49 um2
   and 429 um of junction on each VSSR line in the extracted array, against
   about 5 um2 for its real devices. It adds a junction of some tens of fF
   from VSSR to VSUB, which the row-ground source's 20 ohm charges in about
   a picosecond. It stands in the pending list as a tool item.

Cell nodes in the benches
   The first whole-macro run on the extracted array failed with "IC on
   non-existent node" for every cell, because the flat extracted array names
   a cell's node xb0_0_q where the schematic has xb0_0.q, and signoff does
   not rename probes below the top level of a deck. The generator now writes
   the extracted names, so a whole-macro bench run with ``--schematic`` no
   longer finds its initial conditions.

Layout failures met while drawing
   The kit's DRC stopped the first drafts on these rules, each fixed as
   stated: an ntap1 of 1 um by 0.3 um drew its nBuLay only 0.78 um tall
   (NBL.a), so it is 1 um by 0.6 um and kept 1 um from unrelated N+ active
   (NBL.e); a ptap1 of 0.3 um by 0.3 um was under the least active and pSD
   areas (Act.d, pSD.k), so it is 0.7 um by 0.3 um; the pSD boxes of
   mirrored pull-ups ended 0.17 um apart across the VDD edge (pSD.b), so one
   pSD band covers both; a Via1 at the end of a Metal1 stub lacked its
   end-cap (V1.c1); and the tracking block's NWell was tied only from a
   strap more than 20 um away (LU.a), so the select strap has an ntap at its
   start. With the columns 0.29 um apart, 8.3 fF of a bitline's 13.4 fF of
   wire went to the next column's BLB. The VDD shield on Metal2 cut that to
   0.35 fF for 0.36 um more column pitch, and the strap TS moved 1 um from
   its wordline, which cut their coupling from 4.2 fF to 1.4 fF.

Faults on the drawn core
   layout_slip leaves out the via that joins each select gate to its
   wordline, and the array's LVS fails on it. tracking_on_vss now patches the
   array script as well as the schematic: each tracking cell's pull-down
   source leaves the VSSR rail and climbs to a VSS line on Metal4. The
   array's LVS still matches, and the patched copy is not DRC-clean (Metal2
   and Metal3 spacing and area at the new via stack). In a copy patched by
   hand, the track bench on the extracted array gave a ratio at the trip of
   74.8 % at tt and 61.8 % at slow (``signoff sim`` at commit 4194f6b),
   against the 90 % row.

Real-number model
-----------------

``model/cuatracksram.sv`` holds ``sram16x16`` and ``cuatracksram`` (see the
model's guide). The model bench (``scripts/model_bench.py``) measures its
parameters from block decks and one two-read deck on the extracted array at
the corner it is given, then runs the model in Icarus. At tt, through
``signoff sim`` on the model's branch commit d15033b, the model's access
time was 1.776 ns against 1.780 ns for the transistors, an error of 0.27 %,
and the tracking strength from kdecode driving one row of tracking cells was
4.00, 2.00, 8.00 and 8.00 at KSEL 00, 01, 10 and 11. The bench took 2 min
19 s of CPU. The model's splits were then 23 to 38 % above the
transistors', because it started the bitline discharge at the full cell
current when the wordline crossed half supply. At commit a886742 the bench
also measures the cell's discharge lag behind the wordline and its current
droop as the bitline falls, the write time, the ready time and the smallest
split that the sense amplifiers resolve, and the split errors fell to 3.6 %
at the trip and 4.9 % at SAE at tt (5.2 % and 2.2 % at slow), with the access
error at 0.05 % (0.20 % at slow). The project row model_split holds the error
at SAE. The fault ksel_slip swaps the polarity of KSEL1 in kdecode's
outer columns, so KSEL = 00 enables eight cells. In a patched copy the bench
gave k = 8.00 at KSEL = 00, which fails model_k_nominal.

Failures met while building the model:

Replica time four times too short
   The first cut took the tracking current from one tracking cell with its
   strap held at VDD, which gave 41 ps from the wordline to the trip against
   the transistors' 159 ps and a 9.7 % access error. A replica deck with
   kdecode at KSEL = 00 on the extracted array now measures the wordline to
   trip time, and the model takes the current that each cell delivers to
   RBL, C_RBL (VDD - V_trip) / (k t_rep). That is about a quarter of the
   cell's own 53.8 uA, because the select works as a source follower.

Icarus limits
   ``sequence``, ``strong`` and ``weak`` are SystemVerilog keywords and were
   renamed, and so was an argument named ``time``. ``$value$plusargs``
   cannot write an element of a real array, so the strengths are scalar
   reals. The model's testbench waited on a change of Q in a read that
   leaves Q unchanged and hung; it now takes the time of Q's last change
   within the cycle.

Cell lag lost between time points
   The first cut of the cell's discharge lag mapped the wordline to the cell
   current only at the replica run's own time points, about 40 ps apart
   across the wordline's rise, and a unit test with a known 50 ps lag gave
   0 ps. The lag is now integrated on a fine grid between those points, which
   moved it from 35.4 to 37.8 ps at tt.

Unconnected supplies in the self-test testbench
   The self-test testbench first ran the engine around a behavioural
   stand-in. Switched to the model, it left the model's real supply inputs
   unconnected, so VDD read 0 and the replica timed nothing, while every
   check still passed. The testbench now ties VDD to 1.2 V and VSS and VSUB
   to 0 V.

Replica at every KSEL code
   The model's replica time C_RBL (VDD - V_trip) / (k I_track), with
   I_track fitted to the replica run at k = 4, did not follow k. At tt its
   split at the trip was 574 mV at k = 2 and 92 mV at k = 8, against 369 and
   183 mV in the transistors, 56 % and 50 % off (the old model run in Icarus
   with the tt parameters of the bench run of commit dca2f92, against the
   transistor reads of the model bench at commit b2f1c8d). The select works
   as a source follower, and the strap settles at about 0.30, 0.21 and
   0.13 V at k = 2, 4 and 8, so the replica current grows far more slowly
   than k. The old C_RBL (14.9 fF) had also counted the charge that the held
   RBL source took back while the wordline rose. RBL in a read sees about
   25 fF, and the fitted I_track had absorbed the difference. The model now
   solves the strap level where k I_t(V_TS) equals I_sel(V_TS, V_RBL), from
   tables of one tracking cell and of the array's select device, and
   integrates RBL's fall. Each code has its own start lag from a replica row
   on a slow wordline ramp, the detector's delay grows with RBL's fall time,
   and C_RBL comes from a dip of RBL to the trip while idle. The bench reads
   the whole macro at KSEL = 01 and 10 as well, and six project rows hold
   the split errors at the trip and at SAE at each code to 15 % at tt. With
   this, one attempt, the errors were at most 5.0 % at tt (commit b2f1c8d)
   and 4.4 % at slow (commit fcd6886). The two added reads took the bench
   from 2.3 to 2.8 minutes of wall time at tt. With ksel_slip applied to a
   copy, model_k_nominal still failed (k = 7.99).

   Once the replica's precharge had its own line PREBR, the load deck still
   renamed a port PREB on that instance, which it no longer had, so RBL's
   load was read with its precharge on the control's line. The block decks
   now fail when a rename names a node that the instance lacks. On the
   final design the errors are at most 3.6 % at tt (clean-clone CI run of
   commit 7d2f425) and 3.8 % at slow (``signoff sim`` on the same commit);
   the model guide, Results, gives the table.

   The model bench's reads give 393, 250 and 179 mV at the trip at slow for
   k = 2, 4 and 8 (``signoff sim`` at commit 7d2f425), where the ksel bench
   gives 325, 221 and 167 mV (CI run of the same commit). The two benches
   read different words, from different histories: the model bench reads
   word 15 once after power-up, and the ksel bench reads word 9 after writes
   of the same word. The cause of the 17 % difference at k = 2 was not
   looked for. The datasheet gives both and names each.

ksel_slip stopped the model bench
   In the clean-clone CI run of commit 7d2f425 the fault ksel_slip was not
   caught: under it KSEL = 00 turns on eight tracking cells, the replica
   deck's trip came with the cell at 87 % of its current, and the cell lag
   refused any trip before 90 %, so the bench stopped before it printed k.
   The halved wordline header had slowed the wordline's last tenth. A k = 8
   replica trips this way in the design too, and the lag, an equal-charge
   step, holds at any point of the rise, so it now needs three quarters of
   the cell's current. ``signoff run --only faults`` then caught ksel_slip
   with k = 7.99 at KSEL = 00 (``signoff sim`` of the model bench on a
   patched copy of commit 334a7dc, and the CI run of that commit).

March C- engine and its flow
----------------------------

``rtl/cuatracksram_bist.sv`` runs March C- (up w0; up r0 w1; up r1 w0; down
r0 w1; down r1 w0; down r0) on a solid or checkerboard background and
reports done, pass or fail, the first failing address and element. The
testbench ``bench/bist_tb.sv`` checks every access against its own reference
sequence, corrupts the data pins to force a stuck bit and, one run for each
element, a single flipped bit that must be reported at its address, and a
reset test fails on any unknown output after reset. ``scripts/flow.py`` runs
the kit's stock OpenROAD flow with the slow and fast corners and a 5 %
derate. Through ``signoff sim`` on the engine's branch commit 3d299b6 the
flow routed 240 cells in 3453 um2 with no violation, with 2.958 ns of
worst setup slack (slow) and 0.108 ns of worst hold slack (fast) at a 10 ns
clock, in 82 s of wall time on 2 threads. The fault march_slip drops the
read of the fourth element, and the testbench around the model then counts
28 failures.

The engine's flow holds the macro pins to the macro's set-up and hold, the
largest of the slow and fast figures of ``make timing`` (0.11 ns and 0 ns at
commit 5e1248e). The set-up fits inside the 2 ns output budget that the
constraints already gave, and the hold equals the zero minimum delay that they
gave, so the routed engine kept its slacks (``make flow`` by hand at commit
aa9fb40 with the new constraints: 2.958 ns of setup slack at slow and
0.108 ns of hold slack at fast). The March C- testbench passes the engine's
outputs to the model 154 ps after each edge, the kit flip-flop's shortest
typical clock-to-output, because the model's hold window would turn a
zero-delay RTL register into unknown accesses wherever its hold is positive.

Failures met while building the engine:

Slack by corner
   ``sta::worst_slack_corner`` does not exist in this OpenROAD, which works
   in scenes. The report takes ``sta::worst_slack -corner NAME -max`` and
   ``-min`` instead.

Unknowns before reset
   The testbench's pin monitor reported an unknown EN at the first edge,
   because reset started released with the registers still unknown. The
   testbench now starts with reset asserted, and the monitor's access count
   is cleared during a reset in the middle of a run.

64-column variant
-----------------

The variant ``sram16x64`` is simulated as its critical row, the accessed row
with all 64 cells on its wordline and its own ground line. You can rebuild
it with ``make generated`` (``scripts/make_variant.py``) and run it with
``signoff sim signoff/cuatracksram.toml variant --corner slow``. Every
figure below comes from the schematics of the blocks, not from the drawn
array.

.. list-table::
   :header-rows: 1

   * - Part
     - Netlist
     - Content
   * - row
     - ``spice/sram16x64_segment.spice`` (x8), ``spice/sram16x64_track.spice``
     - eight columns each, and the tracking block mid-row with its eight
       tracking cells, select and strap reset, on wordline and row-ground
       rails with one node a cell
   * - wordline driver
     - ``spice/wldriver64.spice``
     - a taper of three stages (output 20/6 um) for about 150 fF, behind a
       64 um header
   * - detector
     - ``spice/detector64.spice``
     - the 16-column trip inverter, so RBL keeps its load and trip point,
       with the SAE gate and driver sized for 64 sense amplifiers
   * - full columns
     - in the bench
     - columns 0, 31, 32 and 63 (both ends and both neighbours of the
       tracking block) with 15 idle cells, precharge, sense amplifier and
       write driver
   * - other columns
     - in the bench
     - the accessed cell, precharge and write driver, with 8 fF lumped for
       the idle cells' drains and the sense amplifier's isolation

The rails are wire estimates from the drawn 16-column core: Metal3 0.30 um
wide for the wordline, Metal1 0.28 um wide for the row ground, 3.6 um a
cell, at the worst-case sheet resistance of the extraction deck (103 and
135 mohm/sq). The row ground then has 131 ohm end to end, and both rails are
fed from the decoder edge. The lumped load was set by matching column 1 to
the full column 0 at the trip (326.5 against 330.9 mV at slow); with 4 fF
column 1 read 386 mV.

The bench reads the checkerboard with no step and under each of the four
steps, writes the inverse through the write drivers, and reads it the same
way. The steps land near the wordline's rise. ``scripts/measure.py row``
prints the figures, with ``wordline_to_data_ns`` taken from the wordline
driver's input edge to the slowest full column's sense-amplifier output,
because the critical row has no clock or output latch. At the slow corner
(one run, 50 s of one core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
   * - wordline to data, worst (+row)
     - 1.474 ns
   * - smallest split at SAE (+row)
     - 428 mV
   * - smallest split at the trip, no step
     - 217 mV
   * - smallest split at the trip under a step (-sub)
     - 197 mV
   * - tracking ratio at the trip
     - 95.6 %
   * - tracking ratio at SAE
     - 89.3 %
   * - trip to SAE, worst (+row)
     - 519 ps
   * - rise of the row's own ground in a read, far end and tracking block
     - 101 mV and 80 mV
   * - sense-amplifier outputs read wrong
     - 0

The row keeps eight tracking cells and k = 4. Its 64 cells raise their own
ground line by 101 mV at the far end and by 80 mV under the tracking block,
and the tracking cells slow with that bounce, so the ratio at the trip stays
at 95.6 % under the row-ground steps. Sixteen cells would not follow the far
end any better, and at the same k they would only add load to the strap.
The bitline and RBL are as long as in the 16-column macro, so the replica's
design point does not move. The longer wordline costs little, because its
Metal3 rail has 93 ohm: the far end crosses half supply 5 ps after the
driver's output, which itself follows the driver's input by 180 ps.

The far column still gets the least split: 224 mV at the trip against
331 mV at column 0 in the first read, because the row ground rises along
the line. A wider or strapped row ground, or a second feed at the far
edge, would remove most of that difference, and the variant has neither
yet. The split at SAE is large (428 mV or more), because the detector's
delay at slow (376 to 519 ps from the trip) is longer than the bitlines
need.

A first bench put the whole row in one subcircuit with 142 ports. Every
cell of the row then read a split of a few mV, because ngspice gave the
row's VDD port (the 141st node of the call) the name ``{vdd}`` inside the
subcircuit, which left every cell of the row without a supply. This is the
same fault as the datapath's supply past the 99th node. It appears only
with more than one parameter in the deck, as with signoff's. The row is
now cut into 8-column segments of 22 ports each.

With a 1.6 ns wordline window and the 16-column detector on the whole SAE
load, the reads under +100 mV on the row ground fired SAE 1.53 ns after
the access start, and the full columns' outputs had not resolved when they
were sampled. The window is now 2.0 ns, and ``detector64`` cut the trip to
SAE at +row from 565 ps to 519 ps.

The variant's generator first kept its own copies of the benches' stimulus
constants and PWL writer, and its substrate capacitance stayed at 1 pF after
the other benches moved to 2 pF. It now takes them from
``scripts/make_benches.py``. At the slow corner (``signoff sim`` by hand
after the change) the figures moved by under 0.3 mV and 0.2 points: 428 mV
at sense enable, 216 mV at the trip and a trip ratio of 95.7 %.

Datasheet plots
---------------

``scripts/plot_datasheet.py`` draws the datasheet's three plots from the
sign-off run folders. In the first CI run that drew them (commit 08fcefd)
the legend of the corner plot sat at the right middle and hid the value
labels of the sf and fs bars. The axes now leave a quarter of head room
above the limit and the tallest bar, and the legend sits there. The plot in
the datasheet was redrawn by the changed script from that run's folders.

Fault builds racing in the kit's PCell library
----------------------------------------------

In the clean-clone CI run of commit a12eaaf the build of the fault
tracking_on_vss (``make layout`` on its patched copy) stopped with
``FileNotFoundError: /tmp/via_stack_code_pre.py``, and the sign-off ended in
SIGNOFF FAIL because a fault that does not build is no catch. The kit's PCell
library writes each preprocessed module to that fixed name in the temporary
directory, loads it and removes it. The faults tracking_on_vss and ksel_slip
both redraw the core, and when their two KLayout runs started together one
removed the other's file. The Makefile now gives every KLayout run its own
temporary directory (``TMPDIR=$(mktemp -d)``). Nine runs of three ``make
layout`` at once, without the change, did not show the race, so it depends
on the load. After the change, six runs of three at once all built. A run of
``signoff run --only faults`` first reran the clean specification at two
jobs and was stopped by a 20-minute limit: it caught ksel_slip
(k = 8.0 at KSEL = 00) and march_slip (28 bench failures), and had not
reached tracking_on_vss, which the next whole CI run builds and runs.

Changes from the plan
---------------------

The blocks follow the plan's table with these differences.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Reason
   * - writedriver
     - takes DB beside D
     - the block has no PMOS to make the complement, and the data latch has it
   * - array
     - has a VSS port, which reaches no device and is kept on a labelled
       piece of Metal1 in the drawn core
     - the estimated wire loads went to VSS, not to the substrate, and the
       fault tracking_on_vss moves the tracking cells' sources onto it
   * - control
     - has the output LOPEN, the input latch enable
     - the plan left the latch enable without a pin
   * - datapath
     - starts its port list with VDD, VSS and VSUB
     - ngspice misreads a supply past the 99th node of a call
   * - rowdec
     - gates WLEN in the A3 A2 predecoder and supplies the wordline drivers
       through one header PMOS
     - WLEN sees four gates instead of sixteen, and the header cuts the
       drivers' standby leakage from 108 nA to 44 nA
   * - testbenches
     - step the substrate through 20 ohm, the same as a row ground
     - see the substrate note above
   * - testbenches
     - run the pattern with a 10 ns clock below 1.08 V
     - see the note on the pattern at 0.96 V
   * - testbenches
     - run the 0.96 V pattern as four quarters, each from the data that the
       quarter before leaves, and solve every whole-macro bench with KLU
     - see the note on the time-out in sign-off
   * - array
     - resets each tracking strap to its row ground through an NMOS gated by
       IDLE, in place of a PMOS precharge to VDD, and takes IDLE in place of
       PREB
     - see the replica design point
   * - kdecode
     - lifts an unselected TEN line to VDD minus a threshold in idle, and
       holds a selected one at VDD with a static PMOS
     - see the energy notes
   * - control
     - ends the write pulse at the delayed DET, with the wordline
     - the pulse fought the precharge
   * - testbenches
     - every whole-macro bench holds VSUB with 1 pF beside its 20 ohm, and
       the ksel bench changes KSEL only across an idle cycle
     - see the note on mismatch samples, and KSEL is a static pin

Simulation cost
---------------

The whole macro holds about 2,600 MOS devices. A half of the pattern runs 48
accesses of 6 ns after a 16 ns calibration run and a 10 ns power-up. The
table gives the CPU time of every ngspice process of the clean-clone CI run
of commit e9802c8, read from the process table every 10 s, so each figure is
short by up to 10 s and runs shorter than that (offset and snm samples) are
mostly missed. A half of the pattern took 10.6 to 13.1 CPU minutes, about
14 s of one core per access cycle, against 19 to 21 minutes in the sign-off
of commit 3f9f1e3. That run shared its cores with more read and pattern
runs at once, and the cause of the difference was not separated.

.. list-table::
   :header-rows: 1

   * - Runs in that CI run
     - Count
     - Core-minutes
     - Longest, CPU minutes
   * - pattern, five corners, as halves
     - 10
     - 117.6
     - 13.1 (fast)
   * - pattern at 0.96 V, as quarters with a 10 ns clock
     - 4
     - 28.8
     - 7.3
   * - read
     - 7
     - 36.9
     - 6.2 (fast)
   * - track, five corners, and the fault tracking_on_vss at five
     - 10
     - 15.5
     - 1.7
   * - track, 16 mismatch samples at sf
     - 16
     - 26.3
     - 1.8
   * - ksel at slow and sf, cycle, energy, standby
     - 5
     - 11.0
     - 3.4 (ksel at sf)

The first CI run on the extracted array (commit 49aa8ee, read the same way)
took 44 minutes and 293 whole-macro core-minutes: the pattern 143.9 at five
corners and 37.8 at 0.96 V, the read 42.8, the track bench 10.8 and its 16
mismatch samples 34.3, the fault's five track runs 8.8, and ksel, cycle,
energy and standby 14.2. A half of the pattern took 13.1 to 16.3 CPU
minutes, about 22 % more than on the schematic. The array's own
configuration added about a minute.

In the run of commit e9802c8 the whole-macro runs add up to 236 core-minutes against the plan's 200, and
the whole CI run took 36 minutes against the specification's aim of 30.
signoff runs every corner's pattern at once beside the read runs, so the
pattern at the slow corner sets most of the wall time. The pattern alone
takes 146 core-minutes, because each word's checkerboard and inverse must
each be read under both polarities of one kind of step: 96 accesses at five
corners and at 0.96 V. The plan's 64-access fallback would read each value
under one polarity only, so CI keeps the 96 accesses and the miss
stands in the pending list.

The CI run of commit 08fcefd, with the model, the self-test engine, its
flow and the 64-column variant added, took 52 minutes alone on the 8 cores:
44 minutes in the macro's benches, 7 in its three faults (426 s, one
ngspice run at a time) and under a minute in the array's configuration.
Core-minutes were not summed for that run.

The energy work added two kinds of whole-macro run, each counted before it
entered CI. The ksel bench reads k = 2 three more times (after a read, and
twice after idle) at slow and sf, which the bench's cycle cost of about
14 core-seconds a cycle puts at 1.4 core-minutes. The model
bench reads the whole macro at KSEL = 01 and 10 as well, two short reads
that took the bench from 2.3 to 2.8 minutes of wall time at tt. In the
clean-clone CI run of commit 334a7dc (CPU time of every ngspice process,
read from the process table every 10 s as above) the ksel bench took
10.9 core-minutes at its two corners and the model bench 3.6, and the
whole run took 52 minutes, 45 of them in the macro's benches and 6 in its
faults, with 316 ngspice core-minutes in all. Another job shared the
machine's cores during that run.

The registered bench added three whole-macro runs of 13 cycles each, with
23 kit cells on the inputs and the clock. Through ``signoff sim`` on a
shared machine they took 468 to 549 s of one core each (about 25
core-minutes at three corners), which was counted before the bench entered
CI. The clean-clone CI run of commit 54cd8d5 then took 82 minutes: 70 in the
macro's benches, 10 in its three faults and under two in the array's
configuration. Core-minutes were not summed for that run, so the rise of
30 minutes over the run of commit 334a7dc is not split by bench here. The
sign-off started the registered runs late, beside the mismatch samples of
the track bench, and the faults ran only after them.
