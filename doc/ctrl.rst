.. ---------------------------------------------------------------------------
.. ctrl.rst : datasheet page of the control logic
.. ---------------------------------------------------------------------------

=====================================
ardsample_ctrl control logic
=====================================

1. Design
=========

ardsample_ctrl is the synthesisable SystemVerilog logic (``rtl/ardsample_ctrl.sv``)
that starts the ring, selects the coarse band and the fine code through the
counting helper, closes the loop, detects lock and its loss, and steps the fine
code while the die temperature moves. It contains five parts: the start-up
sequencer with its div8 watchdog and reference watch, the band search, lock
detection, the register block and the drift tracker.

Everything runs on the 250 MHz reference clock except the gate counter, the
div8 heartbeat and the reference watch, which run on div8. Every flop has an
asynchronous reset on rst_n, and the RTL holds no initial block or delay.

2. Ports
========

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - reference clock, 250 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - div8
     - input
     - prescaler output, clocks the gate counter (up to 1 GHz)
   * - ph_err
     - input
     - phase-error flag of the core's lock detector, sampled on clk
       (lockcomp in the present core, see the README)
   * - vi_hi, vi_lo
     - input
     - wincomp flags, sampled on clk
   * - reg_we, reg_addr[2:0], reg_wdata[15:0]
     - input
     - register write port, synchronous to clk
   * - reg_rdata[15:0]
     - output
     - register read data, combinational from reg_addr
   * - coarse[4:0], fine[5:0]
     - output
     - band codes
   * - nsel[2:0]
     - output
     - N - 16
   * - kick
     - output
     - holds the ring in its differential mode, high in reset
   * - track
     - output
     - low during reset and band search (the fine DAC's gate filter bypassed), high from loop closure
   * - loop_en
     - output
     - closes the proportional and integral paths
   * - vi_preset
     - output
     - holds vi at mid-range, high until loop closure
   * - lock
     - output
     - loop locked at the programmed N
   * - cal_fail
     - output
     - start-up or band search failed

3. Registers
============

The register map is given below. Addresses 5 to 7 read as zero.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 64

   * - Address
     - Register
     - Access
     - Contents
   * - 0
     - CTRL
     - read, write
     - enable, n, relock, manual
   * - 1
     - GAIN
     - read, write
     - coarse and fine search gains
   * - 2
     - CODES
     - read, write
     - active band codes on read, manual codes on write
   * - 3
     - STATUS
     - read, write 1 to clear
     - lock, cal_fail, bad N, reference lost, counters
   * - 4
     - COUNT
     - read
     - last gate count and its gate length

The fields of each register are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 10 54

   * - Register
     - Bits
     - Field
     - Reset
     - Description
   * - CTRL
     - 0
     - enable
     - 0
     - starts the sequence from the kick when set, parks the ring with kick
       high when cleared
   * - CTRL
     - 5:1
     - n
     - 18
     - output frequency over the reference, 16 to 20
   * - CTRL
     - 6
     - relock
     - 0
     - writing 1 asks for a relock with the codes and vi kept, reads 0
   * - CTRL
     - 7
     - manual
     - 0
     - skips the search and closes the loop on the codes written to CODES
   * - GAIN
     - 7:0
     - coarse
     - 10
     - coarse codes per count at k = 8, 5 fractional bits (0.31)
   * - GAIN
     - 15:8
     - fine
     - 141
     - fine codes per count at k = 8, 5 fractional bits (4.41)
   * - CODES
     - 4:0
     - coarse
     - 16
     - active coarse code, manual code on write
   * - CODES
     - 10:5
     - fine
     - 32
     - active fine code, manual code on write
   * - STATUS
     - 0
     - lock
     - 0
     - the lock output
   * - STATUS
     - 1
     - cal_fail
     - 0
     - the cal_fail output
   * - STATUS
     - 2
     - bad_n
     - 0
     - a CTRL write with n outside 16 to 20 was refused
   * - STATUS
     - 3
     - ref_lost
     - 0
     - the reference stopped since the flag was last cleared
   * - STATUS
     - 7:4
     - losses
     - 0
     - losses of lock, saturating at 15 (a write with any of these bits set
       clears them)
   * - STATUS
     - 15:8
     - steps
     - 0
     - tracker steps, modulo 256 (a write with any of these bits set clears
       them)
   * - COUNT
     - 11:0
     - count
     - 0
     - div8 edges in the last gate
   * - COUNT
     - 13:12
     - k
     - 0
     - gate length of that count as log2(k / 4)

A CTRL write whose n lies outside 16 to 20 is refused as a whole, so neither
enable nor n changes, and bad_n is set. The GAIN defaults are the design values
for a band ratio of 1.8 and a fine step of 0.16 % at 4.5 GHz. They must be
replaced by the ring bench's measured steps once those are final.

4. Operation
============

4.1 Cold start
--------------

A cold start takes the steps below. A gate of k counts lasts 8k reference
cycles, so a ring at exactly N times the reference counts kN div8 edges. Each
count below includes 8 settle cycles before the gate and about 6 cycles of
handshake after it.

.. list-table::
   :header-rows: 1
   :widths: 56 16 28

   * - Step
     - Reference cycles
     - Outputs
   * - kick held after enable
     - 24
     - kick high, vi_preset high
   * - settle with track low
     - 72
     - track low
   * - coarse search with fine at 32: moves after counts at k = 8, 8 and 16
     - 298
     - coarse moves
   * - one more k = 16 count after the last coarse move, then the fine jump
     - 142
     - fine moves
   * - fine step at k = 32, repeated while the count is off by more than 2
       (at most four counts)
     - 270 each
     - fine moves
   * - loop closed, lock after 64 cycles without ph_err and a count of
       4N plus or minus 1
     - 72 to 95
     - track, loop_en high, vi_preset low

The settle count stands for the bias start-up with track low and
must follow the bias bench's measured settling. With the design gains the loop
closes 3.23 us after reset and lock follows at 3.52 to 3.61 us (logic bench,
N = 16 to 20).

4.2 Band search
---------------

The count error e = count - kN is worth Fref / k. A code moves by
gain x e x 8 / k, rounded to the nearest code, in the direction that corrects
the error. A ring that counts fast (e > 0) needs a higher coarse code, because a
higher coarse code lowers the frequency, and a lower fine code, because a higher
fine code raises it. The coarse code therefore moves by + gain x e x 8 / k and
the fine code by - gain x e x 8 / k.

The fine jump always uses the count taken after the last coarse move. When a
k = 32 step asks for a fine code beyond 0 or 63, the search moves the coarse
code one band toward the target, restores fine to 32 and repeats the last
k = 16 count and the fine search, at most three times. If the coarse code is
already at the end (0 when the ring is too slow, 31 when it is too fast) or the
three band moves are spent, the search stops with the codes where they are,
cal_fail is set, the loop stays open and lock is never asserted. A relock
request or a new n starts the search again and clears cal_fail, and so does
clearing and setting enable, which starts again from the kick.

4.3 Lock and loss of lock
-------------------------

While the loop is closed, the logic takes k = 4 counts back to back and keeps
the ph_err flags of the last 64 cycles. Lock is asserted after 64 cycles without
ph_err and a count, started after the loop closed, of 4N plus or minus 1. Loss
of lock is ph_err in 8 of the last 64 cycles, or a count off by two or more.

After a loss of lock, or a relock asked through CTRL, the logic clears lock and
waits for the lock condition again with the codes and vi kept and the loop
closed. A relock that has not reached lock within 256 cycles restarts the whole
band search, and so does the first closure after a search. A CTRL write that
changes n restarts the whole band search at once, with the codes back at 16 and
32, because a loop without a divider stays on its old harmonic.

4.4 Drift tracker
-----------------

While locked, the tracker steps the fine code by one when wincomp reports vi
beyond a threshold, upward on vi_hi and downward on vi_lo, since a higher vi
raises the frequency. After each step it waits 512 reference cycles. It stops at
fine codes 0 and 63 and does not run in manual mode.

4.5 Watchdog and reference watch
--------------------------------

A three-bit counter on div8 sends a heartbeat to the clk domain every four div8
edges. If no heartbeat arrives for 64 reference cycles after the kick, the
sequencer kicks the ring again with the codes reset. After three such kicks
without div8 it stops with cal_fail set.

The reference watch counts div8 cycles between reference edges, which reach the
div8 domain as a toggle through a synchroniser. After 32 div8 cycles without an
edge the reference is taken as lost, and lock, which is gated by this div8 flag,
drops while clk itself is stopped. The flag is held for 16 reference cycles after
the reference returns, so that the clk domain sees it. The sequencer then sets
ref_lost in STATUS and restarts from the settle step with the codes reset,
because the pump bias currents follow the reference.

5. Clock domains
================

The signals between the two clock domains are listed below. Every crossing
must be excluded from timing (set_clock_groups -asynchronous on clk and div8),
with the held count limited to one div8 period of skew.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Signal
     - From
     - To
     - Scheme
   * - gate
     - clk
     - div8
     - two-flop synchroniser
   * - ack
     - div8
     - clk
     - two-flop synchroniser
   * - held[11:0]
     - div8
     - clk
     - handshake, stable whenever ack is low after a gate
   * - beat[2]
     - div8
     - clk
     - two-flop synchroniser, then edge detect
   * - ref_toggle
     - clk
     - div8
     - two-flop synchroniser, then edge detect
   * - ref_lost
     - div8
     - clk
     - two-flop synchroniser, and gates the lock output directly

6. Co-simulation
================

``rtl/ardsample_ctrl_cosim.sv`` wraps the logic for d_cosim with one input and
one output vector, as listed below. After reset it writes enable and its
parameter N into CTRL itself, and a rising din[6] writes the relock bit.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bits
     - Signal
   * - din[0] to din[5]
     - clk, rst_n, div8, ph_err, vi_hi, vi_lo
   * - din[6]
     - relock request, rising edge, synchronised to clk
   * - dout[4:0], dout[10:5]
     - coarse, fine
   * - dout[11] to dout[16]
     - kick, track, loop_en, vi_preset, lock, cal_fail

The shared object is built in a scratch folder with ngspice's own script::

    ngspice vlnggen -- -I<project>/rtl <project>/rtl/ardsample_ctrl_cosim.sv

The ``--`` passes the include option on to Verilator, which needs it to find
ardsample_ctrl. The script names its output after a ``.v`` source only, so with
this ``.sv`` source the library is written as ``.so`` in the scratch folder and
must be renamed. d_cosim takes each vector's bits from the most significant
down, so the first input node of the instance is din[6] and the last is din[0],
and the first output node is dout[16] (cal_fail). A run in ngspice with the
library in d_cosim, a 250 MHz clock and div8 at exactly 562.5 MHz from d_osc
sources (N = 18), closed the loop 3.24 us and asserted lock 3.50 us after reset.

7. Verification
===============

The logic bench (``benches/logic.py``) builds ``tb/ctrl_bench_top.sv`` and the
C++ plant of ``tb/plant.h`` and ``tb/ctrl_bench.cpp`` in Verilator with -Wall,
so that a lint warning fails the build. The plant follows the ring's equations:
5.3 GHz at coarse 0, a band ratio of 1.8, 0.16 % a fine code, 1 % each way
from vi over 0.15 to 0.55 V, div8 from the ring's phase, and a sampled loop with
an 11.2 MHz crossover, its integral zero at one sixth of it, a sinusoidal
detector and ph_err beyond an eighth of a period. Every check that fails is
printed as a miss and counted in failures. The cases and what they check are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checks
   * - cold_n16, cold_n18, cold_n20
     - lock within 4 us of reset, loop closed within Fref / 32 plus half a
       fine step of the target, lock held, COUNT at 4N plus or minus 1
   * - gain_half, gain_high
     - GAIN at 0.5 and 1.5 times the design values: lock within 8 us with the
       right count and no cal_fail
   * - unreachable_slow, unreachable_fast
     - cal_fail within 10 us, coarse at 0 or 31, loop open, lock never
   * - beat_12mhz
     - a loop that beats at 12 MHz is never declared locked, and the relock
       timeout restarts the search
   * - div8_dead
     - three kicks after the first, the second 64 to 80 cycles after the first
       release, then cal_fail, lock never
   * - n_change
     - loop opened and codes reset within 4 cycles of a new n, lock at
       N = 16 within 4 us
   * - n_refused
     - a write of n = 21 changes nothing, sets bad_n and leaves lock held
   * - ref_stop
     - lock cleared while the reference is stopped, restart from the settle
       step without a kick, lock within 4 us of the return, ref_lost set
   * - relock
     - a relock with a 0.3-cycle phase hit keeps codes, vi and the loop, and
       locks again within 1 us
   * - lock_loss
     - 60 cycles of beating clear lock and count one loss, the codes stay,
       lock returns within 1 us
   * - tracker
     - 2.5 % of drift up and back over 200 us: steps only against the drift,
       never within 512 cycles of the last, lock held, STATUS steps agree
   * - cosim_wrapper
     - cold start through the d_cosim wrapper, and a relock on din[6] with the
       codes and vi kept

The results of the bench as built are given below (``benches/logic.py``, RTL
only, no corner).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Result
   * - failures, cases
     - 0 of 16 cases missed
   * - cold start at N = 16, 18, 20
     - loop closed after 3.23 us, lock after 3.52, 3.58 and 3.61 us
   * - cold start with GAIN at 0.5 and 1.5 times
     - lock after 5.85 and 3.56 us
   * - relock after a 0.3-cycle phase hit
     - lock after 0.29 us
   * - lock cleared after the reference stops
     - 61 ns
   * - tracker over 2.5 % up and back
     - 12 steps down, 8 up
   * - planted fault ``tests/faults/logic_fine_sign.patch``
     - failures = 47

The reset test (``benches/reset.py``) compiles ``tb/reset_tb.sv`` with the RTL
in Icarus (-g2012), holds reset, releases it, enables the logic and reads every
output and every register address for x or z, during reset, just after it and
200 cycles later. It prints unknown_outputs = 0 for the RTL as built.

With a gain 50 % low the cold start takes 5.85 us, beyond the 4 us that a cold
start is allowed, because each k = 32 count costs about 1.1 us
(``doc/notes/logic-gain-half.md``). The plant is a model of the loop, so the lock
times above say how the logic sequences, not how the transistor loop settles.
