# quad attempts

Each attempt lists what changed in the bench or the circuit, the figures and what they showed. Bench figures
are schematic runs of `signoff sim signoff/bauquad.toml quad --corner tt,ss,ff --samples 0 -j 3` or
`signoff sim signoff/bauquad.toml quad --corner tt --samples 20 -j 3`. Hand runs are
`python3 benches/quad.py --corner tt [--seed N] [--cells DIR] [--only 600]`, where `--seed N` puts the kit's
mismatch sections and `.option seed=N` in the header as signoff does (seed 1 by hand reads 4.033 degrees,
signoff's sample 1 reads 4.040), and DIR is a scratch copy of ip/ under build/.

## Attempt 1: free 75 MHz reference

The reference ran at 75 MHz with its first edge at 3 ns, at whatever phase the free ring had against it,
and the spacing was read over 16 cycles at 600 MHz and 12 at 450 MHz from 60 ns.

| phase_error (deg) | tt | ss | ff |
|---|---|---|---|
| 600 MHz, worst cycle (mean of the worst pair) | 1.130 (0.175) | 2.222 (0.254) | 1.456 (0.071) |
| 450 MHz | 2.175 (0.149) | 0.840 (0.111) | 0.326 (0.032) |

The pairs' means stay under 0.26 degrees, but single cycles move by up to 2.2 degrees, in the cycles where
the sampler's ref and refb edges fall (at tt, out270 to out0 read -2.28 and -2.56 degrees in the cycles after
a reference edge at 450 MHz, and 0.3 degrees or less elsewhere). How far a kick moves an output depends on
where the reference edge falls in the ring's cycle, and a free reference puts it anywhere, so the figure
measured the bench's start as much as the circuit.

## Attempt 2: reference placed at the lock crossing

The reference runs at exactly N trimmed ring periods, and its first edge moves until the edge at the
pulser's output lands within 10 degrees of the rising crossing of ck0 over ck180, where the loop holds it.

