# Closed loop slipped a cycle and parked the helper against the sub-sampling pump

The first closed loop on transistors at tt started 70 degrees from its lock point with the ring 0.4% slow.
The held difference saturated near 0.8 V, the 10 uS transconductor could not hold the phase, and the loop
slipped one ring period while acquiring. That moved the div edge 1.67 ns, out of the dead zone, and the
helper then fired every cycle against the sub-sampling pump (the balance of design-review finding R2).

Causes:
- The ring was timed for the operating point on a deck without the divider, PFD and pumps, and its
  frequency on the whole deck was 0.4% lower, so the phase ran 12 degrees a reference cycle.
- The sampler's gain with the real ring is 0.45 to 0.9 V/rad, not the planned 1.2, so the loop gain was half
  the plan's.
- The regulator started from the DC operating point each run, so vreg drooped 50 mV while the ring
  started.

Fixes: the runs start from the node voltages of a settled run of the regulator, bias and ring; vctrl is
trimmed on the whole deck before the reference is placed; the transconductor's output mirrors were made
full size (gm 19 uS at tt).
