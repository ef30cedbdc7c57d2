# Model: loop gains on the switched-capacitor core

## 1. Loop gain at each corner

The model bench was run on the switched-capacitor core at tt, ss and ff (signoff sim, schematic, every deck started from the settled bias state, doc/notes/model-settled-bias.md). The loop figures below come from the Python loop model on the block gains measured at each corner, before any trim (bench commit d370463, cells of 845b72b).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bandwidth_mhz (N = 18, corner temperature) | 26.30 | 4.144 | 63.19 | 15 to 25 |
| phase_margin_deg | 58.29 | 59.55 | 28.25 | at least 50 |
| crossover_mhz | 13.85 | 2.856 | 34.58 | |
| bandwidth_min_mhz | 13.96 | 4.144 | 41.64 | at least 15 |
| bandwidth_max_mhz | 32.24 | 7.238 | 63.19 | at most 25 |
| phase_margin_min_deg | 55.50 | 59.55 | 28.25 | at least 50 |

The resistor-referenced core gave 30.1, 5.9 and 63.8 MHz, so the new core moved the bandwidth by less than a third at any corner.

The terms at N = 18 are compared below. The ring gain is its proportional gain in percent of frequency a volt of vp, in the band of N = 18.

| Corner, temperature | kdet (mV/ps) | gcp | share | ring (%/V) | qi (fC/V) | kvco_i (MHz/V) | delay (ns) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 14.10 | 0.1629 | 0.884 | 4.44 | 26.5 | 317 | 2.246 |
| tt, 25 C | 13.72 | 0.1595 | 0.872 | 3.95 | 25.4 | 331 | 2.243 |
| tt, 125 C | 13.06 | 0.1547 | 0.849 | 2.39 | 24.2 | 325 | 2.240 |
| ss, -40 C | 10.84 | 0.1234 | 0.846 | 2.47 | 22.8 | 66.7 | 2.251 |
| ss, 125 C | 9.29 | 0.1155 | 0.771 | 1.50 | 21.4 | 86.6 | 2.249 |
| ff, -40 C | 16.55 | 0.2238 | 0.895 | 6.33 | 30.4 | 676 | 2.252 |
| ff, 125 C | 16.33 | 0.2152 | 0.886 | 3.61 | 26.1 | 532 | 2.242 |

## 2. Spread of the terms

Over the seven points of section 1 the ring gain spreads by 4.2, gcp by 1.9 and kdet by 1.8, and their product by 14.6, against the 1.46 that the plan allows for the whole gain. With the other terms held, the pump gains (proportional and integral scaled together) that give 19.3 MHz at N = 18 would be 0.68, 0.79 and 1.33 times the measured one at tt (-40, 25 and 125 C), 2.2 and 4.3 times at ss (-40 and 125 C), and 0.28 and 0.51 times at ff. No single pump trim serves two of these points.

The ring gain is the largest term and the only one that follows temperature strongly. It falls by 1.9 from -40 to 125 C at tt and by 1.65 to 1.75 at ss and ff, while gcp falls by 4 to 6 % and kdet by 1 to 14 %. The step response of the ring to vp was read in 0.4 ns bins at tt, 125 C. It settles within about 1.2 ns of the step, so the bench's window from 0.6 to 1.6 ns reads the hot gain at most about 7 % low, and most of the fall is the ring's own. The ring's frequency still rises by about 0.3 % between 1 and 3.4 ns after the kick, so the first base window of the ring run lies on the end of that start-up tail.

gcp follows rfac x cfac through pscp's Rdeg and Cs (0.76 at ss, 1.37 at ff, as 1 / 1.32 and 1 / 0.72). The ring gain carries the same product, through ring_supply's Rdeg (rfac) and the ring current, which the switched-capacitor reference now sets as C f_ref V (cfac). These terms are ratios only once both Rdeg are servoed to 1 / (C f_ref), which is not built.

At ss the pumps hold vp at 0.609 V (-40 C) and 0.561 V (125 C) with Rdeg at 42k, while the ring gain is read at vdd - 0.05 V (0.615 V). The ring run of the bench was repeated at ss, 125 C in band 7 with vp centred at 0.561 V (dev run, cells of 0ae5bfc), and gave 1.326 %/V against 1.503 %/V at 0.615 V. The bench therefore reads the hot ring gain at ss about 12 % high, and the loop there is slower still than section 1 shows.

## 3. Attempts

### 3.1 Proportional gain at tt (pscp Rdeg)

pscp's Rdeg was raised from 42k to 54k, which lowers each side's current from about 3.8 to 3.0 uA and Gp by 0.80 (gcp 0.1263 at tt, 25 C). The model bench then gave the figures below (commit 32674ab at tt; at ss the same cells with the settled state of commit 0ae5bfc).

| Figure | tt | ss | Limit |
|---|---|---|---|
| bandwidth_mhz | 19.96 | 3.718 | 15 to 25 |
| phase_margin_deg | 58.64 | 51.34 | at least 50 |
| crossover_mhz | 11.23 | 2.483 | |
| bandwidth_min_mhz | 11.73 (N = 18, 125 C) | 3.718 | at least 15 |
| bandwidth_max_mhz | 24.32 (N = 20, -40 C) | 5.803 | at most 25 |
| phase_margin_min_deg | 49.62 (N = 18, 125 C) | 51.34 | at least 50 |
| cold_lock_us | 3.512 | 4.060 | at most 4.0 |

