# ldo: start-up kick released too slowly

## What failed

In the first start-up runs of the second regulator, vreg reached 1.2 V during fast and then fell by 10% when fast went low. It recovered only on the slow time constant of the gate network (1.5 kohm and 345 pF), so the run missed the 2% band until 2.4 us (tt, scratch, 2.5 mA load). Before that, the kick itself started about 0.4 us after en.

## Cause

- At release the NMOS sink (XMKE) turned off at once, but the weak pull-up of fastb (w=0.5u l=2u) left the replica's source switch on for tens of nanoseconds. The replica then pulled cz up by 0.1 V.
- The first kick sink mirrored ib with a 2000 um device, whose gate capacitance took about 1 us to charge from the 10 uA bias.

## Fix

The fastb pull-up is now w=4u l=0.45u, so both switches turn off within a few nanoseconds. The sink is a plain rppd resistor of about 300 ohm, so the kick current is there from the first nanosecond, and it falls as cz approaches its working point. settle_us became 0.81 us in the same scratch run.
