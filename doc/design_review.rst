Design review
=============

The plan of cuatracksram was reviewed twice before and during the first
transistor-level work, by reading the plan against the specification. Each
finding below names the failing case, its severity, the fix as built, and the
testbench or run that covers it. Findings R1 to R11 come from the first review,
C1 to C4 from the second, L1 to L6 from the review of the first working macro,
V1 to V5 from the review of the revised plan, M1 to M6 from the review of the
macro as built, P1 to P5 from the review of the plan beyond the
specification and I1 from the registered interface. A status of *open* means that the covering run exists
but does not yet show the fix, and the reason is given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - R1
     - The split formula left out the detector delay, so a tracking slip could
       hide behind the extra split.
     - high
     - The read bench prints the split of every step case and the tracking
       ratio, and the track bench holds the ratio to a 90 % project goal.
     - read, track; faults tracking_on_vss and ksel_slip
     - partly built: the project row trip_tracking holds the ratio at the
       replica's trip (96.0 to 99.2 % over the five corners, signoff sim by
       hand at f408094, 96.0 to 98.6 % in the clean-clone CI of commit
       e9802c8) and the fault tracking_on_vss fails it; the ratio at
       SAE stays under its goal (L3), and ksel_slip is not built yet
   * - R2
     - SAE fired in writes and fell while the output latch was still open.
     - high
     - The detector gates SAE with RD. LATCH opens only in a read, from DET
       until the second delayed DET, and closes before SAE falls.
     - energy (read and write apart), pattern (Q checked after every access)
     - shown at every corner
   * - R3
     - The pattern's writes were never stepped.
     - medium
     - Every access of the pattern, writes included, runs under one of the four
       step conditions.
     - pattern
     - built
   * - R4
     - The offset budget gave the whole target to the input pair.
     - medium
     - Input pair of 0.6 um2 at L = 0.4 um, load pair and isolation budgeted
       beside it, and the tail fired two gate delays after the isolation.
     - offset, 50 samples
     - shown at tt
   * - R5
     - The select device works as a source follower, so the tracking cells see
       a smaller drain voltage than a read cell.
     - medium
     - The select is 0.75 um, where the replica delay is least. A select with a
       small overdrive would need 6 to 10 um and would break R9.
     - read (split of each step case at every corner)
     - open: the overdrive is about 0.5 V; with the strap reset to the row
       ground (L2) the select conducts from the wordline's rise, and the split
       at the trip is 316 mV at tt (L2)
   * - R6
     - The simulation cost was under-estimated.
     - medium
     - Shorted dummy halves are left out of the trackcell, the whole-macro
       benches save only what they measure, and the cost per cycle is recorded.
     - design notes, CI wall time
     - recorded: 236 whole-macro core-minutes against 200 and 36 minutes of
       CI (clean-clone CI of commit e9802c8), in the pending list
   * - R7
     - An inactive tracking cell's inner node floated between accesses.
     - medium
     - kdecode drives every TEN high while IDLE is high.
     - read (a read after an idle cycle and a read of the same row right after
       it)
     - built
   * - R8
     - A step landed at the clock edge had settled before the wordline rose.
     - medium
     - The read bench lands each step at the clock edge, at the wordline's rise
       and at the detector's trip, measured at the same corner before the run.
     - read
     - built
   * - R9
     - RBL carries 16 select drains, so C_RBL / C_BL was far above 1.3.
     - high
     - Rows share select drains in pairs, the selects carry explicit junction
       areas, and RBL carries one precharge block and no other dummy.
     - read (split at tt, k = 2 and k = 8)
     - open: on the extracted array C_RBL / C_BL is 1.06 in the array alone
       (1.43 on the schematic with its estimated loads), and the split at the
       replica's trip is 234 mV at tt against the 100 to 200 mV goal (L2)
   * - R10
     - The faults reran whole-macro benches at every corner.
     - medium
     - The faults are to aim at the short track bench and the model, and CI's
       whole-macro runs are counted.
     - design notes
     - built for tracking_on_vss, which runs the track bench alone (109 s in
       the clean-clone CI of commit e9802c8); ksel_slip, layout_slip and
       march_slip are not built yet
   * - R11
     - The offset budget used the area term alone.
     - medium
     - Input pair at L = 0.4 um, and every device of the sense amplifier counted
       with the kit's full mismatch model.
     - offset, 50 samples; contributors in the design notes
     - shown at tt

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - C1
     - The planned pattern read each word's checkerboard under two positive
       steps and its inverse under two negative ones, so a bit that fails only
       under one polarity for one value passed.
     - high
     - Each word's checkerboard is read under both polarities of one kind of
       step and its inverse under both polarities of the other kind, and the
       two writes of a word are stepped with opposite polarities. CI runs all
       96 accesses at every corner and does not fall back to 64.
     - pattern; a unit test of the generated access list
     - fixed
   * - C2
     - A new access could start before RBL had recovered, so a stale DET fired
       SAE at once.
     - high
     - The busy latch stays in reset while the second delayed DET is high, and the
       input latches and the clock edge are armed only once it has fallen. A
       clock edge that arrives earlier is ignored.
     - cycle (back-to-back reads and writes at the minimum period, slow corner)
     - fixed
   * - C3
     - A write could overwrite Q through the sense amplifier's isolation.
     - medium
     - LATCH opens only in a read, from DET until the second delayed DET, and
       stays low in writes and idle.
     - pattern (Q is checked after every write against the last word read)
     - fixed
   * - C4
     - No bench ran k = 2 or k = 8, and eight tracking cells shorten the write
       pulse.
     - medium
     - The write extension is one delay stage after DET, sized so that a write
       at k = 8 completes at the slow corner.
     - ksel (writes and reads of both values at KSEL 01, 10 and 11, slow corner)
     - fixed

