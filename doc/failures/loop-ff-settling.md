# Closed loop at ff does not settle before the reference step

With the placement mended, the ff closed loop starts 19.8 degrees from the phase it ends at but reads
unlocked: the step residual is -15.3 degrees and the error moves 0.64 degrees over the last 16 cycles.

Causes:
- vreg was still recovering after the 400 ns warm start and rose 3.7 mV over the first microsecond. The loop
  tracked the ring's rising frequency with the held difference at +0.2 to +0.36 V while C1 charged, and had
  not settled when the reference stepped at 1.2 us.
- After the step the error kept a ripple of 0.64 degrees over 16 cycles, with the held difference at
  -0.12 V. The fast corner's loop gain is 2.1 times the plan's (design review R9), which leaves little
  damping.

Fix: not made here. It needs the transconductor scaled to the measured gain (R9) and a regulator that settles
within the warm start; the bench reads the run as it is.
