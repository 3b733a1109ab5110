# ldo: kick servo without headroom under the reference

## What failed

To make cz follow the load during fast, the replica's sink was replaced by an sg13_hv_nmos pair (ref against fb, w=1000u each) with its drain on cz and a tail of rppd near 100 ohm. In scratch start-up runs (bias, regulator, resistive load, schematic) vreg peaked at 1.388 V at tt with 2.5 kohm, and at 1.398 V (tt) and 1.406 V (ss) with XRZ shorted while fast was high, against 1.33 and 1.38 V without the servo.

## Cause

The pair needs about 0.7 V of gate-source voltage for a milliampere, so under the 0.9 V ref its tail gets about 0.2 V and a current that follows ref. At ss the bandgap reaches 0.87 V only at 0.9 us, so cz came down late, vreg charged in the last 0.3 us of fast at about 4 V/us and crossed its level as fast fell. The pair then had no time to act.

## Fix

None in this form. A mirrored tail from ib would need a device of several hundred micrometres on ib, and a pair in a higher common mode has no level to compare with. The overshoot is now ended by a comparator on the pass gate instead (attempt 4 in doc/attempts/ldo.md).
