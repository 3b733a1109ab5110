# ldo: operating point lost at ff through a floating kick node

## What failed

With en high and fast low, the operating point of the second regulator did not converge at ff (-40 C). Gmin stepping and source stepping both failed, and the transient fallback stopped with vreg at 0.07 V and the reference at 0.61 V instead of 0.95 V. The regulator alone, with an ideal ib and a resistive load, failed the same way. tt and ss converged.

## Cause

The source of the start-up replica (srep) is tied to vdda only through XMKS, which is off while fast is low. At -40 C the leakage of the two devices on that node is far too small to define it, so the Jacobian was close to singular.

## Fix

XMKD, a small NMOS gated by fastb, pulls srep to vss while fast is low. The replica then has no forward bias and carries no current in operation. With it the operating point converges at tt, ss and ff with the real bias and ring, and the reltol of the sign-off runs (1e-4), and no nodeset is needed.
