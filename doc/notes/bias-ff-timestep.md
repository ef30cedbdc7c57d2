# Bias bench: time step too small at ff

## 1. What was seen

benches/bias.py ran at tt and ss but aborted at ff (-40 C, 0.735 V) with "Timestep too small, trouble with node vdd", always about 35 ps after a ref edge once the supply had ramped up (19.035 ns in the first run).

## 2. Cause

The abort follows the gate edges of the switch between the source node of the switched-capacitor loop and its 331 fF capacitor (Nn_scgm_s1). With that device removed, or with ref held still, the run completes. Neither a series resistor, a swapped source and drain, a longer channel, an rvt device nor looser tolerances helped, so the abort is taken as a step-size problem of the BSIM-CMG cards at -40 C and not as a fault of the circuit.

## 3. Fix

The transient of the bench now uses a maximum step of 5 ps instead of 10 ps. A 60 ns run at ff then completes with 5 ps, 4 ps and 2 ps, and the whole bench completes at ff. Runs that include cells/bias.sp with a clocked ref should keep the maximum step at 5 ps or less at ff.

## 4. Start-up bench at ff

benches/startup.py aborted the same way at ff with a 4 ps step, 0.5 ns after the kick was released (61.5 ns), with the ring starting. A 70 ns cut of the same deck still aborted with a 100 ps kick edge, with a 20 pF supply decoupling capacitor and with a 3 ps step, and completed with a 2 ps step. The bench therefore uses 2 ps below 0 C. The full 300 ns run at ff with 2 ps was not run.
