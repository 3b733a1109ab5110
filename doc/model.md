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
| gm_s, sscp_linear_v | the sscp bench's own deck, 600 MHz band only, charge per pul, see below | the sscp bench's gm_us, which is the DC gain |
| filter, preset_ratio | the lpf bench's own deck (C1 is its total capacitance less C2) | |
| helper_a | mean of the helper's sink and source current at vctrl 0.55 V with the dead zone off, two operating points of dzpump fed as in the pfd_dz bench | the pfd_dz bench's ipump_ua |
| ldo.vreg_v | vreg at the operating point of bias, regulator and filter with the ring's current at the 600 MHz point | |
| ldo.vreg_temp_v_per_c, ldo.vreg_vdda_v_per_v | the same operating point at -40 and 125 C, and at vdda 5% low and high | |

Kpd is read from the held difference against the phase error of each reference edge, on a free ring.
The held value is read 3 ns after its edge, while ref is high and the equalizer is open. The reference
period is set from the ring's measured frequency so that each edge moves the sampling phase by a known step.
A coarse sweep of 20 edges about 22 degrees apart crosses a whole ring period and finds the rising zero by
interpolation between the two edges around it. A fine sweep of 14 edges, about 3 degrees an edge, then starts
some 20 degrees before that zero and ends about 12 degrees past it, and Kpd is the slope of a straight
line over the edges within 9 degrees of it. The first two edges of each sweep are dropped, because their
held values carry the sampler's start state. The equalizer shorts vs_p to vs_n while ref is low, so no
held value carries into the next one and the sweeps do not lag.

Two corrections are read on the coarse sweep and taken off the fine sweep:

- The sampler's kicks pull the ring, so each edge moves 5 to 8 degrees more than asked (5.6 at tt, 8.0 at
  ss, 5.0 at ff).
- The edges land 10 to 25 degrees later than asked, which differs from run to run by up to 14 degrees at
  the same corner.

Without the second correction the fine sweep started past the zero at tt and ff and never crossed it. The
pull also changes along the fine sweep, so its steps come out between 2.3 and 4.2 degrees and the fit holds
4 to 8 edges (4 at ff, the fewest the fit allows is 3).

The held difference is far from a sine. At tt it rises by about 1.4 V/rad just below the zero and by about
0.6 V/rad from 5 degrees above it, and it saturates near plus and minus 0.66 V. Kpd therefore depends on
where exactly the loop locks.

### Transconductor gain seen by the loop

The model takes gm as the charge that the transconductor delivers in one reference period for one volt held,
divided by one ring period, because the model's pump pulse lasts one ring period. The sscp bench prints both
gains that matter: gm_us, the DC slope of the copy's staircase, and gm_pulse_us, the charge per pul over the
held difference and pul's width. blocks.transconductor runs that deck for the 600 MHz band and sets
gm_s = gm_pulse_us x pul_ratio. With degeneration 580u the two gains differ by a factor of two:

| Figure (schematic, sscp deck inside the model bench) | tt | ss | ff |
|---|---|---|---|
| gm_us, DC (uS) | 3.528 | failed | 3.926 |
| gm_pulse_us, charge per pul (uS) | 7.019 | failed | 7.610 |
| pul_ratio, pul width over the ring period | 1.131 | failed | 1.044 |
| gm_s used by the model (uS) | 7.939 | failed | 7.942 |
| held common mode in the sscp deck (V) | 0.420 | failed | 0.331 |

