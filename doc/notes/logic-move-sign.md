# Sign of the band search moves

The search rule was first written as a code move of sign x gain x e x 8 / k with e = count - kN, the sign minus for the coarse bank and plus for the fine bank. With e defined that way both signs are reversed. A ring that counts fast (e > 0) must be slowed, which takes a higher coarse code and a lower fine code, so the coarse move is + gain x e x 8 / k and the fine move is - gain x e x 8 / k. The RTL follows the corrected rule and doc/ctrl.rst states it.

The written fine sign was run as the planted fault tests/faults/logic_fine_sign.patch (benches/logic.py, RTL only, no corner). The fine jump then moves away from the target, every case that needs a lock misses, and the bench prints failures = 47 over its 16 cases. The same run through signoff's fault check of a scratch copy of the configuration gave the logic_bench row 47 checks, a fail. With the corrected sign the bench prints failures = 0.