Review of the first working macro
---------------------------------

The first whole macro in transistors was read again as a design review, with
copies of the track deck that saved the replica bitline, the detector's inner
node, SAE, a tracking strap and two bitline pairs. Findings L1 to L6 come from
that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - L1
     - Every read discharged the accessed bitlines to ground, because the read
       wordline fell 0.56 ns after DET.
     - high
     - None kept. A kill from the detector's trip and RD was built into the A3 A2 predecoder and, in a second version, into every row gate, three stages after the trip. At the replica's present design point the low bitline is already below 0.5 V at SAE, so the wordline fell too late to save energy, and the kill line cost more than the bitline saved (design notes, read wordline and detector).
     - energy (read, write and the lowest read bitline voltage), ksel and
       cycle at the slow corner
     - open: tried twice and dropped, because energy rose from 2.17 pJ to 2.25 and 2.28 pJ. It needs the faster replica of L2
   * - L2
     - The replica reached its trip when the bitlines had split by 395 mV at
       k = 4 and tt, 2.6 times the specification's roughly 150 mV.
     - high
     - Each tracking strap is reset to its row ground in idle through an NMOS gated by IDLE, in place of a precharge to VDD, so the select conducts as soon as the wordline rises. The split at the trip fell from 395 mV to 316 mV at tt. A wider select and a smaller trip inverter were tried and dropped (design notes, replica design point).
     - track (split at the trip at every corner, with a goal of 100 to
       200 mV at tt), read, ksel (split at the trip for each k)
     - open: 316 mV at tt after three recorded attempts, above the 100 to 200 mV goal, which stays in the pending list
   * - L3
     - The detector took 186 ps from the trip to SAE through a NAND with RD, as
       long as the replica itself, and that delay does not track a bounce.
     - medium
     - None kept. An inverter with RD moved into a header of the SAE driver gave 166 to 193 ps from the trip to SAE against 178 to 204 ps, and raised the read energy together with the wordline kill. The track bench prints the time from the trip to SAE.
     - track (time from the trip to SAE, and the tracking ratios at the trip
       and at SAE)
     - open: tried and dropped with L1. The ratio at SAE stays under its goal, in the pending list
   * - L4
     - The technique's own figure, the tracking ratio at the replica's trip,
       was printed nowhere, so the fault tracking_on_vss had no passing row
       to fail.
     - medium
     - The track bench prints the split at the trip with no step and under
       each row-ground step polarity, and their smallest ratio. The project
       row trip_tracking holds that ratio at 90 % or more at every corner.
     - track; fault tracking_on_vss
     - built: 96.0 to 99.2 % over the five corners (signoff sim by hand at f408094); the fault's patched copy failed the row at every corner, 60.8 to 81.6 % (design notes); signoff caught the fault in the clean-clone CI of commit e9802c8
   * - L5
     - The extracted array will raise the cost of every whole-macro run.
     - medium
     - The cost per cycle of the extracted array was measured on the
       track bench before it entered the models configuration.
     - design notes (cost table), CI wall time
     - measured: the track bench at tt took 132 s on the extracted array
       against 119 s on the schematic (design notes, cost of the extracted
       array); the CI cost table is taken after the layout
   * - L6
     - No block had been run at the crossings of the specification's ranges,
       and the replica path had no mismatch run.
     - medium
     - The offset, snm, track and standby benches were run once at the
       crossings (make crossings), and the project row split_mismatch holds the
       split at sense enable over 16 fixed-seed mismatch samples of the track
       bench at sf to 90 mV.
     - make crossings (figures in the design notes); split_mismatch
     - run: offset and snm at every crossing, track and standby at the five corners and at fast_low, slow_bcs and fast_wcs (ratio at the trip 95.5 % or more, standby 0.851 uA or less), 16 mismatch samples at sf in split_mismatch (smallest split 364 mV in the clean-clone CI of commit e9802c8)

