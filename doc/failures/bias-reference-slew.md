# bias: reference start-up too slow and overshooting

## What failed

The first cut of the reference branches used sources of w=120u l=4u, a 2.5 uA amplifier tail and a start-up pull-down of w=0.5u l=0.5u on rgate. In a scratch start-up run (tt, regulator with a 4 kohm load) vref rose to 1.12 V at 0.6 us after en and was still 20 mV high at 1 us. The regulator's filter captured that level when fast fell, and vreg settled near 1.4 V.

## Cause

The four sources carried about 30 pF of gate capacitance. The strong start-up device pulled rgate far down, and the 2.5 uA tail then needed several microseconds to slew it back.

## Fix

The sources are now l=2u (a quarter of the gate area at the same width to length ratio), the tail is 10 uA, and the start-up device is w=0.5u l=2u. vref now rises without overshoot and is within 2% of its final value 1 us after en (scratch, tt, with the regulator's filter as load).