The margin at 125 C fell below 50 degrees, because the integral gain stayed where it was while the crossover fell, so the integral zero moved closer to it. At ss the cold start, met with the untrimmed gains (3.892 us), is missed. Only the proportional gain changed between the two runs, and the behavioural record was not examined further.

### 3.2 Pump bias copies

The pump bias copies in bias.sp (Np_out_p and Np_out_i) were changed from 4 and 2 fins to 3 and 1 and to 6 and 3 in a pumps run alone at tt, 25 C (gains.pump_run with vsam at 0.35 V, pscp at 54k). gcp stayed at 0.12782 in all three, since pscp's pair takes its current from Rdeg and not from ibias_p. The integral slope moved from 4.13e-3 to 3.50e-3 and 4.34e-3 a cycle a volt, 0.85 and 1.05 of its value, because iscp's folding cascodes are biased from ibias_i. These copies are therefore not a gain trim, and they were left at 4 and 2 fins.

### 3.3 Integral gain with the proportional one (iscp Rdeg)

The loop model on the gains of section 3.1 gave a least margin of 54.0 degrees at tt with the integral charge at 0.8 of its value, and 51.8 degrees at 0.9. iscp's Rdeg was raised from 58k to 72k, which gave 0.84 of the integral charge (qi 21.4 fC/V at tt, 25 C). The model bench gave the figures below (commit 76081f6 at tt and ss, 0ae5bfc at ff).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bandwidth_mhz | 19.54 | 3.518 | 55.66 | 15 to 25 |
| phase_margin_deg | 60.50 | 54.84 | 37.25 | at least 50 |
| crossover_mhz | 11.13 | 2.389 | 28.41 | |
| bandwidth_min_mhz | 11.24 (N = 18, 125 C) | 3.518 (N = 18, 125 C) | 33.05 (N = 20, 125 C) | at least 15 |
| bandwidth_max_mhz | 23.95 (N = 20, -40 C) | 5.662 (N = 20, -40 C) | 55.66 (N = 18, -40 C) | at most 25 |
| phase_margin_min_deg | 52.71 (N = 18, 125 C) | 54.84 (N = 18, 125 C) | 37.25 (N = 18, -40 C) | at least 50 |
| cold_lock_us | 3.512 | 4.112 | 3.500 | at most 4.0 |
| ramp_peak_error_ps | 1.988 | 13.23 | 0.609 | at most 25 |
| relock_us | 0.276 | 0.276 | 0.276 | |

On commit 0ae5bfc, whose settled bias state runs at 7 ps, tt gave the same loop figures within 0.03 MHz and 0.03 degrees (bandwidth_min_mhz 11.27, phase_margin_min_deg 52.74) with ramp_peak_error_ps 1.863 and cold_lock_us 3.520, and ss gave the same loop figures with cold_lock_us 4.116. ramp_slips is 0 at every corner. At tt the centre now sits at the plan's 11.2 MHz crossover and 19.3 MHz bandwidth, and every loop row but loop_bandwidth_low is met. At ss the cold start is missed by 0.11 us, a little more than with pscp alone. These are the cells kept on this branch.

The loop model was also run on the gains of section 1 with the integral charge raised 1.5 to 4 times, since the integral gain does not fall with temperature and lifts the hot bandwidth most. At tt, over -40, 25 and 125 C at N = 18, no combination held the least bandwidth at 15 MHz with the least margin at 50 degrees (1.5 times with 0.6 of the proportional gain gave 11.8 to 19.1 MHz with a least margin of 32 degrees).

## 4. Result

The rows missed on the kept cells (section 3.3) are listed below with the best figure of these runs.

| Row | Corner | Kept cells | Best of these runs |
|---|---|---|---|
| loop_bandwidth_low | tt | 11.24 MHz | 13.96 MHz, untrimmed |
| loop_bandwidth, loop_bandwidth_low | ss | 3.518 MHz | 4.144 MHz, untrimmed |
| cold_start | ss | 4.112 us | 3.892 us, untrimmed (met) |
| loop_bandwidth, loop_bandwidth_high | ff | 55.66 MHz | 55.66 MHz, kept cells |
| phase_margin, phase_margin_span | ff | 37.25 deg | 37.25 deg, kept cells |

The untrimmed gains give the best least bandwidth at tt and ss and the only met cold start at ss, while the trimmed ones meet four of the five loop rows at tt and come closest at ff. The pump trims can place the centre at tt, but the spread of section 2 is set by the ring gain over temperature and by the passives and devices in every term. Closing the rows at every corner needs the ring's proportional gain made a ratio (ring_supply), pscp's Rdeg servoed, and kdet held against the device corner (isobuf).

## 4. Pumps kept in the core

The trims of sections 3.1 and 3.3 are not in the core. They centre the loop at tt, but at ss they turn the cold start from met (3.892 us) to missed (4.112 us), and the whole transistor loop at tt and ss was run on the untrimmed pumps (doc/notes/loop-switched-capacitor-start.md). pscp's Rdeg stays at 42k and iscp's at 58k, so the model figures of the core are those of section 1. The trims wait for the Rdeg servo, which narrows the spread they would have to serve.
