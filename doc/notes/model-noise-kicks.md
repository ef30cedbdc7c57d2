# Model: ten charge kicks for the ring's sensitivity

The noise budget takes the ring's impulse sensitivity from charge kicks on ph0 in one transient at 200 steps a ring cycle. With 20 kicks that run cost about 100 CPU s at tt, the largest part of the budget. It now uses 10 kicks, spaced 3.1 ring cycles apart so that they still walk once through the cycle, and the run takes about 77 CPU s.

The effect was checked on the record of the last 20-kick run at tt (25 C, N = 18, schematic). The sensitivity was rebuilt from every other kick, which is exactly the set of phases that 10 kicks give, and the ring stages' free-running timing noise from 1 to 125 MHz was integrated with the stage spectra of the same run. It changed by 1.3 % (3.2 % for the other half of the kicks). The sensitivity enters only the ring stages' share, which was 0.86 ps of the 17.7 ps budget, so the total moves by far less than that. The first run with 10 kicks gave 0.888 ps for the ring stages and 17.70 ps in all.
