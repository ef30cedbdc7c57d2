# Loop: proportional and integral gain at tt

The first whole transistor loop that locked at tt (loop bench, schematic, coarse 12, fine 25) took about 0.8 of its phase error out in one reference cycle and rang: the sampled error went -11.9, -2.2, +5.6, +5.4, 0.0, -3.9 ps over the first six cycles, so the crossover sat far above the plan's 11.2 MHz and the phase margin was small. It still reached lock_error_ps = 0.19 with the right count, but only settled within 1 ps after 13 cycles.

The proportional gain was first to be cut at the ring supply's degeneration (Rdeg from 12k to 40k). That was taken back before it ran: with 3.75 uA a side, 40k drops 150 mV, which puts the tail node below vr and leaves the tail device no headroom. The pump's own degeneration was raised instead (pscp Rdeg from 17k to 42k), which cuts Gp to about 0.4 of its value and lifts the vp common mode by about 50 mV, where the ring supply's pair still has room at tt.

With 42k the error fell smoothly, by about 40 % a cycle, but then held near -2.9 ps and decayed over about 100 ns while vi moved by 3.6 mV. That tail is the integral path taking over the residual frequency offset from the proportional path, with the integral zero near a tenth of the new crossover. The loop needed 26 cycles to stay within 1 ps (lock_error_ps = 0.51, 1148 CPU s). Ci was therefore halved to 6 pF, which doubles the integral gain and puts its zero near a fifth of the crossover. The same run then gave lock_error_ps = 0.23 with 360 edges, an error of -12.9 ps at the first closed-loop sample, a plateau near -3.7 ps from the 0.032 % left between the free-running ring and 18 times the reference, and 24 cycles to stay within 1 ps (1184 CPU s for 56 cycles). The bench now allows 30 settling cycles ahead of its 40 spur cycles, which costs about 25 CPU minutes at tt.

The plateau scales with the frequency offset left by the band search, up to half a fine step (0.07 %, about 8 ps), over the proportional gain of about 0.009 % a picosecond. Holding it under 1 ps within a dozen cycles needs a faster integral path than its phase margin allows, or a finer last step of the search.

These gains are trimmed at tt alone. The bandwidth and phase margin rows belong to the model, which is not built yet, and the gains still follow rfac x cfac at the other corners.

In the sign-off run with 70 cycles the loop at tt gave lock_error_ps = 0.097, settle_cycles = 26, spur_dbc = -62.5 and power_mw = 4.48 over 44 settled cycles, at 1507 CPU s. At ss it reached the right count with 1.84 ps of wander but took 50 cycles to settle within 1 ps, so that corner's bench gives no figure yet.