The cause is the equalizer together with the degeneration resistor's capacitance. Every reference period
the pair's input steps from zero to the held value when ref rises, and pul opens a quarter ring period later.
Each source follows its gate within a few hundred picoseconds (about Cs / gm of the input device), so the
capacitance Cs from each source to ground takes a charge of about Cs times half the step, and that charge
leaves through the fold and the output mirrors while pul is open. The current through the degeneration
resistor itself is only dV / R. The reverse step when ref falls comes after pul has closed and goes to the
dump. The capacitance comes mostly from the rppd's own model, which puts half of its area and perimeter
capacitance on each end (about 13 fF of area and 15 fF of perimeter per end for 580 um by 0.5 um, reckoned
from the kit model's cax and cpx), together with the pair's and the tails' device capacitance. The extra
charge scales with Cs, while the DC charge scales with 1 / R, so their ratio grows as roughly R Cs, and both
R and the rppd's capacitance grow with the degeneration's length.

We checked the cause by hand with a deck of two transconductors alone, one at 580u and one at 165u, on the
tt models, both driven from one differential source between two 1 kOhm legs at 0.42 V common mode, with
pul from a kit inverter about 0.4 ns after the input edge and 1.88 ns wide, and vctrl on a 0.55 V source. The
charge per 13.33 ns cycle less that of a zero input, over 0.1 V and pul's width, gives:

| Input | 580u (uS) | 165u (uS) |
|---|---|---|
| steady 0.1 V | 4.29 | 11.36 |
| 0.1 V for half of each cycle, stepping 0.4 ns before pul (as the equalizer does) | 6.90 | 6.06 |

At 580u the step gives 1.6 times the steady gain, as the bypass predicts. At 165u the step gives about half
of the steady gain instead. We take this to be the larger current not yet settled through the fold and the output
mirrors when pul closes, which was not checked further. The gain that the loop sees is therefore far less sensitive to the degeneration
than the DC gain (6.9 against 6.1 uS in this deck for a 3.5 times longer resistor). The deck is not part of
the repository, and its input edge is the source's 200 ps rather than the sampler's transfer.

The sscp deck finds its own lock phase and band, and its held common mode (0.420 V at tt, 0.331 V at ff) is
some 45 mV above the one the model bench's Kpd sweep holds (0.375 and 0.289 V). The loop therefore sees
about 7.9 uS at tt and ff, not 3.5 to 3.9 uS. The degeneration is not a clean gain
setting, and a new setting must be judged by gm_pulse_us and pul_ratio, not by gm_us.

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
between interpolated linearly in the band code. The ring tunes steeply and falls with vctrl, so band 31 at
0.80 V runs near 200 MHz and no band reaches 450 MHz there. The high cases therefore lock in band 31 well
inside the window (0.57 to 0.71 V), and the low cases lock between 0.30 and 0.35 V. Each case is printed under
its own name (bandwidth_mhz_n6_low and so on) and once more as bandwidth_mhz and phase_margin_deg, so that
signoff judges all six against the specification's rows. loop_gain_ratio of each case is Kpd gm R |Kvco| over
the plan's 1.2 V/rad x 10 uS x 12 kOhm x 100 MHz/V.

The grid's rows at each corner (MHz at vctrl 0.30, 0.55 and 0.80 V):

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 318.8, 217.5, 116.3 | 248.7, 172.4, 97.8 | 409.4, 281.9, 148.1 |
| 8 | 551.1, 343.5, 134.6 | 432.7, 275.1, 122.4 | 699.2, 441.4, 167.5 |
| 16 | 746.8, 453.8, 155.4 | 588.0, 366.4, 145.5 | 940.7, 578.3, 189.3 |
| 24 | 914.5, 554.7, 176.8 | 717.5, 450.0, 176.0 | 1147.9, 703.3, 211.1 |
| 31 | 1040.0, 637.8, 202.8 | 810.4, 518.3, 203.6 | 1306.0, 804.9, 239.9 |

At 0.30 V the bands span more than 450 to 600 MHz at every corner, so every target has a lock point inside
the window. At 0.80 V no band reaches any target. The slowest points run below 150 MHz, and ring_grid reruns
a point over 60 ns where 30 ns holds too few cycles (band 8 at 0.80 V at tt).

## Supply-induced jitter

The regulator, bias, filter and ring, with the ring's loads, start from the state that loop.settle finds
at the 600 MHz point. vdda carries a 20 mV peak-to-peak 5 MHz sine, vctrl sits on the filter, whose
capacitors return to vreg, and the pumps are out. After 50 ns the ring's cycle-by-cycle frequency is fitted
over two ripple periods with a sine at 5 MHz plus a straight line (measure.frequency_deviation_hz). The peak
deviation df gives a peak-to-peak timing jitter of df / (pi fm f0) for a ring at f0 and ripple at fm, which is
then multiplied by the largest |E| at 5 MHz of the two N = 8 cases. With |E| = 1 the plan's 236 kHz gives
25 ps.

## Results

Model figures from schematic block measurements, made with `signoff sim signoff/bauquad.toml model
--corner tt --out build/mf_tt` (and ss, ff) on the integration branch with the repaired blocks
(degeneration 580u, filter 3 kOhm, 160 pF and 6 pF, helper 20 uA). Each case gives Kvco, the closed-loop
-3 dB bandwidth, the phase margin and the loop gain over the plan's.

| Figure | tt | ss | ff |
|---|---|---|---|
| Kpd (V/rad) | 1.3434 | 1.0321 (a) | 1.4700 |
| lock point (deg) | -35.9 | -39.1 (a) | -31.2 |
| held common mode at Kpd (V) | 0.375 | 0.547 (a) | 0.289 |
| gm_s (uS) | 7.939 | failed | 7.942 |
| transconductor linear to (V) | 0.375 | failed | 0.375 |
| R (kOhm) | 3.050 | 3.409 (a) | 2.731 |
| C1 (pF) | 161.332 | 177.429 (a) | 145.221 |
| C2 (pF) | 5.983 | 6.582 (a) | 5.385 |
| helper (uA) | 22.06 | not run | 23.26 |
| ring, %/C at fixed vreg | -0.1166 | not run | -0.1164 |
| ring from vreg (MHz/V) | -317.6 | not run | -247.0 |
| vreg (V) | 1.1966 | 1.2064 (a) | 1.1933 |

| Case | tt | ss | ff |
|---|---|---|---|
| N = 6, low in the window | -659 MHz/V, 5.88 MHz, 56.7 deg, 1.49 | -638 MHz/V, 4.76 MHz, 57.8 deg, 1.24 (b) | -644 MHz/V, 5.68 MHz, 59.3 deg, 1.43 |
| N = 6, high in the window | -1731 MHz/V, 12.68 MHz, 32.1 deg, 3.91 | -1270 MHz/V, 8.63 MHz, 42.3 deg, 2.46 (b) | -2099 MHz/V, 15.33 MHz, 29.4 deg, 4.65 |
| N = 7, low in the window | -819 MHz/V, 6.26 MHz, 55.5 deg, 1.85 | -762 MHz/V, 4.89 MHz, 57.4 deg, 1.48 (b) | -769 MHz/V, 5.82 MHz, 58.9 deg, 1.70 |
| N = 7, high in the window | -1727 MHz/V, 11.47 MHz, 36.8 deg, 3.90 | -1216 MHz/V, 7.44 MHz, 47.4 deg, 2.36 (b) | -2123 MHz/V, 14.04 MHz, 34.1 deg, 4.70 |
| N = 8, low in the window | -864 MHz/V, 5.78 MHz, 57.0 deg, 1.95 | -856 MHz/V, 4.80 MHz, 57.7 deg, 1.66 (b) | -890 MHz/V, 5.91 MHz, 58.7 deg, 1.97 |
| N = 8, high in the window | -1692 MHz/V, 10.32 MHz, 41.2 deg, 3.82 | -1153 MHz/V, 6.37 MHz, 51.8 deg, 2.24 (b) | -2151 MHz/V, 12.97 MHz, 37.9 deg, 4.76 |

| Supply jitter and cold start | tt | ss | ff |
|---|---|---|---|
| peak deviation at 5 MHz (kHz) | 33.68 | not run | 29.00 |
| largest abs(E) at 5 MHz, N = 8 | 1.389 | not run | 1.316 |
| supply_jitter_pp_ps | 4.97 | not run | 4.04 |
| lock_time_us (cold start model) | 15.145 | not run | 15.145 |
| measurement time (s) | 598 | not run | 644 |
| bench time with the cold start (s) | 626 | failed after 3 min | 670 |

The model bench fails at ss. The sscp deck inside it stops with "failure: no ring period in band 27",
because at ss its ring runs at 596 MHz in the 12 ns band search and at 504 MHz in the 70 ns pilot that
follows (read from the pilot's waveform in a copy of the deck), so the pilot's crossings do not match the
reference period it set. The ss column therefore holds:

- (a) figures from a hand run of loop.settle, blocks.sampler_sweep and blocks.loop_filter at the
  600 MHz point (band 31 at 0.480 V, 609.2 MHz), on the grid and Kvco that the failed bench run printed
  first.
- (b) estimates from loopmodel.Loop with those figures and gm_s taken as 7.94 uS, the tt and ff value, since
  the ss transconductor was not measured.

The held common mode at ss (0.547 V) lies above the transconductor's 0.1 to 0.5 V input range, so the gm
at ss may well differ from 7.94 uS.

The specification's rows judged on these runs:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth_min | at least 1.5 MHz | 5.78 | 4.76 (b) | 5.68 |
| bandwidth_max | at most 5 MHz | 12.68 | 8.63 (b) | 15.33 |
| phase_margin | at least 50 deg | 32.1 | 42.3 (b) | 29.4 |
| supply_jitter | at most 25 ps | 4.97 | not run | 4.04 |
| lock_time | at most 20 us | 15.1 | not run | 15.1 |

At tt and ff the loop gain is 1.4 to 2.0 times the plan's low in the window and 3.8 to 4.8 times high in
the window, where Kvco is steepest. The ss estimates are 1.2 to 1.7 and 2.2 to 2.5 times. Kpd is 0.86 to
1.23 times the plan's 1.2 V/rad, gm_s is 0.79 of the plan's 10 uS and R is a quarter of the plan's, so the
excess comes from |Kvco|, which is 6.4 to 21.5 times the plan's 100 MHz/V. Every case at tt and ff runs
above the specification's 5 MHz, and the high cases lose their phase margin. Bringing the highest case of
each corner to the plan's gain needs a quarter of the present Kpd gm R at tt and ff and 0.4 of it at ss,
which then leaves the low cases at 0.3 to 0.7 of the plan's. The ratio of |Kvco| between the window's ends
is 1.96 to 2.63 at tt, 1.35 to 1.99 at ss and 2.42 to 3.26 at ff, against the 2.8 that the plan's spread
of 0.6 to 1.7 allows, so at ff at N = 6 no single gain setting puts both ends inside that spread.

The cold start model reports 135 failed assertions of the kind regulator_not_recovered at tt and ff
(model/coldstart.py, not part of this bench's measurements), which signoff does not judge as a row here.

## Negative controls

The controls below were run on the first-cut blocks, with `python3 benches/model.py --corner tt --cells DIR`
on a copy of ip/ with a planted break. They have not been repeated on the repaired blocks.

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

The transconductor's deck runs its own ring for minutes, so the bench runs it beside the ring grid and the
Kvco chords, two ngspice processes at a time. The bench prints its wall time (bench_s) and its CPU time with
that of every run it waited for (bench_cpu_s).

Runs of `/usr/bin/time -v signoff sim signoff/bauquad.toml model --corner C` on a shared 8-core machine
(schematic blocks, extracted ring), CPU time as user plus system:

| Corner | Commit | Wall (s) | CPU (s) | Noise runs (s) |
|---|---|---|---|---|
| tt | 5e32513 | 580 | 702 | not run |
| tt | cf2e6d9 | 547 | 683 | not run |
| ss | 5e32513 | 942 | 1,249 | 385 |
| ss | cf2e6d9 | 587 | 777 | 125 |

The machine's load changed between runs, so CPU times differ by about a tenth for the same work. At tt the
time went to the sscp deck (about 260 s), the 32 ring runs of the grid, the Kvco chords and the 600 MHz
point (about 160 s), the two sampler sweeps (about 100 s), the ripple run (80 s), the two settling steps
(40 s) and the cold start (25 s). At ss the ISF runs added about 190 s each on 5e32513.

What cf2e6d9 changed, and what it moved at tt against 5e32513:

- The ring's own runs leave out the bias, whose outputs drive nothing while vreg is held (a seventh of
  the devices). Every frequency came out the same to the printed digit.
- The sscp deck takes 40 ps steps in its band search, 100 ps in its staircase and 20 ps in its pilot and
  placed runs. gm_s moved from 2.467 to 2.465 uS and the lowest bandwidth from 1.434 to 1.433 MHz.
- The fine sweep stops after 14 edges, about 12 degrees past the lock point. The edges it dropped lay
  outside the fit, and Kpd stayed at 1.214 V/rad.
- The ripple fit starts 50 ns in. ripple_deviation_khz moved from 39.02 to 39.34 and supply_jitter_pp_ps
  from 5.03 to 5.07.
- At ss the ISF runs kick 16 phases three cycles apart (doc/jitter.md). jitter_rms_ps moved from 27.267
  to 27.182.

Two cuts were tried and not taken. At reltol 1e-3 the sscp deck's gm_s rose by 2.1% and the lowest
bandwidth by 0.029 MHz. A ring window ending at 24 or 26 ns instead of 30 ns, read again from the same
runs, moved a bandwidth of the high cases by 0.03 to 0.05 MHz, because the rings still drift by a few
hundred ppm after 8 ns.

## What the model leaves out

- Kpd is the small-signal slope at the lock point. The held difference is strongly nonlinear (see Block
  measurements), so the response to a 5.4 degree step will differ from the linear model's.
- gm_s is the charge per pul at one held difference (about 0.1 V) at the sscp deck's own lock phase. The
  extra charge of the input step depends on the step's size and edge, so gm_s is a small-signal figure.
- The bands between the grid's five bands are interpolated linearly in the band code, so a case's lock
  point is off by a few percent in frequency (607.7 MHz for 600 MHz at ff). Kvco is scaled back to the
  target.
- The helper loop is not part of this linear model. The cold start models it.
