# Loop model

The sub-sampling loop is modelled in the ring's phase, in radians. python/bauquad/loopmodel.py holds the
equations, python/bauquad/blocks.py measures their parameters on the blocks at one corner, and
benches/model.py (the model bench) joins them, writes model_params.json and runs the cold start of the
real-number model on it.

## Equations

The detector holds Kpd volts per radian of ring phase error. The transconductor turns the held value into
gm Kpd amperes for one ring period in every reference period, so its mean current is gm Kpd / N. The filter
(R in series with C1, and C2 across both, every capacitor returned to vreg) and the ring, whose phase
integrates its frequency, close the loop. The sampling and the pulse are taken as half a reference period
of delay (6.67 ns).

```
Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
G(s) = (Kpd gm / N) Z(s) (2 pi |Kvco| / s) exp(-s / (2 fref))
H(s) = G / (1 + G)           reference to output
E(s) = 1 - H = 1 / (1 + G)   ring disturbance to output
```

- bandwidth_mhz is the highest frequency at which |H| falls through 1/sqrt(2), the closed-loop -3 dB point.
- phase_margin_deg is 180 degrees plus the phase of G where |G| = 1.

The step response that the lock bench compares with the transistors is a discrete-time run of the sampled
loop, not of G. Each reference edge samples the phase error, and the pump then delivers gm Kpd times that
error for one ring period, starting a quarter ring period after the edge (pul opens on ck90). Between edges
the filter and the ring move by the exact solution for a constant current: the charge on C1 and C2, the
voltage across R (which relaxes with R C1 C2 / (C1 + C2), about 17 ns) and the ring's excess phase.
`step_response(params, ratio, kvco_hz_per_v, edges, step_s)` returns the change of the phase error, in
degrees, at each reference edge after the reference steps step_s later. The sign is that of
measure.phase_error_deg (positive when the ring leads), so a later reference gives +360 f step_s at the
first edge, 5.4 degrees for 25 ps at 600 MHz, and the loop then pulls it back to zero with the overshoot of
a type-2 loop. tests/test_loopmodel.py checks the first edge against phase_error_deg on a synthetic ring and
reference, and the second edge against a hand calculation of one pulse's charge.

### The plan's budget

With the plan's Kpd 1.2 V/rad, gm 10 uS, N = 8, R 12 kOhm, C1 40 pF, C2 1.5 pF and Kvco -100 MHz/V the model
gives a crossover of 1.74 MHz, a phase margin of 64.3 degrees and a closed-loop -3 dB bandwidth of 2.71 MHz,
with 1.24 dB of peaking and |E| = 1.23 at 5 MHz. The plan's 2.7 MHz is therefore the closed-loop -3 dB
figure. The 4.0 MHz that the first design review gives for the same design is not reproduced by these
equations, and neither the crossover (1.74 MHz) nor any other reading of this loop gives it. At the plan's
gain spread of 0.6 and 1.7 the bandwidth is 1.59 and 4.98 MHz with at least 59 degrees, as the plan states.
The tests check these figures against a hand calculation that writes |G| and its phase out in closed form
and solves |G| = 1 and |H| = 1/sqrt(2) by bisection.

Note that the zero at 330 kHz and the ripple pole near 9 MHz matter. Without C2 and the delay the same gain
would give 2.1 MHz.

## Block measurements

Every figure comes from the corner's own models and netlist ($SIGNOFF_HEADER and $SIGNOFF_NETLIST, through
spice.Bench), on the schematic with estimated wire loads. The ring runs use the top netlist reduced as the
lock runner reduces it (ring, four buffers with their serializer loads, pulser and sampler), with vreg on a
source at the regulator's settled level and vctrl on the filter. Each run starts from the state that
loop.settle finds, because the operating point alone does not converge at -40 C on ss.

