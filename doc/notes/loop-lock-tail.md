# Loop bench: the lock figure's slow tail at tt

## 1. Failure

The loop bench's run at tt on commit b4b8477 (schematic, 1463 CPU s) keeps its
360 edges in the last 20 reference cycles but gives lock_error_ps = 6.19 against
2 ps. The phase error starts at -32 ps, passes zero within 25 ns, and then the
output edge moves from 2 ps after the reference edge at 50 ns to 7.5 ps before it
at 117 ns, still 0.5 ps a cycle at the record's end.

## 2. What the record shows

The table below gives the period means of the record (loop.txt of that run) at a
few reference edges. vp is vp_p - vp_n held by dtscf, f is the ring's frequency
over the period.

| Edge (ns) | Output edge after reference (ps) | vp (mV) | vi (V) | f (GHz) |
|---|---|---|---|---|
| 21 | -4.5 | 0.5 | 0.3471 | 4.4968 |
| 49 | 2.1 | 24.5 | 0.3508 | 4.5000 |
| 81 | -1.1 | 17.3 | 0.3556 | 4.5011 |
| 117 | -7.5 | 2.7 | 0.3579 | 4.5009 |

The proportional path carries 24 mV at 50 ns and hands it to the integral path
over some 60 ns while vi rises 7 mV. This is the loop's zero, the integral path
taking over the frequency that the proportional path holds after the phase step
and the band search's residue (the ring free-running 0.023 % slow at fine 31).
The dtscf share is 0.87, so the held difference follows the pump within a cycle
and is not the slow pole.

## 3. Model against transistors

The Python loop model (model/loop_model.py) with the gains that the model bench
measured at tt, 25 C and N = 18 in its run of commit b4b8477 gives the figures
below for 30 closed cycles, a 32 ps phase step and a frequency residue at
closure. These come from the model, not from a transistor run.

| Frequency residue | Phase step | Lock figure, last 20 cycles (ps) |
|---|---|---|
| none | 32 ps either way | 1.79 |
| ring 0.023 % slow | output 32 ps early, as in the transistor run | 2.62 |
| ring 0.023 % slow | output 32 ps late | 0.96 |
| ring 0.080 % slow (half a fine step) | output 32 ps early | 4.68 |
| ring 0.080 % slow | output 32 ps late | 1.09 |

The same model with a faster integral path (Ci 3 pF or twice qi) settles
faster in the end but overshoots more, and gives 4.4 to 4.5 ps at a margin of
51 deg. A proportional gain 30 % lower gives 2.49 ps at 17.7 MHz.

The transistor loop settles more slowly than the model, 6.19 ps where the model
gives 1.8 to 2.6 ps for the same start. The loop bench now runs this comparison
itself on gains it measures at its own corner (commit eeb1d78, schematic): the
model's response, scaled to the transistor loop's first error and taken against
the mean of its last 21 samples as the transistor trace is, differs from the
trace by 9.04 % of the step rms at tt and 2.71 % at ss, within the 20 % of the
model agreement row. The model's own lock figure in those runs is 2.24 ps at tt
and 15.2 ps at ss, so the model and the transistor loop agree that the row is
missed at ss, and at tt the model misses it by less.

## 4. A longer closed run

The bench was run once with 40 settling cycles ahead of the 20-cycle window
(60 cycles after closure) on a development commit of the same cells
(`signoff sim`, loop, schematic, on a machine shared with a whole sign-off run).
At ss it kept 360 edges with lock_error_ps = 8.17 against 17.2 after 30 cycles,
the spur at -73.8 dBc and model_error_pct at 20.3 %, in 2068 CPU s. At tt the
job did not finish within the 45-minute time-out of the loop bench, so it gave
no figure. The bench stays at 30 cycles, since 60 cycles take the tt job over
its time-out and about doubles the closed run's cost.

## 5. Consequence

Within the 30 closed cycles that the bench's CPU budget allows, the lock figure
is set by the zero's tail, and even the model of the present gains barely meets
2 ps with no frequency residue. The row needs the loop's gains centred first
(doc/notes/model-gain-centring.md), with the zero placed for a settled phase
within about 10 cycles, or a closed run long enough for the tail, which the
bench's CPU figures do not allow today. The row stays in signoff/pending.
