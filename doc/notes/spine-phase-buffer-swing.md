# Phase buffer at the 0.34 V ring swing

This note records a self-biased phase buffer that was tried and taken back. cells/phase_buf.sp is again the DC-coupled buffer with its switching point at 0.27 V, and the phase_spacing row stays open with it (section 6).

## 1. Design tried

The ring node is AC-coupled (Cc, 40 fF) to the gate of a self-biased input inverter, and a 20 kOhm resistor from its output back to its gate holds the gate near the inverter's own switching point. The ring edge is then sliced in the middle of its swing, where it is steepest, and not near the top of the 0.34 V swing. The 16/16 driver that follows restores full swing. The bias time constant is about 1 ns, five periods at 5.0 GHz and far below the 40 ns loop start-up.

The devices are listed in the following table.

| Device | Size                   | delvtrand |
|--------|------------------------|-----------|
| Cc     | 40 fF x cfac           |           |
| Rfb    | 20 kOhm x rfac         |           |
| Nn_in  | nmos_lvt 32 fins       | dvn       |
| Np_in  | pmos_lvt 8 fins        | dvp       |
| Nn_out | nmos_lvt 16 fins       | dvn2      |
| Np_out | pmos_lvt 16 fins       | dvp2      |

## 2. Failure at the real ring swing

With the ring-like source at 0.34 V, the earlier cell (input inverter nmos_slvt 64 fins and pmos_lvt 32 fins, switching point 0.27 V) gave 5.49 ps at the taps and 5.47 ps at the buffer outputs over 20 seeds (benches/spine.py, tt, 25 C, schematic). Its input switched near the top of the swing, where the edge is slow, so threshold offset became skew. In a one-buffer run (tt, 25 C, schematic, one phase_buf into one spine_rep, 30 mV offsets) the old input pull-down moved the rising output edge by 220 ps/V and the pull-up by 130 ps/V. The self-biased stage leaves 64 ps/V on its pull-down and almost none on its pull-up.

The cancellation is partial because the stage works as a comparator. The resistor makes the mean gate voltage equal the mean output voltage, and that mean follows the duty cycle, so only about half of a switching-point shift is tracked.

## 3. Operating point

With a balanced input pair the DC point put the gate, the driver and every spine repeater at mid-rail, and the operating point of benches/spine.py failed to converge at ff (-40 C). The input pull-up is therefore weak (8 fins against 32), so the DC point sits well below the driver's switching point and the spine settles to the rails. With 8 seeds at ff the operating point still failed, so this is not yet robust.

## 4. Bias settling

The bias must settle before edges are measured. benches/spine.py settles for 4 periods (0.8 ns), which is enough for a DC-coupled buffer but not for this one. With 2 seeds it read 3.06 ps of nominal spacing error at tt while the bias was still moving. The figures below were taken with the settling raised to 16 periods (3.2 ns) and no other change to the bench.

The settling was measured in a one-buffer run (tt, 25 C, schematic) with the ring-like input running and a 1 ns supply ramp from 0 V. The rising output edge was within 1 ps of its final position 2.0 ns after the ramp started and within 0.1 ps after 3.0 ns. The input capacitance, taken from the charge drawn on one rising input edge at 0.34 V, is 5.1 fF. The stage works for ring swings from 0.30 V to 0.50 V, with the delay moving by 0.4 ps over that range.

## 5. Results

The spacing runs are listed in the following table (benches/spine.py with 16 settling periods, 5.0 GHz, 0.34 V ring swing, schematic).

| Corner      | Seeds | Spacing at taps (ps) | At buffers (ps) | Nominal (ps) | Tap swing (V) | Buffers (mW) | Spine (mW) |
|-------------|-------|----------------------|-----------------|--------------|---------------|--------------|------------|
| tt, 25 C    | 8     | 3.00                 | 1.20            | 0.11         | 0.717         | 0.302        | 2.30       |
| ff, -40 C   | 1     | 1.13                 | 1.04            | 0.09         | 0.760         | 0.390        | 2.32       |

An ss run (125 C, 8 seeds) with a 12-fin input pull-up gave 2.87 ps at the taps and 1.33 ps at the buffers. The buffers now add about 1.2 ps, and the spine repeaters are the larger share of the tap figure. The eight buffers draw 0.30 mW at 5.0 GHz (tt), well within 1.0 mW at 4.5 GHz.

## 6. Open points

The settling of benches/spine.py must be raised to about 16 periods for this cell. The operating point at ff must be made robust before the 20-seed runs, and the tap figure needs margin from the spine repeaters.

## 6. Taken back

In the first whole sign-off run with this buffer, every ring bench run at -40 C (tt, ss and ff) and the drift bench at tt and ss stopped at their operating point ("Transient op failed, timestep too small"), where the same benches had converged with the DC-coupled buffer. The self-biased first stage and its driver sit near mid-rail at DC, and with eight of them on the ring and the kick held, Newton found no operating point at -40 C. Because the ring rows outweigh the spacing row, the DC-coupled buffer was put back. A self-biased buffer needs the ring and drift benches to start from power-up, as benches/loop.py does, before it can return.

## 7. Replaced

The DC-coupled buffer with its switching point at 0.27 V has since been replaced by the crossing-point restorer of doc/notes/phase_buf-crossing-restorer.md, which compares ph k with ph k+4 and has no self-biased stage.
