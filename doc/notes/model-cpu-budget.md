# Model: CPU time of the bench against its budget

The model bench runs at three corners, and its planted fault reruns it at all three, so the sign-off run's 200 CPU minutes leave it 8 CPU minutes at tt (noise budget included) and 6 at ss and ff. The bench still takes more than that. The pair of the behavioural loop now turns at the ring's offset (behavioural-offset-pair.md) and the noise budget uses 10 charge kicks (model-noise-kicks.md). Nothing else has changed in what the bench measures.

Each part's CPU time is given below for single runs of benches/model.py on the schematic with other simulations on the machine. The parts are taken from the run folders' time stamps and add up to the bench's sim_cpu_s within 1 %.

| Part | tt, s | ss, s | ff, s |
|---|---|---|---|
| block gains, corner temperature, N = 16, 18 and 20 | 121 | 138 | 172 |
| block gains, each other temperature, N = 18 | 102 and 150 | 108 | 122 |
| ring table | 84 | 49 | 72 |
| behavioural build, cold start and relock | 18 | 19 | 18 |
| two 200 us ramps | 190 | 148 | 173 |
| noise budget | 77 | | |
| sim_cpu_s | 737 | 457 | 549 |

The behavioural part fell from about 830 to about 190 CPU s a corner. The block gains are now the largest part, at 245 to 373 CPU s. At tt, 125 C the pumps run stalls at its first step of 5 ps and is rerun at 2 ps, which costs about 50 CPU s more than at the other temperatures.

Taking four reference cycles of each pump step instead of six was tried on the pump records of earlier runs and rejected. It left gcp and share unchanged but moved qi by 5 % at tt and by 14 to 23 % at ss, because vi has not yet reached a steady slope in the first cycles. The ring is settled within about 1 ns of its kick (its frequency moves by under 0.1 % from 1 to 6 ns at ss and ff), so the gains' ring run could start its stepped windows earlier than 6 ns. That would save about a fifth of each ring run, but the drift line through the base windows would then fit a more curved trend, and the change has not been made or measured.
