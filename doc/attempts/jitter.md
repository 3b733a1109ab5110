# jitter_rms attempts

Each attempt gives the tuning and loop that the budget saw, the integrated jitter at ss (600 MHz, 10 kHz to
37.5 MHz) and what it showed. Every figure is an estimate from simulated sensitivities (doc/jitter.md).

## Attempt 1: one tuning path through the converter

The ring of commit 67a9a69: vctrl drives the tuning converter (vco_ring_tuning), which sets the current of
every band finger, so the loop sees Kvco of -871 to -1014 MHz/V at ss in band 31. The filter is 3 kohm,
160 pF and 6 pF, and the loop's bandwidth at ss is 1.06 to 1.22 MHz with the measured Kpd (0.765 V/rad)
and gm.

Run: `python3 benches/model.py --corner ss --measure-only --workdir build/model_j --cells
build/cells_extracted`, extracted ring, with the budget of doc/jitter.md.

| Source | ps rms |
|---|---|
| tuning converter | 25.74 |
| ring thermal and flicker | 5.46 and 5.38 |
| filter resistor | 3.27 |
| regulator | 2.28 |
| transconductor and samplers | 0.91 and 0.05 |
| total | 27.17 (row: at most 10) |

The converter's white input noise of 37 nV/rtHz alone, through (Kvco/f)^2 |E|^2, gives most of the total.
No size of this converter closes the row, because at this Kvco even a noiseless converter leaves 8.7 ps,
with the ring at 7.7 ps inside a 1.1 MHz loop. The fix is the split tuning of design review R15 (a fine
input near -200 MHz/V and a slow centering path on the band fingers, filtered below 1 kHz) with the loop
gain calibrated after the band search (R16), so that the bandwidth at ss rises toward the plan's 2.7 MHz and
suppresses more of the ring.
