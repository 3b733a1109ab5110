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


## Attempt 6: longer buffer devices on the extracted ring

The benches now simulate the extracted ring (capacitance only, fingers joined, from `make layout extract`),
and every figure of this attempt is a schematic run of qbuf on that ring. Hand runs were
`python3 benches/quad.py --corner tt --seed N --cells DIR`, with DIR a scratch copy of ip/ in which
vco_ring.spice is the extracted netlist and qbuf.spice holds the variant. They use ngspice's default reltol
(seed 14 with the first cut reads 6.757 degrees by hand, 7.275 in the whole CI run on commit 87c92a4).

Attempt 4's last row was put into ip/qbuf.spice first. It failed qbuf_duty on the qbuf bench
(`signoff sim signoff/bauquad.toml qbuf --corner tt,ss,ff -j 3`): 57.50% to 63.52% at tt, 63.53% to 69.09% at
ss and 54.25% to 58.11% at ff, against 46.21% to 54.26% for the first cut on the same bench. The drivers'
gates load mid four times as heavily while mid still rises through the weak input PMOS (failure note "qbuf
duty with the larger drivers"). The variants below look for sizes that keep both the duty and the mismatch
gain. The duty column is the ss 600 MHz figure, the highest of the bench, from the bench (b) or from a hand
run of signoff's ss deck with the variant's qbuf (s).

| Variant | input stage (NMOS, PMOS, l) | out driver, aux driver (l) | seed 14 phase_error_deg | worst pair's mean | buffer delays (ps) | ss 600 duty (%) |
|---|---|---|---|---|---|---|
| first cut | 1.1u, 0.5u, 0.13u | 2u/4u, 1u/2u (0.13u) | 6.757 | 5.117 | 295.9 to 321.1 | 54.26 (b) |
| attempt 4 | 3.3u, 1.5u, 0.39u | 4u/8u, 2u/4u (0.26u) | 2.707 | 0.636 | 349.2 to 354.0 | 69.09 (b) |
| stronger out NMOS | 3.3u, 1.5u, 0.39u | 8u/8u, 2u/4u (0.26u) | 2.618 | 0.526 | 368.4 to 373.4 | 65.09 (b) |
| wider input PMOS, first-cut aux | 3.3u, 3u, 0.39u | 4u/8u (0.26u), 1u/2u (0.13u) | 4.043 | 2.115 | 340.2 to 350.1 | 51.86 (b) |
| wider input PMOS | 3.3u, 3u, 0.39u | 4u/8u, 2u/4u (0.26u) | 3.786 | 1.898 | 368.4 to 377.3 | not run |
| first-cut aux | 3.3u, 1.5u, 0.39u | 4u/8u (0.26u), 1u/2u (0.13u) | 3.235 | 1.251 | 338.6 to 344.4 | not run |
| first-cut input stage | 1.1u, 0.5u, 0.13u | 4u/8u, 2u/4u (0.26u) | 2.359 | 2.047 | 406.9 to 417.3 | 67.19 (s) |
| first-cut driver widths | 3.3u, 1.5u, 0.39u | 2u/4u, 1u/2u (0.26u) | 3.846 | 1.784 | 328.7 to 337.1 | 59.10 (s) |
| input current 4 times | 4.4u, 2u, 0.13u | 4u/8u, 2u/4u (0.26u) | 5.099 | 3.134 | 280.6 to 295.0 | 49.40 (s) |
| input current 2 times | 4.4u, 2u, 0.26u | 4u/8u, 2u/4u (0.26u) | 4.071 | 2.001 | 306.4 to 315.7 | not run |
| input current 3 times (kept) | 6.6u, 3u, 0.26u | 4u/8u, 2u/4u (0.26u) | 3.405 | 1.877 | 272.8 to 281.5 | 53.42 (b) |
| the same with 8u x 8u coupling and 2u feedback gate | 6.6u, 3u, 0.26u | 4u/8u, 2u/4u (0.26u) | 3.217 | 1.607 | 244.3 to 251.8 | not run |

Of the new variants, only the kept row, the wider input PMOS with the first-cut aux driver and the input stage
at four times the current meet the duty at ss. The kit draws each device's length and width with an absolute
spread (2 nm and 4 nm, mm_ok on) besides the threshold's area term, so a device at 0.13u carries about 1.5% of
current spread from its length alone. This is the likely reason why a longer channel helped more than area
did. The input stage at 0.13u with four times the current was the worst of the variants that met the duty. One
seed ranks the variants only roughly, so attempt 4, the first-cut input stage with the larger drivers and the
kept sizes were run on the next four worst samples of attempt 5.

| Hand runs, phase_error_deg (worst pair's mean) | seed 14 | seed 7 | seed 10 | seed 12 | seed 1 |
|---|---|---|---|---|---|
| first cut, signoff's samples (attempt 5) | 7.006 | 4.610 | 4.605 | 4.333 | 4.040 |
| attempt 4 | 2.707 (0.636) | 1.849 (1.009) | 3.687 (1.322) | 3.166 (0.627) | 2.136 (0.617) |
| first-cut input stage, drivers of attempt 4 | 2.359 (2.047) | 3.102 (2.734) | 5.128 (3.120) | 2.786 (1.407) | 1.157 (0.779) |
| input current 3 times (kept) | 3.405 (1.877) | 2.736 (1.431) | 1.661 (0.653) | 3.295 (1.267) | 1.330 (1.227) |

The kept sizes (input stage NMOS 6.6u and PMOS 3u at 0.26u, out driver 4u and 8u, aux driver 2u and 4u, both
at 0.26u) do slightly better than attempt 4 on the worst of these five seeds (3.405 against 3.687 degrees) and
meet the duty, so they went into ip/qbuf.spice (commit 6442e00). Where a sample's worst cycle stays far above
its worst pair's mean (seed 12, 3.295 against 1.267), the rest is the sampler's kick in the cycle after a
reference edge, as at the corners.

On the bench, with the netlist of commit 6442e00:

| Run | tt | ss | ff | Row |
|---|---|---|---|---|
| qbuf bench, duty_pct over both bands and four phases | 48.93 to 51.06 | 51.66 to 53.42 | 47.46 to 49.04 | qbuf_duty (45 to 55), met |
| qbuf bench, power_mw 600 MHz (450 MHz) | 0.515 (0.416) | 0.397 (0.341) | 0.670 (0.558) | |
| quad, phase_error_deg 600 MHz (worst pair's mean) | 1.948 (0.196) | 1.506 (0.291) | 1.338 (0.284) | quad_error_corners (2.5), met |
| quad, phase_error_450_deg (worst pair's mean) | 1.604 (0.251) | 1.655 (0.205) | 0.843 (0.357) | |
| quad, 600 MHz band and vctrl (V) | 28, 0.5483 | 31, 0.4890 | 18, 0.5436 | |

The commands were `signoff sim signoff/bauquad.toml qbuf --corner tt,ss,ff -j 3` (3 min 19 s of wall time) and
`signoff sim signoff/bauquad.toml quad --corner tt,ss,ff --samples 0 -j 3` (4 min 59 s). The corners now read
1.338 to 1.948 degrees, where the whole CI run on commit 87c92a4 had 1.562 to 2.618 with the first cut on the
extracted ring, so quad_error_corners is met at ss as well. The heavier input stages slow the ring, and at ss
the 600 MHz trim needs vctrl at 0.489 V in the top band.

`signoff sim signoff/bauquad.toml quad --corner tt --samples 20 -j 4` (19 min 17 s of wall time, with the
netlist of commit 6442e00) gave:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phase_error_deg | 1.350 | 1.549 | 1.518 | 1.433 | 1.903 | 1.528 | 2.441 | 1.848 | 1.454 | 2.110 | 1.160 | 3.472 | 1.497 | 3.581 | 1.616 | 1.734 | 1.623 | 1.357 | 1.597 | 1.447 |
| worst pair's mean | 1.232 | 0.358 | 0.484 | 1.021 | 0.285 | 0.446 | 1.426 | 0.234 | 0.618 | 0.651 | 0.802 | 1.279 | 0.424 | 1.896 | 0.989 | 0.263 | 0.530 | 0.883 | 1.040 | 0.868 |
| buffer delay spread (ps) | 8.5 | 3.5 | 5.7 | 4.7 | 2.9 | 3.5 | 6.1 | 4.4 | 3.8 | 4.7 | 5.9 | 6.2 | 3.3 | 8.8 | 5.2 | 2.1 | 6.1 | 1.1 | 3.7 | 5.4 |

| Twenty samples, tt, 600 MHz | phase_error_deg | worst pair's mean |
|---|---|---|
| worst | 3.581 (sample 14) | 1.896 (sample 14) |
| mean | 1.811 | 0.786 |
| sigma | 0.653 | 0.443 |
| samples over 2.5 | 2 of 20 (12 and 14) | |

signoff printed `row quad_error_mismatch, missed on the schematic: 3.581 deg (at most 2.5) at tt sample 14; 20
values from 1.16 to 3.581, 2 outside`, and met quad_error_corners at tt (1.948 degrees) in the same run. The
worst sample fell from 7.006 to 3.581 degrees and the mean from 2.852 to 1.811, and 18 of the 20 samples now
meet the row. The buffer delay spread is 1.1 to 8.8 ps, where the first cut's was 3.1 to 24.9 ps, and about
2 ps of it is present without mismatch (the qbuf bench's delay_spread_ps). The ring's own spacing stays within
1.13 degrees in every sample. Without mismatch the tt corner already reads 1.948 degrees in its worst cycle, the
one after a sampler edge, so a sample meets 2.5 degrees only while its mismatch adds less than about 0.55
degrees there. Samples 12 and 14 add 1.5 and 1.6.

The other benches driven through the qbufs, with the same netlist:

| Run (wall time) | tt | ss | ff | Row |
|---|---|---|---|---|
| `signoff sim signoff/vco_ring.toml ring --corner ss` (23 s), then `--corner tt,ff -j 2` (30 s), fmax_mhz | 1290.3 | 950.8 | 1680.2 | ring_fmax (at least 600), met |
| `signoff sim signoff/bauquad.toml pulser --corner ss` (56 s), then `--corner tt,ff -j 2` (50 s), pul_ratio | 1.0113 | 1.0178 | 1.0060 | pulser_width (0.95 to 1.05), met |
| the same, margin_ps | 661.55 | 703.95 | 611.37 | pulser_margin (at least 150), met |

The drawn ring's fmax at ss fell from 1013 MHz with the first cut's buffers to 950.8 MHz.

## Attempt 7: which mismatch sets sample 14, scratch

Hand runs of seed 14 with the kept sizes, in which a copy of the quad bench script put `.param` lines after the
kit's sections in the header to set one kind of the kit's mismatch spread to zero for every low-voltage device
(the ring's as well). The regulator's thick-oxide devices and the passives keep their spread. We assume that
a zero spread still takes its number from the generator, because ngspice evaluates the kit's agauss either
way, so that the other kinds keep their draw. That was not checked. ip/ and benches/ are unchanged.

| Seed 14, tt, mismatch set to zero | phase_error_deg | worst pair's mean | buffer delays (ps) |
|---|---|---|---|
| none (attempt 6's kept row) | 3.405 | 1.877 | 272.8, 279.5, 276.5, 281.5 |
| every kind, NMOS and PMOS | 1.855 | 0.202 | 278.5, 279.8, 279.1, 277.8 |
| threshold, NMOS and PMOS | 1.719 | 0.923 | 277.8, 277.7, 281.4, 279.0 |
| threshold, NMOS only | 1.899 | 0.735 | 276.9, 279.9, 282.4, 276.8 |
| threshold, PMOS only | 2.426 | 0.822 | 275.3, 280.1, 277.3, 275.4 |
| length, NMOS and PMOS | 1.615 | 1.426 | 278.1, 276.5, 282.6, 278.5 |
| length, NMOS only | 1.705 | 1.490 | 273.8, 279.1, 282.9, 272.6 |

No single kind of spread sets the figure. With every low-voltage device matched, seed 14 reads 1.855 degrees,
near the nominal tt run's 1.948, and the threshold and length spreads each take part of the rest, from NMOS and
PMOS alike. Two variants aimed at the largest threshold spreads in the rising edge's path were run on seeds 14
and 12, with the ss duty from a hand run of signoff's ss deck.

| Variant of the kept sizes | seed 14 | seed 12 | ss 600 duty (%) | ss top band at 0.55 V (MHz) |
|---|---|---|---|---|
| kept | 3.405 (1.877) | 3.295 (1.267) | 53.42 | 508.9 |
| out driver NMOS 6u / 0.39u | 3.353 (1.876) | 3.286 (1.243) | 52.14 | 510.3 |
| input stage at 0.39u, same current (NMOS 9.9u, PMOS 4.5u) | 3.165 (1.620) | 3.043 (1.232) | 54.08 | 486.0 |

Neither brings either seed near 2.5 degrees on its own. The longer input stage gains about 0.25 degrees for
twice the gate area on each ring phase, 0.7% of duty margin and another 23 MHz of the ring's top at ss. With
attempt 6's sizes, what is left in samples 12 and 14 is about 1.3 to 1.9 degrees of steady buffer mismatch on
top of the 1.9 degrees that the sampler's kick gives in the worst cycle without mismatch.

## Attempt 8: larger coupling with the longer input stage

Two changes that each gained about 0.2 degrees on seed 14 in attempt 6 and 7 (the coupling capacitor at 8u x 8u
with the feedback gate at 2u, and the input stage at 0.39u with the kept current) were tried together in a hand
run, where they gained much more than their sum: seed 14 read 2.557 degrees (worst pair's mean 1.401) and seed
12 2.679 (1.172), against 3.405 and 3.295 with attempt 6's sizes. The input stage is NMOS 9.9u and PMOS 4.5u at
0.39u, 27 times the first cut's gate area at three times its current, and the coupling capacitor is cap_cmim 8u x
8u (97 fF, from an AC run of the kit's model), about twice the input stage's gate, so that the gate keeps the
same share of the ring's swing as with attempt 6 (0.66 of it at 600 MHz in a small-signal run at the operating
point). The feedback gate is 0.15u / 2u, half the first cut's length, so that the self-bias settles about as
fast with about 150 fF on the gate. The drivers keep attempt 6's sizes. This is commit 5faa254.

| Run (wall time), netlist of commit 5faa254 | tt | ss | ff | Row |
|---|---|---|---|---|
| `signoff sim signoff/bauquad.toml qbuf --corner tt,ss,ff -j 3` (5 min 7 s), duty_pct | 50.25 to 52.47 | 53.05 to 54.20 | 48.97 to 50.62 | qbuf_duty (45 to 55), met |
| the same, power_mw 600 MHz (450 MHz) | 0.553 (0.452) | 0.397 (0.364) | 0.750 (0.641) | |
| `signoff sim signoff/bauquad.toml quad --corner tt,ss,ff --samples 0 -j 3` (5 min 52 s), phase_error_deg 600 MHz (worst pair's mean) | 1.233 (0.218) | 1.316 (0.257) | 0.729 (0.300) | quad_error_corners (2.5), met |
| the same, phase_error_450_deg (worst pair's mean) | 1.116 (0.273) | 1.271 (0.201) | 0.710 (0.319) | |
| the same, 600 MHz band and vctrl (V) | 31, 0.5363 | 31, 0.4525 | 22, 0.5457 | |
| `signoff sim signoff/vco_ring.toml ring --corner ss` (21 s), fmax_mhz | not run | 878.2 | not run | ring_fmax (at least 600), met |
| `signoff sim signoff/bauquad.toml pulser --corner ss` (52 s), pul_ratio and margin_ps | not run | 1.0177, 712.73 | not run | pulser_width and pulser_margin, met |

`signoff sim signoff/bauquad.toml quad --corner tt --samples 20 -j 4` (20 min 4 s, same netlist) gave:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phase_error_deg | 1.321 | 1.052 | 1.106 | 1.422 | 1.784 | 1.436 | 2.152 | 1.351 | 1.367 | 1.688 | 1.066 | 3.102 | 1.790 | 2.971 | 1.208 | 1.180 | 1.575 | 1.096 | 1.549 | 1.266 |
| worst pair's mean | 0.704 | 0.560 | 0.570 | 1.097 | 0.459 | 0.574 | 1.161 | 0.425 | 0.303 | 0.271 | 0.698 | 1.169 | 0.386 | 1.407 | 0.705 | 0.379 | 0.401 | 0.883 | 1.036 | 0.573 |
| buffer delay spread (ps) | 6.4 | 3.5 | 5.0 | 4.2 | 3.6 | 2.3 | 4.4 | 3.1 | 2.6 | 3.9 | 4.8 | 5.7 | 2.3 | 7.0 | 4.1 | 2.1 | 4.7 | 1.1 | 2.9 | 4.1 |

| Twenty samples, tt, 600 MHz | attempt 8 | attempt 6 | first cut (attempt 5) |
|---|---|---|---|
| worst phase_error_deg | 3.102 (sample 12) | 3.581 (sample 14) | 7.006 (sample 14) |
| mean | 1.574 | 1.811 | 2.852 |
| sigma | 0.575 | 0.653 | 1.428 |
| samples over 2.5 | 2 of 20 (12 and 14) | 2 of 20 (12 and 14) | 10 of 20 |
| worst pair's mean, worst and mean | 1.407, 0.688 | 1.896, 0.786 | 5.280 (attempt 3), 2.237 |
| buffer delay spread (ps) | 1.1 to 7.0 | 1.1 to 8.8 | 3.1 to 24.9 |

signoff printed `row quad_error_mismatch, missed on the schematic: 3.102 deg (at most 2.5) at tt sample 12; 20 values
from 1.052 to 3.102, 2 outside`, and met quad_error_corners at tt (1.233 degrees) in the same run. The ring's own spacing stays within 1.15 degrees in every sample. Signoff's
samples 12 and 14 read 3.102 and 2.971 degrees, 0.42 degrees above the hand runs of the same seeds, whose
reltol is looser. Sample 12's worst pair's mean is 1.169 degrees and its worst cycle 3.102, so the cycle after a sampler edge
adds about 1.9 degrees there, more than in the nominal tt run (1.233 degrees in all). quad_error_mismatch stays
missed by 0.6 degrees.


The heavier input stages slow the ring. The 600 MHz trim now needs the top band at tt as well (band 31 at
0.536 V, against band 28 with attempt 6's sizes) and vctrl at 0.4525 V in band 31 at ss, and the drawn ring's
fmax at ss fell to 878.2 MHz. The vco bench (vco_fmin, vco_fmax, band overlap) has not been run with these
sizes. The worst cycle without mismatch fell from 1.948 to 1.233 degrees at tt. We keep these sizes in
ip/qbuf.spice because they lower every figure of the quad bench and keep qbuf_duty met, though with 0.80% of
margin at ss instead of 1.58%.

## Attempt 9: the ring on its regulator, and the bench's run time

The vreg source gave way to bias and ldo from vdda (python/bauquad/regulator.py's supply()), started at
their operating point for the ring's current, and the bench was cut for CI time. Hand runs used signoff's
own header and netlist from `signoff sim signoff/bauquad.toml quad --corner tt --samples 0 -j 1` at 5e32513,
with the kit's mismatch sections and `.option seed=N` for a sample, as signoff writes them (seed 12 by hand
read 3.101 degrees at 5e32513, signoff's sample 12 3.102). Every figure is from the extracted ring.

What went where at 5e32513, tt corner run: 14 trials of 12 to 21 s and 2 main runs of 38 to 41 s, so the
band search and trim took 70% of the run. A sample took 7 trials and 1 main run.

| Change | What it did |
|---|---|
| bias and ldo in every deck, first, with .ic from their operating point and no uic | each ngspice iteration costs 37% more (17.8 s against 12.5 s for one trial deck alone), same iterations |
| band search walks from band 31 (600 MHz) and 19 (450 MHz) along the slope over codes | 1 to 2 trials at tt where successive approximation took 5 |
| first trim step from -2.4 (600 MHz) or -2.9 (450 MHz) times the frequency per volt | 1 trim trial at tt where the fixed -2 GHz/V took 2 |
| no reference edge before 16 ns | the first placement at 600 MHz missed by -28.5 and -29.0 degrees with edges from 3 ns on the new start, -9.3 and -12.3 without |
| window from 50 ns instead of 60 ns | main run 81.7 ns instead of 91.7 ns |
| first placement 10 degrees earlier at 600 MHz | see below |
| `.option reltol=1e-3` in the trials only | not taken, below |

The window's start was judged on the records of finished main runs at 60 ns, read again from earlier
starts. From 50 ns the worst cycle moved by at most 0.006 degrees against 60 ns in five records (tt 600 MHz
0.642 and 0.642, sample 12 2.097 and 2.095, tt 450 MHz 1.322 and 1.316, and two more at 1.569 and 2.833),
while from 45 ns the 450 MHz figure fell to 0.646 and from 40 ns sample 12's to 2.077. With uic the
buffers needed longer (seed 12 at 5e32513 read 2.675 from 40 ns and 3.101 from 50 ns).

Trials at reltol 1e-3 were compared with trials at 1e-4, main runs at 1e-4 in both, window from 60 ns. The
trials' frequencies moved by under 0.05%, but the first placement moved by 8 degrees (tt, -17.2 against
-9.1) and the final placement with it, and the worst cycle depends on the placement by about 0.05 degrees
a degree: tt read 0.862 against 0.642 and sample 12 2.069 against 2.097. Both move by more than 0.025
degrees, so every run of the bench stays at signoff's 1e-4.

With the 10-degree lead the first main run at 600 MHz held at every corner and in both samples, and
`signoff sim signoff/bauquad.toml quad --corner tt,ss,ff --samples 0 -j 2` at 4660284 read 0.949, 1.258
and 1.311 degrees (bench_cpu_s 253.8, 364.5 and 390.2), samples 12 and 14 by hand 2.017 and 1.190 degrees
(87.2 and 91.2 s). Side by side on the same machine load, tt took 350.9 s of CPU at 5e32513 and 318.3 s
before the lead, and sample 14 132.8 s at 5e32513. ss at 450 MHz still needs five main runs, because its
main runs read 0.8% below the trial that trimmed them.
