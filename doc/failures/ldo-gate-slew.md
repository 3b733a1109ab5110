# ldo: start-up limited by the pass gate slew

## What failed

The first netlist had no start-up path other than the OTA. After en, vreg was still under 0.4 V at 6 us (tt, 400 ohm load). Boosting the tail from ib while fast is high (110 uA in total) only brought the pass gate down at 0.4 V/us.

## Cause

The pass gate carries about 160 pF to vdda (135 pF of compensation and the pass device's own gate capacitance). It must move about 0.75 V from vdda to its working point, which is 120 pC. The 10 uA tail needs 12 us for that. A tail large enough to slew in time makes the loop's crossover several megahertz during fast, far beyond the output pole, so a simple boost does not work.

## Fix

While fast is high, a quarter-size replica of the pass device is connected as a diode from vdda to the pass gate, and a 250 uA sink (25 times ib) pulls on it. The gate reaches the replica's level in about 0.3 us and the pass device delivers a few milliamperes. After fast the OTA trims the last tens of millivolts at its own slew rate. vreg now settles within 2% at about 3 us after en, which still misses the 2 us target.
