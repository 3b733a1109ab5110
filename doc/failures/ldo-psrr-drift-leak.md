# ldo: settling drift read as ripple in the rejection bench

## What failed

After the bench was shortened (ripple from 2 us, ten cycles read from 2.5 us), ldo_psrr gave -32.1 dB at ss and -32.2 dB at ff for the second regulator, against -37 dB from the AC runs. At ss vreg was still drifting down by about 6 mV over the read window on the gate network's slow tail.

## Cause

The 5 MHz component was read with a rectangular window. A drift over the window leaks into every bin, and at ten cycles it was as large as the ripple itself. The same waveform read with a linear fit removed, or with a Hann window, gives -40.3 and -40.7 dB, and -41.0 dB when read from 3.5 us.

## Fix

The bench now weights the ten cycles with a Hann window, which rejects the slow tail and still reads a known sine within 0.1 dB (0.25 mV over 10 mV with a 20 mV exponential tail gives -32.10 dB against -32.04 dB).
