# vco_ring: adjacent bands did not overlap at the bottom

## What failed

The first complete sweep at tt gave an overlap of -106%. Band 0 reached 341 MHz at vctrl 0.3 V
while band 1 started at 363 MHz at 0.8 V. Higher bands overlapped well.

## Cause

Binary-weighted finger widths give steps of roughly constant size in MHz, and the frequency grows
more slowly than the pull-up width, so the steps are largest at the bottom of the range (13% there
against 2.5% at the top). The tuning window of the lowest band was only 6% wide. The unit finger was
also half the width of the base pull-up.

## Fix

- We reduced the unit finger and widened the base tuning device beyond the fingers' fixed-to-tuned
  ratio, so the lowest bands have a wider window.
- The worst overlap is now in the lowest pair of bands (26% at tt, schematic).
- The price is a higher Kvco at 600 MHz than the budget asks for (see the block note).
