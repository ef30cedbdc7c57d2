# Model: loop gain spread over corners and temperature

The model bench (benches/model.py --corner tt, schematic, gains from the corner's own short runs) gives a closed-loop bandwidth of 29.6 MHz at N = 18 and 25 C, with a crossover of 15.2 MHz and 59.1 degrees of phase margin. The specification allows 15 to 25 MHz. Over N = 16 to 20 and -40 to 125 C the bandwidth runs from 16.5 MHz (N = 20, 125 C) to 35.5 MHz (N = 16, -40 C), and the least margin is 55.9 degrees (N = 16, -40 C). The loop_bandwidth and loop_bandwidth_high rows therefore fail at tt, while the margin rows and loop_bandwidth_low pass.

The measured gains at N = 18, 25 C are listed below.

| Gain | Value |
|---|---|
| kdet | 13.2 mV/ps |
| gcp | 0.160 |
| share | 0.872 |
| kvco_p | 206 MHz/V (4.6 %/V) |
| qi | 16.1 fC/V |
| kvco_i | 390 MHz/V |
| delay | 2.24 ns |

The proportional path alone moves the output by kdet gcp kvco_p T / f, about 0.39 of the error a cycle, and the share spreads that over the following holds. This agrees with the whole transistor loop at tt, which took out about 40 % of its error a cycle after the pscp trim (loop-gain-trim.md). The plan's crossover of 11.2 MHz needs about 0.73 of the present proportional gain. The trim to 42 kOhm was made for settling and was never checked against the bandwidth row.

The loop gain also falls by about a third from 25 to 125 C at fixed codes, mostly because kvco_p falls from 206 to 146 MHz/V (kdet falls by 6 % and gcp by 3 %). That alone spans 16.5 to 35.5 MHz over temperature and leaves no room inside the 1.67 ratio of the window.

At ss (0.665 V, passives +15 %, benches/model.py --corner ss) the bandwidth is 5.8 MHz at N = 18 and 125 C with 65.3 degrees of margin, and the span over N and temperature is 5.8 to 10.5 MHz, so every bandwidth row fails low there. The gains at N = 18 are compared below.

| Gain | tt, 25 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| kdet (mV/ps) | 13.2 | 8.9 | 8.0 | 21.2 | 18.8 |
| gcp | 0.160 | 0.122 | 0.114 | 0.228 | 0.218 |
| share | 0.872 | 0.847 | 0.772 | 0.895 | 0.886 |
| kvco_p (MHz/V) | 206 | 180 | 120 | 224 | 149 |

At ff (0.735 V, passives -15 %, benches/model.py --corner ff --skip-behavioural) the bandwidth is 63.7 MHz at N = 18 and -40 C with 29.3 degrees of margin, and the span is 42.5 to 64.2 MHz with a least margin of 28.4 degrees (N = 16, -40 C). Every bandwidth and margin row fails there.

gcp follows rfac x cfac (1.32 at ss) through pscp's plain Rdeg and Cs. kdet falls by a third from tt to ss, because isobuf's current is a mirror of the bias mix while its hold capacitance follows cfac, and kvco_p falls by 34 % from -40 to 125 C at ss with the gm/ID of ring_supply's degenerated pair. None of these terms is yet the capacitor ratio that the plan's gain table assumes, so the crossover spreads by about 8.6 between ss at 125 C (4.1 MHz) and ff at -40 C (34.9 MHz) against the 1.35 that the window allows. These points are for the owners of pscp, isobuf, bias and ring_supply. The gain must come down by about 0.73 at tt, and its spread over corners and temperature must be cut before any trim can hold both ends of the window.

The runs were made by hand, outside signoff, one ngspice process at a time. At tt the -40 and 125 C gains are measured at N = 18, and N = 16 and 20 at those temperatures take the kdet ratios of 25 C. At ss and ff the 25 C gains are interpolated between -40 and 125 C.
