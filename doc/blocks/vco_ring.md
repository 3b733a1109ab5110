# vco_ring

vco_ring is the four-stage feed-forward quadrature ring of "A CMOS Ring Oscillator VCO with Quadrature
Outputs and High-Tuning Range" (Parvizi and Nabavi, Section 2), supplied from vreg. The main path runs
ck0, ck270, ck180, ck90 and back to ck0 through one inverting stage each, so ck90 lags ck0 by a quarter
period. Every stage has:

- a main NMOS driven by the previous node,
- a feed-forward NMOS and one PMOS of the cross-coupled pair, both driven by the node of opposite phase,
- a tuned base pull-up,
- five binary-weighted tuned band fingers.

Every tuned pull-up takes its gate from vtune, the diode node of a small voltage-to-current converter
(vco_ring_tuning). In it a degenerated PMOS branch falls with vctrl, a degenerated NMOS branch rises
with it, and a resistor gives a standing current. The PMOS branch fades as vctrl nears vreg minus its
threshold, and the NMOS branch takes over there with the same slope, so the diode current, and with it
every finger's current, is linear in vctrl across the window. Frequency falls as vctrl rises.

A band's fingers take vtune through a transmission gate when its bit is high and are held at vreg when
it is low. No switch is in series with a finger, and the four stages share the five switch cells, so the
stages stay identical and equally loaded in every band.

| Port | Direction | Description |
|---|---|---|
| vreg, vss | supply | regulated ring supply, designed for 1.164 to 1.236 V, and ground |
| vctrl | input | tuning voltage, window 0.30 to 0.80 V, gates only (no DC current) |
| band4 ... band0 | input | band code at vdd level, a higher code gives a higher frequency |
| ck0, ck90, ck180, ck270 | output | quadrature phases |

## Sizes

Every device of the ring and the converter has l = 0.5u, about four times minimum, for flicker noise and
matching. The switches use l = 0.13u.

| Device | Size | Reason |
|---|---|---|
| main NMOS, per stage | 8u | pulls down against band 31 at vctrl 0.3 V, and no more, to keep the crossing up |
| feed-forward NMOS, per stage | 6u | with the cross-coupled PMOS an inverter from the opposite node |
| cross-coupled PMOS, per stage | 0.8u | small, because its pull-up is untuned and sets the floor of every band |
| base tuned PMOS, per stage | 8u (six units) | gives band 0 a wide window and a small step to band 1 |
| finger unit, per stage | 1.3u | band step about 7% at 450 MHz at ff, each bit is 2^bit units (ng) |
| converter PMOS and NMOS inputs | 16u and 8u | wide, so their 5 kohm rppd resistors set the slope |
| converter base resistor | rppd 11.8 kohm | keeps the diode on at vctrl 0.8 V at every corner |
| converter diode | 4u | the fingers' length, so every finger mirrors it |

The ring is drawn (see the vco_ring layout note), so the schematic no longer holds estimated wire
loads. The 15 fF on each ring node, 20 fF on vtune and 5 fF on each switch's two inner nets were
deleted, because ideal capacitors fail LVS, and the benches of signoff/bauquad.toml simulate the
extracted ring. The wide devices are folded as drawn, which the schematic states with ng (for
example the main NMOS as 4 fingers of 2u and the base pull-up as 5 of 1.6u), so its junction
estimate follows the drawing. The bench loads the ring with its next stages as the top netlist wires
them: the four qbufs with their serializer and aux loads, the sampler on all four phases with ref held
low, and the top's wire estimates (doc/failures/vco_ring-bench-light-load.md). The results below that
predate that change were run with a lighter load, the first cut's qbuf input and an open sampler switch.

## Bench

benches/vco.py is the vco bench. The ring runs on the regulator itself (bias and ldo from vdda, as
regulator.supply() builds them), with no source between vreg and the ring, whose current is sensed in its
ground return. One DC sweep of bias and ldo against a load current from 0 to 5 mA gives the regulator's
operating point for any ring current, and every transient starts with every net of bias and ldo held
at the point for that run's own load, so vreg does not droop or ramp while the ring is measured (see
vco_ring-regulator-settling). The load, the frequency and the ring's mid-level of each point are
predicted from the two bands below, and a point whose ring drew more than 0.1 mA away from its start,
or ran outside the step and length set for it, is run again from what it showed. Every band runs at
vctrl 0.30, 0.425, 0.55, 0.675 and 0.80 V (through 10 kohm, with the lpf cell on vctrl) in one ngspice
run with alterparam and reset between the points. Each point has 50 time steps a cycle and 3 cycles
after 7 ns of settling, from phases started 0.2 V apart about the ring's mean
(vco_ring-bench-settling). The sweep runs at reltol 1e-3, the two swing points are run again at
1e-4, and the figures that need vreg forced (kvreg_mhz_per_v, fmax_vreg_low_mhz, fmin_vreg_high_mhz)
run on a source. The bench prints its own CPU time, with its ngspice runs, as bench_cpu_s. `signoff sim signoff/bauquad.toml vco --corner tt` on commit a675a36 (extracted ring) took 6 min 23 s of
wall time and 383 s of CPU, against 19 min 9 s and 1,138 s for the bench it replaced (commit 5e32513).
The figures come from that table:

