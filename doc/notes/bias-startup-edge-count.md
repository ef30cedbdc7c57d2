# Start-up bench: false div8 edge during the supply ramp

## 1. What was seen

The first run of benches/startup.py at tt, 25 C, gave start_ns = 47.9. The waveform showed that the first counted div8 edge lay at 19.8 ns, during the supply ramp and about 40 ns before the kick was released, while the ring was still idle.

## 2. Cause

Before the ring runs, the TSPC prescaler's output is not driven to a rail. It rises with the supply to about 0.38 to 0.40 V and stays there, so it crosses vdd / 2 (0.35 V) once just after the supply passes 90 %. A plain mid-supply crossing count took that drift for an edge and ended one real edge early.

## 3. Fix

The bench now counts only rising edges that pass from 20 % to 80 % of vdd within 1 ns, and times each at its mid-supply crossing. The same run then gives start_ns = 49.85 (benches/startup.py, tt, 25 C, cells/bias.sp with the ring_vco, phase_buf and tspc_div8 schematics present in the work tree at the time). The start is set by the kick, which is released 40 ns after the ramp. In that run vbp comes within 10 mV of its final 0.196 V at 59.9 ns, 39 ns after the ramp ends and just before the kick is released.

## 4. Prescaler toggling without a clock at ss

At ss (125 C, 0.665 V) the first run gave start_ns = 1.44. The prescaler output toggled about every 0.32 ns from 17 ns onward while phb0 was still held low, 40 ns before the ring started. The bench therefore counts only div8 edges after the first full-swing phb0 edge and prints the edges seen before it as div8_free_edges. Measured again on the waveform of that run, the figures are start_ns = 50.22 and div8_free_edges = 129 (benches/startup.py, ss, 125 C). At tt the same measurement gives 49.16 and 0.
