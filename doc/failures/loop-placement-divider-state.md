# Loop: the closed loop's divider started in another state than the placement run's

## Seen

`signoff sim signoff/bauquad.toml lock --corner tt,ss,ff -j 3` on commit 3a85586 (extracted ring). At ff the
placement put the first edge at 44.32 ns with a PFD skew of +610 ps, but in the closed loop the divider
edges came at 41.60 and 54.91 ns, 2.7 ns before the reference reached the PFD, outside the 1.65 ns dead zone.
The helper pumped vctrl up by 3 mV over three edges, the ring fell behind, slipped a cycle
(cycle_slips -1) and had not settled at the end (step_residual_deg 10.364, move_deg 1.501).

## Cause

The placement's frame run starts from the settled state, while the closed loop starts from the same state
with vs and the dummy samplers set to their placed levels. The divider's and PFD's flip-flops settle either
way in the operating point, so the changed initial conditions let the divider start two ring cycles away
from the frame run's.

## Fix

Run the frame at exactly the closed loop's initial conditions (the placed vs and dummy levels, which do not
move the divider's edges by a ring cycle), or take the divider's and PFD's node voltages from the frame run
into the closed loop's initial conditions. Neither has been run yet.
