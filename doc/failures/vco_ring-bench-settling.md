# vco bench: frequencies still settling inside the measured window

## What failed

The vco bench measured each point over 12 cycles after 6 ns, from a start with ck0 at vreg and ck180 at
0 V. Cycle by cycle, the extracted ring at tt in band 31 at vctrl 0.55 V ran 607 MHz in its first cycle,
580 MHz at 8 ns and 574.7 MHz at 25 ns, still falling, so the bench's 576.75 MHz read about 0.35% high.
Band 16 at 0.30 V on a source read 663.12 MHz against 662.33 MHz from an 80 ns run.

## Cause

The buffers' coupling capacitors and self-bias start from the rails' charge, and the ring's tuning node
and the qbuf gates settle with a time constant of about 4 ns after the start. A start that far from the
ring's mean approaches from above, and the window began well inside that tail.

## Fix

The phases now start 0.2 V apart about the ring's mean (predicted from the bands below), which settles
from below and closer. Each point is measured over 3 cycles after 7 ns. The same point in band 31 at
0.55 V then read 572.9 MHz on the regulator, against about 574 MHz where the two starts meet, so both
benches carry a bias of a few tenths of a percent with opposite signs. At tt (signoff sim,
commit a675a36, extracted ring) this moved tuning_slope_ratio from 1.202 to 1.181, overlap_pct from
98.7 to 98.5 and drift_up_pct from 59.6 to 58.9, all far inside their limits. A window late enough
to bring the bias under 0.1% would need about 15 ns of settling, which the bench's time share does not
hold.
