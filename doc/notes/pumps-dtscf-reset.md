# dtscf: incomplete precharge of the sampling capacitors

In the first chain run of benches/pumps.py (tt, 25 C, schematic, rst, pul and hold from timing_gen) vcp_p and vcp_n reached only 0.691 V at the end of rst instead of vdd, and the proportional path read gp = 0.55 with a charge share of 0.49 against the 0.1 allowed.

The precharge switches were 4-fin pmos_lvt devices. Into 410 fF of Cs they gave a time constant of about 0.74 ns, longer than the 0.5 ns rst pulse, so half of each cycle's discharge was carried into the next one. The pump then acted as a first-order filter with a pole near the reference rate, which raised the apparent gain and slowed the step response.

The precharge switches are now 48 fins each (about 160 Ohm, seven time constants within rst). With a complete reset the single-cycle gain of the old sizing fell to 0.30, so Cs was reduced to 270 fF for Gp = 0.46 and CH to 25 fF to keep CH / (Cs + CH) under 0.1.
