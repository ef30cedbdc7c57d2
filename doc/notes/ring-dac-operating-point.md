# Ring bench: a false DAC operating point

## 1. Failure

The ring bench at tt, -40 C (commit 4030cc1, schematic, 1603.2 CPU s) printed fine_step_max_pct = 1.0803 % and fine_step_min_pct = -0.8300 %, although its measured steps all lay between 0.1208 and 0.1690 %. In band 8 the DAC current of code 49 read 254.99 uA between 286.86 uA at code 48 and 296.54 uA at code 50, where every other current step of the band lies between 4.74 and 5.33 uA.

## 2. Cause

The point converged at the tight tolerance (reltol 1e-6) to a wrong solution, and the bench only reruns the points that give no current at all. Two other points of the run failed to converge and were rerun at the default tolerance, as the bench reports.

## 3. Fix

Not made. A DAC point whose current step departs from its neighbours' by more than half an LSB could be run again at the default tolerance, and the bench could fail when the two readings disagree, so that a real DAC fault, which repeats at both tolerances, is still caught. With the point of section 1 replaced by the mean of its neighbours outside the bench, the steps at tt, -40 C run from 0.1208 to 0.1690 %.
