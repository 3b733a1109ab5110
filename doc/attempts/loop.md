# Loop gain attempts

The loop's gain is Kpd gm R |Kvco| / N (the pump's duty is 1/N), and the plan's figure is 1.2 V/rad x 10 uS x
12 kohm x 100 MHz/V. The rows bandwidth_min, bandwidth_max and phase_margin judge it in the model bench at
N = 6, 7 and 8, with Kvco at both ends of the window. Every figure below is from the model bench
(`signoff sim signoff/bauquad.toml model --corner <corner>`) on schematic measurements, unless a lock run is
named.

## Attempt 1: the first cut

Ring with Kvco -115 to -199 MHz/V, filter 12 kohm, 40 pF and 1.5 pF, helper 40 uA, NMOS transconductor at
10 uS. The transconductor gave 10.8 uS at tt but 1.15 uS at ff, at the held samples' 0.16 V common mode.

| | tt | ss | ff |
|---|---|---|---|
| bandwidth (MHz) | 3.37 to 11.15 | 1.81 to 9.73 | 0.76 to 0.90 |
| phase margin (degrees) | from 39.5 | from 38.9 | from 47.4 |

The spread came from Kvco changing 2 to 5 times across the window and from the transconductor's common mode
(doc/failures/loop-gain-spread.md).

## Attempt 2: wide windows, filter and helper rescaled, degeneration 580 um

The ring was made linear and its windows wide enough for drift after lock, which raised Kvco to -0.86 to
-2.15 GHz/V (doc/attempts/vco_ring.md). The filter went to 3 kohm, 160 pF and 6 pF (the zero stays near
330 kHz), the helper pump to 20 uA, and the PMOS transconductor's degeneration from 165 to 580 um for a DC gm
of 3.5 uS.

| | tt | ff |
|---|---|---|
| gm the loop sees (uS) | 7.94 | 7.94 |
| loop gain over the plan's, low and high end | 1.5 to 3.9 | 1.4 to 4.8 |
| bandwidth (MHz) | 5.78 to 12.68 | 5.68 to 15.33 |
| phase margin (degrees) | 32.1 to 57.0 | 29.4 to 59.3 |

The gm that the loop sees did not follow the degeneration. The equalizer steps the pair's input every cycle
just before pul, and the capacitance at the pair's sources passes charge around a long resistor
(doc/model.md). The lock bench at tt read locked = 0 with this setting: the step was corrected to 1.23
degrees and the error still moved 0.33 degrees over the last 16 cycles (doc/failures/loop-overgain.md).

## Attempt 3: the output mirrors set gm

The degeneration went back to 165 um, and the output mirrors copy an eighth of the fold currents instead of a
half. The sscp bench then reads a DC gm of 2.66 uS and 2.19 uS per pulse at tt, and 2.28 and 2.10 uS at ss.

| | tt |
|---|---|
| gm the loop sees (uS) | 2.48 |
| loop gain over the plan's, low and high end | 0.55 to 1.17 |
| bandwidth (MHz) | 1.54 to 3.78 |
| phase margin (degrees) | 62.4 to 64.2 |

The lock bench at tt (`signoff sim signoff/bauquad.toml lock --corner tt`) locked with the step corrected to
0.07 degrees and 0.02 degrees of move over the last 16 cycles. The low end of the window sits at the row's
1.5 MHz at tt, so the corners where Kvco spreads more across the window (ff, 3.3 times at N = 6) fall under it.
One transconductor setting cannot hold both ends there. The next step is the plan's fallback: count Kvco at
two preset levels after the band search and set the transconductor's current from it.

## Attempt 4: the loop on the extracted ring

The ring is now drawn, and the vco, model and lock benches simulate its extraction (fingers joined, as
doc/blocks/vco_ring_layout.md describes). Extraction costs the ring 11 to 12% of its range, and with the
real next stages on every phase the band for each target moves up. The model bench measured Kvco again there,
in the whole `bash .ci/run` on a clean clone of commit 87c92a4 (model figures, from block runs on the
extracted ring and the schematic of every other block). No value of the loop was changed: the ring's
gain at the lock points stayed within 10% of the schematic's, which moves the loop less than the spread
that the next step must remove.

