# Model: CPU time of the bench against its budget

The model bench runs at three corners, and its planted fault reruns it at all three, so the sign-off run's 200 CPU minutes leave it about 6 CPU minutes a corner. The last sign-off run gave 752, 572 and 680 CPU s at tt, ss and ff.

## 1. Where the time goes

The runs of one bench at tt (commit 5f022e9, schematic, build/base_tt) are listed below. Each time is the wall time of its ngspice run on a machine loaded by other simulations, and the bench gave sim_cpu_s = 873.

| Part | Runs | s |
|---|---|---|
| ring gains, 25, -40 and 125 C | one ring_vco run of 14 ns each | 46, 57, 45 |
| detector, 25 C (N = 16, 18, 20) and each end (N = 18) | front end with the ring replayed, 17 and 9 ns | 64, 49, 40 |
| pumps, 25, -40 and 125 C | 15 reference cycles | 34, 40, 89 |
| ring table | bands, fine span, two drift points | 39, 22, 11, 10 |
| behavioural | build, cold start, two 200 us ramps | 20, 6, 101, 102 |
| noise budget | ten kicks at 200 steps a cycle, twelve .noise runs | 97, 1 |

At 125 C the pumps run stalls at a 5 ps step on a reference edge and was rerun at 2 ps, which cost about 55 s more than a run at 5 ps. The detector costs about 4 s a simulated nanosecond, because its replayed ring was a PWL source with 64 points a ring cycle and each point was a breakpoint.

## 2. Changes

The changes below were made. Each was checked on the runs named beside it at tt, 25 C, schematic.

| Change | Check | Effect on the measured terms | CPU |
|---|---|---|---|
| behavioural step below 0.4 of a div8 period at 1.2 times the fastest band, was a quarter | bench run | cold lock 3.496 to 3.504 us, ramp peak 2.099 to 2.106 ps, no slip | ramps 101 and 102 to 83 and 83 s |
| pumps step ladder 5, 4, 2 and 1 ps, was 5, 2 and 1 ps | 125 C pumps deck at 4 ps against 2 ps | gcp, share and the vi slope within 0.03 % | 89 to 47 s at 125 C |
| ring gains stepped from 4 ns, was 6 ns | frequency of the 6 ns run in 0.25 ns bins | 3 to 4 ns and 5 to 6 ns agree within 0.001 % | a seventh of each ring run |
| ring replayed in the front end as the Fourier series of its 64-bin profile, was a PWL of the bins | two-cycle detector run, N = 18 | kdet +0.28 %, delay within 5 fs, vsam common mode -0.4 mV | 44 to 30 s |

The following were tried and not kept. A 32-point PWL replay saved as much as the Fourier series but moved kdet by 0.62 %. A 10 ps pumps step halved the run and moved gcp by 0.5 %. A ring step of 4.4 ps (50 points a cycle at 4.5 GHz) saved nothing and moved the ring gains by 0.3 to 0.9 %. The KLU solver ran the ring deck in 58 s against 46 s. Starting the noise kicks 1 ns earlier saved about 9 s but moved the ring stages' jitter share from 0.887 to 0.833 ps, through the bias points folded from the quiet cycles.

## 3. Measuring under load

The CPU time of a run depends on the load that other simulations put on the machine (load average 6 to 8 on 8 cores while these runs were made). The bench with the first three changes (build/step1_tt) gave sim_cpu_s = 986, with its block gains at 643 CPU s against 465 s in the run of section 1, although it simulates fewer points. Parts are therefore compared run against run under the same load where possible, and the totals are quoted with the load they ran under.

## 4. Figures before and after at tt

Every figure of the bench at tt is compared below, from the run of section 1 (commit 5f022e9) and from the run of the present bench (schematic, model).

| Figure | Before | After | Cause of the move |
|---|---|---|---|
| bandwidth_mhz | 30.009 | 30.080 | kdet +0.28 % from the Fourier replay |
| phase_margin_deg | 58.881 | 58.852 | the same |
| crossover_mhz | 15.385 | 15.413 | the same |
| bandwidth_min_mhz | 16.750 | 15.604 | fifteen grid points with ring gains in the band of each N |
| bandwidth_max_mhz | 35.924 | 36.679 | the same |
| phase_margin_min_deg | 55.682 | 55.194 | the same |
| cold_lock_us | 3.496 | 3.504 | two lock-counter cycles, from the longer behavioural step |
| ramp_slips | 0 | 0 | |
| ramp_peak_error_ps | 2.099 | 2.099 | |
| relock_us | 0.276 | 0.276 | |
| jitter_ps | 17.719 | 17.818 | df/dI +0.67 %, read from vp windows 2 ns earlier in the ring run |
| jitter_ring_ps | 0.8867 | 0.8858 | |
| jitter_supply_ps | 2.5145 | 2.5278 | df/dI as above |
| jitter_bias_ps | 17.517 | 17.615 | df/dI as above |
| jitter_sampler_ps | 0.025646 | 0.025619 | kdet as above |
| jitter_pscp_ps | 0.024340 | 0.024315 | kdet as above |

