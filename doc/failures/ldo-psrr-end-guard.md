# ldo_psrr guard read in the wrong plot

## What failed

The first run of the shortened ldo_psrr deck at tt printed no psrr_db, and signoff reported "vector tend is not available" (`signoff sim signoff/bauquad.toml ldo_psrr --corner tt`, schematic regulator with the extracted ring).

## Cause

The guard on the run's end time was set before `linearize`, which makes a new plot. The `if` that prints the figure ran in that new plot and could not see the vector.

## Fix

The end time is read after `linearize`, from the linearized time vector, which ends where the run ended. The next run printed -41.849 dB.
