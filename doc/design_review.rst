Design review
=============

The plan of cuatracksram was reviewed twice before and during the first
transistor-level work, by reading the plan against the specification. Each
finding below names the failing case, its severity, the fix as built, and the
testbench or run that covers it. Findings R1 to R11 come from the first review,
C1 to C4 from the second. A status of *open* means that the covering run exists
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
     - open: the detector delay dominates the split (see the design notes),
       and the faults are not built yet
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
     - open: the overdrive is about 0.5 V
   * - R6
     - The simulation cost was under-estimated.
     - medium
     - Shorted dummy halves are left out of the trackcell, the whole-macro
       benches save only what they measure, and the cost per cycle is recorded.
     - design notes, CI wall time
     - recorded: 332 whole-macro core-minutes against 200, in the pending
       list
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
     - open: the split at tt is far above 150 mV
   * - R10
     - The faults reran whole-macro benches at every corner.
     - medium
     - The faults are to aim at the short track bench and the model, and CI's
       whole-macro runs are counted.
     - design notes
     - faults not built yet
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
