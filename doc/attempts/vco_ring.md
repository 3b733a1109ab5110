# vco_ring attempts

Figures are from the schematic with estimated wire loads. The early attempts were hand runs of the
vco bench's deck on a few bands at tt, with vreg from a source at 1.2 V and 20 cycles a point. The
same points can be run with `python3 benches/vco.py --corner tt --point BAND:VCTRL` (add `--temp` and
`--vreg` for the drift runs). The slope ratio is the steepest over the flattest of the four 125 mV
segments of vctrl 0.30 to 0.80 V, and the range is f(0.30) over f(0.80) in one band. Figures for the
converter alone come from DC sweeps of vco_ring_tuning (vctrl 0.30 to 0.80 V in 125 mV steps) in a
scratch deck that is not kept in the project.

## Attempt 1: linear tuning (tuning_linear, R9)

The first cut put vctrl on the gates of the tuned fingers. We added the tuning converter
(vco_ring_tuning), whose diode voltage vtune drives every tuned finger, and kept the fingers'
fixed to tuned ratio.

| Band (tt) | First cut, slope ratio | First cut, range | Converter, slope ratio | Converter, range |
|---|---|---|---|---|
| 0 | | | 1.18 | 1.15 |
| 10 | 4.6 | 1.13 | 1.15 | 1.63 |
| 31 | | | 1.3 | 1.79 |

The converter alone makes the tuning linear. Its current, checked on its own in a DC sweep, is
linear within 1.08 to 1.19 times at tt, ss 125 C and ff -40 C with vreg 1.164 to 1.236 V, and within
1.39 at ss -40 C. It moves under 3% from -40 to 125 C at tt.

## Attempt 2: wider windows, smaller inputs (drift rows, R13)

We cut the untuned share of the pull-up in steps: the fixed finger unit from 0.5u to 0.15u, the base
fixed device to 0.15u, the cross-coupled PMOS from 3.2u to 1.6u, the main and feed-forward NMOS from
26u and 16u to 12u and 8u, and a larger base resistor in the converter (larger current ratio).

| Step (tt) | Band (f at 0.55 V): range, crossing | Band (f at 0.55 V): range, crossing |
|---|---|---|
| first cut | | 10 (590 MHz): 1.13, 0.154 V |
| converter | 0 (311 MHz): 1.15, 0.075 V | 10 (714 MHz): 1.63, 0.238 V |
| NMOS 14u and 9u, cross-coupled 2.4u, base 3.6u tuned and 0.15u fixed | 4 (489 MHz): 1.58, 0.167 V | 10 (739 MHz): 1.73, 0.276 V |
| fixed unit 0.15u, NMOS 12u and 8u, base 5u tuned | 3 (449 MHz): 1.63, 0.158 V | 6 (571 MHz): 1.76, 0.216 V |
| tuned unit 2.1u, base 4u tuned, cross-coupled 1.6u, base resistor 9.2 kohm | 4 (439 MHz): 1.82, 0.158 V | 8 (586 MHz): 1.97, 0.222 V |

Smaller NMOS inputs raised the crossing and the frequency. A trial with the cross-coupled PMOS at 8u
instead of 3.2u lowered the crossing (0.12 of vreg in band 10). The band for 450 MHz still tuned only
about +20% up from its worst lock point, because a band step there was 8%, against the 31% that the
ring's drift needed at that point.

## Attempt 3: every finger tuned

We removed the fixed fingers, so each band's pull-up is the base and its tuned fingers, and took
the tuned unit to 2.6u. The band step at mid-window is now about 30 MHz (6.7% at 450 MHz and 5% at
600 MHz). At tt, band 5 (450 MHz at mid-window) tunes 604 to 265 MHz and band 10 848 to 313 MHz,
each within 1.01 times of a straight line over the three points.

The fixed fingers carried most of the ring's temperature drift. At vreg 1.2 V and vctrl 0.55 V,
band 5 at tt process runs 481.6 MHz at -40 C, 434.8 MHz at 27 C and 385.5 MHz at 125 C, a ratio of
1.249 over the range (0.134% per degree), against 1.314 with attempt 2 and 1.382 in the first cut.