| Figure | Definition |
|---|---|
| fmin_mhz, fmax_mhz, overlap_pct | band 0 at 0.80 V, band 31 at 0.30 V, worst overlap of adjacent bands |
| tuning_slope_ratio | steepest over flattest 125 mV segment, worst band |
| kvco_450/525/600_mhz_per_v | slope of the segment that holds the lock point that the search and helper reach (the highest band whose frequency at 0.55 V is at most the target) |
| kvco_*_top, kvco_*_bottom | slope of the first and last segment of that band |
| drift_up_pct, drift_down_pct | worst rise and fall left in a band from any lock point the search can choose for 450 to 600 MHz |
| ring_high, ring_low, ring_cross (_v and _share) | ck0's mean per-cycle maximum and minimum, and its mean level where ck0 and ck180 cross, at 0.55 V in the 450 and 600 MHz bands, in volts and as a share of the run's mean vreg |
| kvreg_mhz_per_v | ±20 mV of vreg on a source about the regulator's level at the 600 MHz lock point, vctrl held against vreg as the filter holds it |
| fmax_vreg_low_mhz, fmin_vreg_high_mhz | band 31 at 0.30 V on vreg 1.164 V and band 0 at 0.80 V on 1.236 V |
| ring_ma | vreg current at the 600 MHz lock point |

The bench writes tuning.csv (band, vctrl, f_mhz), and benches/plot_tuning.py draws it. Single points can
be run by hand with `python3 benches/vco.py --corner tt --point BAND:VCTRL` (and `--vreg`, `--temp`,
`--cells` for a scratch copy of ip/).

## Results

