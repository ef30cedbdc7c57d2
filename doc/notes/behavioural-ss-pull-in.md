# Behavioural loop: no lock at ss within the cold start

At ss (0.665 V, 125 C, passives +15 %, benches/model.py --corner ss, schematic, N = 18) the behavioural loop does not lock within the cold start's 1 750 reference cycles, and neither ramp locks within its 2 000 calibration cycles. The bench therefore prints 9999 for cold_lock_us, relock_us, ramp_slips and ramp_peak_error_ps, which fails those rows.

The target of 4.5 GHz lies just above band 0 (4.46 GHz at fine 32), so the search ends at band 0 and fine 36. The loop closes about 18 MHz slow, beyond the 11.5 MHz that the plan allows at closure. The loop gain at ss is low (5.9 MHz bandwidth and 4.1 MHz crossover at N = 18, 125 C), so the proportional path can't hold the error, and the loop slips cycles while the integral path and the fine mirror pull the frequency in. The error had fallen to 1.5 MHz after about 170 cycles of closed loop, when the logic restarted the search from band 16. The second search ended at fine 39 and locked after about 2 200 cycles, too late for the relock that the run asks for at cycle 1 750.

The same cold start with the deck of the previous model (the pair at f/8 and 113 points a reference cycle), run with the gains and ring table of this ss run, behaves the same way, as do the present deck with steps of 0.1 and 0.2 ns. The failure therefore comes from the loop at ss and not from the model's integration. It goes with the low bandwidth already noted in model-bandwidth.md. Raising the loop gain at ss, or ending the fine search nearer the target, would remove it. Neither has been tried.
