# Spine bench driven by the ring

## 1. Bench

benches/spine.py runs ring_vco itself, with the bias block, ring_supply and the fine DAC as benches/ring.py runs them (vp_p = vp_n = vdd - 0.05 V, vi 0.35 V, track low). Every ring node carries the two phase_buf pair devices that take it, and a stand-in for its isobuf input (an nmos_slvt of 16 fins into 8 kOhm and 1 fF, since the isobuf, its lockdet replicas and its dummies give every node one such device). The ring devices carry no mismatch. phase_buf and spine_rep devices carry delvtrand with sigma 30 mV / sqrt(nfin x L / 21 nm), drawn from fixed seeds 1 to 20, and seed 0 is the nominal copy. The prescaler loads phb0 of every copy.

The bench works in three steps.

1. Code search, one ring with nominal loads. Bands 0, 3, ..., 30 and 31 at fine 32 are stepped in one transient, and the band nearest 5.0 GHz is interpolated. Its neighbours at fine 32, and the band itself at fine 0 and 63, are then stepped with 1.3 ns to settle. The band nearest 5.0 GHz is chosen, and the fine code is interpolated in log frequency. Frequencies are taken from the rising edges of the eight phases together, so that one period of the slowest band fits a 0.6 ns window.
2. Settle run at the chosen codes for 6 ns. The state of every net over its last point is kept. If the frequency is more than 0.3 % from 5.0 GHz, the fine code is corrected once from the measured span and the run repeated. If even band 0 at fine 63 stays below 5.0 GHz, the bench says so, prints at_target = 0 and measures there.
3. Seed run. Each of the 21 copies gets its own ring_vco, eight phase buffers, spine and prescaler on one shared bias, all started from the settle run's state (.ic without uic). After 4 periods, 2.5 periods are written.

Rising and falling edges are taken at vdd/2 at every buffer output and tap. Each seed's edge is matched to the nominal seed's edge within a quarter period (doc/notes/spine-edge-window.md). Each copy has its own ring, whose period differs from the nominal one by up to 0.05 ps, so the spacing and the settling check use the copy's own period. The bench fails if any edge moves by more than 0.05 ps from one period to the next.

The printed figures are listed in the following table.

| Figure | Meaning |
|---|---|
| freq_ghz, coarse, fine, at_target | frequency of the nominal ring in the seed run, its codes, and 0 when 5.0 GHz is out of reach |
| spacing_error_ps | worst deviation of adjacent tap phases from an eighth of the period, over seeds 1 to 20, the four taps and both edges |
| spacing_rise_ps, spacing_fall_ps | the same for one edge |
| spacing_tap1_ps to spacing_tap4_ps | the same for one tap |
| buffer_spacing_error_ps | the same at the eight buffer outputs |
| spacing_nominal_ps | the nominal copy |
| duty_min_pct, duty_max_pct, duty_tapN_min_pct, duty_tapN_max_pct | duty at every tap of all 21 copies |
| buffer_duty_min_pct, buffer_duty_max_pct | duty at every buffer output |
| tap_swing_min_v, settle_drift_ps | smallest tap swing, largest move of an edge between periods |
| segment_r_ohm, segment_c_ff, tap_c_ff | the loads read from cells/spine.sp, which must be equal in all 32 segments (before rfac and cfac) |
| phase_buf_power_mw, spine_power_mw | supply power of one copy's eight buffers and of one spine |
| sim_cpu_s | CPU seconds of all ngspice runs of the bench |

## 2. Operating point at ff

At ff, -40 C the settle run first stopped at its operating point ("Transient op failed, timestep too small") at band 21, fine 34, where the band sweep had converged at band 0, fine 32. The settle run now starts at band 0, fine 32 and switches to the chosen codes at 1.2 ns. The band sweep at ff also stalled in its transient at a 3 ps step and passes at 2 ps, so a stalled sweep is run again finer and later sweeps start there.

With the tail of phase_buf raised to 12 fins, the band sweep at ff, -40 C stalled at 3 and 2 ps and its operating point then failed at 1 ps ("trouble with node ref"). Delaying the reference edge did not help. A 1 GOhm shunt from every net to ground (.option rshunt=1e9, as benches/loop.py uses) let the same deck run through at 1 ps, so every deck of the bench now carries it. It draws under 1 nA a net. The tt and ss runs of section 3 were made before it was added. The ring, drift and startup benches, which also start from an operating point with eight phase buffers on the ring, have not been run with this buffer and may need the same option at ff, -40 C.

## 3. Results

The figures below are from `python3 benches/spine.py --corner X` with the present cells (phase_buf with a 12-fin tail, spine_rep 48/60 fins), 20 seeds, schematic. The limit of the phase_spacing row is 3.0 ps, and the buffer's duty budget is 50 plus or minus 2 %.