All figures in this section are schematic, from the ring with its estimated wire loads, before it was
drawn (the extracted ring's figures are in the layout note). tt is `signoff sim signoff/bauquad.toml vco --corner tt`, ss and ff are
`python3 benches/vco.py --corner ss` (and ff) by hand, which runs the same deck outside signoff. Every run
used the first-cut regulator, which gives 0.8 vdda, so vreg sits 1.8% below the 1.164 to 1.236 V range at
ss and 2% above it at ff. fmax_vreg_low and fmin_vreg_high show the range at the ends of that range.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| vreg (V) | 1.2017 | 1.1429 | 1.2608 | |
| fmin_mhz | 156.2 | 107.4 | 242.4 | at most 450 |
| fmax_mhz | 1263 | 919.1 | 1670 | at least 600 |
| overlap_pct | 98.8 | 98.9 | 97.7 | at least 15 |
| tuning_slope_ratio (worst band) | 1.279 (31) | 1.291 (0) | 1.377 (31) | at most 1.5 |
| drift_up_pct | 50.4 | 53.2 | 29.6 | at least 25 |
| drift_down_pct | 59.7 | 67.6 | 44.5 | at least 20 |
| bands for 450, 525, 600 MHz | 8, 13, 17 | 20, 28, 31 | 1, 3, 6 | |
| kvco_600_mhz_per_v (top, bottom) | -1502 (-1319, -1475) | -1606 (-1335, -1409) | -1094 (-992, -1206) | |
| kvco_525_mhz_per_v (top, bottom) | -1313 (-1161, -1269) | -1532 (-1313, -1316) | -867 (-793, -949) | |
| kvco_450_mhz_per_v (top, bottom) | -1038 (-935, -992) | -1285 (-1162, -1059) | -707 (-645, -761) | |
| kvreg_mhz_per_v | -224 | -275 | -35.6 | |
| ring_ma at 600 MHz | 1.325 | 1.433 | 1.240 | |
| fmax_vreg_low_mhz (1.164 V) | 1208 | 943.2 | 1507 | |
| fmin_vreg_high_mhz (1.236 V) | 173.6 | 140.3 | 224.7 | |

| Swing at vctrl 0.55 V | tt | ss | ff | Row |
|---|---|---|---|---|
| ring_high_v_450 (share of vreg) | 1.044 (0.868) | 1.062 (0.929) | 0.958 (0.760) | share at least 0.7 |
| ring_low_v_450 | 0.028 (0.023) | 0.063 (0.055) | 0.014 (0.011) | share at most 0.1 |
| ring_cross_v_450 | 0.181 (0.151) | 0.293 (0.257) | 0.124 (0.098) | 0.15 to 0.6 V |
| ring_high_v_600 | 1.098 (0.914) | 1.081 (0.946) | 1.047 (0.831) | share at least 0.7 |
| ring_low_v_600 | 0.046 (0.038) | 0.088 (0.077) | 0.024 (0.019) | share at most 0.1 |
| ring_cross_v_600 | 0.251 (0.209) | 0.375 (0.328) | 0.169 (0.134) | 0.15 to 0.6 V |

Every row is met at every corner except ring_cross_450 at ff. The first cut crossed at 0.13 of vreg in
the 600 MHz band at tt, and smaller NMOS inputs raised that to 0.21. The crossing still sits low because
the NMOS inputs are sized for band 31, and it rises with the band.

A corner takes 6 to 8 minutes on the stock ngspice (tt 7 min 48 s through signoff, ss 6 min 10 s and ff
7 min 33 s by hand, on a shared machine).

The tuning curves at tt are in doc/plots/tuning_tt.png.

## Drift after lock

The band is fixed while locked, so one band's window must cover the ring's drift from any lock point the
search can choose. At a fixed vreg of 1.2 V and vctrl 0.55 V, at tt process, the ring runs:

| Band (tt) | -40 C (MHz) | 27 C (MHz) | 125 C (MHz) | -40 C over 125 C |
|---|---|---|---|---|
| 8 (450 MHz) | 477.30 | 434.95 | 391.20 | 1.220 |
| 17 (600 MHz) | 640.56 | 584.71 | 526.15 | 1.217 |

These are hand runs, `python3 benches/vco.py --corner tt --temp T --point 8:0.55 --point 17:0.55`.
That is 0.12% per degree, against 0.165% in the first cut, because the converter's current hardly moves
with temperature (within 4% at vctrl 0.55 V from -40 to 125 C at tt, in a scratch DC sweep of the
converter alone) and the untuned pull-ups that carried most of the drift are gone.

A band chosen cold must therefore rise by 22% when the chip warms, and a band chosen hot must fall by
18% when it cools. The rows drift_cover_up (at least 25%) and drift_cover_down (at least 20%) hold the
bench's headroom to that, with 3% and 2% to spare. ff binds, because the ring is fastest there and
450 MHz falls in band 1.

The ring's gain from vreg (vctrl held against vreg) is now -36 to -275 MHz/V, so each 10 mV that vreg
moves after lock costs up to 0.5% at 600 MHz. Its sign is negative, so a positive temperature
coefficient on vreg would add to the drift: +0.35 mV/C over 165 C would slow the ring by a further
2.2% at 600 MHz at tt, which nearly uses up the rows' margin. vreg should have no temperature
coefficient, or a small negative one.

## Crossings

The bench ran at both crossings of benches/crossings.toml (`signoff sim benches/crossings.toml vco
--corner ss_cold`, and `ff_hot`), schematic, on the first-cut regulator. That configuration holds no
rows, so the table compares the figures with the rows of signoff/bauquad.toml by hand.

| Figure | ss_cold (ss, -40 C) | ff_hot (ff, 125 C) |
|---|---|---|
| vreg (V) | 1.1409 | 1.2618 |
| fmin_mhz, fmax_mhz | 125.7, 1209 | 205.0, 1176 |
| overlap_pct | 99.4 | 96.0 |
| tuning_slope_ratio (worst band) | 1.675 (0), misses 1.5 | 1.362 (31) |
| drift_up_pct, drift_down_pct | 67.0, 68.4 | 35.9, 43.2 |
| kvco_600_mhz_per_v | -2005 | -1146 |
| kvreg_mhz_per_v | -337 | -211 |
| ring_cross_v_450, ring_cross_v_600 | 0.166, 0.232 | 0.232, 0.324 |
| ring_high_share_450, _600 | 0.922, 0.947 | 0.842, 0.895 |
| ring_low_share_450, _600 | 0.020, 0.032 | 0.038, 0.063 |

Every figure keeps its row at the crossings except the slope ratio at ss_cold. There the converter's
NMOS branch turns on late, and band 0, which the search never keeps at that crossing (450 MHz is band
12), tunes 1.68 times faster in its middle than at its ends. The ss_cold corner also gives the largest
Kvco, -2005 MHz/V at 600 MHz.

The same commands on commit 227f1e1, on the extracted ring with the bandgap regulator and the buffers of
commit 5faa254 as loads (20 min for both crossings side by side), gave the figures below.

| Figure | ss_cold (ss, -40 C) | ff_hot (ff, 125 C) |
|---|---|---|
| vreg (V) | 1.1885 | 1.2115 |
| fmin_mhz, fmax_mhz | 95.1, 994.7 | 118.8, 842.9 |
| fmax at the low end of vreg, fmin at its high end (MHz) | 964.0, 110.9 | 804.1, 126.5 |
| overlap_pct | 98.8 | 97.1 |
| tuning_slope_ratio | 1.468 | 1.279 |
| drift_up_pct, drift_down_pct | 59.8, 68.7 | 40.5, 55.6 |
| kvco_600_mhz_per_v | -1760 | -1246 |
| kvreg_mhz_per_v | -346 | -302 |
| ring_cross_v_450, ring_cross_v_600 | 0.276, 0.367 | 0.374, 0.460 |
| ring_high_share_450, _600 | 0.941, 0.955 | 0.907, 0.920 |
| ring_low_share_450, _600 | 0.037, 0.055 | 0.081, 0.110 |

Every figure keeps its row at both crossings except ring_low_600 at ff_hot, 0.110 of vreg against 0.1, the
same miss as at ss (0.104) with the larger buffers. It is listed in signoff/pending (corner_crossings).

## Negative controls

Each control is a scratch copy of ip/ with one change, run by hand at tt with
`python3 benches/vco.py --corner tt --cells DIR`, and compared with the rows by eye.

| Change | Row figures | Rows that fail |
|---|---|---|
| first-cut ring (tuned fingers on vctrl, fixed fingers, 26u and 16u inputs) | tuning_slope_ratio 5.133, drift_up_pct 2.5, drift_down_pct 3.5, ring_high_share_450 0.680, ring_cross_v_450 0.100 V | tuning_linear, drift_cover_up, drift_cover_down, ring_high_450, ring_cross_450 |
| converter's NMOS branch with its gate on vss | drift_up_pct 10.4, drift_down_pct 16.3, tuning_slope_ratio 1.288 | drift_cover_up, drift_cover_down |
| main NMOS 24u instead of 8u | ring_high_share_450 0.501, ring_high_share_600 0.531 | ring_high_450, ring_high_600 |
| main and feed-forward NMOS 2u and 1.5u | bands 17 to 31 stop at vctrl 0.30 V, the bench exits with a failure and prints no figure | every row of the vco bench |
| base PMOS gate on vss instead of vtune | band 0 does not tune (745.6 MHz at every vctrl), fmin_mhz 745.6, the bench exits with a failure and prints no other figure from the table | vco_fmin and every row built on the table |
| 500 ohm rppd under both NMOS inputs of every stage | bands 19 to 31 stop at vctrl 0.30 V, the bench exits with a failure and prints no figure | every row of the vco bench |

The NMOS branch control shows that the degenerated PMOS branch does most of the linearising and the
NMOS branch most of the widening. No control failed ring_low_450 or ring_low_600 alone. Both breaks that
raise the low level (weaker NMOS inputs, a resistor under them) stop the top bands before the low level
in the 450 and 600 MHz bands passes 0.1 vreg, and the bench then fails as a whole.

## What misses

- Kvco at the 600 MHz lock point is -1094 (ff) to -1606 MHz/V (ss), 11 to 16 times the plan's
  -100 MHz/V, and -707 to -1285 MHz/V at 450 MHz. The windows are set by ff, where 450 MHz falls in
  band 1, and are two to three times wider than the drift needs at tt and ss. The transconductor's gm
  must come down by the same factor. Because the pump's duty is 1/N, the loop gain follows Kvco over
  frequency, which runs from 1.57 per volt (ff, 450 MHz) to 2.92 per volt (ss, 525 MHz), a spread of
  1.86 times against the 2.8 times (0.6 to 1.7) that the plan allows (3.34 per volt at the ss_cold
  crossing, 2.1 times). The planned Kvco calibration is
  the fallback if the model shows more.
- The crossing at 450 MHz is 0.124 V at ff, under the transconductor's 0.15 V design floor
  (ring_cross_450, pending). NMOS inputs weighted with the band would keep the crossing from falling in
  the low bands.
- At ss, 600 MHz falls in band 31 at vctrl 0.52 V and the top of the range is 919 MHz. An extracted ring
  at 0.8 of the schematic still reaches 600 MHz, but one at 0.65 or less does not, and after extraction
  the top band's headroom above 600 MHz is less than the drift needs.
- The converter's noise reaches every stage at once through vtune, so the jitter estimate must include
  it (its devices' .noise at the lock point, times the gain from vtune). A cap_cmim from vtune to vreg
  would filter it at the cost of a pole in the loop.
- tuning_slope_ratio is 1.68 at the slow and cold crossing, in band 0, which is never chosen there.