The whole vco bench on this ring (`signoff sim signoff/bauquad.toml vco --corner tt`, and
`python3 benches/vco.py --corner ss` and `--corner ff` by hand, each on the first-cut regulator at
0.8 vdda) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| vreg (V) | 1.2007 | 1.1418 | 1.2598 |
| fmin_mhz | 212.2 | 144.5 | 311.5 |
| fmax_mhz | 1600 | 1149 | 2114 |
| overlap_pct | 88.6 | 89.4 | 84.3 |
| tuning_slope_ratio | 1.321 | 1.446 | 1.329 |
| drift_up_pct | 29.7 | 47.5 | 8.8 |
| drift_down_pct | 41.0 | 49.6 | 26.5 |
| kvco_600_mhz_per_v | -1110 | -1411 | -740 |
| ring_cross_v_450 | 0.160 | 0.273 | 0.103 |
| ring_cross_v_600 | 0.225 | 0.373 | 0.149 |

It failed at ff. The ring is fastest there, so 450 MHz fell in band 1, where the untuned floor
held most of the pull-up and a band step was 12%. That band tuned only 8.8% up from its worst
lock point (doc/failures/vco_ring-ff-window.md). The ss_cold crossing
(`signoff sim benches/crossings.toml vco --corner ss_cold`) also read a slope ratio of 1.601.

## Attempt 4: a tuned base and a smaller unit (for ff)

We made the base pull-up six tuned units (8u), halved the finger unit to 1.3u, cut the
cross-coupled PMOS to 0.8u and the NMOS inputs to 8u and 6u, removed the base fixed device, and
raised the converter's base resistor to 11.8 kohm, which takes its current ratio over the window
from about 5 to about 9. Hand runs at ff with vreg 1.26 V
(`python3 benches/vco.py --corner ff --vreg 1.26 --point 1:0.3 ...`) then put 450 MHz in band 1
at a step of 7%, with 29.7% up from the worst lock point (band 1 at vctrl 0.30 V, 607.6 MHz,
against band 2 at 0.55 V, 468.5 MHz).

On the way, a unit of 1.1u gave the same coverage at ff but a top of 872 MHz at ss, and a unit of
1.5u with the smaller base resistor left band 0 at 20.9% up at ff.

The whole bench on this ring (the same commands as for attempt 3):

| Figure | tt | ss | ff |
|---|---|---|---|
| vreg (V) | 1.2017 | 1.1429 | 1.2608 |
| fmin_mhz | 156.2 | 107.4 | 242.4 |
| fmax_mhz | 1263 | 919.1 | 1670 |
| overlap_pct | 98.8 | 98.9 | 97.7 |
| tuning_slope_ratio | 1.279 | 1.291 | 1.377 |
| drift_up_pct | 50.4 | 53.2 | 29.6 |
| drift_down_pct | 59.7 | 67.6 | 44.5 |
| kvco_600_mhz_per_v | -1502 | -1606 | -1094 |
| ring_cross_v_450 | 0.181 | 0.293 | 0.124 |
| ring_cross_v_600 | 0.251 | 0.375 | 0.169 |

Every row is met at tt, ss and ff except ring_cross_450 at ff. The windows are much wider than the
drift needs at tt and ss, because ff sets them, and Kvco at 600 MHz is 11 to 16 times the plan's
-100 MHz/V. At fixed vreg the ring now drifts 1.22 times from -40 to 125 C (bands 8 and 17 at tt).

## Attempt 5: the drawn ring (vco_fmax after extraction)

The ring was drawn (layout/vco_ring.py, see the vco_ring layout note), its estimated wire loads were
deleted from the schematic, and its wide devices were folded as drawn (ng in the schematic). No device
was resized. signoff/bauquad.toml gives vco_ring its layout, so the vco bench simulates the extracted
ring, capacitance only (`signoff sim signoff/bauquad.toml vco --corner C -j 2`), on the regulator as it
now is on this branch:

| Figure (extracted) | tt | ss | ff |
|---|---|---|---|
| vreg (V) | 1.1970 | 1.2074 | 1.1933 |
| fmin_mhz | 154.6 | 130.5 | 197.2 |
| fmax_mhz | 1238 | 983.9 | 1524 |
| overlap_pct | 98.4 | 97.5 | 98.7 |
| drift_up_pct, drift_down_pct | 48.2, 58.3 | 49.3, 57.2 | 40.0, 53.2 |
| kvco_600_mhz_per_v | -1477 | -1371 | -1354 |
| ring_cross_v_450 | 0.199 | 0.309 | 0.137 |

The ring alone (benches/ring.sp) runs at 0.885 to 0.897 of the same schematic without wire loads, so
fmax at ss keeps 64% over 600 MHz and the wiring needed no shrinking. ring_cross_450 at ff (0.137 V)
still misses its 0.15 V floor, as it did on the schematic.