Review of the revised plan
--------------------------

One more review read the revised plan and the work that follows it. Findings
V1 to V5 come from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - V1
     - Ending the read wordline early leaves the mean energy near 2.3 pJ, above
       the 2 pJ limit.
     - high
     - Two rounds of cuts by block: narrower drivers on LATCH, WPULSE and the delay stages, a write pulse that ends with the wordline instead of fighting the precharge, a half-swing idle reset of the unselected TEN lines, a narrower output latch and narrower write drivers. The mean fell from 2.48 pJ to 2.17 pJ. The read wordline kill (L1) was a third attempt and raised it.
     - energy; the split by block in the design notes
     - open: 2.194 pJ in the clean-clone CI of commit e9802c8 (2.174 pJ by hand at f408094) after three recorded attempts, in the pending list
   * - V2
     - A drawn array that let mirrored rows share one row ground would halve
       every row-ground step on the extracted array.
     - high
     - One row ground for each row, two rails where mirrored rows meet, and
       bitline contacts shared only within a column.
     - the analog configuration's LVS against separate VSSR ports
     - built: the array's LVS matches with each of the 16 VSSR lines a port
       of its own, and rows that meet at their ground edges keep two rails
       0.2 um apart
   * - V3
     - A shorter detector and the 150 mV design point do not make k = 8 a
       sharp screen, because the detector's share of the split stays.
     - medium
     - The ksel bench prints the split at sense enable for each k at the slow
       corner, so the datasheet can state what k = 8 removes.
     - ksel (split_k2_mv, split_k4_mv, split_k8_mv at the slow corner)
     - built
   * - V4
     - A fault that patches the drawing script would leave the old GDS in
       place, so LVS would still match.
     - medium
     - Every fault that touches the drawing script rebuilds the layout
       (build = "make layout").
     - faults layout_slip and tracking_on_vss
     - built: both patch the array script with build = "make layout";
       layout_slip fails the array's LVS, and tracking_on_vss keeps LVS
       matching and fails trip_tracking on the extracted array (74.8 % at
       tt, 61.8 % at slow, by hand at commit 4194f6b)
   * - V5
     - A write pulse trimmed at the slow corner would be short at sf.
     - medium
     - The write's wordline pulse is unchanged. The write driver's pulse now ends at the delayed DET with the wordline, instead of overlapping the precharge, so the ksel bench also runs at sf.
     - ksel
     - ksel at slow and sf gave 0 errors (clean-clone CI of commit e9802c8)

Review of the macro as built
----------------------------