| | tt | ss | ff |
|---|---|---|---|
| Kpd (V/rad), gm (uS) | 1.260, 2.498 | 0.970, 2.477 | 1.463, 2.626 |
| Kvco at 600 MHz, low and high end of the window (MHz/V) | -883, -1731 | -840, -1187 | -806, -2173 |
| Kvco at 450 MHz, low and high end (MHz/V) | -596, -1722 | -607, -1296 | -576, -2051 |
| bandwidth over N = 6, 7, 8 and both ends (MHz) | 1.410 to 4.427 | 1.207 to 2.677 | 1.525 to 5.984 |
| phase margin (degrees) | 60.8 to 63.8 | 64.0 to 65.5 | 58.6 to 61.6 |

The lock bench in the same run locked at tt (step corrected to 0.118 degrees, 0.109 degrees of move) and at
ff (0.588, 0.186), and not at ss, where the run started 38 degrees from the point it settled at and the
transconductor stayed saturated (held difference -0.34 to -0.39 V) for most of the 1.2 us before the step,
leaving 14.9 degrees of the settling in the verdict's windows. bandwidth_min now misses at tt as well
(N = 6 at the low end) and bandwidth_max at ff (N = 6 at the high end). Kvco still changes 1.4 to 3.6 times
across the window between the bands that give one frequency, so the plan's Kvco calibration after the band
search remains the next step, and the start phase of the closed-loop run needs the same care at ss.

## Attempt 5: the closed loop's start at ss

No value of the loop was changed. The lock bench now places the reference from where the loop settles
rather than from the zero of the held difference, as the note on the ss start phase describes. The pump
balances at +71 to +76 mV of held difference, and the samplers' kicks make the ring drift at the lock
point, so vctrl is shifted by that drift before the run. Every column below is one run of
`python3 benches/lock.py --corner <corner> --workdir build/lock`. A hand run takes every netlist from ip/, so
these runs simulate the schematic ring, which carries no wire loads since the drawing, and not the extracted
ring, with the schematic of every other block, with up to two lock benches and other benches of the project side by side
on the shared machine. The first column ran at commit ca77c13, before the change, and the others at commit
2d3ecc8, whose lock point comes from the sweep's fit and the pump's balance.

| | ss, ca77c13 | ss | tt | ff |
|---|---|---|---|---|
| band, vctrl from the search (V) | 31, 0.5440 | 31, 0.5440 | 21, 0.5446 | 13, 0.5469 |
| pump_balance_mv | | 70.7 | 76.2 | 72.3 |
| vctrl_shift_mv | | -0.766 | -0.226 | -0.245 |
| lock_point_deg | -42.36 | -38.02 | -29.42 | -25.47 |
| phase error over the last 16 cycles (degrees) | -35.07 | -35.09 | -33.98 | -30.90 |
| held difference over the last 16 cycles (mV) | 84.4 | 84.2 | 56.6 | 24.6 |
| phase_start_deg | -41.61 | -22.41 | -14.06 | -12.85 |
| cycle_slips | 0 | 0 | 0 | 0 |
| step_residual_deg | 7.266 | -1.677 | 0.117 | -0.021 |
| move_deg | 0.094 | 0.054 | 0.032 | 0.124 |
| freq_error_ppm | -1.2 | -2.1 | -13.3 | -28.9 |
| helper_lead_mv, helper_lag_mv | -8.07, 9.09 | -7.27, 9.98 | -6.20, 8.45 | -6.82, 8.78 |
| fired | 0 | 0 | 0 | 0 |
| out_duty_pct | 55.25 to 55.34 | 55.25 to 55.34 | 51.41 to 51.44 | 48.49 to 48.53 |
| model_error_pct | 138.4 | 27.8 | 33.9 | 13.4 |
| locked | 0 | 0 | 1 | 1 |
| closed_loop_s, bench_s | 1,003, 1,548 | 991, 1,575 | 1,083, 1,745 | 1,487, 2,248 |

