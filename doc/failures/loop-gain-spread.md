# Loop: bandwidth and margin out of range at ss and ff

## What failed

The model bench (`signoff sim signoff/bauquad.toml model --corner <corner>`, schematic, model) misses the
specification's bandwidth of 1.5 to 5 MHz or its 50 degrees of margin in some of the six cases (N = 6, 7, 8,
lock near each end of the tuning window):

- tt: up to 11.15 MHz with 39.5 degrees (N = 8, low in the window), and over 5 MHz in five cases.
- ss: up to 9.73 MHz with 38.9 degrees (N = 6, low in the window), and over 5 MHz in five cases.
- ff: 0.76 to 0.90 MHz with 47 to 51 degrees, in every case.

## Cause

- The held samples sit at the ring's crossing, 0.16 V (ff) to 0.33 V (ss) above ground, not at the 0.6 V
  at which the transconductor was designed and benched. There its gm is 1.15 uS at ff (10.8 uS at tt
  and 11.7 uS at ss), so the ff loop has a quarter to a third of the plan's gain in spite of a Kvco above
  the plan's. We expect that the pair's tails run out of headroom at that common mode, which was not
  simulated separately.
- Kvco changes 2 to 5 times across the window. At ss, 525 MHz is reached at -181 MHz/V near 0.37 V and
  at -34 MHz/V near 0.76 V.
- Kpd on the real ring at the lock point is 1.46 to 2.03 V/rad, on a steep part of the held difference
  that is only about 15 degrees wide. Beyond it the slope falls to about 0.5 V/rad.

## Fix

The fix is in the blocks, not in the model: an input stage of the transconductor that works at the
ring's crossing (or a level shift of the held samples), then the plan's order of linearised tuning,
a transconductor scaled to the measured gain and, if still needed, a Kvco calibration. The rows stay
pending until then.
