# ldo: 5 MHz rejection set by the pass gate's tracking of vdda

## What failed

With 340 pF at vreg and no compensation capacitor, the rejection at 5 MHz was -14 dB (tt, AC, 400 ohm load). With 135 pF from the gate to vdda it was -27 dB, and with 540 pF it was -31 dB.

## Cause

The loop has no gain left at 5 MHz, so the rejection is passive. Two currents reach vreg from vdda: the pass device's output conductance (0.13 to 0.3 mS at 2.5 mA with w=8000u l=1u, Vds = 0.3 V) and gm times the part of the ripple that the gate does not follow. The gate-drain capacitance (1.4 pF) ties the gate to the quiet vreg, so the gate lags vdda by Cgd/Ctot. With gm near 35 mS this term is 0.3 mS at Ctot = 160 pF, larger than the output conductance.

## Fix

The compensation capacitor goes from the gate to vdda and the pass device is wide and 1 um long. Meeting -33 dB would need roughly 500 pF at the gate and 500 pF at vreg. That gate capacitance cannot be slewed within the start-up time by any current the loop can stand (see ldo-gate-slew.md), so we stopped at 135 pF and -28 dB. See the block note for what it means for the supply-jitter row.