At ss the run now starts 22.4 degrees from where it settles, and its first edge no longer reads 14 degrees
further out than the placement aimed. The loop pulls in within 0.3 us, overshoots to -27 degrees and then
creeps back with a time constant of about 0.5 us, close to R times C1 (480 ns). It was still 1.5 degrees
from its final phase when the reference stepped, so the step residual reads -1.68 degrees and ss does not
lock. That tail is the filter's zero against the low ss bandwidth, not the placement.

At tt and ff the runs started only 13 to 14 degrees out, because the sweep's lock point lay 4.6 to 5.4
degrees ahead of where the loop settled. A hand run of the tt closed-loop deck with the helper off and the
reference held 14 degrees later than placed (12 edges) read a held difference of +54 mV at -34.1 degrees,
the same as the closed loop, where the sweep's fit predicts -3 mV. The held difference at a steady phase
is steeper between the sweep's 32 degree steps than the ring's shape that the fit assumes, and the helper
plays no part in the gap. Commit 79ae0a2 therefore finds the lock point from 12 more edges near the fitted
one, stepped 25 ps every fourth edge, before it places the reference.

The same command at commit 79ae0a2 gave the figures below at tt. At ss the bench put the lock point at
-36.0 degrees (-38.0 from the sweep), against the -35.1 degrees where the runs above settled, but its closed
loop had not finished when this was written, and ff was not run again.

| | tt, 79ae0a2 |
|---|---|
| lock_point_deg (lock_point_fit_deg) | -33.84 (-29.42) |
| phase error over the last 16 cycles (degrees) | -33.98 |
| phase_start_deg | -17.97 |
| cycle_slips | 0 |
| step_residual_deg | 0.086 |
| move_deg | 0.029 |
| freq_error_ppm | -13.4 |
| helper_lead_mv, helper_lag_mv | -6.19, 8.44 |
| fired | 0 |
| model_error_pct | 34.5 |
| locked | 1 |
| closed_loop_s, bench_s | 1,240, 2,198 |

The start now lies within 2 degrees of the planned 20 at tt. The first edge reads -51.9 degrees against the
-53.8 aimed at. The pump's balance measured with the helper off is 14 to 47 mV from the held difference at
which the loops settled (ff shows the most), which at tt's 0.024 V per degree near lock is up to 2 degrees. The ss tail remains for the loop's design.

## Attempt 6: settling for 2.0 us before the step

The closed loop now runs 2.0 us before the reference steps, at every corner, instead of 1.2 us, so the
filter's tail (about 0.5 us) has died out before the step and the run settles as the closed-loop requirement
asks. No value of the loop was changed. `python3 benches/lock.py --corner ss --workdir build/lock` on the
schematic ring of ip/ (a hand run, so not the extracted ring and without wire loads), with the regulator of
commit ab11b89 and the buffers of commit 5faa254, with the vco bench beside it:

| | ss |
|---|---|
| band, vctrl from the search (V) | 31, 0.4742 |
| pump_balance_mv, vctrl_shift_mv | 10.3, -0.991 |
| lock_point_deg (from the sweep) | -38.1 (-40.2) |
| phase_start_deg | -19.63 |
| cycle_slips | 0 |
| step_residual_deg | -0.526 |
| move_deg | 0.033 |
| freq_error_ppm | -4.9 |
| helper_lead_mv, helper_lag_mv | -8.30, 11.64 |
| out_duty_pct | 56.73 to 56.81 |
| model_error_pct | 30.5 |
| locked | 1 |
| closed_loop_s, bench_s | 1,508, 2,388 |

ss now locks. The closed loop costs about 30% more simulated time at every corner, which lengthens the
whole signoff run (pending, ci_time). The outputs' duty at ss rose to 56.8% with the larger buffers
(pending, qbuf_duty_loop).

The whole `bash .ci/run` on a clean clone of commit 3f32e08 ran the lock bench on the extracted ring with the
2.0 us settling:

