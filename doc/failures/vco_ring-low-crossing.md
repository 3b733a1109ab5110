# vco_ring: ck0 and ck180 cross low in the lowest bands

## What failed

The vco bench at ff reads ring_cross_v_450 = 0.124 V (band 1), under the 0.15 V floor that the
transconductor is designed for. In the first cut the crossing was 0.10 V at 450 MHz and 0.155 V at
600 MHz at tt, where it is now 0.181 and 0.251 V.

## Cause

A node falls through the main and feed-forward NMOS and rises through the tuned pull-ups. The NMOS
inputs are the same in every band and must hold band 31 down at vctrl 0.3 V, so in the low bands they
are far stronger than the pull-ups. The falling edge is then much faster than the rising one, and the
two nodes cross near the bottom of the swing. At ff the ring is fastest, so 450 MHz falls in band 1.

## Fix

- The NMOS inputs were cut from 26u and 16u to 8u and 6u, which raised the crossing by about 0.08 of
  vreg at tt.
- Not fixed at ff. NMOS inputs weighted with the band bits (a switched NMOS finger beside each tuned
  finger) would hold the ratio of pull-down to pull-up, and with it the crossing, in every band. The
  row stays pending with its best figure.
