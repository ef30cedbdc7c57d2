# Loop bench: start from the switched-capacitor bias

## 1. Failures

The loop bench was written for the resistor-referenced bias, whose nodes settle within a few nanoseconds of any disturbance. The switched-capacitor bias (cells/bias.sp) has loops and ripple filters that ring for 100 to 300 ns, so three parts of the bench's start, harmless before, moved the ring by more than the loop can hold. Each was found with the loop bench at tt on the schematic, cells of commit 845b72b.

| Part of the start | What was seen | Cause |
|---|---|---|
| bias block from power-up, 38 reference cycles | vbp at 0.4178 V at 152 ns against 0.4022 V settled | the block needs 150 to 200 ns from power-up and then rings |
| whole deck from the saved bias with `uic`, ring kicked | vbp fell by 0.5 mV a period over the whole 32 ns held run, with no sign of settling | under `uic` the devices' internal nodes start at 0 V, and charging them knocked lv_g from 0.293 V to 0.64 V and mix_d from 0.110 V to 0.273 V within 0.1 ns |
| closed loop with the reference moved to aim the first sample | the ring ran open-loop from 4.4977 to 4.5061 GHz (+0.19 %) over 40 ns, ctat_gn moved by 0.65 mV, and the closed loop swung by 13 ps with vi falling 13 mV (lock_error_ps 15.31) | the aim moved the reference phase by up to a whole period from the state runs' own, which the switched capacitors take as a kick |

The first two were read from the bench's own run files (bias_state.raw, held_state.raw). The third was shown by running copies of the closed-loop deck for 40 ns, one with loop_en held low and one at the held state's own codes, which are not kept. The bias nodes moved in both exactly as in the closed deck, to 1 uV, so neither the pumps nor the code change caused it.

## 2. Fix

The table below lists the bench's state chain as it now stands.

| Run | Start | Length | Check |
|---|---|---|---|
| bias alone with refbuf, the pump diodes and hbinv | operating point of the averaged copy (benches/bias.py, averaged_start), `.ic` without `uic` | 75 reference periods (300 ns) | vbp's period mean moves under 10 uV a period over the last four periods |
| whole deck, ring kicked (held_pre) | saved bias with `uic` | one period | none |
| whole deck, ring released at 0.3 ns at coarse 16, fine 32 (ring_start) | held_pre's state with the bias block's own settled nodes put back, `.ic` without `uic` | two periods | none |
| band reads | ring_start's state | 1.8 ns each | none |
| whole deck at the chosen band and the fine code estimated from its band read (held_state) | ring_start's state | 7 periods, then one at a time | as for the bias run |
| fine reads and closed loop | held_state's state | as before | |

A bias run of 40 periods was not enough at ss (vbp still moving 39 uV a period at its end). After the put-back, vbp settles to under 6 uV a period within three periods at tt and ss. The held run is taken at the chosen band because a copy of the search deck run at new codes (coarse 10, fine 29, from a state held at 16, 32) read -0.014, -0.018, -0.019 and -0.020 % against its first period in the four periods after it, where the same deck at the held codes moved by 0.003 % at most over three. The bench prints bias_move_uv, vbp_move_uv and hold_ns.

The first closed-loop sample is now taken on the ring cycle that needs the least move of the reference, at most half a ring period (about 111 ps) from the state runs' own phase. The delay was 1.0181 ns at tt and 0.9765 ns at ss against 1.0 ns in the state runs.

A closed-loop run at tt (commit 504dd2c) stalled the time step at 1.026 ns, 6 ps after the end of the 20 ps closure edges, in all three attempts, with the reference moved by 0.5 ps each time. With the closure also moved 100 ps earlier on each repeat (commit 966d422) it stalled at 1.026, 0.926 and 0.826 ns, always 6 ps after the closure edges, so the stall follows those edges and not the reference. vi_preset and loop_en now change over 50 ps, and the run of commit 411a2c3 closed without a stall.

## 3. Results

The runs below are `signoff sim signoff/ardsample.toml loop` on the schematic, tt at 25 C and 0.70 V, ss at 125 C and 0.665 V, each with the codes its own search chose. The CPU time is the bench's sim_cpu_s on the shared machine with about nine simulations running.

