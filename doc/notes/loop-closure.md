# Loop bench: closure as the logic does it

## 1. Closure

rtl/ardsample_ctrl.sv raises track and loop_en and drops vi_preset in one clock (close_loop). The bench did otherwise: it held track low throughout, released vi_preset from the start and preset vp from a closed-loop pre-run of one and a half cycles (DR-51). It now drives loop_en and vi_preset from the logic's 1 kOhm source with 20 ps edges at the same instant, 1 ns into the closed-loop run. Track rises with them only with `--track-at-closure`, because of the step of section 3, so under sign-off the bench still keeps track low at closure and the closure differs from the logic's in that one net. Until then vi sits at its preset and vp_p and vp_n at whatever dtscf holds them at with loop_en low, both taken from the held state, so the closure pre-run is gone.

## 2. First sample

The bench aims the first closed-loop sample INIT_ERROR_PS (25 ps) after a rising zero crossing of vsam_p - vsam_n, the sampler's hold node, instead of vbuf_p - vbuf_n. It finds the crossing on the hold node while the gate tracks, in the open-loop run of the chosen codes. It also finds the instant at which the switch opens, by matching the held value to the tracked wave of the cycle before, and moves the aim by the time from that instant to the gate's mid-level fall. A held value near the peak of the swing matches both sides of the cycle, so that time is taken from the open-loop run whose held value lies nearest mid-swing. At tt the switch opens 0.4 ps before the gate's mid-level fall.

## 3. Track step

Raising track alone, with the loop open and the codes of the search, moves the ring by +0.135 % at tt (benches/loop.py --track-step, schematic, 25 C, coarse 12, fine 31, 474 CPU s for the bench), about 0.8 of a fine step. The ring's frequency over the reference period before the step and the one that starts 3.5 ns after it are compared.

The step comes from the fine DAC's filter bypass (Np_bypass in cells/fine_dac.sp). While track is low the bypass ties the gate of Nn_out to the summing diode. When track rises the bypass turns off, and its channel charge and its gate-to-drain overlap push the isolated gate node up. The same run reads the gate 0.83 mV above the summing node over the period that starts 3.5 ns after the step, against 0.00 mV over the period before it. Nn_out runs in weak inversion, so 0.8 mV raises its current by about 2.4 % (n VT near 33 mV), and the whole fine current, about 40 fine steps with the 8-step offset, by about one fine step. The step then decays only through the 0.5 us filter itself.

The cause was checked in a scratch copy of the cells, which is not kept. A 1-fin inverter from track to a trackb node between vdd and vr, and a PMOS dummy with its drain and source on the gate node and its gate on trackb, were added to fine_dac, and the same track step run was repeated (benches/loop.py --track-step, tt, schematic).

| Dummy on the gate node | track_step_pct | track_gate_step_mv | CPU s |
|---|---|---|---|
| none (cells/fine_dac.sp) | +0.135 | +0.83 | 474 |
| 2-fin PMOS on trackb | +0.046 | +0.42 | 306 |
| 4-fin PMOS on trackb | -0.006 | +0.12 | 294 |

A dummy of the bypass's own size takes out the step, to under a twentieth of a fine step. The fine DAC is not changed in this branch, since the cell is being rebuilt on its own, so the loop bench at tt still carries the +0.135 % step.

## 4. Preset release

The preset divider's two arms opened at different times. vi_preset turns the NMOS arm off at once, while the PMOS arm waits for presetb, whose 4-fin inverter rose 111 ps later at tt (144 ps at ss, 91 ps at ff). The PMOS arm then pulled Ci toward vdd through Rtop, and vi rose by 2.9 mV at tt. The closed-loop run of the earlier bench at tt read +2.24 mV from closure to the first pump pulse.

The inverter is now 32 fins (presetb 22 ps after vi_preset at tt), and the NMOS arm's gates sit behind 1 kOhm (Rgate_n), which delays them by about the same time. The runs below are of ipath_rc alone, vi_preset driven through 1 kOhm with a 20 ps edge, vi read 2 ns after the release. These decks were exploratory runs and are not kept in the repository. The loop bench's own figure (vi_release_mv) is in doc/notes/loop-corners.md.

| ipath_rc | tt | ss | ff |
|---|---|---|---|
| 4-fin presetb inverter | +2.87 mV | +2.19 mV | +4.30 mV |
| 32-fin inverter | +0.66 mV | +0.44 mV | +1.06 mV |
| 32-fin inverter and Rgate_n | +0.16 mV | +0.17 mV | +0.06 mV |

At 8.7 %/V of integral gain (doc/notes/ring-integral-path.md) 0.16 mV is 0.0014 % of frequency, under a hundredth of a fine step. Matching the two arms in fins instead (m = 17 on both) moved the preset by 2.9 mV and took out only 0.3 mV of the step, so the arms keep their resistance-matched sizes.
