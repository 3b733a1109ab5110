# ldo: overshoot catcher holding the gate shut

## What failed

The first strong cut of the overshoot catcher (pull-up XMCU w=160u, XMC4 at 1.5 times XMC3, 20 uA tail) held the start-up peak to 1.301 V at ss, but vreg then fell to 1.06 V and was still 0.14 V low at 2.5 us. This was a scratch start-up run with bias, regulator and a 3.1 kohm load (the ring's lightest band at ss), schematic.

## Cause

The pull-up drove pg to vdda and held it there for about 0.3 us, as long as vreg stayed above the catcher's threshold. With pg 0.6 V above cz, XRZ pushed about 0.4 mA into XCZ, so cz rose to 0.95 V, well past the level of the light load. When the catcher let go, the gate settled back to that cz and the pass device delivered too little until the OTA had slewed cz down again.

## Fix

The pull-up is now w=30u l=0.45u. It still ends the overshoot (1.305 V at ss in the same run), but it lifts pg less, so cz is not overcharged as much and vreg dips only to 1.154 V, within 2% of its level by 2.0 us after en. With w=40u the dip was 1.137 V. The dip is not gone, and at tt and ff with their light loads it reached 1.106 and 1.080 V in the same scratch runs, so it is the next thing to work on.