The whole specification stood at this review, with energy its one open row.
It read the netlists, a read and a write of row 5 at the slow corner on the
extracted array with the control's nodes saved, and the model at each KSEL
code. Findings M1 to M6 come from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - M1
     - Energy was 2.307 pJ at tt on the extracted array, and a read (2.657 pJ)
       cost more than a write (1.958 pJ).
     - high
     - An account of every line inside each block (make energy-split), then
       static TEN lines, an output latch strobed through one PMOS a bit from a
       local STROBEB driver, lighter input latch phase lines, a narrower
       precharge and PREB driver, a header of one row driver's share and
       narrower write-driver data devices. The read wordline ended at SAE
       was built and dropped (design notes, energy on the extracted array).
     - energy with its lowest read bitline; the account before and after in
       the design notes
     - met: 1.927 pJ at tt (read 2.098, write 1.755), lowest read
       bitline 2.3 mV (clean-clone CI run of commit 54cd8d5)
   * - M2
     - The model's replica followed 1/k and the transistors did not, so its
       k = 2 and k = 8 splits were 50 % off.
     - high
     - The model solves the strap level where k tracking cells sink what the
       select passes, from tables of both devices taken in block runs, and
       integrates RBL's fall. The model bench reads the whole macro at
       KSEL = 00, 01 and 10.
     - model (rows model_split_trip_k2 to model_split_sae_k8, each 15 % at
       tt); fault ksel_slip
     - met: 3.57 % at worst (k = 8 at SAE) in the same run, and
       ksel_slip caught by model_k_nominal (k = 7.99 at KSEL = 00 with the fault applied, and
       caught in the CI run of commit 334a7dc)
   * - M3
     - RBL fell 65 mV when IDLE fell, before the wordline rose.
     - medium
     - IDLE couples 1.27 fF into RBL down the select strap. The replica's
       precharge has its own line PREBR, held on until IDLE has fallen.
     - track (rbl_droop_mv at every corner)
     - built: RBL 23.3 mV below VDD at the wordline's rise at tt and
       2.1 to 25.3 mV over the corners, against 65 mV at slow before (same
       run)
   * - M4
     - The write was checked with nominal devices only, so a cut that ends
       the write's wordline or pulse earlier would take a weak cell's margin.
     - medium
     - The write's wordline and pulse are unchanged, so no mismatch write
       bench was added. The write drivers' data devices went from 2 um to
       1.5 um, still wider than the pulse device in series with them.
     - ksel at slow and sf, pattern at every corner, the model bench's
       T_WRITE
     - held: the written cells flip 222 ps after the wordline at slow
       and 215 ps at sf, and the wordline falls 1.72 ns and 1.36 ns after
       them (copies of the energy bench at commit 16b9460); ksel and the
       pattern gave 0 errors in the CI run of commit 334a7dc
   * - M5
     - CI cost grows with every new bench, and past 120 minutes a submission
       does not land.
     - medium
     - Each new whole-macro run was counted before it entered CI: two short
       model reads at tt and three more ksel cycles at slow and sf.
     - the CI wall time printed by .ci/run
     - built: 52 minutes for the clean-clone CI run of commit 334a7dc,
       under 75
   * - M6
     - make pattern stopped in a fresh clone, because no simulation target
       built the drawn array.
     - high
     - Every make target that simulates the macro depends on make layout,
       and .ci/run reaches the sign-off through make signoff.
     - .ci/run (make signoff on a clean clone)
     - built: the clean-clone CI run of commit 334a7dc drew the array
       through make signoff

Review of the plan beyond the specification
-------------------------------------------

One reviewer read the plan's sections on energy, the model, the retention
mode and the drawn column periphery. Findings P1 to P5 come from that
review. The retention mode (P3, P4) and the drawn column periphery (P5) are
later work, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - P1
     - The energy cuts as first budgeted reached 1.9 to 2.0 pJ, and an early
       read wordline pays for its own kill line.
     - high
     - Every cut was measured by line before and after, the kill line
       included, and the lowest read bitline is printed. The wordline ended
       at SAE saved 6 fJ of the mean and was dropped.
     - energy and its split; bitline_low
     - met: 1.927 pJ (clean-clone CI run of commit 54cd8d5), with
       0.05 pJ of the budget kept for the column periphery's wiring
   * - P2
     - Isolating the sense amplifiers in writes saves nothing, because the
       precharge pays the same charge afterwards.
     - medium
     - The amplifiers are not isolated in writes.
     - energy split (sense amplifier lines in the write)
     - built as reviewed
   * - P3
     - RET acting on the wordlines or the control could destroy a retained
       word.
     - high
     - For the retention mode, which is not built yet.
     - the retention bench, not built yet
     - open: later work, in the pending list
   * - P4
     - The current at the retention supply would be read from VDD alone,
       while the inputs forward-bias their transmission gates.
     - medium
     - For the retention mode, which is not built yet.
     - the retention current deck, not built yet
     - open: later work, in the pending list
   * - P5
     - The mean of 50 offset samples on the extracted amplifier is mostly
       sampling noise.
     - medium
     - For the drawn column periphery, which is not built yet.
     - the offset bench on the extracted periphery, not built yet
     - open: later work, in the pending list

Registered interface
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - I1
     - Inputs from flip-flops on CLK moved before the input latches closed.
     - high
     - The latches close from CLK in two gates.
     - registered bench, make timing
     - met
