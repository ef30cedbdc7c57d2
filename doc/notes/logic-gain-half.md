# Fine search with the gain register 50 % low

The first version of the search took a single k = 32 count after the fine jump and closed the loop whatever that count said. With GAIN at half its design values (coarse 5, fine 70) at N = 20, the coarse search ends about 1.6 codes short, the fine jump covers half of the remaining error and the single k = 32 step half of the rest, so the loop closed about 1 % off. That is more than the proportional path's 0.3 % can hold, the loop never locked, and the relock timeout restarted the same search again and again (benches/logic.py with the k = 32 count limited to one, case gain_half: no lock within 8 us, COUNT reading 307 at k = 16).

The fix repeats the k = 32 count and step while the count is off by more than 2, at most four counts, before the loop is closed. With the design gains the first k = 32 count is within 2, so the cold start keeps its length (lock at 3.52 to 3.61 us for N = 16 to 20). With GAIN at half the lock comes at 5.85 us and with GAIN at 1.5 times at 3.56 us (logic bench, RTL only).

A gain 50 % low therefore still converges but misses the 4 us allowed for a cold start, because each extra k = 32 count costs about 1.1 us. The GAIN defaults must follow the ring bench's measured coarse and fine steps so that the first k = 32 count lands within 2.
