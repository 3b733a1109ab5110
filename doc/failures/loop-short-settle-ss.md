# Loop: 1.0 us of settling is too short at ss

## Seen

`signoff sim signoff/bauquad.toml lock --corner tt,ss,ff -j 3` on commit 3a85586 (extracted ring), with the
closed loop cut to 1.0 us before the step and 0.7 us after it. At ss the bench read locked = 0 on
step_residual_deg = -1.067 (bound 1). The phase error crept from -37.50 to -37.81 degrees over the last
0.2 us before the step, and the loop settled at -38.78 degrees after it. At tt the same cut read 0.429.

## Cause

The filter's zero leaves a tail of about 0.5 us (R times C1) after the 20 degree start, and the ss loop's
low gain lets it run for microseconds. The window before the step still holds part of that tail, so the
residual mixes the start's tail with the step. With 2.0 us before the step (CI run of commit abc6cf2) ss read
-0.495.

## Fix

The settling time must come from the slowest corner. ss needs more than 1.0 us before the step. No
shorter length has been run yet.
