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
     - has a VSS port
     - the estimated wire loads go to VSS, not to the substrate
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

Simulation cost
---------------

The whole macro holds about 2,600 MOS devices. A half of the pattern runs 48
accesses of 6 ns after a 16 ns calibration run and a 10 ns power-up. In the
sign-off of commit 3f9f1e3 in CI a half used 19.2 to 19.6 CPU minutes at tt
and 18.3 at the slow corner, so an access cycle costs about 24 s of one core
at tt and 23 s at the slow corner on a machine that runs a simulation on every
core. The figures were taken by reading the CPU time of every ngspice process
of that run every 15 s, so each is short by up to 15 s.

.. list-table::
   :header-rows: 1

   * - Runs in that sign-off
     - Count
     - Core-minutes
     - Longest, CPU minutes
   * - pattern, five corners, as halves
     - 10
     - 192
     - 21.4 (fast)
   * - pattern at 0.96 V, as quarters with a 10 ns clock
     - 4
     - 53
     - 13.3
   * - read
     - 7
     - 60
     - 9.9
   * - track
     - 5
     - 14
     - 2.8
   * - cycle, ksel, energy, standby
     - 4
     - 14
     - 6.1

The whole-macro runs add up to 332 core-minutes against the plan's 200, and
CI took 48 minutes against the specification's aim of 30. signoff runs every
corner's pattern at once beside the read runs, so a half took 30 to 33
minutes of wall time there against its 18 to 21 CPU minutes. The pattern
alone takes 245 core-minutes, because each word's checkerboard and inverse
must each be read under both polarities of one kind of step: 96 accesses at
five corners and at 0.96 V. The plan's 64-access fallback would read each
value under one polarity only, so CI keeps the 96 accesses and the miss
stands in the pending list.
