.. ---------------------------------------------------------------------------
.. design_review.rst : review findings on the plan and their cover
.. ---------------------------------------------------------------------------

=====================================
ardsample design review findings
=====================================

1. Scope
========

The plan was reviewed against the specification before any design work, by
working concrete cases through it: headroom, range, stability and start-up at
the worst corner, the logic's sequences and the CPU time of the longest run.
The findings DR-1 to DR-9 were folded into the plan before the first block was
drawn. A second reading of the plan added DR-10 to DR-12, and the first
block benches added DR-13. A review of the first transistor blocks, benches and
loop run added DR-14 to DR-25, and a review of the revised plan DR-26 to
DR-30. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A cover marked *not yet built* names a part that is still
on the pending list (``signoff/pending``).

2. Findings
===========

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Typical, N = 18. A 14 MHz crossover with 3.5 ns of loop delay gives a
       closed-loop bandwidth of 24 to 29 MHz, and a gain spread of 20 % moves
       the bandwidth by 1.75 times where the window allows 1.67.
     - serious
     - Crossover centred at 11.2 MHz, bandwidth computed from the sampled
       loop, gain spread held to 15 %.
     - Model bench rows loop_bandwidth and phase_margin at every corner
       (not yet built).
   * - DR-2
     - Typical, every other term fixed. The detector slope is 2 pi f A, so the
       crossover follows N (12.6, 14.1 and 15.6 MHz for N = 16, 18, 20).
     - serious
     - The bias block scales both pump currents by 18/N from nsel.
     - ``benches/bias.py`` prints the pump bias for each nsel and
       ``benches/pumps.py`` prints Gp for each nsel (development benches).
       Model rows over N = 16 and 20 not yet built.
   * - DR-3
     - Loop closure at N = 20 with 12 MHz of error at the lowest gain. A loop
       slipping 1.5 cycles in a 32-cycle window still counts 4N.
     - serious
     - lockcomp flags ph_err beyond one eighth of a period. Lock needs 64
       clean cycles and the right count.
     - lockcomp is built and runs in the loop bench. The logic bench case
       with a plant beating at 12 MHz (never declared locked).
   * - DR-4
     - Tracker step 31 to 32 with each finger slewed by its own RC. At 5 %
       supply error the fingers overlap or leave a gap, and the frequency
       jumps 2 to 4 % for 30 ns, more than a period of time error.
     - serious
     - Binary fingers summed into one mirror whose gate alone is filtered
       while tracking.
     - Ring bench figure carry_excursion_pct (15 to 16, 31 to 32, 47 to 48
       with track set), at -40 and 125 C of every corner.
   * - DR-5
     - Power-on from 0 V. The common mode of a four-stage pseudo-differential
       ring sees four inversions, so a symmetric start can latch and div8
       never toggles.
     - serious
     - kick holds ph0 low and ph4 high during reset. The logic's watchdog
       kicks again and sets cal_fail after three tries.
     - Startup row (fourth div8 edge within 128 ns, every corner), the
       planted fault under ``tests/faults``, and the logic bench case with
       div8 dead (three kicks, then cal_fail).
   * - DR-6
     - A higher coarse code lowers the frequency and a higher fine code
       raises it, so one move rule drives the coarse search to an end code.
     - minor
     - The move is sign x gain x e x 8 / k, with the sign stated per bank.
     - Logic bench cases at N = 16, 18, 20 and with the gain 50 % off, and
       the planted fault ``tests/faults/logic_fine_sign.patch``. The plan's
       written sign was reversed for e = count - kN; the logic moves coarse
       by +gain x e x 8 / k and fine by the opposite sign
       (``doc/notes/logic-move-sign.md``).
   * - DR-7
     - pul lasts half a period and vp changes only at hold, so the loop delay
       is at least 4 ns, not 3.5 ns.
     - minor
     - 4.1 ns budgeted, dtscf modelled as a discrete charge share.
     - ``benches/frontend.py`` prints the sampling-to-hold latency. The model
       that takes it is not yet built.
   * - DR-8
     - The boosted gate level follows vdd and the boost capacitor's spread.
       Passives +15 % with ff at 0.735 V give 1.075 V, passives -15 % with ss
       at 0.665 V give 0.924 V.
     - minor
     - The boosted level is clamped between vdd + 0.25 V and 1.05 V.
     - ``benches/frontend.py`` prints boost_level_v. The crossing runs are
       not yet made.
   * - DR-9
     - The fine-step rows need every code of every band in use at both
       temperatures, about 330 core-minutes in all.
     - minor
     - All fine codes of a band stepped in one transient, the ring bench
       split by temperature, faults aimed at short benches.
     - CPU time of each bench recorded in the README.
   * - DR-10
     - The transconductor current is a fixed fraction of the ring current, so
       the ring gain in % per volt is that fraction times the transconductor's
       gm/ID, which falls with temperature. From 11.2 MHz at 25 C the
       crossover moves to about 14 MHz cold and 8 MHz hot, outside the 15 %
       budget, and Gp is deliberately constant.
     - serious
     - Budget the product of swing, Gp and ring gain from -40 to 125 C before
       the corners are closed. One fix is to take the pump bias from a
       replica of the ring transconductor, so that Gp varies inversely with
       its gm/ID.
     - Held on the schematic: the ring supply's proportional gain is 1.32,
       1.22 and 1.03 % per volt at -40, 25 and 125 C (tt, a scratch run of
       ring_supply in the ring), 25 % apart against the 4 % budget. Still
       open, listed as loop_gain_temperature in the pending list, until the
       model's bandwidth rows run at every corner.
   * - DR-11
     - Cold start at N = 20, coarse step 150 MHz, fine step 10 MHz. The k = 16
       count moves the coarse code once more, and the fine jump then uses the
       count taken before that move. The loop closes 35 MHz or more off, and
       lock comes after 4 us.
     - serious
     - Take one more k = 16 count after the last coarse move and base the
       fine jump on it (136 more cycles, 3.36 us in all).
     - Rule built into the logic. Cold start at N = 16, 18 and 20 in the
       logic bench; the model's cold start is not yet built.
   * - DR-12
     - Locked at N = 16, the user writes n = 20. The locked loop has no
       divider and stays on the 16th harmonic, the count reads 64 where 80 is
       expected, and the relock keeps the band codes, so lock stays low for
       ever and cal_fail is never set.
     - serious
     - Restart the whole band search on an accepted change of N, and whenever
       a relock has not reached lock with the right count within a set time.
     - Rule built into the logic. The logic bench cases with N changed while
       locked (whole search restarts) and with a forced relock.
   * - DR-13
     - The isobuf output is a slew into the sampler's hold capacitance, so the
       detector gain A falls as 1/f (0.57 V/rad at 4.5 GHz and 0.49 V/rad at
       5.0 GHz, tt, ``benches/frontend.py``). The crossover f x A x Gp x Kp is
       then already flat over N, and the 18/N scaling of the pump currents
       moves it by about 11 % each way instead of holding it.
     - serious
     - Either feed isobuf from a current that follows the reference rate, or
       drop the 18/N scaling from the proportional path. Not yet decided.
     - Still open, listed as detector_gain_over_n. The model's rows over N = 16
       and 20 will show it.
   * - DR-14
     - tt. isobuf driven at the ring's own 0 to 0.34 V swing instead of 0 to
       0.5 V: output swing 191 mV at 5 GHz, detector gain 0.139 V/rad, vsam
       common mode 0.64 V.
     - serious
     - Fixed. An nmos_slvt input stage restored by an inverter drives the
       cascoded output switches at full swing; common-mode feedback sets vbuf
       near 0.33 V; the switched sources take a local copy of vbias. 622, 490
       and 724 mV pp at tt, ss and ff.
     - ``benches/frontend.py`` driven by ring_vco at tt, ss and ff
       (``doc/notes/isobuf-ring-swing.md``); the loop run at tt.
   * - DR-15
     - tt. The proportional pair is linear over about 62 mV of vp, 10 ps of
       phase and 0.09 % of frequency, so the loop slips after closing.
     - serious
     - Fixed. Resistor-degenerated pair with three times the tail and a 6:1
       output, linear over 0.45 % at tt, 0.31 % at ss and 0.47 % at ff.
     - ``benches/pumps.py --supply`` (p_linear_range_pct); the loop run's
       settling at tt.
   * - DR-16
     - ss and ff. Gp, G_I and the detector gain follow rfac x cfac and the
       isobuf current, so the bandwidth spans 7 to 51 MHz over corners.
     - serious
     - Open. A servo of triode degeneration to a switched capacitor is drawn
       and run on the pumps alone (Gp -9.8 % at ss, +19.3 % at ff), not yet in
       the core.
     - The model bench's bandwidth and margin rows: 5.9 to 63.7 MHz over
       corners; listed as pump_gain_spread.
   * - DR-17
     - ss. The fastest band reaches 4.56 to 4.60 GHz because the ring current
       follows the passives.
     - serious
     - Open. The switched-capacitor ring current is drawn and run in the bias
       and drift benches (frequency at fixed codes within 1.8 % over the
       passives), not yet in the core.
     - Ring bench range_high at every corner (missed at ss, 4.58 GHz); listed
       as ring_current_reference.
   * - DR-18
     - ss, -40 C, band 0. The fine fingers sit near triode and the LSB
       compresses 44 % over the code range.
     - serious
     - Open. The DAC summed at vss is not built. The fine_step row is met at
       every corner (largest 0.187 %), but the smallest step is 0.055 % against
       the plan's 0.13 %.
     - Ring bench fine_step and fine_monotonic, drift bench.
   * - DR-19
     - tt. lockcomp's 19 mV threshold on vp is about 3 ps of phase and moves
       with the gains.
     - serious
     - Partly fixed. lockdet is built with two isobuf replicas behind it and
       its comparators clocked from the boosted gate; the core still uses
       lockcomp.
     - ``benches/lockdet.py``: the flags turn within 1.21 degrees of plus and
       minus 45 at N = 16 and 20 at tt, ss and ff. Listed as lockdet until it
       is in the core.
   * - DR-20
     - tt. The header copies the bias reference's relative noise through a pole
       inside the loop bandwidth.
     - serious
     - Open. A gated filter (a 64 kHz pole bypassed while track is low) has
       been drawn and run in ring_supply alone, but is not yet in the core.
     - The model bench's noise budget: 17.7 ps at tt, 17.5 ps of it from the
       bias block through the unfiltered header (``doc/notes/model-jitter-bias-noise.md``).
   * - DR-21
     - tt, 20 seeds. phase_buf slices near the top of the 0.34 V swing, 5.47 ps
       of spacing error and 32 % duty.
     - serious
     - Fixed. phase_buf is a PMOS pair on ph k against ph k+4 with a mirror
       load and a slicer, restoring to full swing.
     - Spine bench driven by ring_vco, 20 seeds: 1.97, 2.86 and 1.61 ps at
       tt, ss and ff; tap duty 47.5 to 52.8 % (outside 50 plus or minus 2 %
       at tt and ss).
   * - DR-22
     - ss, 125 C, clock held low. tspc_div8 runs as a ring oscillator with the
       ring dead.
     - serious
     - Fixed. Weak keepers hold every dynamic node of tspc_div8 at the level
       its stage drives in the other clock phase.
     - Startup bench div8_free_edges (startup_quiet): 0 at tt, ss and ff.
   * - DR-23
     - ff with passives +15 %. Boosted nodes peak at 1.109 V.
     - minor
     - Fixed. Wider transfer switches and a hold device on gate_p.
     - ``benches/frontend.py`` prints hbinv_max_terminal_v: 1.028, 0.984 and
       1.096 V at tt, ss and ff, 1.093 V at ff with passives +15 % (4 mV of
       margin at the first pump edge).
   * - DR-24
     - The first loop run printed spur and power from an unlocked loop, with a
       spur window inside acquisition and a count check blind to a ring that
       stops early.
     - serious
     - Fixed. The lock window ends at the record's last reference edge; spur
       and power come only from a locked loop, over the cycles after settling,
       at least 20; otherwise the bench fails.
     - ``tests/test_loop.py``: locked record, stopped ring, wrong frequency,
       late settling, both signs and both larger sides.
   * - DR-25
     - 8 cores. The sign-off run took about 500 CPU minutes, with the loop from
       power-up at 2 ps steps.
     - serious
     - Partly fixed. The loop starts from a saved state at 50 steps a cycle,
       with vi and the proportional filter's common mode preset, the ring bench
       measures steps at the ends and carries with the DAC currents from
       operating points, and startup stops at its fourth edge. Ring, drift,
       spine, startup and model jobs run 1 to 12 CPU minutes; the loop at tt
       takes about 22, since it runs 60 cycles to let the integral path take
       out a frequency offset that the open-loop runs do not predict
       (``doc/notes/loop-cpu-budget.md``).
     - CPU minutes of every job in the README, from the bench's own sim_cpu_s;
       listed as loop_cpu_budget.
   * - DR-26
     - Cold start at ss or ff passives. The header filter opens on kick while
       the references still settle.
     - serious
     - Open for the filters, which are not built. The logic's reference
       watch (a stopped reference clears lock and restarts from the settle
       step) is built.
     - Logic bench case with a stopped reference; the startup or bias bench
       case with the filters is not yet built.
   * - DR-27
     - tt, N = 20. lockdet on the bare ring is centred away from the loop's
       lock point after isobuf.
     - serious
     - Open. The isobuf replicas for lockdet are not built.
     - lockdet bench (not yet built).
   * - DR-28
     - tt. Samplers switching 0.5 fF on ring nodes give a spur near -40 dBc.
     - serious
     - Open. The replicas and input dummies are not built.
     - The loop run's ref_spur at every corner.
   * - DR-29
     - -40 against 125 C. The ring gain and the detector slope each follow the
       V mix, only their product is a ratio.
     - serious
     - Open.
     - The model's bandwidth rows over temperature (not yet built).
   * - DR-30
     - ss. A binary coarse bank with a ratio of 2.3 steps 3.2 to 3.95 % in the
       serving bands.
     - serious
     - Open. The ring current from switched capacitors and a 1.8 ratio are not
       built.
     - Ring bench, serving-band step and calibrated code (not yet printed).
