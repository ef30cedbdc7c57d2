# Behavioural loop: wrong Chebyshev polynomial for the ring's sine

The first cold-start run of the behavioural loop (model/behavioural.py, cold start at the tt ring table, made-up gains with a crossover near 11 MHz) closed the loop and asserted lock, but vp alternated between +0.03 and -0.03 V from one reference cycle to the next and the ring frequency swung by 3 MHz with it. The loop was in a period-two limit cycle instead of settling.

The cause was the sine output of model/quadrature_osc.va. The ring's sine is sin(8 theta) = U7(cos theta) sin theta, and the polynomial had been written with the coefficients of U6 (64, -80, 24, -4). A run of the oscillator alone showed the sine reaching 2.2 against a true value of -0.95. The sampler mixes the ring's cosine and sine down by the N f_ref phase, so the held value carried a large component at the ring frequency and was sampled at a different point of it in every cycle.

U7 is now 128 c^7 - 192 c^5 + 80 c^3 - 8 c. The oscillator alone then gives the cosine within 6e-4 and the sine within 3e-5 of cos(8 theta) and sin(8 theta), the same cold-start run settles with vp within 0.01 V of zero, and the smoke test in tests/test_behavioural.py compares both outputs with the pair's angle on every run.