| phase_error (deg) | tt | ss | ff |
|---|---|---|---|
| 600 MHz (worst pair's mean) | 1.024 (0.078) | 1.982 (0.171) | 1.433 (0.088) |
| 450 MHz | 1.808 (0.132) | 1.786 (0.179) | 0.775 (0.048) |

quad_error_corners is met at every corner. The worst cycle is still the one after a sampler edge, and the
steady spacing is within 0.18 degrees without mismatch.

## Attempt 3: twenty mismatch samples

The trials were shortened to one reference period from 16 ns, the first placement came from the last trial,
and a mismatch sample ran 600 MHz only. `signoff sim signoff/bauquad.toml quad --corner tt --samples 20 -j 3`
gave values for 16 of the 20 samples (the other four stopped in the main run,
doc/failures/quad-main-off-target.md), and 2.066 degrees for the nominal tt run.

| Sample | 1 | 2 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 14 | 15 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phase_error_deg | 4.040 | 1.897 | 1.624 | 2.792 | 4.610 | 1.570 | 2.459 | 4.605 | 1.954 | 4.333 | 7.006 | 2.897 | 3.055 | 1.831 | 2.908 | 2.682 |
| worst pair's mean | 3.948 | 1.343 | 1.483 | 2.621 | 4.346 | 0.746 | 1.904 | 3.708 | 1.247 | 2.231 | 5.280 | 2.373 | 2.419 | 0.398 | 2.622 | 2.161 |
| buffer delay spread (ps) | 20.0 | 7.1 | 7.8 | 12.1 | 23.2 | 6.3 | 10.3 | 17.0 | 5.9 | 9.6 | 24.9 | 12.1 | 11.9 | 3.1 | 8.2 | 13.4 |

Mismatch now sets the figure, and it sets it through the buffers. The ring's own spacing, read at the
crossings of opposite phases, stays within 1.08 degrees in every sample, while the four buffers' delays from
their phase's crossing to their rising output spread by 3.1 to 24.9 ps (up to 5.4 degrees at 600 MHz). The
pair errors follow the buffer delays (sample 14: delays 299.5, 310.5, 306.4 and 324.4 ps, pair means +2.18,
-0.89, +3.99 and -5.28 degrees).

Two hand runs of seed 1 (4.033 degrees by hand) removed mismatch from groups of devices with the kit's
mm_ok=0 in scratch copies of ip/. The kit draws no number for a device with mm_ok=0, so only devices
after the group in the deck draw differently. The ring comes first in the deck and keeps its draw in both.

| Seed 1, tt | phase_error_deg | worst pair's mean | buffer delays (ps) |
|---|---|---|---|
| every device drawn | 4.033 | 3.928 | 304.7, 308.6, 320.1, 300.3 |
| no mismatch in sspd, pulser, prescaler and qbuf_dummy | 4.082 | 3.922 | 305.0, 308.4, 320.1, 300.5 |
| no mismatch in those and qbuf | 1.890 | 0.369 | 312.7, 313.4, 313.7, 311.0 |

The aux loads and the sampler add nothing, and without the buffers' mismatch the ring's own mismatch leaves
0.37 degrees of steady error. The remaining 1.9 degrees in the worst cycle are the sampler's kicks, as at the
corners.

## Attempt 4: larger buffer devices, scratch

Scratch copies of ip/qbuf.spice on seed 14, the worst sample of attempt 3 (7.006 degrees by signoff), with
`python3 benches/quad.py --corner tt --seed 14 --cells DIR`. Every change keeps each device's W/L and grows
its area, so every device keeps its normalised draw and only its spread shrinks. ip/qbuf.spice is unchanged.

| qbuf change | phase_error_deg | worst pair's mean | buffer delays (ps) |
|---|---|---|---|
| none (signoff's sample 14) | 7.006 | 5.280 | 299.5 to 324.4 |
| input stage 4 times the area (NMOS 2.2u/0.26u, PMOS 1u/0.26u) | 4.397 | 3.088 | 251.6 to 265.8 |
| input stage 9 times the area (NMOS 3.3u/0.39u, PMOS 1.5u/0.39u) | 4.657 | 2.696 | 253.2 to 265.7 |
| feedback gate 4 times the area (0.3u/8u) | 5.845 | 4.671 | 365.2 to 387.9 |
| both drivers 4 times the area (out 4u/0.26u and 8u/0.26u, aux 2u/0.26u and 4u/0.26u) | 2.720 | 2.494 | 406.6 to 417.7 |
| input stage 9 times and drivers 4 times | 2.185 | 0.985 | 351.7 to 355.9 |

The drivers carry the larger share. mid is driven by the small input stage and loaded by both drivers, so
its edges are slow, and the drivers' threshold spread turns into delay there. The input stage's share is the
ring's slow edge (about 2.4 V/ns at mid-swing at tt) against its threshold spread, which the self-bias only
partly follows. Only the last row meets 2.5 degrees on this seed, with 0.3 degrees to spare, and it adds
about 40 ps of delay and four times the drivers' gate load on mid. It has not been run on the qbuf bench
(duty and power) or on the other samples, so it is not in ip/qbuf.spice.

## Attempt 5: main runs that retrim and place again

The main runs now correct the ring's frequency and the reference's place (doc/failures/quad-main-off-target.md).
`signoff sim signoff/bauquad.toml quad --corner tt,ss,ff --samples 20 -j 3` gave all twenty tt samples, and was
stopped by hand once it went on to draw samples at ss as well, so signoff printed no verdict for the run.
The figures below are read from each sample's command.log. The samples that attempt 3 had measured read the
same to the third decimal, and the four it had lost read 1.816 (3), 1.421 (4), 1.537 (13) and 2.003 (16).

| Twenty samples, tt, 600 MHz | phase_error_deg |
|---|---|
| worst | 7.006 (sample 14, signoff's seed 14) |
| mean | 2.852 |
| sigma | 1.428 |
| samples over 2.5 | 10 of 20 |

quad_error_mismatch is missed. The ring's own spacing stays within 1.08 degrees in every sample and the
buffers' delay spread is 3.1 to 24.9 ps, as in attempt 3. vreg at the regulator's operating point ranges
from 1.1575 to 1.2381 V over the samples, and the search picks bands 23 to 31.

The circuit fix that attempt 4 points to (both qbuf drivers at four times their area and the input stage at
nine times) was not put into ip/qbuf.spice, because its qbuf bench runs at tt, ss and ff and a new twenty-sample
run could not be finished in the time left. The row stays pending with the figure above.

The nominal corners of the same bench, `signoff sim signoff/bauquad.toml quad --corner tt,ss,ff --samples 0 -j 3`:

| phase_error (deg) | tt | ss | ff |
|---|---|---|---|
| 600 MHz (worst pair's mean) | 2.066 (0.137) | 1.513 (0.200) | 1.846 (0.113) |
| 450 MHz | 2.052 (0.163) | 2.165 (0.229) | 0.546 (0.032) |

quad_error_corners is met at every corner, with 0.43 degrees to spare at tt.

