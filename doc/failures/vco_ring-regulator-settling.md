# vco bench: frequencies read low while the regulator settled

## What failed

With the ring on the regulator for every run (and the earlier base size), band 10 at vctrl 0.47 V read
597 MHz at tt. A 1.8 us run of the same point settled at 623 MHz, 4% higher, which is about one band step.

## Cause

Each run started from an operating point in which the ring was held still by its initial conditions. When
the ring started, its current rose and vreg fell from 1.162 V to 1.08 V within 150 ns, then took about
1.5 us to recover to 1.199 V. The 20 measured cycles fell inside the droop.

## Fix

- The bench starts the regulator once per corner from enable, waits until vreg moves less than 3 mV in
  200 ns, and runs the sweep, Kvco and kvreg on a source at that level.
- The regulator's recovery from this load step (80 mV and 1.5 us at tt) is listed for its owners,
  because the band search allows only 200 ns of settling after each band change, and a band change
  moves the ring current by up to 40%.
