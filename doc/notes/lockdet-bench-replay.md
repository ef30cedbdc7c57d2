# lockdet bench, a captured ring replayed

## 1. Method

benches/lockdet.py runs two decks for each N. The capture deck holds ring_vco at fixed codes with the bias block, eight phase_buf loads into 12 fF spine stand-ins, the main isobuf and sspd, the two replicas with lockdet, the input dummy on ph2 and ph6, and refbuf and hbinv from a 250 MHz reference through 200 Ohm with 20 ps edges. The reference starts high, first falls at 3 ns, and the run stops at 6.9 ns while the samplers track. vbp and the ring frequency settle within 3 ns at every corner. The last 1.3 ns of the capture give one ring period of all eight phases (folded on the ph0 - ph4 rising zeros), the mean vbp, the ring frequency, the power, and a first estimate of the lock point from the tracked main sample.

The sweep deck replays that period at (N + 12/360) x 250 MHz, so the sampled phase slides by 12 degrees a reference cycle. It takes 12 samples over 132 degrees, after one sample left out for settling. The span is centred 6 degrees after the estimate, which ran 4 to 11 degrees before the measured lock point. Each phase is rebuilt from nine harmonics (under 1 mV from the captured period at tt) through 100 Ohm, and vbp is held at its captured level. The ring's phase at each sample is measured from the replayed ph0 - ph4 zeros, the held differences are read 0.5 ns after gate_p falls, and the flags 0.1 ns before the next ref rise, where every flag must be a logic level. The lock point is the rising zero of the main sample. Each turn is the first record on its side where ph_err is set, refined by interpolating the held sample that its comparator reads between the two records, which must change sign there.

The ring codes are a fixed table measured with the capture deck at each corner, listed below. The fastest code at ss reaches 4.62 GHz, so N = 20 is replayed 8 % faster there.

| Corner | N = 16 (coarse, fine, vi) | N = 20 (coarse, fine, vi) |
|---|---|---|
| tt, 25 C | 17, 32, 0.35 V (4.003 GHz) | 8, 32, 0.35 V (4.987 GHz) |
| ss, 125 C | 5, 32, 0.35 V (4.016 GHz) | 0, 63, 0.55 V (4.619 GHz) |
| ff, -40 C | 31, 12, 0.35 V (4.003 GHz) | 21, 32, 0.35 V (5.020 GHz) |

## 2. Problems met

The whole ring deck costs about 3 CPU seconds a simulated nanosecond at 50 steps a 5 GHz cycle (4 ps), so a slow sweep on the ring itself through plus and minus 60 degrees would take about 15 minutes a corner. The replay deck costs about 1.2 CPU seconds a nanosecond once the period is rebuilt from sine terms. A PWL of the sampled period made ngspice cut its step at every point and cost 6 CPU seconds a nanosecond. The step is 4 ps for both N, since N = 16 stalled more often at 5 ps.

The replay's operating point failed at ss, N = 20, at some ring phases, where an isobuf input pair sits near balance. Every sweep now holds the replayed period at a quarter period (ph0 high, ph4 low) until its own start time and then runs. The capture deck's operating point failed at ss with the hold nodes floating behind open switches, so the reference starts high and every sampler tracks at the operating point. The first sample still falls at 3 ns.

Both decks stall now and then with a time step too small on a reference or kick edge, as the loop bench does (loop-kick-timestep.md). A rerun at 97 % or 94 % of the step usually runs through, and a rerun at half the step is the last resort, which roughly doubles the run. At ff every deck stalled at 4 ps, so ff runs at 2 ps from the start, as the startup bench does on the FF cards.

## 3. Check against the ring

At tt, N = 20, the whole capture deck was run on its own for 21 reference periods, with the ring at its own 4.987 GHz, so that the sampled phase slid by -17.5 degrees a period over the full circle. The turn finding of the bench gave a lock point of 114.9 degrees and turns of +45.06 and -44.86 degrees, against 115.3, +45.40 and -44.64 from the replay. ph_err was set at every sample outside the window. The run took 294 CPU seconds and was made with a scratch script, not with the bench.

## 4. What was not run

The bench was run at tt, ss and ff at each corner's own temperature. The crossings of supply and passives and the two other temperatures were not run. The ring check above was run at tt and N = 20 only.
