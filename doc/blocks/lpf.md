# lpf

The loop filter is the series zero R with C1 and the ripple capacitor C2, both returned to vreg rather than to
ground. Ripple on vreg then moves vctrl with it, so the ring's tuning PMOS keeps its gate-source voltage. The
preset switch pulls vctrl to 0.46 vreg during start-up from a divider of vreg, which follows vreg without a
filter (design-review finding R1).

| Port | Direction | Description |
|---|---|---|
| vctrl | inout | control voltage of the ring, output of both pumps |
| vreg | input | regulated ring supply, return of C1 and C2 |
| vss | supply | ground |
| preset | input | vdd-level, high during start-up |

## Sizes

| Element | Value | Reason |
|---|---|---|
| R1 | rppd 1u x 46.4u, 12 kohm | zero at 330 kHz with C1, sets the sub-sampling loop gain |
| C1 | four cap_cmim 82u x 82u, 40 pF | integrating capacitor |
| C2 | cap_cmim 31u x 31u, 1.5 pF | ripple pole near 4 MHz above the zero |
| preset divider | rppd 16 kohm over 13.8 kohm | 0.46 vreg, 7.4 kohm Thevenin |
| divider switches | PMOS 8u, NMOS 4u | about 150 ohm each, so the ratio is set by the resistors |
| vctrl switch | NMOS 2u, PMOS 4u | transmission gate, kept small for leakage |

The block has no vdd pin, so its preset inverter runs from vreg. Both ends of the divider are switched, and it
draws current only while preset is high.

## Results

Schematic, `make bench BLOCK=lpf CORNER=<corner>`. The impedance figures come from an AC run from vctrl to vreg.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset_ratio | 0.4618 | 0.4616 | 0.4625 |
| preset_ua | 38.9 | 32.8 | 45.8 |
| off_na (divider current with preset low) | 0.17 | 1.68 | 0.09 |
| c_total_pf | 41.8 | 46.0 | 37.6 |
| c2_pf | 1.45 | 1.60 | 1.31 |
| r_kohm | 12.0 | 13.4 | 10.7 |

The passive corners move R by +12% and -11% and C by +10% and -10%, so the loop gain and zero move with them.
The model takes these figures from the bench at each corner.

## Crossings

`make crossings BLOCK=lpf` (benches/crossings.toml), schematic. ss_cold has the bcs passives, ff_hot the wcs
ones, so the passives run against the transistors.

| Figure | ss_cold | ff_hot |
|---|---|---|
| preset_ratio | 0.4611 | 0.4629 |
| preset_ua | 41.3 | 33.0 |
| off_na | 0.004 | 39.2 |
| c_total_pf | 37.6 | 46.0 |
| r_kohm | 10.7 | 13.4 |

preset_level holds at both. The preset switch leaks 39 nA at ff_hot with preset low, which the sub-sampling
pump must supply at lock. With gm 10 uS, a duty of 1/8 and Kpd 1.2 V/rad that needs a held difference of
31 mV, a static phase offset of about 1.5 degrees.

## Rescaled for the ring's wide band windows

The ring's Kvco rose to -0.9 to -2.2 GHz/V with its wide band windows, so the filter went to R = 3 kohm,
C1 = 160 pF (four 40 pF plates) and C2 = 6 pF. The zero stays near 330 kHz and the ripple pole where it was,
and the helper's loop keeps its crossover near 1.5 MHz at 20 uA. The preset divider's resistors are a quarter
of their first values (4 kohm and 3.45 kohm, about 2 kohm Thevenin with the switches) so that the preset
still settles the larger C1 within the reset. Figures from the whole signoff run (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| preset_ratio | 0.4597 | 0.4588 | 0.4608 |
| preset_ua | 153.5 | 129.5 | 181.2 |
| off_na | 0.12 | 5.70 | 0.16 |
| c_total_pf | 167.3 | 184.0 | 150.6 |
| c2_pf | 5.98 | 6.58 | 5.39 |
| r_kohm | 3.05 | 3.41 | 2.73 |

The crossings table above is the first cut's.
