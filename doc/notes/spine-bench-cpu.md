# Spine bench run time

benches/spine.py places the nominal spine and the 20 mismatch seeds in one deck, 21 buffered spines with their prescalers (about 2,500 BSIM-CMG devices), all driven by the same 0.34 V ring-like source at 5.0 GHz. The spacing, duty and swing are taken in the first period after the settling, and the power over two periods.

## 1. Before

The bench still settled for 16 periods (3.2 ns), the time the self-biased phase buffer needed, although the DC-coupled buffer is back in cells/phase_buf.sp. It ran with a 0.5 ps maximum step and wrote every point from time zero. At tt (25 C, schematic) ngspice took 1031 CPU seconds for 12,398 points and 188 MB of data, over the 15 CPU minutes allowed for one bench job. It gave 5.486 ps of spacing error at the taps, 5.466 ps at the buffers and 0.123 ps nominal. The before bench was run at tt only.

## 2. Settling

The waveforms of that run were used to find when the spine has settled. Every rising edge at every buffer output and tap of all 21 spines was compared with its position in period 16. The largest move is listed in the following table.

| Period | Largest rising-edge move (ps) | Largest duty move (%) | Spacing error (ps) |
|--------|-------------------------------|-----------------------|--------------------|
| 1      | 0.174                         | 0.089                 | 5.487              |
| 2      | 0.0002                        | 0.0001                | 5.486              |
| 4      | 0.0013                        | 0.0007                | 5.486              |
| 16     | 0                             | 0                     | 5.486              |

From period 2 on, no edge moves by more than 0.0013 ps. That residue recurs every eight periods (periods 4 and 12) and comes from the prescaler's state on phb0. The bench now settles for 4 periods. One-seed runs (nominal and seed 1, 1 ps step) at ss and ff with 16 and with 4 settling periods gave the same seed-1 spacing to 0.0001 ps.

Because a slower buffer could need more settling, the bench also measures every rising edge in the second measured period and fails when any edge has moved by more than 0.05 ps from the first. The largest move is printed as settle_drift_ps.

## 3. Time step

The maximum step was raised from 0.5 ps to 1 ps, which is 200 steps a cycle at 5.0 GHz. The comparison below used one-seed runs (nominal and seed 1, 4 settling periods, schematic) and gives the worst tap spacing of seed 1.

| Corner     | 0.25 ps (ps) | 0.5 ps (ps) | 1 ps (ps) | 2 ps (ps) | 4 ps (ps) |
|------------|--------------|-------------|-----------|-----------|-----------|
| tt, 25 C   | 1.912        | 1.919       | 1.918     | 1.908     | 1.892     |
| ss, 125 C  | 1.794        |             | 1.791     |           |           |
| ff, -40 C  | 2.136        |             | 2.121     |           |           |

The 1 ps step is within 0.015 ps of the 0.25 ps run at every corner. At tt the one-seed deck took 32.4, 17.5, 14.7, 15.0 and 13.0 CPU seconds for the five steps. The step is mostly set by the breakpoints of the eight pulse sources and by the truncation error on the many edges, so steps above 1 ps save little. The 20-seed figure was not rerun at a finer step.

## 4. Output

The transient now starts writing at the end of the settling (tstart of .tran), so only the two measured periods are stored. At tt this is 1,025 points and 16 MB.

## 5. After

The following table gives the figures of benches/spine.py as it now stands (20 seeds, 5.0 GHz, 0.34 V ring swing at every corner, schematic). The CPU time is that of the ngspice run (sim_cpu_s). The bench job's Python adds about 2 s.

| Figure                  | tt, 25 C (before) | tt, 25 C | ss, 125 C | ff, -40 C |
|-------------------------|-------------------|----------|-----------|-----------|
| spacing_error_ps        | 5.486             | 5.485    | 4.137     | 7.284     |
| buffer_spacing_error_ps | 5.466             | 5.462    | 4.161     | 7.231     |
| spacing_nominal_ps      | 0.123             | 0.125    | 0.170     | 0.098     |
| duty_min_pct            | 29.38             | 29.37    | 34.01     | 24.28     |
| duty_max_pct            | 70.17             | 70.17    | 65.34     | 75.43     |
| tap_swing_min_v         | 0.717             | 0.716    | 0.673     | 0.758     |
| settle_drift_ps         |                   | 0.0003   | 0.0019    | 0.0008    |
| phase_buf_power_mw      | 0.754             | 0.754    | 0.587     | 1.115     |
| spine_power_mw          | 2.304             | 2.304    | 2.306     | 2.325     |
| sim_cpu_s               | 1031              | 222      | 245       | 201       |

The duty figures of the before column were taken afterwards from its stored waveforms in period 16. At tt the run is 4.6 times shorter and the spacing figures move by less than 0.005 ps.

The duty is taken at every tap of all 21 spines, nominal included, from the rising edge in the measured period to the falling edge after it. The taps alternate near 32 % and 68 %, because the buffer's output duty is near 32 % and each repeater inverts. This is the buffer's fault of slicing near the top of the ring swing, not a fault of the bench.

## 6. Ring-driven bench

The bench described above drove every spine from the same 0.34 V ring-like source. It now runs ring_vco itself at every corner, as described in doc/notes/spine-ring-driven-bench.md, so the figures of section 5 are superseded.
