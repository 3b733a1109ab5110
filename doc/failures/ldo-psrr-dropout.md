# ldo: rejection lost at the slow corner after the reference moved

## What failed

With vref from the bias block, ldo_psrr read -31.2 dB at ss (`signoff sim signoff/bauquad.toml ldo_psrr --corner ss`, schematic), against -40.7 dB for attempt 2 and a limit of -33 dB.

## Cause

Two effects added up. The old reference was 0.6 vdda, so at ss vreg was 1.14 V and the pass device had 0.285 V across it. vreg is now 1.2 V at every corner, which leaves only 0.225 V at vdda 1.425 V, and the 3000u pass device came out of saturation at the ring's 1.6 to 1.8 mA. Separately, the first filter (3 pF) let the input pair's Cgd from pg and the bypass gate (switched to vdda) put vdda ripple on ref and vref. In a scratch AC run at ss (700 ohm load) ref carried -39 dB and vref -35 dB of the ripple.

## Fix

The bypass gate is now switched between vss and vref by a small inverter on vref, and the filter capacitor is 9 pF (vref's source is 12 kohm, so it still charges within fast). ref then carries -49 dB and vref -95 dB (scratch AC, ss). The pass device was doubled to w=6000u, with its replica, which gave -35.0, -36.8 and -55.9 dB at ss, tt and ff in the same scratch AC runs.
