# Lock count window and the ring profile's bins

## Lock count (loop bench)

Failure: the loop bench's run at tt on commit be71b1a counted 361 output edges in
its last 20 reference cycles and so gave no lock figure. Reading the record's edges
(tap1_ph0 against ref_in) showed no slip: the output edge sat 1 to 8 ps from each
reference edge and crossed it once, between the edges at 69 and 73 ns, while the
phase error settled from 10 ps to 0. The window ran between two reference edges,
so the crossing edge was counted at both ends.

Cause: a locked output edge of this core sits within picoseconds of the reference
edge, and a count window bounded by reference edges miscounts by one whenever the
edge drifts across.

Fix: the window is moved by the offset of the first output edge after its first
reference edge, less half an output period, so that its ends fall midway between
the output edges of a locked loop (benches/loop.py, figures). The window still ends
within half an output period of the record's last reference edge, so a ring that
stops early fails. tests/test_loop.py has a locked record whose edge drifts across
the reference edge in both directions (count 360, locked) and a slip of one cycle
either way next to the reference edge (count 361 and 359, not locked); the two
drift cases fail on the old window.

## Ring profile bins (model bench)

Failure: the clean-clone CI of commit 6ad9f52 stopped the model bench at tt with
"ring profile has empty bins, the samples are too sparse".

Cause: the profile folded the ring's raw samples into 64 bins a period. Where the
simulator's step divides the ring period nearly evenly, the samples of every
period land on the same few phases and some bins stay empty; the step of the
model's ring deck is 3.7 ps, and in that run the ring's period at tt was 60.00
steps (4.505 GHz), so its 60 samples a period fell on the same 60 phases against
64 bins. The fixed profile reads that same record without a gap.

Fix: each period is read at the bins' centres by linear interpolation and the
periods are averaged (benches/frontend.py, ring_profile); a record with fewer than
16 points a period is refused. tests/test_frontend.py has a 5 ps step on a 200 ps
period (40 points on the same 40 phases each period), which the old folding
refuses, and a 20 ps step, which is refused as too sparse.
