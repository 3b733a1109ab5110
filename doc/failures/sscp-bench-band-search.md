# Sampler and transconductor benches missed the band at ss

The sscp bench failed at ss with "no ring period in band 27" on the repaired ring. Its band search ran 12 ns
from uic and read 596 MHz, while the same band ran at 504 MHz over the 70 ns pilot that follows.

Cause: the ring's tuning converter settles over the first tens of nanoseconds after a start from uic, so a
12 ns run counts the ring before vtune has settled.

Fix: the search in benches/sscp.sp and benches/sspd.sp runs 40 ns and counts from 25 ns. The sscp bench then
runs at ss (gm 2.28 uS, linear to 0.4 V).
