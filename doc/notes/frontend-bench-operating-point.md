# frontend bench operating point at ff, -40 C

benches/frontend.py stopped at ff, -40 C with "Transient op failed" and singular-matrix warnings on the internal nodes of the sspd dummies and the timing_gen MOS capacitors, whose drain and source share one node. Each block alone converged, and the whole deck did not. An rshunt of 1 TOhm let one deck through but not the next. With rshunt = 1 GOhm every deck converges. The shunt droops a held sample by under 0.1 mV over a pulse phase and takes under 1 nA from the boost rail.
