# Lock verdict passed a loop with the sub-sampling pump off

The negative control of the lock bench on the extracted ring (the tt closed-loop deck with en_ss held low)
read locked = 1. The step was corrected to 0.231 degrees, the phase moved 0.119 degrees over the last 16
cycles, the frequency was 30.8 ppm off and fire stayed low, while vctrl moved by less than 0.4 mV over the
whole run. The ring sat at -49 degrees instead of the -32 degrees where the loop with the pump on settles.

Cause: each sampler's kick on the ring depends on where the reference edge meets it, so the four samplers
together pull the ring toward a phase of their own every reference period (design review R19). The bench
trims vctrl so that the ring holds its phase at the lock point, which leaves the ring close enough to
600 MHz for that pull to hold it. The verdict judged only that the phase was still and the step corrected,
which an injection-locked ring also shows. The first cut's smaller samplers did not hold the ring, so the
first control read locked = 0.

Fix: locked also needs the mean phase error over the last 16 cycles within 5 degrees of lock_point_deg, the
phase at which the detector balances its pump in the bench's run at a steady phase. The same two run
folders then read locked = 1 (offset 0.46 degrees) with the pump on and locked = 0 (offset -16.95 degrees)
with it off. tests/test_measure.py holds the bound in both directions, a lock point across +-180 degrees,
the control's shape, and a missing lock point. The kick itself stays in the design until the sampler's hold
is made smaller and balanced (pending, review_sampler_kick).