## 5. Result

The bench now also measures the ring's gain in the bands of N = 16 and 20 at every temperature (model-span-provenance.md), which adds 11.2 ns to each ring run. The parts of the tt run on the schematic are compared below with the run of section 1, both as wall times of the ngspice runs on the loaded machine (load average about 6.5 then, 7.4 now).

| Part | Before, s | After, s |
|---|---|---|
| ring gains, 25, -40 and 125 C | 46, 57, 45 | 97, 101, 92 |
| detector, 25, -40 and 125 C | 64, 49, 40 | 34, 22, 21 |
| pumps, 25, -40 and 125 C | 34, 40, 89 | 43, 35, 55 |
| ring table | 82 | 88 |
| behavioural build, cold start and ramps | 229 | 223 |
| noise budget | 98 | 116 |
| sim_cpu_s | 873 | 929 |

The present bench took 929, 505 and 591 CPU s at tt, ss and ff (one run each, schematic, load average about 7 on 8 cores). At ff, -40 C the ring run stalled at 3 ps and ran at 2 ps, and the pumps run stalled at 5 and 4 ps and ran at 2 ps. The bench is not within 6 CPU minutes a corner, and its time-out is set to 31 minutes, about twice the tt job. What the changes saved in the detector, the pumps and the ramps, about 150 s at tt, was spent again on the extra bands. The parts that were not cut set a floor of about 560 s at tt under this load (ring table, pumps, behavioural loop and noise budget), well above 360 s, and cutting them further moves the figures (section 2). At this load the tt job (929 s) also exceeds the 15 CPU minutes allowed to a bench job by 3 %, where the bench before these changes took 873 s.

The ramp's peak error is sensitive to the loop's gains well below their accuracy. Two runs whose ring gain at N = 18 differed in the eighth digit gave 2.32 and 2.06 ps for the ramp from -40 C, with the fine code ending at 38 and 39. The peak error is therefore quoted to about 0.3 ps.

## 6. On the switched-capacitor core

Every deck of the bench now starts the bias block from its settled state (model-settled-bias.md), which costs one run of the block alone for each temperature, three at tt and two at ss and ff. The runs of the bench on that core are listed below (signoff sim, schematic, load average 7 to 10 on 8 cores throughout).

| Cells | Commit | tt, CPU s | ss, CPU s | ff, CPU s |
|---|---|---|---|---|
| untrimmed | d370463 | 1407 (noise budget stopped at its supply deck) | 924 | 1167 |
| pscp Rdeg 54k | 32674ab | 1304 | | |
| pscp Rdeg 54k, settled state at 7 ps | 0ae5bfc with iscp at 58k | | 641 | |
| pscp 54k, iscp 72k | 76081f6 | 1166 | 866 | |
| pscp 54k, iscp 72k, settled state at 7 ps | 0ae5bfc | 1036 | 691 | 774 |

The parts of the tt run on 76081f6 are given below, with the share of the settled states and of the ring runs taken from the wall times of their ngspice runs in the run of 32674ab.

| Part | CPU s | Largest item |
|---|---|---|
| ring table | 344 | three settled states, about 70 % |
| block gains | 549 | three ring runs of 23 ns, about 55 % |
| behavioural loop | 185 | two ramps |
| noise budget | 88 | charge kicks |

The settled state is the new item, about 85 CPU s a temperature at 5 ps. At 7 ps its end state matched the 5 ps run to 0.01 % of ibias_p at tt, 25 C and ss, -40 C, for about 0.7 of the CPU time, so it now runs at 7 ps and falls back to 5 ps on a stall (ff, -40 C stalls 2 ns into the run). A 200 ns run was also tried and left ibias_p 0.18 % away from its 300 ns value at ss, -40 C, so the run keeps its length.

The same decks moved by up to a quarter in CPU time from run to run under this load (block gains at ss, 401 and 304 CPU s), so the columns compare loosely. On 0ae5bfc the ring table at tt took 243 CPU s against 344 on 76081f6. The job stays over 15 CPU minutes at tt under this load. The ring runs are the largest part, and the shorter forms of them tried so far moved the figures (section 2 and model-span-provenance.md).
