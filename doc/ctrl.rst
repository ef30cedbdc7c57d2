.. ---------------------------------------------------------------------------
.. ctrl.rst : behaviour required of the control logic
.. ---------------------------------------------------------------------------

==========================================
ardsample_ctrl behaviour (logic not built)
==========================================

1. Status
=========

The control logic ardsample_ctrl is not written yet, and it stands on the
pending list. This page holds the rules it must follow, so that the RTL, its
self-checking bench and the model are written against one description. The
closed transistor loop of the loop bench runs from preset codes, with no logic
acting during the run.

2. Operation
============

The logic runs on the reference clock, except the gate counter, which runs on
div8 and is read back through a two-flop synchronised handshake. A write of N
outside 16 to 20 is refused and flagged in STATUS.

A cold start takes the steps below.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
   * - Reset with kick held, bias settles, ring starts
     - 32
   * - Coarse search with fine at 32: two steps at k = 8 and one at k = 16,
       each after 8 settle cycles
     - 280
   * - One more k = 16 count after the last coarse move
     - 136
   * - Fine search: a jump from that count, then one step at k = 32
     - 264
   * - Loop closed, pull-in, lock after 64 cycles without ph_err and a count
       of 4N plus or minus 1
     - 128

The count error e = count - kN is worth Fref / k. A code moves by
sign x gain x e x 8 / k, with the gain register in codes per count at k = 8.
The sign is minus for the coarse bank and plus for the fine bank.

3. Rules
========

The rules below come from the design review (DR-3, DR-5, DR-6, DR-11, DR-12 in
``doc/design_review.rst``). Each must have a case in the logic bench.

1. The fine jump is computed from a count taken after the last coarse move,
   never from a count taken before it.
2. An accepted write of a new N restarts the whole band search from reset of
   the codes. Keeping the band codes is allowed only for a relock at the same N.
3. A relock that has not reached lock with the right count within 256
   reference cycles restarts the whole band search.
4. Lock needs 64 reference cycles without ph_err and a count of 4N plus or
   minus 1. Loss of lock is ph_err in 8 of 64 cycles, or a count off by two or
   more.
5. If div8 gives no edge for 64 reference cycles, the sequencer kicks the ring
   again, and after three tries it sets cal_fail.
6. If the target can't be reached, the search ends at code 0 or 31, cal_fail
   is set and lock is never asserted.
7. While the loop runs, the tracker steps the fine code by one when wincomp
   reports vi beyond a threshold, toward mid-range, and then waits 512
   reference cycles. The fine mirror's slewing RC is enabled (track high)
   while the tracker runs and bypassed during the search.
