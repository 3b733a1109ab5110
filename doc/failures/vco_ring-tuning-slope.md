# vco_ring: the tuning slope fell to a fifth across the window

## What failed

With the vco bench's window at five points (vctrl 0.30, 0.425, 0.55, 0.675 and 0.80 V), band 10 of
the first cut at tt tuned at -238, -177, -114 and -52 MHz/V over the four segments, a ratio of 4.6
against the 1.5 that the plan allows (schematic, vreg 1.2 V from a source, hand run of the bench's
deck).

## Cause

The tuned fingers took vctrl on their gates, so their source-gate voltage ran from 0.9 V down to
0.4 V across the window. At the top of the window that is near the PMOS threshold (an
sg13_lv_pmos of l = 0.5u carries 1.1 uA/um at 0.4 V against 100 uA/um at 0.9 V), and the slope
follows the device's transconductance, which falls toward zero there.

## Fix

- vctrl now drives a small voltage-to-current converter inside the ring (vco_ring_tuning). A
  degenerated PMOS branch falls with vctrl, a degenerated NMOS branch rises with it, and a
  resistor gives a standing current. The NMOS branch takes over where the PMOS branch fades,
  so the sum is linear in vctrl. The ring's worst band now reads 1.28 to 1.38 at tt, ss and ff, but
  1.68 in band 0 at the slow and cold crossing, where the converter's NMOS branch turns on late.
- The diode that carries that current sets vtune, and every tuned finger is a mirror of it.
- The slope is now held by the tuning_linear row (vco.tuning_slope_ratio, at most 1.5).