| Key | How it is measured | Stands in for |
|---|---|---|
| ring.freq_hz | ring frequency in bands 0, 8, 16, 24 and 31 at vctrl 0.30, 0.55 and 0.80 V, 30 ns runs on the vreg that loop.settle finds in band 16 | the vco bench's 32-band sweep |
| Kvco of each case | chord of 50 mV inward from the lock point nearest each end of the window, scaled to the target frequency | the vco bench's Kvco, which it takes at one point |
| ring_temp_per_c | frequency at -40 and 125 C at the 600 MHz point, vreg held, by `.options temp=` in the deck (the header's .temp is left out, and the log is checked for the temperature) | |
| ring_vreg_hz_per_v | vreg moved by 20 mV each way with vctrl moved with it, as the filter holds it | the vco bench's kvreg |
| kpd_v_per_rad | sampler on the ring at the 600 MHz point, see below | the sspd bench, which drives the sampler with trapezoids |
| gm_s, sscp_linear_v | the sscp bench's own deck with its input common mode set to the held common mode found with Kpd | the sscp bench at 0.6 V |
| filter, preset_ratio | the lpf bench's own deck (C1 is its total capacitance less C2) | |
| helper_a | mean of the helper's sink and source current at vctrl 0.55 V with the dead zone off, two operating points of dzpump fed as in the pfd_dz bench | the pfd_dz bench's ipump_ua |
| ldo.vreg_v | vreg at the operating point of bias, regulator and filter with the ring's current at the 600 MHz point | |
| ldo.vreg_temp_v_per_c, ldo.vreg_vdda_v_per_v | the same operating point at -40 and 125 C, and at vdda 5% low and high | |

Kpd is read from the held difference against the phase error of each reference edge, on a free ring. The
reference period is set from the ring's measured frequency so that each edge moves the sampling phase by a
known step. A coarse sweep of about 25 degrees an edge across a whole ring period finds the rising zero, and
a fine sweep of about 4 degrees an edge through it gives Kpd as the slope of a straight line over the edges
within 9 degrees of the zero. The first two edges of each sweep are dropped, because their held values carry
the sampler's start state. The fine sweep is needed because each held value keeps about a third of the one
before, so a coarse sweep lags and flattens the steep part of the curve (0.84 V/rad coarse against 2.03 V/rad
fine at tt).

The held difference is far from a sine. At tt it rises by about 2 V/rad for some 15 degrees around the zero
and by about 0.5 V/rad beyond it, so Kpd depends on where exactly the loop locks, and a 5.4 degree step
already leaves the steep part.

These keys are not simulated by the model bench:

| Key | Value used | Source |
|---|---|---|
| dead_zone_s | 2.10 / 2.20 ns (tt), 2.65 / 2.75 ns (ss), 1.65 / 1.70 ns (ff), ref leading / div leading | the pfd_dz bench's recorded figures in the dzpump note |
| pfd_reset_s | 527.5 ps (tt), 746.5 ps (ss), 381.0 ps (ff) | the pfd_dz bench's recorded figures in the pfd note |
| ldo.settle_s | 2.0 us | design value, the limit of the regulator's settling row |
| ldo.band_step_mv, ldo.recover_s | 30 mV, 1.0 us | design values, the first design review's estimate for the first cut (finding R12) |

The model bench fails at a corner other than tt, ss and ff, because it has no pfd_dz figures for it.

## Cases

Each ratio (N = 6, 7, 8 for 450, 525 and 600 MHz) is judged at both ends of the tuning window. For each end we
take the band whose lock point for the target lies nearest that end, read from the grid with the bands in
between interpolated linearly in the band code. Because the bands are 2 to 10% apart and the window tunes
about +9% and -4% around 0.55 V, the lock points lie between about 0.33 and 0.76 V, not at 0.30 and 0.80 V.
Where only one band holds the target inside the window (450 and 525 MHz at ff), both cases are the same
lock point, with the chord taken on each side of it. Each case is printed under its own name
(bandwidth_mhz_n6_low and so on) and once more as bandwidth_mhz and phase_margin_deg, so that signoff
judges all six against the specification's rows.

## Supply-induced jitter

The regulator, bias, filter and ring, with the ring's loads, start from the state that loop.settle finds
at the 600 MHz point. vdda carries a 20 mV peak-to-peak 5 MHz sine, vctrl sits on the filter, whose
capacitors return to vreg, and the pumps are out. After 150 ns the ring's cycle-by-cycle frequency is fitted
over two ripple periods with a sine at 5 MHz plus a straight line (measure.frequency_deviation_hz). The peak
deviation df gives a peak-to-peak timing jitter of df / (pi fm f0) for a ring at f0 and ripple at fm, which is
then multiplied by the largest |E| at 5 MHz of the two N = 8 cases. With |E| = 1 the plan's 236 kHz gives
25 ps.

## Results

Model figures on the schematic's block measurements, from `signoff sim signoff/bauquad.toml model --corner
tt` (and `--corner ss`, `--corner ff`), with the bench as it stands in this branch. Each case gives Kvco, the
closed-loop -3 dB bandwidth and the phase margin.

| Figure | tt | ss | ff |
|---|---|---|---|
| Kpd (V/rad) | 2.0335 | 1.6527 | 1.4589 |
| lock point (deg) | -41.0 | -48.3 | -32.6 |
| held common mode (V) | 0.243 | 0.326 | 0.159 |
| gm (uS) | 10.771 | 11.709 | 1.148 |
| transconductor linear to (V) | 0.160 | 0.180 | 0.040 |
| R (kOhm) | 11.991 | 13.445 | 10.700 |
| C1 (pF) | 40.363 | 44.388 | 36.335 |
| C2 (pF) | 1.454 | 1.599 | 1.310 |
| helper (uA) | 43.73 | 42.08 | 46.20 |
| ring, %/C at fixed vreg | -0.1973 | -0.2308 | -0.1707 |
| ring from vreg (MHz/V) | 759.9 | 763.3 | 685.6 |
| vreg (V) | 1.2009 | 1.1409 | 1.2608 |

| Case | tt | ss | ff |
|---|---|---|---|
| N = 6, low in the window | -138 MHz/V, 9.51 MHz, 45.5 deg | -158 MHz/V, 9.73 MHz, 38.9 deg | -141 MHz/V, 0.78 MHz, 47.9 deg |
| N = 6, high in the window | -50 MHz/V, 3.37 MHz, 63.6 deg | -82 MHz/V, 5.74 MHz, 55.0 deg | -155 MHz/V, 0.83 MHz, 49.5 deg |
| N = 7, low in the window | -200 MHz/V, 11.14 MHz, 39.5 deg | -181 MHz/V, 9.60 MHz, 39.5 deg | -160 MHz/V, 0.76 MHz, 47.4 deg |
| N = 7, high in the window | -88 MHz/V, 5.45 MHz, 58.6 deg | -34 MHz/V, 1.81 MHz, 65.7 deg | -167 MHz/V, 0.78 MHz, 48.2 deg |
| N = 8, low in the window | -229 MHz/V, 11.15 MHz, 39.5 deg | -211 MHz/V, 9.72 MHz, 38.9 deg | -230 MHz/V, 0.90 MHz, 51.4 deg |
| N = 8, high in the window | -147 MHz/V, 7.91 MHz, 51.1 deg | -97 MHz/V, 5.09 MHz, 57.3 deg | -195 MHz/V, 0.80 MHz, 48.5 deg |

| Supply jitter | tt | ss | ff |
|---|---|---|---|
| peak deviation at 5 MHz (kHz) | 63.21 | 119.40 | 69.96 |
| largest abs(E) at 5 MHz, N = 8 | 1.358 | 1.415 | 1.059 |
| supply_jitter_pp_ps | 9.08 | 17.99 | 7.74 |
| measurement time (s) | 418 | 388 | 524 |
| bench time with the cold start (s) | 444 | 416 | 551 |

The specification's rows judged on these runs:

| Row | Limit | tt | ss | ff | Worst case |
|---|---|---|---|---|---|
| bandwidth_min | at least 1.5 MHz | 3.37 | 1.81 | 0.76 | ff, N = 7 low in the window |
| bandwidth_max | at most 5 MHz | 11.15 | 9.73 | 0.90 | tt, N = 8 low in the window |
| phase_margin | at least 50 deg | 39.5 | 38.9 | 47.4 | ss, N = 6 low in the window |
| supply_jitter | at most 25 ps | 9.08 | 17.99 | 7.74 | ss (stretch row of 12 ps missed there) |

Only supply_jitter is met at every corner. The loop gain is too high at tt and ss whenever the loop locks
low in the window, where Kvco is steepest and Kpd is about twice the plan's, and far too low at ff, where the
transconductor has almost no gain at the held samples' common mode (doc/failures/loop-gain-spread.md).

The supply-induced jitter is largest at ss because the regulator passes more ripple there (0.34 mV
peak-to-peak on vreg against 0.21 mV at tt) and |E| peaks at 1.42 in the case locked low in the window.
It uses |E| of the measured loop, so it will move when the loop gain is repaired, towards 1.1 to 1.36 for
a gain within the plan's spread.

The model bench runs its cold start through model/coldstart.py, which is built in another part of the
project. Without it the bench prints its own figures and exits non-zero, and signoff then takes no figure
from it at all. The runs above were made with that script present, so that every row could be judged.

## Negative controls

Two hand runs at tt, `python3 benches/model.py --corner tt --cells DIR` on a copy of ip/ with a planted
break, schematic:

| Break in the copy | Figure | Intact (signoff run) | Broken | Row |
|---|---|---|---|---|
| regulator's 60 pF gate capacitor (XCD) returned to vss instead of vdda, and filter R cut to 3 kOhm (rppd l=11.6u) | supply_jitter_pp_ps | 9.08 | 373.2 (vreg ripple 9.22 mV peak-to-peak, 3.07 MHz deviation) | fails |
| the same run | bandwidth_mhz, worst low case | 3.37 (N = 6 high) | 1.22 (N = 6 high) | bandwidth_min fails |
| the same run | phase_margin_deg, worst case | 39.5 | 28.3 | fails (it already fails intact) |
| filter capacitors returned to vss, and the transconductor's degeneration halved (XRS l=82.5u) | supply_jitter_pp_ps | 9.08 | 11.24 (77 kHz deviation) | still passes |
| the same run | gm_us | 10.77 | 10.33 | bandwidth 2.91 MHz worst low case, within the spread between runs |

The second break did not move either figure far. With only 0.2 mV of ripple left on vreg at 5 MHz, the
filter's return changes the deviation by about a fifth, and the transconductor's gain at the held common
mode is not set by its degeneration. The first break shows that both rows fail on a broken circuit.

The same three runs also show how far Kpd repeats: 2.03, 1.87 and 1.92 V/rad at tt for the same sampler
and ring, and gm moves from 8.7 to 10.8 uS between runs whose held common mode differs by 15 mV.

## Run time

The bench runs one ngspice process at a time: 32 short ring runs, two calls of loop.settle (two runs and
two operating points each), the sampler's pilot and two sweeps (about 0.55 us of reduced top netlist),
the ripple run (0.55 us of regulator and ring), the transconductor, filter and helper decks, and four
operating points of the regulator for its drift. With the stock ngspice it
took 418 s at tt, 388 s at ss and 524 s at ff before the cold start (444, 416 and 551 s with it), against
10 minutes a corner. ff is slowest because its ring runs fastest. If the machine is busier than it was
for these runs, ff can come close to the limit. The grid runs (30 ns) and the fine sweep (24 edges) are
then the places to cut.

## What the model leaves out

- The sampler keeps about a third of the previous held value on its output. This is a discrete pole at
  each reference edge that neither G(s) nor the step response includes yet, and it adds phase lag, so the
  margins above are optimistic.
- Kpd is the small-signal slope at the lock point. The held difference is strongly nonlinear (see Block
  measurements), so the response to a 5.4 degree step will differ from the linear model's.
- The bands between the grid's five bands are interpolated linearly in the band code, so a case's lock
  point is off by up to 1.6% in frequency (609 MHz for 600 MHz at ff). Kvco is scaled back to the target.
- The helper loop is not part of this linear model. The cold start models it.
