# vco_ring attempts

Figures are from the schematic with estimated wire loads. The early attempts were hand runs of the
vco bench's deck on a few bands at tt, with vreg from a source at 1.2 V and 20 cycles a point. The
same points can be run with `python3 benches/vco.py --corner tt --point BAND:VCTRL` (add `--temp` and
`--vreg` for the drift runs). The slope ratio is the steepest over the flattest of the four 125 mV
segments of vctrl 0.30 to 0.80 V, and the range is f(0.30) over f(0.80) in one band.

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

| Step (tt) | Band near 450 MHz, range | Band near 600 MHz, range | Crossing at 600 MHz |
|---|---|---|---|
| first cut | 1.07 (band 3 of a trial) | 1.13 | 0.15 V |
| converter | 1.58 (band 4) | 1.73 (band 10) | 0.24 V |
| smaller fixed units and inputs | 1.63 (band 3) | 1.76 (band 6) | 0.22 V |
| smaller cross-coupled PMOS, larger base resistor | 1.82 (band 4) | 1.97 (band 8) | 0.22 V |

Smaller NMOS inputs raised the crossing from 0.13 to about 0.2 of vreg and raised the frequency, and
a larger cross-coupled PMOS lowered the crossing. The band for 450 MHz still tuned only about +20%
up from its worst lock point, because a band step there was 8%, against the 31% that the ring's
drift needed at that point.

## Attempt 3: every finger tuned

We removed the fixed fingers, so each band's pull-up is the base and its tuned fingers, and took
the tuned unit to 2.6u. The band step at mid-window is now about 30 MHz (6.7% at 450 MHz and 5% at
600 MHz). At tt, band 5 (450 MHz at mid-window) tunes 604 to 265 MHz and band 10 848 to 313 MHz,
each within 1.01 times of a straight line over the three points.

The fixed fingers carried most of the ring's temperature drift. At vreg 1.2 V and vctrl 0.55 V,
band 5 at tt process runs 481.6 MHz at -40 C, 434.8 MHz at 27 C and 385.5 MHz at 125 C, a ratio of
1.249 over the range (0.134% per degree), against 1.314 with attempt 2 and 1.382 in the first cut.
