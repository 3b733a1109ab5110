# vco_ring: band 0 is not linear at the slow and cold crossing

## What failed

At the ss_cold crossing (ss, -40 C) the vco bench reads tuning_slope_ratio = 1.675 in band 0, over
the 1.5 that holds at tt, ss and ff (1.28 to 1.38).

## Cause

At ss and -40 C both converter branches have their highest thresholds. The PMOS branch fades before
the NMOS branch takes over, so the converter's current on its own is linear within 1.49 times there
(DC sweep of the converter), and the lowest band, whose current is the smallest, adds to that.

## Fix

Not made. ss_cold is not a sign-off corner, and the search never keeps band 0 there (450 MHz is
band 12). A converter whose NMOS branch is biased a little earlier (a lower resistor or a small
standing current in it) should close the gap and is the next thing to try.
