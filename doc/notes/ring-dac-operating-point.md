# Ring bench: a false DAC operating point

## 1. Failure

The ring bench at tt, -40 C (commit 4030cc1, schematic, 1603.2 CPU s) printed fine_step_max_pct = 1.0803 % and fine_step_min_pct = -0.8300 %, although its measured steps all lay between 0.1208 and 0.1690 %. In band 8 the DAC current of code 49 read 254.99 uA between 286.86 uA at code 48 and 296.54 uA at code 50, where every other current step of the band lies between 4.74 and 5.33 uA.

## 2. Cause

The point converged at the tight tolerance (reltol 1e-6) to a wrong solution, and the bench only reruns the points that give no current at all. Two other points of the run failed to converge and were rerun at the default tolerance, as the bench reports.

## 3. Fix

A fresh deck holding only that point, at the same levels, gave 254.99 uA again at the tight tolerance and 291.71 uA at the default one, in line with its neighbours. The false solution therefore belongs to the tight tolerance and not to the order of the points.

The bench now looks for such points in each band after the first pass: an inner code whose current departs from the mean of its two neighbours by more than half the band's median step, and by no less than either neighbour does. Each one is run again at the default tolerance. The first reading is kept when the recheck repeats it within a tenth of an LSB, so a real DAC error is still judged by the rows, and the recheck is kept when it lies within half an LSB of the neighbours' mean. Any other outcome fails the bench. The rule flags only this point among the six runs of doc/notes/ring-fine-step-window.md (their dac0 and dac1 logs, read again with the new function). The ring bench has not been run with it.