| | tt | ss | ff |
|---|---|---|---|
| band, vctrl (V) | 31, 0.5365 | 31, 0.4500 | 22, 0.5453 |
| lock_point_deg | -32.23 | | -28.94 |
| phase_start_deg | -19.48 | | -18.87 |
| step_residual_deg | 0.198 | | 0.019 |
| move_deg | 0.098 | | 0.251 |
| out_duty_pct | 52.85 to 52.93 | | 50.67 to 50.75 |
| power_mw, ref_spur_dbc | 4.362, -41.24 | | 4.614, -39.91 |
| locked | 1 | stopped | 0 |
| closed_loop_s, bench_s | 1,579, 2,830 | | 1,704, 3,033 |

tt locks. ff misses by its move over the last 16 cycles (0.251 degrees against 0.25), with the step corrected
to 0.019 degrees. At ss the extracted ring gives 600.00 MHz in band 31 at the search's second probe (0.45 V),
the secant's next step landed on that probe within the search's 0.1 mV cache, and the oscillator gain came
out zero, so the trim stopped on an infinite vctrl. The search now stops the secant when its step falls
within the cache, and the trim refuses a gain that is not negative (tests in tests/test_loop.py). That fix
has not been run on the ss corner yet. The model comparison inside the lock bench stopped at tt and ff on
the transconductor deck's 600 s time-out, with three lock benches and the model bench sharing the cores, so
model_error_pct was not printed. Block decks of the model now have the same 3600 s time-out as transients.

## The whole run on commit abc6cf2

No value of the loop was changed after attempt 6. The whole `bash .ci/run` on a clean clone of commit
abc6cf2 ran the lock bench on the extracted ring at every corner, with the band search's fix and the lock
verdict that also holds the settled phase within 5 degrees of the detector's lock point (doc/lock.md).

| | tt | ss | ff |
|---|---|---|---|
| band, vctrl (V) | 31, 0.5365 | 31, 0.4500 | 22, 0.5453 |
| kvco_mhz_per_v | -1723.3 | -1229.0 | -1663.1 |
| pump_balance_mv, vctrl_shift_mv | 36.6, 0.155 | -8.9, -0.970 | 60.4, -0.140 |
| lock_point_deg (from the sweep) | -32.17 (-30.42) | -39.42 (-41.17) | -29.59 (-24.21) |
| phase_start_deg | -19.43 | -19.95 | -19.63 |
| cycle_slips | 0 | 0 | 0 |
| step_residual_deg | 0.195 | -0.495 | 0.024 |
| move_deg | 0.098 | 0.029 | 0.289 |
| lock_offset_deg | 0.46 | 0.47 | 0.67 |
| freq_error_ppm | -9.2 | -5.5 | -19.9 |
| helper_lead_mv, helper_lag_mv | -6.04, 8.32 | -8.97, 12.23 | -6.31, 8.38 |
| fired | 0 | 0 | 0 |
| out_duty_pct | 52.85 to 52.93 | 56.90 to 57.02 | 50.68 to 50.75 |
| power_mw, ref_spur_dbc | 4.362, -41.24 | 4.317, -40.37 | 4.614, -39.92 |
| model_kpd_v_per_rad, model_gm_us | 1.214, 2.467 | 0.765, 2.512 | 1.452, 3.301 |
| model_error_pct | 17.3 | 30.8 | 13.1 |
| locked | 1 | 1 | 0 |
| closed_loop_s, bench_s | 1,439, 2,693 | 1,383, 2,508 | 1,601, 2,860 |

ss locks on the extracted ring, and every corner settles within 0.7 degrees of the lock point that the run at
a steady phase found. ff corrects the step but keeps a ripple of 0.29 degrees peak to peak with a period of
four to five reference cycles, so it misses its move bound. The ff loop's gain is the highest of the three
(the model's bandwidth reaches 7.0 MHz there), and the samplers' kick acts on the ring as a second detector
that the model does not hold, so the gain calibration and the smaller, balanced hold of design review R16
and R19 are the next steps. model_error_pct now prints at every corner and misses at ss, where the
transistors' step falls faster over the first edges than the model's.
