# Bias: supply slope of the unit current

## 1. Cause

On the cells of commit 845b72b the bias bench gave a supply slope of 3.9 to 11.0 % per volt against a target of 3 % per volt, the largest at 125 C and at ss, -40 C (doc/notes/bias-switched-capacitor-reference.md, section 5). The sign change between 25 and 125 C that earlier runs showed at tt and ff no longer appears, and the slope is positive at every corner and temperature.

benches/bias_slope.py takes the operating point of the averaged copy of the block (each switched capacitor as its average resistor, run held at vdd) at 0.665 and 0.735 V, with the unit current read by the same probe fin as the bias bench. It takes about 2 CPU s a corner and can leave named devices out, which gives the share of one path in the slope. The table below lists its figures (schematic, cells of 845b72b) in % per volt.

| Corner, temperature | As built | Without Rlv_su | Without Nn_su_ctat | Without both |
|---|---|---|---|---|
| tt, -40 C | 3.00 | 3.35 | 3.00 | 3.35 |
| tt, 25 C | 2.98 | 2.99 | 2.98 | 2.99 |
| tt, 125 C | 8.21 | 3.56 | 8.19 | 3.55 |
| ss, -40 C | 7.81 | 7.03 | 7.81 | 7.02 |
| ss, 25 C | 4.53 | 4.03 | 4.53 | 4.03 |
| ss, 125 C | 8.28 | 3.80 | 8.28 | 3.80 |
| ff, -40 C | 2.52 | 3.04 | 2.52 | 3.04 |
| ff, 25 C | 2.92 | 2.92 | 2.92 | 2.92 |
| ff, 125 C | 10.87 | 6.67 | 8.97 | 4.06 |

Two paths carry most of the slope at 125 C.

1. Rlv_su (200 kOhm from lv_g to vss) draws about 1.7 uA through Np_lv_d beside the 1 uA of Nn_lv. That current grows with vdd, so lv_g follows only 56 of the 70 mV supply step at tt, 125 C, and the drop across the PMOS mirror devices under their cascodes changes with vdd. Without the resistor lv_g follows 68.6 mV of it.
2. At ff, 125 C the VGS loop's start-up detector Nn_sd_ctat (2 fins, gate on ctat_gn at 0.19 V) can barely sink the 1 MOhm pull-up, so ctat_su sits at 0.086 V and rises 27 mV over the supply range. The injector Nn_su_ctat, whose drain is on vdd, then leaks into ctat_dn. Elsewhere ctat_su stays under 0.06 V and the injector's share is under 0.1 % per volt.

## 2. Fix

The first attempt (commit e8ae5e0) switched Rlv_su out once the reference runs, with an NMOS on idle like Nn_st_ctat, and gave 2.92 to 4.11 % per volt in the DC copy except at ss, -40 C (7.03). It slowed the start at ss, -40 C, however. In the power-up run of the bias bench at that corner the unit current averaged 29.1 uA from 200 to 240 ns and peaked at 64.2 uA near 380 ns, against 51.2 uA and a peak of 53.9 uA near 260 ns on the cells of 845b72b. Rlv_su was switched out after about eight reference cycles, while the loops were still far below their running current, so lv_g rose and the cascodes starved them. That run was stopped and the switch removed.

The present cells (commit 0186129) keep Rlv_su always on at 2 MOhm, which draws about 0.17 uA, and give Nn_sd_ctat 4 fins instead of 2. The stronger detector releases the injector at about a third of the running current instead of about two thirds and holds ctat_su near 0.03 V at ff, 125 C. The DC figures of these cells are listed below in % per volt.

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 3.24 | 2.88 | 3.89 |
| ss | 6.98 | 3.99 | 4.09 |
| ff | 2.86 | 2.75 | 4.59 |

The unit current at 125 C falls by 1.3 % at tt, 0.9 % at ss and 1.9 % at ff (DC copy), and moves by under 0.1 % at -40 and 25 C. The ring at 125 C therefore runs slower by roughly half those figures at fixed codes, which moves the drift of every corner toward slower when hot (doc/notes/bias-switched-capacitor-reference.md, section 6). The drift bench at tt on these cells (signoff sim, schematic, 597 CPU s) gives -0.15 to -0.77 % in bands 6 to 15 (drift_pct = 0.77, fine_margin_pct = 7.768) against +0.04 to +0.68 % before. It was not run at ss and ff. The startup bench on these cells gives start_ns = 46.46, 49.23 and 44.81 at tt, ss and ff with no free div8 edge (signoff sim, schematic, 124, 110 and 129 CPU s).

## 3. Transient figures

The bias bench (`python3 benches/bias.py --corner X`, schematic, commit 0186129) gives the figures below. The unit current starts from power-up at ss, -40 C as before, with 51.4 uA from 200 to 240 ns and a peak of 61.6 uA near 300 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| unit current, -40 / 25 / 125 C | 40.86 / 40.17 / 38.33 uA | 50.32 / 50.09 / 48.50 uA | 32.55 / 31.64 / 30.08 uA |
| supply slope, -40 / 25 / 125 C | 5.50 / 4.96 / 6.37 %/V | 9.13 / 7.53 / 6.43 %/V | 4.21 / 4.11 / 5.05 %/V |
| ibias_p, ibias_i at 25 C | 4.134, 2.067 uA | 5.093, 2.546 uA | 3.299, 1.649 uA |
| header share of its diode current, -40 / 125 C | 0.994 / 1.031 | 0.976 / 0.998 | 1.009 / 1.055 |
| CPU | 900 s | 858 s | 886 s |

The transient slope lies 0.5 to 3.5 % per volt above the DC copy. The DC copy leaves out the switches, whose charge injection and clock feedthrough scale with the phase amplitude (vdd). That is the likely cause of the difference, but it was not traced further. At 125 C the figure also carries the settling error of section 5 of the reference note, about 2 % per volt.

## 4. Open points

The slope stays near 7 % per volt (DC copy) and 9 % per volt (transient) at ss, -40 C. There the follower Nn_ctat_b has only 19 mV across it (ctat_gp at 0.323 V, ctat_src at 0.304 V), so ctat_dn sits at 0.450 V and falls 9.9 mV over the supply range, and the drain-induced barrier lowering of Nn_ctat_a then moves the VGS loop's current. More fins on Np_ctat_a, Np_ctat_b and Np_cas would lower the mirror's VSG and give the follower headroom, but this was not run. Three attempts are recorded for the 3 % per volt target: the longer mirrors and the NMOS cascode compensation of the reference note, and the full cascoding with the changes of section 2, whose best figures are 2.75 to 6.98 % per volt in the DC copy and 4.11 to 9.13 % per volt in transient.