| Figure                     | tt, 25 C               | ss, 125 C              | ff, -40 C              |
|----------------------------|------------------------|------------------------|------------------------|
| freq_ghz (coarse, fine)    | 5.009 (8, 40)          | 4.571 (0, 63)          | 5.008 (21, 36)         |
| spacing_error_ps           | 1.967                  | 2.861                  | 1.606                  |
| spacing_rise_ps            | 1.897                  | 2.632                  | 1.606                  |
| spacing_fall_ps            | 1.967                  | 2.861                  | 1.584                  |
| spacing_tap1_ps to tap4_ps | 1.88, 1.97, 1.82, 1.86 | 2.81, 2.86, 2.63, 2.73 | 1.58, 1.61, 1.48, 1.53 |
| buffer_spacing_error_ps    | 2.066                  | 2.824                  | 1.687                  |
| spacing_nominal_ps         | 0.100                  | 0.131                  | 0.078                  |
| duty_min_pct, duty_max_pct | 47.73, 52.37           | 47.52, 52.75           | 48.06, 51.99           |
| buffer_duty_min_pct, max   | 49.84, 52.10           | 49.35, 52.24           | 49.91, 51.83           |
| tap_swing_min_v            | 0.718                  | 0.676                  | 0.760                  |
| settle_drift_ps            | 0.008                  | 0.005                  | 0.013                  |
| phase_buf_power_mw (eight) | 1.250                  | 0.803                  | 2.020                  |
| spine_power_mw             | 2.375                  | 2.164                  | 2.411                  |
| sim_cpu_s                  | 414                    | 464                    | 563                    |

The ring does not reach 5.0 GHz at ss, 125 C. Its highest band (band 0, fine 63, vi at mid-range) runs at 4.57 GHz, so the ss figures are at that frequency. The spacing row is met at all three corners. The duty at the taps is within 50 plus or minus 2 % at ff only, and outside it at tt and ss by up to 0.75 %. Its spread comes mostly from the mirror's mismatch, which moves the two edges of a buffer in opposite directions, and the buffer's nominal duty rose to about 51 % with the 12-fin tail. The eight buffers draw 1.25 mW at tt (2.02 mW at ff, -40 C), above the 1.0 mW of the power budget. The ff run was the only one made with the shunt of section 2. CPU times were taken with the other workers' runs on the same cores.

## 4. Switched-capacitor bias

With the switched-capacitor bias block the bench first ran the block from its own operating point, which stands on the start-up resistors Rst_ctat and Rst_ptat. The reference switches them out only after about eight cycles (32 ns), so the whole 6 ns settle run and the seed run saw a resistor-defined unit current. The resistors follow rfac and the switched capacitors follow 1/cfac, so at ss and ff that current is off by the factor rfac x cfac, about 24 % low at ss and 38 % high at ff (computed from the values, not run). At tt the two agree. The bench now starts the bias block from the settled state that the ring and drift benches use (benches/bias.py, settled_state), which adds about 85 CPU s a corner.

The figures below come from `signoff sim signoff/ardsample.toml spine --corner X`, 20 seeds, schematic, on the cells of commit 845b72b. The tt run used the bench of 845b72b and the ss and ff runs the settled start of commit fba6971. The CPU times were taken with eight to ten other simulations on the machine.

| Figure                     | tt, 25 C               | ss, 125 C              | ff, -40 C              |
|----------------------------|------------------------|------------------------|------------------------|
| freq_ghz (coarse, fine)    | 5.013 (5, 23)          | 5.017 (4, 45)          | 5.013 (7, 32)          |
| spacing_error_ps           | 1.894                  | 2.622                  | 1.551                  |
| spacing_rise_ps            | 1.833                  | 2.369                  | 1.551                  |
| spacing_fall_ps            | 1.894                  | 2.622                  | 1.540                  |
| spacing_tap1_ps to tap4_ps | 1.81, 1.89, 1.74, 1.81 | 2.62, 2.49, 2.29, 2.51 | 1.53, 1.55, 1.44, 1.48 |
| buffer_spacing_error_ps    | 2.001                  | 2.573                  | 1.665                  |
| spacing_nominal_ps         | 0.099                  | 0.125                  | 0.084                  |
| duty_min_pct, duty_max_pct | 47.75, 52.35           | 47.26, 53.04           | 48.14, 51.90           |
| buffer_duty_min_pct, max   | 49.88, 52.09           | 49.61, 52.48           | 49.90, 51.75           |
| tap_swing_min_v            | 0.718                  | 0.676                  | 0.760                  |
| settle_drift_ps            | 0.015                  | 0.009                  | 0.035                  |
| phase_buf_power_mw (eight) | 1.231                  | 0.771                  | 2.067                  |
| spine_power_mw             | 2.378                  | 2.376                  | 2.414                  |
| sim_cpu_s                  | 850                    | 813                    | 898                    |

The ring now reaches 5.0 GHz at ss (band 4 of 32, at_target = 1), so every corner is measured at the target frequency. The phase_spacing row is met at all three corners, with the largest figure at ss. The tap duty lies within 50 plus or minus 2 % at ff only and outside it at tt and ss by up to 1.04 %, as before. The ff job came within 2 s of the 900 CPU s of a bench job on a loaded machine.
