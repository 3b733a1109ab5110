# vco_ring: the 450 MHz band at ff had no room to drift

## What failed

After the tuning was made linear and every finger tuned, the vco bench at ff (-40 C, vreg 1.26 V)
read drift_up_pct = 8.8 against the 25 that a lock made cold needs when the chip warms to 125 C.

## Cause

The band ladder is close to linear in frequency, so its steps are largest, as a share, at the
bottom. At ff the ring is about 1.45 times as fast as at tt, and 450 MHz fell in band 1, 12% below
band 2. Most of band 1's pull-up was untuned (the cross-coupled PMOS and the base fixed device),
so it also tuned only 26% above its own middle.

## Fix

- The base pull-up is six tuned units, so band 0 has a wide window of its own.
- The finger unit is halved, which makes a band step about 7% at 450 MHz at ff. The top band
  still reaches 919 MHz at ss.
- The bench at ff now reads drift_up_pct = 29.6.
- The cross-coupled PMOS and the NMOS inputs are smaller and the base fixed device is gone, which
  lowers the untuned floor.
