# Model: detector gain from the tracked sample

The first detector measurement of the model bench walked the sampling point across the lock point. The ring waveform measured at the corner was replayed 0.05 % fast, so that the sample moved by 2 ps a reference cycle, and kdet was the slope of the held samples against that timing over 13 cycles. At tt, 25 C, N = 18 (schematic, refbuf, timing_gen, hbinv, isobuf, sspd and bias) the walk alone took 261 CPU s and its locating run another 44 s, which is more than the whole CPU budget of the bench's gain measurements at one corner. The same run also found the wrong lock point, because a later ring lowers the sample at a rising zero crossing of vbuf_p - vbuf_n, not a falling one.

kdet is now the slope of vsam_p - vsam_n at its rising zero crossings in the last 1.2 ns of each tracking phase. The held sample is the tracked difference at the instant the boosted gate opens the switch, so this slope is the change of the sample a second of ring timing at the lock point, with the switch's own tracking bandwidth and the pumps' input load included. One front-end run of four reference cycles serves N = 16, 18 and 20, with the replayed ring stepped to each frequency a nanosecond before its tracking phase begins. Aperture effects of the opening switch and the detector offset are not in this figure.

At tt, 25 C this gave 13.5, 13.2 and 13.1 mV/ps at N = 16, 18 and 20, flat over N as isobuf's slewing output predicts, for about 75 CPU s at 2 ps steps.
