# gm_servo: pump degeneration held to a switched capacitor

## 1. Design

gm_servo sets the gate (vdeg) of the triode degeneration devices in pscp and iscp so that their transconductance is a fixed multiple of a switched-capacitor conductance, (Csc_a + Csc_b) f_ref. With Cs, Csc and C_I all of one capacitor type, Gp = Tpul Gm / Cs and G_I = Tpul gm_i / C_I become capacitor ratios, because Tpul is half the reference period.

The pumps and the servo's replica are built from one unit half: a 4-fin slvt follower into a 1-fin lvt triode device of 840 nm on vdeg, with 2 fins of the common switch. pscp's half is 8 units, iscp's is 6 and the replica's is 32. A resistor string sets the two replica gates 0.0857 vdd apart about vdd / 2 and the comparison level vcmp at 0.657 vdd. The b side's current is copied by a cascoded PMOS mirror into vsum, the a side's current is taken out of it, and two capacitors of 20.3 fF, switched to vsum and to vss on opposite phases of ref, load it. vsum therefore settles at (I_b - I_a) / ((Csc_a + Csc_b) f_ref), and an amplifier integrates vsum - vcmp onto vdeg. In balance

  Gm_rep (vin_b - vin_a) = (Csc_a + Csc_b) f_ref vcmp, so Gm_pscp = (460 / 60) (8 / 32) (Csc_a + Csc_b) f_ref,

whatever vdd, since vcmp and the gate difference come from one string. Gm here is the difference current of a pair per volt of difference between its gates, which includes the followers' own 1 / gm and the switch. The servo therefore takes out the temperature drift of the weak-inversion followers as well as that of the triode devices. iscp's gm_i is 3/4 of pscp's Gm, where the two resistors gave 0.69.

The ports are given in the table below.

| Port | Direction | Description |
|---|---|---|
| ref | input | reference clock from refbuf, 250 MHz |
| vbp | input | ring unit current bias, for the amplifier's 5 uA tail |
| vdeg | output | gate of the degeneration devices in pscp and iscp |
| vdd, vss | supply | 0.7 V |

## 2. Sizing

The difference current is about a quarter of either side's current, so an error in the copy is multiplied by four in Gm. Both the copy and the replica drains are cascoded for this reason. The replica drains sit at the same level on both sides, because a 25 mV difference between them moved the difference current by about 3 % through the followers' output conductance in the first version. The amplifier's input pair and load are 126 nm long, so its systematic offset (vdeg's excursion over its gain) stays a few mV on a vcmp of 0.46 V.

vsum's pole is (Csc_a + Csc_b) f_ref / Csum, near 100 Mrad/s, and its ripple is the same ratio of the switched to the held capacitance. The ripple is a fixed capacitor ratio, so it offsets the balance by the same fraction at every corner. The amplifier integrates on Cint with the loop's unity gain below half that pole. A PMOS injector gated by vsum lifts vdeg from power-up while the replica carries no current, because the amplifier slews at only a few mV/ns.

The triode devices are lvt at 840 nm. DC sweeps of single devices showed that 420 nm devices reach 42 kOhm only at a gate voltage where they are saturated at pscp's 0.2 V source level. The replica's gates are 60 mV apart at 0.7 V, which puts the difference current at a quarter of either side's current. The attempts recorded below were all run with `benches/servo.py` (schematic, 400 ns from power-up); each gives the ratio error at tt, the runs at ss and ff having been stopped once tt failed.

| Attempt | Change | tt, -40 C | tt, 125 C |
|---|---|---|---|
| 1 | 8-unit pumps, copy mirror without cascodes | +7.3 % | -8.6 % |
| 2 | copy mirror cascoded | +3.4 % | -1.6 % |
| 3 | replica drains cascoded too | +2.0 % | +0.1 % |
| 4 | as 3 with 630 nm triode devices and half the integrating capacitor | -1.4 % | +6.9 % |
| 5 | as 3 with 10-unit pumps, replica 3.2 times pscp, 17 fF capacitors | +1.0 % | -9.2 % |
| 6 | as 5 with the gates 20 mV apart and a replica 6.4 times pscp | +4.6 % | -61 % |
| 7 | as 5 with 1050 nm triode devices | +1.5 % | -8.4 % |

