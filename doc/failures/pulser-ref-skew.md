# ref to refb skew

With a 1.5u pass gate in the refb path, refb fell 17 ps after ref rose at tt. Widening the gate to 2.4u
brought it under 2 ps at tt. Without the cross-coupled pair the skew still spread to 7 to 14 ps over
corners, and with it the skew is under 2 ps.

The bench first read the skew as exactly 0 ps at ff. With a 30 ps maximum step both crossings fell between
the same two time points, so the interpolated times matched. The bench now runs with a 5 ps step, and the
skew reads 0.25 ps at ff.
