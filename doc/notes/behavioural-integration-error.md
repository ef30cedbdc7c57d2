# Behavioural loop: phase error from the integration of the pair

The oscillator of the behavioural loop is a quadrature pair at f/8 integrated by ngspice's trapezoidal rule. The rule turns a rotation of w h a step into 2 atan(w h / 2), so the pair runs slow by about (w h)^2 / 12. model/quadrature_osc.va warps w by the inverse law for the deck's step (hstep), which makes the phase exact while every step equals hstep. Steps that ngspice shortens (after a breakpoint, at a digital event, or where the local truncation error is large) rotate too far, by up to the same (w h)^2 / 12 for as long as they last. The loop sees this as a frequency error of the ring.

At 20 steps a pair cycle (89 ps, w h = 0.31) that error is 0.8 %. The first deck made the reference, the sampler's aperture and the hold window from pulse sources, whose 12 breakpoints a cycle put a fixed pattern of short steps in every cycle. The pair then ran about 0.26 % fast in every cycle, and the loop held it with the integral path. A second deck made every gate a smooth function of time to save CPU. The pattern of short steps then changed from cycle to cycle, and the ramp from -40 C (tt ring table, made-up gains, 50 000 cycles) showed phase jumps of up to 17.4 ps with no change of the ring's input, against 6.6 ps for the first deck. A run of the deck without output interpolation around one such jump showed the pair gaining 5.6 to 9.3 ps a cycle on its input, with the gain concentrated in the short steps at the aperture.

The deck now takes 50 steps a pair cycle at N f_ref (w h = 0.13, error at most 0.13 % while steps are short). A shortened ramp (12 000 cycles, so the temperature moves four times faster than in the specification's ramp) then gave a peak error of 4.6 ps and no slip, against 18.4 ps at 20 steps for the same run. The smoke test in tests/test_behavioural.py checks the pair's frequency against its input within 0.1 % over 68 reference cycles at the reset codes.

While the wider gates were tried (1 ns aperture, 0.8 ns hold window, 0.25 ns edges, 20 steps a pair cycle), one cold start closed the loop with the ring 45 MHz off and held it near the wrong zero crossing of the sampled cosine for about 1 us, until the logic restarted the search. That variant was dropped, and its cause was not established.

The pair has since been moved to the ring's offset from N f_ref (behavioural-offset-pair.md). Its rotation a step is then tiny in lock, so the error described here no longer arises, the warp was removed, and the step is set by the reference events and the divider instead.
