# Lock verdict passed a free-running ring

The first lock verdict asked only that the phase error move less than 1 degree over the last 16 reference
cycles and that the mean frequency be within 0.1% of 600 MHz. The bench trims the ring to within a few tens of
ppm before it closes the loop, and a free ring within 23 ppm of 600 MHz moves less than 1 degree over 16 cycles.
With the transconductor's output open, locked could read 1. The recorded ss run also read locked after slipping
one cycle in its first 0.5 us and still moving 0.88 degrees over the last 16 cycles.

Cause: the 25 ps reference step was applied but never used in the verdict, and the move bound was loose enough
to pass a slow drift.

Fix: locked now also needs the step corrected, with the mean error over the last 16 cycles within 1 degree of
its mean over the 16 cycles before the step, and the error must move less than 0.25 degrees over the last 16
cycles. A free ring either keeps the 5.4 degree step or, if its frequency error undoes the step by the end,
drifts more than 0.25 degrees over 16 cycles. tests/test_measure.py holds both cases, a loop that corrects the
step, and the recorded ss run's shape.
