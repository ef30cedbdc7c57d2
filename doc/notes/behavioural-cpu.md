# Behavioural loop: CPU time over its budget

The behavioural loop and the ring table together are budgeted at 3.5 CPU minutes a corner. At tt they take about 15 CPU minutes, so the model bench stays well over its share, and the gap has not been closed.

The figures below come from one run of model/ring_table.py and model/behavioural.py at tt, 25 C, with the ring table measured on the schematic and the gains from model/gains.py at the same corner (N = 18). Each is the CPU time of the child processes on one core.

| Part | Length | CPU s |
|---|---|---|
| ring table: levels, five bands, fine span, two temperature points | about 12 ns of ring_vco | 46 |
| build: openvaf and vlnggen (Verilator, g++) | | 12 |
| cold start and forced relock | 2 250 reference cycles | 19 |
| ramp from -40 C | 51 500 reference cycles | 430 |
| ramp from 125 C | 51 500 reference cycles | 413 |

The same runs took 825 CPU s at ss and 796 CPU s at ff for the behavioural part, with 40 and 61 CPU s for the ring table (the ramps there start after 2 000 calibration cycles at ff and 1 250 at ss).

The ramps cost about 8 ms a reference cycle. The pair alone needs 113 steps a reference cycle at 50 steps a pair cycle (behavioural-integration-error.md), and the aperture and the logic's events add short steps. On the first 300 cycles of a cold start with the early deck, the matrix load took about 40 us an iteration with the Chebyshev polynomials in B-sources, 19 us with them in the Verilog-A, and 12.6 us with the logic and its bridges replaced by fixed sources as well, at 3.0 to 3.5 Newton iterations a time point. Smooth gates instead of pulse sources removed the breakpoints and cut a ramp from 438 to 276 CPU s at 20 steps a pair cycle, but 20 steps were not accurate enough.

Moving the sampler, the two paths and the flags into compiled Verilog-A beside the pair should cut the cost of an iteration by about half, which would still leave the two ramps near 7 minutes. Meeting 3.5 minutes needs fewer time points as well, and the pair at f/8 with 50 steps a cycle already sets a floor of 113 a reference cycle.

The floor of 113 points a reference cycle was removed by turning the pair at the ring's offset from N f_ref (behavioural-offset-pair.md), which brings a ramp to about 95 CPU s at tt. The figures above describe the deck before that change.
