# vco_ring: frequency fell at the major band transitions

## What failed

Band 16 ran slower than band 15 (839 against 859 MHz at vctrl 0.3 V, tt), and the steps from band 7
to 8 and from 23 to 24 were less than half the usual size.

## Cause

Each band bit was one wide PMOS finger. Narrow devices give more current per micron than wide
ones, so the sum of bits 0 to 3 pulled harder than bit 4 alone. The fingers also had a PMOS switch in
series whose source node floated when the band was off.

## Fix

- Every bit is now built from unit-width fingers with ng = 2^bit, so the current scales with the code.
- The switches moved to the gates. A band's fixed fingers take the inverted band bit, and its tuned
  fingers take vctrl through a transmission gate or are held at vreg. No device sits in series with a
  finger, and the load on the ring nodes no longer depends on the code.
- The two changes were made together, so the share of each in the fix was not measured. Both
  transitions are now monotonic.
