# hbinv device stress

## 1. Measurement

The frontend bench prints hbinv_max_terminal_v, the largest voltage across any two terminals (drain, gate, source and body) of any transistor in hbinv over the whole 5.0 GHz replay run (8 reference cycles). The devices and their nets are read from the netlist that the run used, so a device added to the cell is covered without a change to the bench. The bench names the device and the time on stderr. The on level is boost_level_v, the gate_p level 20 ps before the sampling edge.

## 2. Findings

With the first cell the largest voltage at tt (25 C) was 1.066 V, across source and drain of Np_lsp, and not at a pump node. At the start of tracking Nn_lsp releases gate_p one inverter delay before Nn_lsn pulls gate_n down, and the falling dummy gates then pulled the floating gate_p to 73 mV below vss. The flying nodes peaked at 1.059 V at tt and, from the earlier corner runs, at 1.098 V at ff and 1.109 V at ff with passives +15 %. Their stress is against the vss body of Nn_pre1 and Nn_pre2.

## 3. Changes

Two changes were made. The transfer switches Np_tr1 and Np_tr2 went from 4 to 8 fins, because they conduct at a vsg of only about 0.35 V and their resistance sets how far a flying node rises above the rail on each pump edge. Nn_hold (nmos_lvt, 2 fins, gate on gate_n) was added from gate_p to vss. It forms an inverter with Np_lsp, so gate_p is held at vss until gate_n is low and never floats. It plays no part in the sampling edge, which gate_p makes through Nn_lsp.

## 4. Results

The figures below come from benches/frontend.py on the schematic (one run each, CPU time of the bench process). The tt runs include the detector scan, and the ss and ff runs were made with --quick.

| Figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| hbinv_max_terminal_v (V) | 1.066 (Np_lsp) | 1.028 (Nn_pre1) | 0.984 (Nn_pre1) | 1.096 (Nn_pre1) |
| pump_node_peak_v, last 3 cycles (V) | 1.059 | 1.028 | 0.984 | 1.078 |
| boost_level_v (V) | 0.9934 | 0.9921 | 0.9541 | 1.0217 |
| boost_over_vdd_v (V) | 0.2934 | 0.2921 | 0.2891 | 0.2867 |
| sample_delay_ps | 10.47 | 10.52 | 14.34 | 7.98 |
| detector_gain_v_per_rad at 4.5 GHz | 0.46606 | 0.46595 | | |
| CPU (s) | 1411 | 1353 | 489 | 525 |

The detector gain moved by -0.02 %. At ff the largest voltage, 1.096 V, comes on the first pump edge at 1.03 ns, while the flying nodes settle from their operating point under the preset rail. Once settled they peak at 1.078 V. That margin of 4 mV at the first edge is thin. At the crossing of ff (-40 C, 0.735 V) with passives +15 %, where the flying nodes were worst, the run gave hbinv_max_terminal_v = 1.093 V (Nn_pre1, first pump edge), a settled pump node peak of 1.082 V against 1.109 V before, and an on level of 1.037 V (vdd + 0.302 V) in 501 s of CPU. The boosted nets (boost_peak_v) peak at 1.059 V there for a moment after each pump edge, against 1.052 V before, although the on level at the sample stays under 1.05 V.
