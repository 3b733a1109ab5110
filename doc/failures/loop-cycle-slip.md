# Closed loop slipped a cycle, then rang with the transconductor doubled

The first closed loops on transistors at tt started up to 90 degrees from their lock point with the ring
0.4% off frequency. The held difference saturated near 0.8 V, the loop could not hold the phase, and it
slipped one ring period while acquiring. The div edge then sat 1.67 ns further out, beyond the dead zone,
and the helper fired every cycle against the sub-sampling pump (the balance of design-review finding R2).

Causes:
- The regulator started from the DC operating point in each run, so vreg drooped 50 mV while the ring started
  and then crept back over microseconds.
- The ring was timed for the operating point on a deck without the divider, PFD and pumps, which runs 0.5%
  faster than the whole deck.
- The reference was placed from a sampler gain estimated at one phase, so the start was far from 20 degrees.

Fixes: every run starts from the regulator's operating point with the ring's mean current as its load and
from the ring's own state after 60 ns on that level; vctrl is trimmed twice on the whole deck; a run whose
reference sweeps its phase finds the lock point directly.

A first attempt at the gain doubled the transconductor (full-size output mirrors, 19 uS). With the start
fixed, that loop settled before the reference step but rang at about 5.8 MHz after it without decaying: the
sampler's gain at the lock point is about 1.4 V/rad, not the 0.45 V/rad first estimated, so the crossover had
moved near 7 MHz, where the ripple pole and the sampling delay leave no margin. The transconductor went back
to 10 uS.
