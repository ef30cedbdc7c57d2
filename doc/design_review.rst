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
DR-30. A review of the first loop at tt and of the blocks over corners added
DR-31 to DR-53 and DR-59 to DR-61, and a review of the second revision added
DR-54 to DR-58, which replace some of the fixes before them. The
switched-capacitor reference, first kept out of the core, is now in it. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A fix or cover marked not built names a circuit, bench or
case that the repository does not hold yet. A circuit counts as built only
once its cell and the run that measured it are committed.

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
     - Model bench rows loop_bandwidth and phase_margin at every corner, and
       loop_bandwidth_low, loop_bandwidth_high and phase_margin_span over
       N = 16, 18 and 20. ``tests/test_model.py`` checks the loop calculation
       by hand.
   * - DR-2
     - Typical, every other term fixed. The detector slope is 2 pi f A, so the
       crossover follows N (12.6, 14.1 and 15.6 MHz for N = 16, 18, 20).
     - serious
     - The bias block scales both pump currents by 18/N from nsel.
     - ``benches/bias.py`` prints the pump bias for each nsel and
       ``benches/pumps.py`` prints Gp for each nsel (development benches).
       The model bench's span rows run N = 16 and 20 at every corner.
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
       bench takes the delay from its own front-end run at each corner.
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
       logic bench. The model bench's cold start (cold_start) runs at N = 18
       only.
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
     - Fixed in part. The 18/N scaling is gone: the pump bias currents are
       plain copies of vbp from the switched-capacitor reference. isobuf's
       current is not yet a copy of it.
     - The model bench's span rows, which run N = 16 and 20 at every corner.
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
     - Open. A servo of triode degeneration to a switched capacitor is not
       built. No cell or run of it is committed, so no figure is given for
       it.
     - The model bench's bandwidth and margin rows: 5.9 to 63.7 MHz over
       corners; listed as pump_gain_spread.
   * - DR-17
     - ss. The fastest band reaches 4.56 to 4.60 GHz because the ring current
       follows the passives.
     - serious
     - Fixed. The ring's unit current comes from two capacitors switched by
       the reference (cells/bias.sp,
       doc/notes/bias-switched-capacitor-reference.md).
     - Ring bench range_high at every corner, met at ss with 5.89 GHz at
       125 C (ring bench runs of doc/notes/ring-fine-step-window.md).
   * - DR-18
     - ss, -40 C, band 0. The fine fingers sit near triode and the LSB
       compresses 44 % over the code range.
     - serious
     - Fixed in part. fine_dac sums into an NMOS diode at vss and returns
       through a PMOS copy at vr, with a 76-fin output mirror. The fine_step
       row is met (largest 0.197 % at ff, -40 C), but the smallest step is
       0.089 % at ss, 125 C against the plan's 0.13 % (ring bench runs of
       doc/notes/ring-fine-step-window.md and ring-fine-step-ff-cold.md).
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
     - Open. The gated filter (a pole of 50 to 80 kHz bypassed while track is
       low) is not built, and ring_supply has no track input.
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
     - Fixed. The lock window ends within half an output period of the
       record's last reference edge, with its ends placed between the output
       edges (``doc/notes/lock-count-window.md``); spur and power come only
       from a locked loop, over the cycles after settling, at least 20;
       otherwise the bench fails.
     - ``tests/test_loop.py``: locked record, stopped ring, wrong frequency,
       late settling, both signs and both larger sides, an output edge
       drifting across the reference edge both ways, a slip of one cycle
       either way next to it.
   * - DR-25
     - 8 cores. The sign-off run took about 500 CPU minutes, with the loop from
       power-up at 2 ps steps.
     - serious
     - Partly fixed. The loop starts from a saved state at 50 steps a cycle,
       with vi and the proportional filter's common mode preset, the ring bench
       measures steps at the ends and carries with the DAC currents from
       operating points, and startup stops at its fourth edge. On the
       switched-capacitor core the clean-clone run of commit 4f50e7a took 295
       CPU minutes over its finished jobs: ring jobs 20 to 34, loop 18 to 20,
       model 12 to 18, drift and spine 10 to 12, startup 2.
     - CPU minutes of every job in the README, from the bench's own sim_cpu_s;
       listed as loop_cpu_budget, model_cpu_budget, ring_bench_cpu and
       signoff_cpu_budget.
   * - DR-26
     - Cold start at ss or ff passives. The header filter opens on kick while
       the references still settle.
     - serious
     - Open for the filters, which are not built. The logic's reference
       watch (a stopped reference clears lock and restarts from the settle
       step) is built.
     - Logic bench case with a stopped reference; the startup or bias bench
       case with the filters is not built.
   * - DR-27
     - tt, N = 20. lockdet on the bare ring is centred away from the loop's
       lock point after isobuf.
     - serious
     - Partly fixed. ``benches/lockdet.py`` drives lockdet through two isobuf
       replicas, with an isobuf input dummy on ph2 and ph6. The core still
       uses lockcomp.
     - ``benches/lockdet.py`` at N = 16 and 20 at tt, ss and ff (DR-19). The
       loop run's check for ph_err in lock is not built (DR-46).
   * - DR-28
     - tt. Samplers switching 0.5 fF on ring nodes give a spur near -40 dBc.
     - serious
     - Open. The replicas and input dummies are in the lockdet bench only,
       not in the core.
     - The loop run's ref_spur at every corner.
   * - DR-29
     - -40 against 125 C. The ring gain and the detector slope each follow the
       V mix, only their product is a ratio.
     - serious
     - Open.
     - The model bench's span rows over -40 and 125 C at every corner, with
       25 C interpolated where the corner sits at an end of the range.
   * - DR-30
     - ss. A binary coarse bank with a ratio of 2.3 steps 3.2 to 3.95 % in the
       serving bands.
     - serious
     - Open. The ring current from switched capacitors is built, and the
       coarse range ratio is about 2.05 against 1.8 (doc/notes/ring-coarse-switches.md).
     - Ring bench, serving-band step and calibrated code (not yet printed).
   * - DR-31
     - tt, N = 18. The measured gains give a 15.3 MHz crossover, 29.6 MHz of
       bandwidth and 59 degrees, 1.37 times the centre gain, and the product
       of detector slope, Gp and ring gain runs from 0.25 of tt (ss, 125 C)
       to 2.49 (ff, -40 C).
     - serious
     - Open. Every gain term is to be a ratio held within 1.10 over process,
       supply, passives, temperature and N, with the gain centred at 0.73 of
       today's. The switched-capacitor references, the servoed pump
       degeneration and the servoed proportional transconductor are not
       built.
     - Model bench rows loop_bandwidth, phase_margin, loop_bandwidth_low,
       loop_bandwidth_high and phase_margin_span at every corner: 30.0, 5.9
       and 63.7 MHz at tt, ss and ff (model, single runs).
   * - DR-32
     - tt. The span's extremes (16.5 MHz at N = 20, 125 C, and 35.5 MHz at
       N = 16, -40 C) were derived from 25 C detector ratios and a ring gain
       measured in band 12 alone, while the ring's gain falls about 10 % from
       N = 16 to 20 (4.74, 4.58 and 4.29 % per volt in bands 17, 12 and 7).
       At ss the points for N = 19 and 20 lie beyond the ring's range.
     - serious
     - Fixed in part. The ring's gains are measured in the band nearest
       N = 16, 18 and 20 at each temperature, N = 17 and 19 are interpolated,
       points beyond the ring's reach are dropped and printed, and each span
       figure prints its points simulated, derived and dropped. The detector
       at -40 and 125 C is still measured at N = 18 alone
       (doc/notes/model-span-provenance.md).
     - The model bench's span rows and their printed provenance.
   * - DR-33
     - tt. About 80 nV per root hertz of thermal noise on vbp reaches the
       header unfiltered and makes 17.5 of the 17.7 ps estimate, with
       BSIM-CMG's default noise parameters since the kit's cards leave them
       empty.
     - serious
     - Open. An RC of 50 to 80 kHz with at least 20 pF on the header, finger
       and tail gates, bypassed while track is low (bias share about 0.3 ps,
       computed), a 3.0 ps budget, the reference path, hbinv and timing_gen
       as sources, and 20 to 50 kicks for the impulse sensitivity. The filter
       and the added sources are not built, and the noise budget uses 10
       kicks.
     - Model bench row jitter at tt and ``doc/plots/phase_noise.png`` by
       source: 17.7 ps (model, single run).
   * - DR-34
     - ss, 125 C, N = 18. The lock-in range is 3.9 MHz against 18 MHz of error
       at closure, so pulling in to 45 degrees takes about 740 cycles
       (computed), past the 256-cycle relock timeout, and the logic searches
       again without end.
     - serious
     - Open. DR-31's gain centring, closure only within 11.5 MHz and DR-37's
       count of closures, none of them built.
     - The model bench's cold start at ss, which reaches no lock and prints
       9999, while its ramps at ss lock and pass (sign-off run of 726a77d,
       model), a result that turns on small changes of the measured gains.
   * - DR-35
     - The logic bench's plant with a fine step of 0.19 to 0.20 % locks after
       4.57 to 4.67 us at N = 17, 19 and 20 (run). No single GAIN value serves
       fine steps of 0.13 to 0.19 %, f0 within 7 % and N = 16 to 20 (10 to 12
       of 75 runs miss), and after the fourth k = 32 count the loop closes up
       to 49 MHz off.
     - serious
     - Open. DR-54 replaces the measured slope of this fix. After the fourth
       k = 32 count the logic is to move the band or set cal_fail, never
       close. Not built. The RTL closes the loop after the fourth fine count
       whatever the count reads.
     - Logic bench cases cold_n16, cold_n18 and cold_n20, all at the plant's
       0.16 % step. Cases with fine steps of 0.10 and 0.20 % and the model's
       cold start at N = 16 and 20 are not built.
   * - DR-36
     - GAIN at half, N = 20. The search locks at fine 56, a -2.5 % ramp over
       100 us drives the tracker to 63 at 61 us, lock drops at 87 us and a
       whole search runs in the middle of the ramp (logic bench plant, run).
       Nothing flags the tracker held at its end.
     - serious
     - Open. DR-55 replaces the closing rule. STATUS is to flag the tracker
       held at fine 0 or 63. Neither is built. The RTL moves the band only
       for a fine target outside 0 to 63, and STATUS counts tracker steps but
       has no flag for the tracker held at an end.
     - A logic bench case with the ramp from a calibration at fine 56, not
       built. The tracker case ramps from the cold-start lock only.
   * - DR-37
     - The logic bench's beat case closes the loop five times in 20 us with
       cal_fail low, and the case expects repeated closures.
     - serious
     - Open. Closures that time out are to be counted, and the third is to set
       cal_fail. Not built.
     - beat_12mhz expecting cal_fail, not built. The case checks only that
       lock is never declared and that the loop closes at least twice.
   * - DR-38
     - One-line mutants of the logic each give logic.failures = 0: lock
       without the count check, no count-based loss of lock, no tracker end
       stops (fine wraps from 63 to 0) and N = 15 accepted. gain_high runs at
       N = 16 only.
     - serious
     - Open. Cases for a wrong harmonic in manual mode, fine at 63 with vi_hi
       held, writes of N = 15 and 0, gain_high at N = 20, and the cases of
       DR-35 and DR-36. None is built. The RTL refuses N outside 16 to 20, but
       n_refused writes only 21.
     - Those cases, not built. A mutant that survives them stays listed.
   * - DR-39
     - ss, N = 16. Calibrated at 125 C in band 5 near fine 26, the ring
       reaches only 3.978 GHz at -40 C with fine 63 and vi 0.55 V (run). The
       DAC summed at vr compresses its LSB to 0.67 of the mean at -40 C, and
       the drift bench passes because it subtracts the drift from the whole
       fine range, not from the headroom left at the calibrated code.
     - serious
     - Open. The DAC summed at vss (DR-18), and the drift bench judging the
       headroom from the calibrated code for a calibration at either end.
       Neither is built.
     - Drift bench row fine_covers_drift at every corner (1.99 % at ss,
       sign-off run), which still judges the whole range.
   * - DR-40
     - ss, -40 C. 240 header fins reach 5.25 GHz but lift band 31 at ff,
       125 C to 4.68 GHz (run). The fixed-code spread over corners is 1.86
       where a 1.8 bank needs at most 1.30, and doubled wire load costs
       another 1 % at ss.
     - serious
     - Fixed. The switched-capacitor ring current gives a fixed-code spread
       of 1.12 over the three corners at each temperature (band 10, fine 32,
       doc/notes/bias-switched-capacitor-reference.md).
     - Ring bench rows range_low and range_high at every corner, both met
       (ring bench runs of doc/notes/ring-fine-step-window.md). The spread
       is not printed by a bench.
   * - DR-41
     - ss, flat unit current. Band 5 drifts 4.5 % from -40 to 125 C and band 0
       0.9 %, and with switches four times wider band 5 drifts 2.0 % (run).
       The PTAT mix was set at tt alone and moves the ss drift by 0.08 %.
     - serious
     - Fixed in part. The coarse switches are slvt, 13 fins a unit
       (doc/notes/ring-coarse-switches.md), and the drift stays within
       2.0 % at every corner (doc/notes/bias-switched-capacitor-reference.md,
       section 6). The mix was set at tt and ss and overcompensates at ff.
     - Drift bench, which prints the drift of each band in use at every
       corner (drift_pct is the largest).
   * - DR-42
     - tt, 125 C, ten seeds at the stated sigma. The 31 to 32 carry of the
       fine DAC is 0.51 to 1.63 LSB, up to 0.28 % (run).
     - serious
     - Open. The top three bits as seven thermometer cells of 8 LSB, or four
       times the finger area. Not built.
     - Ring bench fine_step over seeds. The seeded DAC pass is not built, and
       the ring bench draws no mismatch.
   * - DR-43
     - ff, 125 C, 0.665 V. phb0 drifts to 0.49 V during the kick and div8
       falls at 25.7 ns, one free edge (run). ss at -40 C passes.
     - serious
     - Fixed in part. tspc_div8 is held in reset while kick is high (rst
       pin, clki held low and every q pulled low). The case of DR-58 is not
       built (doc/notes/loop-kick-size.md).
     - Startup bench div8_free_edges: 0 at tt, ss and ff with the reset. The
       crossings are not run, since the startup bench runs at tt, ss and ff
       only.
   * - DR-44
     - The pending list, the README and this table gave figures for the
       switched-capacitor ring current, the triode pump servo and the gated
       header filter as if they existed, although no commit held any of them,
       and two rows of this table contradicted each other.
     - serious
     - Fixed. Such lines say not built until the cell and its run are
       committed. The pending list, README.md, ``doc/ctrl.rst`` and rows
       DR-16, DR-17 and DR-20 now say so, rows DR-27 and DR-28 agree with
       DR-19, and the two later attempts kept out of the tree are described
       as such (doc/notes/ratio-references.md).
     - No test or bench. The pending list is to be read against the tree at
       each review.
   * - DR-45
     - ss, 20 seeds. The spacing error is 2.86 ps at 4.57 GHz, the ring's
       fastest at ss, and nearly all of it comes from phase_buf. Mismatch on
       the ring stages adds about 0.25 ps rms a pair (run), for about 2.95 ps,
       and about 3.0 ps with doubled wire load (computed).
     - serious
     - Open. Mismatch on the ring stages, coarse switches and kick, the
       leading phase_buf devices at four times the area, and at most 2.2 ps
       at ss. Not built.
     - Spine bench row phase_spacing at every corner over 20 seeds, with
       mismatch on phase_buf and spine_rep only. The ring's mismatch and the
       doubled wire load are not built.
   * - DR-46
     - tt, lockcomp alone at vp's locked common mode. ph_err is high before
       every reference edge for every vp difference from 0 to 200 mV (run),
       so lock never asserts in the core, and no sign-off bench reads ph_err.
     - serious
     - Open. lockdet in the core with its replicas and dummies, hbinv resized
       for the load, lockcomp removed, and the loop bench failing on ph_err
       in lock. Not built. ardsample_core still holds lockcomp.
     - The loop bench's check of ph_err over the last 20 cycles, not built.
   * - DR-47
     - tt, reference at 45 and 55 % duty through 200 Ohm. pul lasts 2.2 and
       1.8 ns (run), so Gp and G_I move by 10 % against a 4 % budget. refbuf
       is two inverters with no duty loop.
     - serious
     - Open. DR-56 replaces the refbuf duty loop with a servoed pul in
       timing_gen. Not built.
     - Front-end cases at 45 and 55 % duty, not built.
   * - DR-48
     - lockdet's 2-fin input pairs at the stated sigma give about 3 degrees
       rms at tt and 4.8 at ss (computed), so a 3-sigma turn falls at 31
       degrees, inside the ramp row's 25 ps.
     - serious
     - Open. Input pairs of about 16 fins at twice the minimum length. Not
       built. lockdet keeps its 2-fin pairs at 42 nm.
     - The lockdet bench over seeds, not built. ``benches/lockdet.py`` runs
       without mismatch.
   * - DR-49
     - tt, codes 12 and 32. The loop bench's search window covers under half
       a reference period and reads +0.058 %, while whole periods read
       +0.086 % and rise as vbp settles beyond the 20 ns held state (run).
       This is the 0.05 to 0.09 % offset that costs about 30 extra settling
       cycles.
     - serious
     - Fixed in part. The search reads whole reference periods from a
       reference edge after the held state has run for five of vbp's time
       constants, which the bench fits and prints (vbp_tau_ns), and the open
       and closed loops agree to about 0.003 % at tt. The bench runs 10
       settling cycles ahead of the 20-cycle window. The job is still over
       15 CPU minutes under load (doc/notes/loop-band-search.md).
     - Loop bench figures f_free_error_pct, vbp_tau_ns, settle_cycles and
       sim_cpu_s. Listed as loop_cpu_budget.
   * - DR-50
     - ss, codes 0 and 39. The ring drifts 0.096 % in 12 ns as vbp settles,
       while the integral pump sits at its limit of 0.83 mV a cycle (run).
       The linear loop is stable (computed).
     - minor
     - Open. DR-49 first, then DR-31.
     - The loop bench at ss, whose lock row is not met (pending list).
   * - DR-51
     - tt. The logic raises track and loop_en and drops vi_preset in one
       clock, while the loop bench holds track low, releases vi_preset early
       and presets vp from a closed-loop pre-run. Raising track alone moves
       the ring by +0.155 %, about 0.8 of a fine step (run), for a reason not
       found.
     - serious
     - Fixed in part. loop_en and vi_preset change together, vp starts from
       dtscf's own precharge and the first sample is aimed from the hold node.
       The preset release step came from the two arms opening 111 ps apart
       and is now -0.27 mV (vi_release_mv). The track step is +0.135 % at tt,
       caused by the fine DAC's filter bypass, so the bench keeps track low at
       closure. A bypass-sized dummy is not built (doc/notes/loop-closure.md,
       doc/notes/loop-closed-stall.md).
     - Loop bench figures vi_release_mv and track_at_closure, and its
       --track-step run. Listed as loop_track_closure.
   * - DR-52
     - ff, -40 C. The held state stalls 50 to 140 ps after the kick's release
       with or without the sspd dummies (run), while a lone dummy runs clean.
     - minor
     - Open. Twice the smallest kick that breaks the latch is 40 fins on the
       switched-capacitor bias (ss, 125 C), and the stall remains with it. The
       kick stays at 128 fins, since at 40 the ring, drift and spine decks'
       operating points fail at tt (doc/notes/loop-kick-size.md, section 7).
       The stall is a NaN solution on the FF cards at -40 C when a
       fast edge falls inside a 4.4 ps step, and ref_in is named only as the
       first free node of the deck. The loop bench caps its steps at 2 ps at
       ff and continues its runs there with uic, and then stops on its hold
       rule, since vbp is not settled after the 38-cycle bias start
       (doc/notes/loop-ff-timestep.md).
     - The loop bench at ff, which gives no lock figure yet.
   * - DR-53
     - Clean-clone ``.ci/run`` of 5d75667 on 8 cores with other simulations
       running. The drift job at tt passed its 12-minute time-out at about 6
       CPU minutes, so the met row fine_covers_drift became an error and the
       run ended SIGNOFF FAIL after 57 minutes. The Makefile started 8 jobs
       whatever the machine.
     - serious
     - Fixed in 5f022e9. ``signoff run`` takes -j from the machine's core
       count, and each bench's time-out is about twice its CPU minutes.
     - CI's run of the next landing. No committed figure comes from a run
       made after the change.
   * - DR-54
     - N = 18, 26.6 MHz left after the coarse search. e16 = 1 gives a 2-code
       jump and e32 = 2 follows, so 2 e16 - e32 = 0 and the slope divides by
       zero. Near 30 MHz e32 = 3 reverses the slope and sends fine 6 codes the
       wrong way, 58 MHz off.
     - serious
     - Open. In place of DR-35's measured slope, both gains are scaled by 18/N
       from nsel, and GAIN covers only the LSB's 0.13 to 0.19 %. Not built.
       The RTL applies GAIN with no scale for N.
     - The review names no cover. DR-35's cold-start cases at N = 16 and 20
       with fine steps of 0.10 and 0.20 % would take it, and are not built.
   * - DR-55
     - N = 20, LSB 0.19 %, 60 MHz left. The jump leaves e32 = -3 (23.4 MHz),
       over Fref / 32 plus one LSB, so DR-36's rule moves the band although
       fine sits at 23 and three codes would close. The repeated search takes
       the cold start to 5.2 us.
     - serious
     - Open. The loop closes whenever the fine target is in 16 to 47, and the
       band moves only when the target leaves that range, toward the side it
       left. Not built.
     - The review names no cover. DR-35's cold-start cases and DR-36's ramp
       case would take it, and are not built.
   * - DR-56
     - Reference at 45 % duty with 20 ps edges. A trip-point shift moves each
       edge by at most 20 ps where 100 ps is needed, so pul stays near 1.82 ns
       and both gains are 9 % low.
     - serious
     - Open. In place of DR-47's refbuf loop, timing_gen starts pul at rising
       edges only and ends it through a delay that a 1 MHz integrator servos
       to half the period. Not built. pul is still the reference's low half.
     - DR-47's front-end cases at 45 and 55 % duty, not built.
   * - DR-57
     - With the 1.8 bank, N = 18 is served near code 7 at ss, 11 at tt and 16
       at ff, so pump fingers chosen by nsel leave the ring gain 5 % low at ss
       and 4 % high at ff, a ratio of 1.10 on a 2 % line.
     - serious
     - Open. The pump fingers follow the coarse code that the search chose,
       about 1 % a code. Not built. The 18/N scaling from nsel is gone.
     - The model bench's span rows over N at every corner. The fingers that
       follow the band are not built.
   * - DR-58
     - ss, 125 C. With div8 held in reset during kick, the slip of DR-22 (div8
       at 3.1 GHz with its clock stopped) reads 0 edges, since
       startup_quiet counts only while kick is high. A kick at its smallest
       can leave the ring latched at a crossing, and a free-running div8 then
       satisfies the watchdog, so no second kick comes.
     - serious
     - Open. The kick stays at 128 fins, above twice the smallest size that
       breaks the latch (40 fins), because the benches' operating points fail
       at 40 (doc/notes/loop-kick-size.md, section 7). The startup case that releases kick with the ring held
       stopped and counts div8 edges for 64 reference cycles at ss, 125 C and
       both crossings is not built.
     - That startup case, not built.
   * - DR-59
     - tt, N = 18, locked. vdd moving 35 mV takes the ring from 4.500 to
       about 4.28 GHz within two reference cycles (run), 16 times the
       proportional path's 0.3 % range, and the loop slips to another
       harmonic. Static runs give 149 % per volt in band 12, most of it from
       the bias block's unit current, the header's output conductance, the
       integral tail and the fine fingers in triode.
     - serious
     - Open. At most 8 % per volt of vdd at fixed codes and vi, in every band
       and at every corner, with each path from vdd supply-independent to
       about 1 to 2 % per volt, or the ring on a regulated rail whose dropout
       at ss with vdd 5 % low is shown. A cascoded header alone still moved
       42 % per volt. Not built. The bias block's unit current now moves 4.1
       to 9.1 % per volt (bias bench at tt, ss and ff,
       doc/notes/bias-supply-slope.md).
     - A ring bench row of supply pushing in band 0, the bands in use and
       band 31 at every corner, not built. No row of the specification
       measures it.
   * - DR-60
     - A bench current standing for the switched-capacitor reference, mixed
       to zero band 15's drift at tt. Band 0 drifts -5.45 % from -40 to 125 C
       and band 31 +0.94 % at tt, and at ss band 0 drifts -5.27 % and band 31
       +4.49 % (runs). Band 0 without its bank capacitors drifts the same, so
       the cause is the ring itself.
     - serious
     - Open. The n VT ln 8 share follows the coarse code (about 26 % of the
       mix in band 0, 11 % in band 15 and 9 % in band 31 at tt), set from the
       drift bench at tt, ss and ff. Not built. With the switched-capacitor
       reference and the slvt coarse switches the drift varies by under
       0.8 % across the bands in use at each corner, so one mix was kept
       (doc/notes/bias-switched-capacitor-reference.md, section 6).
     - The drift bench runs the bands in use at every corner. Passes in band
       0 and band 31 are not built.
   * - DR-61
     - ss, -40 C, the same bench current. The unit current is 1.20 times
       tt's but the ring's supply current is the same (2.167 against
       2.174 mA), because vbp sits at 0.10 V and the header delivers 0.85 of
       its diode-condition current (0.94 at tt, 0.99 at ff, runs). The fine
       DAC summed at vr loses its range there in band 0 (3.35 % over 63
       codes).
     - serious
     - Fixed. The vbp diode, the header and every vbp mirror work at 1 uA a
       fin, and the fine DAC is summed at vss
       (doc/notes/ring-header-saturation.md).
     - Ring bench header_ratio: 0.976 at ss, -40 C (ring bench runs of
       doc/notes/ring-fine-step-window.md).
   * - DR-62
     - ff, 125 C. The b keeper of tspc_div8's stage 3 discharges b3 before
       q3 falls, and div8 stops.
     - serious
     - Fixed. Stage 2 and 3 b keepers are 84n pairs
       (doc/notes/divider-keeper-race.md).
     - prescaler_ratio: 0 at every corner, -40 and 125 C.