Attempt 1 also read -17 % at ff, 125 C, and traced to the drain difference between the mirror diode and its copy (30 to 50 mV), which the cascodes of attempts 2 and 3 removed. In attempt 6 the difference current is only a twelfth of either side's current, so any current offset on vsum counts twelve times. The cause of the -8 to -9 % at 125 C with 10-unit pumps (attempts 5 and 7) was not found. Attempt 4 rang after start-up. Attempt 3 read -0.6 % and +2.0 % at ss, -40 and 125 C, but +3.1 % and -11.8 % at ff, where vsum (0.49 V) pulled the copy's cascode out of saturation. The cell therefore has the cascode gates at 0.55 vdd instead of vdd / 2, and its full spread is given in section 4.

## 3. Bench

`python3 benches/servo.py --corner CORNER [--temp T]` or `--spread` (tt, ss and ff at -40 and 125 C, two runs at a time) runs refbuf, the bias block and gm_servo from a supply ramp of 1 ns, for 400 ns. A check pair built as pscp's input stage (32-fin slvt inputs, 8-fin triode devices on vdeg, 16-fin switch), with its gates 10 mV apart about vdd / 2 and its drains held at 0.6 V, gives Gm. The ratio error is Gm over (460 / 60) (8 / 32) (Csc_a + Csc_b) cfac f_ref, less one. The settling time is the last time Gm lies outside 1 % of its mean over the final 40 ns.

## 4. Results

The table below gives the spread run of the cell with 22 fF capacitors (`python3 benches/servo.py --spread`, schematic, two runs at a time, commit 17852be). The target is 1.917 (Csc_a + Csc_b) cfac f_ref, 21.08 uS at tt. The capacitors were then cut to 20.3 fF to keep Gp at tt where the 42 kOhm resistors had it (doc/notes/pumps-triode-degeneration.md), which scales the target and leaves the ratio error as it is to first order; that cell was not rerun on this bench. The copy error is the mean of copy_m - mir_m over the final 40 ns.

| Corner | Temp | Gm | Ratio error | Settling to 1 % | vdeg | vsum - vcmp | Copy error | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 22.02 uS | +4.4 % | 252 ns | 0.485 V | -2.7 mV | +0.6 mV | 153 s |
| tt | 125 C | 22.61 uS | +7.2 % | 268 ns | 0.548 V | +4.1 mV | -0.3 mV | 306 s |
| ss | -40 C | 25.24 uS | +4.1 % | 308 ns | 0.504 V | -4.4 mV | +0.6 mV | 351 s |
| ss | 125 C | 26.17 uS | +7.9 % | 316 ns | 0.594 V | -14.3 mV | +0.7 mV | 159 s |
| ff | -40 C | 18.50 uS | +3.3 % | 188 ns | 0.471 V | -1.2 mV | +0.5 mV | 356 s |
| ff | 125 C | 17.00 uS | -5.1 % | 196 ns | 0.508 V | +11.3 mV | -4.3 mV | 336 s |

The ratio error runs from -5.1 to +7.9 %, a ratio of 1.14, against the 4 % that Gp is allowed. Three terms remain. The amplifier's systematic offset (vsum - vcmp) reaches -14 mV at ss, 125 C, where vdeg is near the top of its range, and +11 mV at ff, 125 C, which is 2 to 3 % of vcmp. The copy's cascode still leaves saturation at ff, 125 C (-4.3 mV). The rest, about +4 % at -40 C and +7 % at 125 C at tt and ss, is a difference between the replica at 60 mV and the check pair at 10 mV that grows with temperature, which attempts 5 to 7 did not explain.

The servo settles to 1 % in 188 to 316 ns from power-up. That is longer than the loop bench's bias run of 152 ns, and benches/loop.py does not run gm_servo in its bias run (it maps the states of xbias and xhbinv only), so the servo starts from zero in the loop bench's first whole-deck run.
