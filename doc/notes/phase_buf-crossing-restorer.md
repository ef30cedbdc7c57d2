# Phase buffer as a crossing-point restorer

## 1. Design

cells/phase_buf.sp now takes two ring phases (ports `in_p in_n out vdd vss`), ph k on in_p and ph k+4 on in_n, and restores their crossing to a full-swing edge. A PMOS pair (pmos_lvt, 64 fins each) steers a 250 uA tail into an NMOS mirror (nmos_slvt, 32 fins, l = 42n). The mirror output drives a slicer inverter, skewed to about 0.27 V because mid swings from vss to about 0.57 V, and a 16/20-fin driver into the spine. The output follows in_p. Each ring node carries one pair device of two buffers (in_p of buffer k and in_n of buffer k+4), so a node sees 128 pmos_lvt fins of pair gate, whose source follows the crossing, where the old cell put 64 nmos_slvt and 32 pmos_lvt fins of inverter gate on it.

The devices are listed in the following table.

| Device  | Type      | Fins | l   | Role                            |
|---------|-----------|------|-----|---------------------------------|
| Np_tail | pmos_lvt  | 12   | 42n | tail, gate at vss, 250 uA at tt |
| Np_a    | pmos_lvt  | 64   | 21n | pair, in_p, into the diode      |
| Np_b    | pmos_lvt  | 64   | 21n | pair, in_n, into mid            |
| Nn_d    | nmos_slvt | 32   | 42n | mirror diode                    |
| Nn_m    | nmos_slvt | 32   | 42n | mirror output on mid            |
| Np_f    | pmos_lvt  | 6    | 21n | slicer                          |
| Nn_f    | nmos_slvt | 16   | 21n | slicer                          |
| Np_out  | pmos_lvt  | 20   | 21n | driver                          |
| Nn_out  | nmos_lvt  | 16   | 21n | driver                          |

## 2. Sensitivity to threshold offsets

Each device of buffer 0 was given 10 mV of delvtrand in turn, with benches/spine.py's ring and seed deck at tt, 25 C (band 9, fine 40, 4.91 GHz, schematic). The table below gives the move of the buffer's output edges for one sigma of each device (30 mV / sqrt(nfin x L / 21 nm)).

| Device  | Sigma (mV) | Rising edge (ps) | Falling edge (ps) |
|---------|------------|------------------|-------------------|
| Np_tail | 7.5        | -0.12            | -0.04             |
| Np_a    | 3.8        | 0.16             | -0.21             |
| Np_b    | 3.8        | -0.13            | 0.15              |
| Nn_d    | 3.8        | -0.25            | 0.32              |
| Nn_m    | 3.8        | 0.28             | -0.32             |
| Np_f    | 10.6       | 0.08             | -0.19             |
| Nn_f    | 7.5        | -0.22            | 0.06              |
| Nn_out  | 7.5        | 0.02             | -0.10             |
| Np_out  | 7.5        | -0.09            | 0.02              |

These were measured with an 8-fin tail (170 uA), the slicer at 8 PMOS fins and the driver at 16/16, before the changes of sections 4 and 5. They add to 0.51 ps of sigma per chain on the rising edge and 0.57 ps on the falling edge. The pair alone gives about 0.2 ps, as expected from 5.3 mV over 23 mV/ps. The mirror is the largest share. It has to sit in weak inversion to stay below the pair's source, so one sigma moves its current by about 9 %, and that error scales the slew of mid. A 64-fin mirror was tried and was no better, because its slower pole made each millivolt count for more. With that tail the buffers' own spacing error was 2.36 ps worst over 20 seeds at tt and 3.68 ps at ss, far from the 0.5 ps asked of them.

## 3. Variants that failed

An NMOS pair (nmos_slvt, 64 fins) with a PMOS mirror was tried first. At the 0.17 V crossing its devices carry about 0.15 uA/fin once the tail node has risen, so the output moved only when one input neared the top of its swing, as in the old cell. The pair devices moved the edges by 150 to 200 ps/V, and the seeds gave 5.9 ps at the buffers over two seeds (tt, 25 C).

A transimpedance stage (an inverter with a resistor from its output to mid) was tried to hold mid near the slicer threshold. With 8 kOhm the stage saturated and gave no gain in matching. With 6 kOhm and a 16/8-fin inverter, the settle run of benches/spine.py stopped at its operating point at tt, 25 C ("Transient op failed, timestep too small"), as the self-biased buffer of doc/notes/spine-phase-buffer-swing.md did at -40 C. No stage of the present cell is self-biased.

## 4. Duty

The buffer's nominal duty was 49.0 % with an 8-fin slicer PMOS and a 16/16 driver. The slicer PMOS was cut to 6 fins and the driver PMOS raised to 20 fins, which gave 50.3 % at tt, 25 C and 49.25 % at ss, 125 C (settle runs, nominal devices). The duty spread under mismatch is about 0.5 % of sigma, mostly from the mirror, so the duty row of the buffer (50 plus or minus 2 %) has little margin at ss.

## 5. Tail current for ss

With the 8-fin tail, benches/spine.py gave 2.41 ps at tt, 25 C (5.01 GHz, band 8, fine 37, taken from the stored waveforms of a run that had stopped at the bench's earlier settling check) and 3.76 ps at ss, 125 C (4.59 GHz, band 0, fine 63), of which the buffers alone gave 2.36 and 3.68 ps. At ss the tail carries about a third less current, so mid slews more slowly and the mirror's error counts for more. The tail was raised to 12 fins. The same bench at ss then gave 2.86 ps at the taps and 2.82 ps at the buffers, for 0.80 mW in the eight buffers at ss (0.63 mW before). The buffer duty at ss moved from 47.7 to 51.2 % to 49.35 to 52.2 %, and the tap duty spread stayed at 47.5 to 52.75 %, outside 50 plus or minus 2 %.

With the 12-fin tail the buffer outputs' duty over all 21 copies was 49.84 to 52.10 % at tt, 25 C, 49.35 to 52.24 % at ss, 125 C and 49.91 to 51.83 % at ff, -40 C (doc/notes/spine-ring-driven-bench.md). The nominal duty is near 51 %, so the slicer and driver ratio needs a second trim, and the mirror's share of the spread must come down before the duty budget is met at tt and ss.
