# Behavioural loop: the pair at the ring's offset

The quadrature pair of the behavioural loop used to turn at f/8, so its integration set the transient step. At 50 steps a pair cycle that floor was 113 time points a reference cycle, and each ramp of 51 500 reference cycles cost 413 to 430 CPU s (behavioural-cpu.md). The pair now turns at an eighth of the ring's offset from N f_ref. In lock the offset is a few hundred kHz, so the pair moves by well under a milliradian a step at any step the deck takes, and ngspice's trapezoidal rule adds no phase error worth counting. The warp of w for a fixed step (behavioural-integration-error.md) is no longer needed and was removed from quadrature_osc.va, and the short steps after breakpoints and events no longer disturb the phase.

Because the N f_ref phase is a whole number of turns at every sampling edge, the ring's cosine and sine at those edges are the eighth Chebyshev harmonics of the slow pair, which the sampler now tracks directly. The divider still needs the pair at f/8. B-sources turn the slow pair forward by the N f_ref phase into x and y, and div8 is taken from x as before. The logic counts div8 edges only at the time points, so the longest step is a tenth of a reference period, or a quarter of a div8 period at 1.2 times the fastest band, whichever is shorter (0.27 ns at tt, 14.6 points a reference cycle). The record keeps the slow pair (xb, yb), and the phase error at each sampling edge is taken from it turned by the N f_ref phase in Python, because a linear interpolation of the fast x and y between time points would bend the angle.

The change was checked at tt against the last run of the old deck, with the gains and ring table read back from that deck so that both decks model the same loop (N = 18, ramp from -40 C, 51 500 reference cycles). The results are listed below. CPU s is the ngspice time of the ramp alone on a machine shared with other runs.

| Deck | Longest step | Peak error | Slips | Fine codes | Cold lock | Relock | Ramp CPU s |
|---|---|---|---|---|---|---|---|
| pair at f/8 (old) | 35 ps | 2.078 ps | 0 | 27 to 32 | 3.508 us | 0.276 us | 430 |
| pair at the offset | 100 ps | 2.080 ps | 0 | 27 to 32 | 3.520 us | 0.276 us | 131 |
| pair at the offset | 200 ps | 2.081 ps | 0 | 27 to 32 | 3.520 us | 0.276 us | 93 |
| pair at the offset | 400 ps | 2.084 ps | 0 | 27 to 33 | 3.496 us | 0.276 us | 56 |

The peak error moved by 6 fs at most and no slip appeared. The cold lock moved by three reference cycles either way, which is the spread of the lock counter's 64-cycle window against small changes of the transient, and the tracker took one more fine step at the longest step.

The model bench with the chosen step then gave the figures below, with the gains measured in the same run. Each ramp took 95 CPU s at tt, 77 to 96 CPU s at ff and 71 to 77 CPU s at ss, and the cold start with the relock 5 to 7 CPU s. At ss no run locked (behavioural-ss-pull-in.md). At ff the ring table gives a drift of only 0.13 % from -40 to 125 C, so the tracker never stepped there and the error stayed small.

| Corner | Longest step | Cold lock | Relock | Slips | Peak error |
|---|---|---|---|---|---|
| tt | 0.27 ns | 3.532 us | 0.276 us | 0 | 2.10 ps |
| ff | 0.21 ns | 3.524 us | 0.276 us | 0 | 0.49 ps |

On the cold deck at 200 ps, ngspice took 23.7 accepted points a reference cycle with 4.7 Newton iterations each, and the matrix load took 18 us an iteration. The time now goes into the B-sources and the event exchange with the logic rather than into the number of points, so a further cut needs cheaper evaluation, for example the sampler and both paths compiled into the Verilog-A module.
