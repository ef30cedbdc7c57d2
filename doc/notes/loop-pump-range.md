# Loop: proportional and integral pumps saturate at 4 ps of phase error

The budget takes the detector as linear over its 0.45 V swing, so that the proportional path can correct up to A Gp Kp = 0.25 % of frequency and the lock-in range is close to the 11.2 MHz crossover. The pumps do not keep that range. The pscp pair runs at gm/ID 32 with a 4 uA tail into 280 fF, so the vcp difference saturates at 4 uA x 2 ns / 280 fF = 28.6 mV once the vsam difference passes about 60 mV. At 12.7 mV per ps of phase (0.45 V x 2 pi x 4.5 GHz) the pump is linear only within about 4 ps, and the proportional path can hold at most 28.6 mV x 1.2 %/V = 0.034 % of frequency, a fifth of one fine step. The iscp pair saturates the same way, at 2 uA into 12 pF, so vi moves by at most 0.33 mV (0.0017 % of frequency) a cycle.

In the behavioural loop (--stand-in all, tt, 50 steps a ring cycle, stand-ins with the same tail currents and gm) an initial error of -13.5 ps was taken out by slewing at about 1.7 ps a cycle, overshot by 7 ps while the integral path unwound, and came back within 2.5 ps of the final mean after about 160 ns. A residual frequency error of half a fine step (0.09 %) at closure is beyond what the proportional path can hold, so the integral path alone must pull it in, slowly and only through the asymmetry of the beat. The fix belongs to pscp and iscp (a degenerated pair, or a larger tail current with a larger Cs and C_I at the same gm), or the plan's lock-in argument must be revised.
