# Spine repeater duty at equal fins

With the crossing-point phase buffer (8-fin tail) at 50.3 % duty, the nominal taps of benches/spine.py alternated between 49.05 % (taps 1 and 3) and 50.6 % (taps 2 and 4) at tt, 25 C (settle run, band 9, fine 40, 4.91 GHz, schematic, nominal devices). Each spine_rep (nmos_lvt and pmos_lvt, 48 fins each) rose about 1 ps slower than it fell into its 100 um segment, so every inverting segment took that much off the high time. The inverter tables show the same sign at equal fins (tplh above tphl by 0.7 ps at fanout 4 in inverter_tt and by 1.1 ps in inverter_ss).

The repeater PMOS was raised to 56 and then 60 fins with the NMOS at 48. The nominal taps then read 49.5 and 50.4 % at 56 fins, and 49.7 and 50.35 % at 60 fins, with the buffer at 50.3 %. The spine keeps its 64 devices. Its input load and switching power grow by about 12 %, and the PMOS mismatch sigma falls from 4.3 to 3.9 mV.