| Figure | tt, f41de4f | ss, f41de4f | ss, 504dd2c |
|---|---|---|---|
| coarse_code, fine_code | 10, 29 | 7, 29 | 7, 30 |
| f_free_error_pct | +0.0142 | -0.0531 | +0.0597 |
| init_error_ps | -29.53 | -42.40 | -4.61 |
| lock_count | 360 | 360 | 360 |
| lock_error_ps | 2.554 | 6.235 | 3.494 |
| settle_cycles | 6 | 10 | 5 |
| spur_dbc | -60.47 | -72.33 | -74.35 |
| power_mw | 5.317 | 5.043 | 5.047 |
| vi, closure to end | 0.3494 to 0.3530 V | 0.3310 to 0.3413 V | 0.3307 to 0.3121 V |
| vp_p - vp_n at the end | +1.7 mV | +21.6 mV | -21.1 mV |
| sim_cpu_s | 1354 | 1167 | 1120 |

The tt run of commit 411a2c3 (held at the chosen band, 50 ps closure edges, 1351 CPU s: bias 106, band reads 146, held runs 280 with one stalled and repeated, fine reads 48, closed loop 770) chose coarse 10 and fine 29 at +0.0129 %, read -30.04 ps at the first sample, settled after 6 cycles and gave lock_error_ps 5.413 with 360 edges, spur_dbc -60.84, power_mw 5.315, vi from 0.3492 to 0.3541 V and vp_p - vp_n of -1.7 mV at the end. Holding the ring at the chosen band therefore did not help at tt, where f41de4f gave 2.554 ps. No run meets the 2 ps limit. In every run the error is pulled in within the settling cycles, but the proportional path then holds the frequency left by the search (up to half a fine step) and the integral path takes it over too slowly for the 20-cycle window. At tt, f41de4f, vp_p - vp_n stood at +11 to +13 mV from cycle 8 to 14 and fell to +2.3 mV by cycle 28 while vi rose by 5.6 mV, and the error moved from +2.47 to -2.55 ps through the window. At ss, 504dd2c, vp_p - vp_n stayed between -27 and -22 mV from cycle 3 to the end, near the pump's 28.6 mV limit (doc/notes/loop-pump-range.md), while vi fell by about 0.65 mV a cycle, and the error began to move only in the last eight cycles. A copy of the ss closed-loop deck of 504dd2c run to 60 cycles (ngspice alone, 1411 CPU s, not kept) shows the rest of the tail. vi fell from 0.3314 to 0.3037 V, by 27.7 mV, before vp_p - vp_n came back to -0.4 mV at cycle 60, and the error still moved by about 0.5 ps a cycle at the end. Taking 27.7 mV for the search's +0.0597 % gives the integral path about 2.2 % of frequency a volt at ss, a quarter of the 8.7 %/V measured at tt on the previous core (doc/notes/ring-integral-path.md). The loop therefore needs a faster integral path at ss, which is a gain change and is left to the model bench's gain work. The old core's slew at the top of its range does not recur at ss: the search chose coarse 7 with the ring's range to spare.

## 4. CPU time

The bench job is over its 15 CPU minutes at both corners. The split of the runs above is given below, in CPU seconds.

| Part | tt, f41de4f | ss, f41de4f | ss, 504dd2c |
|---|---|---|---|
| bias run, 300 ns | 125 | 128 | 105 |
| held runs | 340, one stalled and repeated at 0.95 of the step | 214 | 175 |
| band and fine reads | 109 | 133 | 163 |
| closed loop, 125 ns | 780, one stalled attempt | 691 | 676 |
| whole job | 1354 | 1167 | 1120 |

The closed loop is 58 to 60 % of the job, at 5.4 to 6.2 CPU s a simulated nanosecond, or about 7 ms a Newton iteration at 4.3 iterations a time point. A copy of a fine read with vntol = 1e-5 and abstol = 1e-10 took as many iterations (5180 against 5218), and a bias run at 10 ps in place of 5 ps stalled at the first reference edge, so neither was kept. The held run at tt stalls at a reference edge at the full step every time (13.0 ns, and 9.0 ns at the chosen band), which costs about 100 s. The closed loop's length is set by the 20-cycle window and the 10 settling cycles, and it was not shortened.
