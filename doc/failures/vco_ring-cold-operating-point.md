# vco bench: the regulator was off at ff

## What failed

The first ff run of the vco bench gave no frequency in any band, because vreg sat at 0.23 V in every run.
A hand run at tt process and -40 C showed the same. In both, ngspice reported that gmin stepping and
source stepping had failed.

## Cause

The bench started each transient from the operating point, and at -40 C the operating point of the
regulator and bias does not converge. The same happens with the ring removed (ldo, bias and lpf alone
at ff with vdda 25 mV off nominal). A nodeset of 0.8 vdda on vreg helped by hand but not with the
project's reltol of 1e-4.

## Fix

- The bench now enables the regulator and bias in the transient, with the fast start of the start-up
  sequence, and takes the level that vreg settles to with the ring running.
- Every run reports a regulator that is off by name, rather than as a ring with no edges.
- The operating point at -40 C is listed for the regulator's owners.
