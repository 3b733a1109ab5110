# Lock bench

The lock bench (benches/lock.py, bench lock in signoff/bauquad.toml) closes the whole loop on transistors at
one corner and judges whether it reaches and holds lock. It runs the top netlist with every block as its
schematic, the reference through 50 ohm with 150 ps edges, and each output loaded by a serializer clock input
(sg13g2_inv_1 with 3 fF) and 20 fF of wire. Under signoff (`make lock` or a whole signoff run) the ring
is the drawn ring's capacitance-only extraction with its fingers joined, and every other block is its
schematic with estimated wire loads. A hand run of `python3 benches/lock.py --corner <corner>` takes every
netlist from ip/, so it simulates the schematic ring. Each set of results below names which of the two it
ran. None comes from the model.

## Steps

The bench starts the loop in the state after handover, at N = 8 and 600 MHz.

- Operating point. The regulator, bias and filter are solved with the ring's mean current as their load, and
  the ring, buffers and samplers run 60 ns on that vreg. Every later run starts from these node voltages.
- Band search. A successive approximation over the five band bits at vctrl 0.55 V, then a secant on vctrl,
  on a deck without the divider, PFD and pumps.
- Block runs for the model. blocks.transconductor and blocks.loop_filter run on a thread of their own
  from the start, and blocks.sampler_sweep runs at the searched band and vctrl beside the trim run. They
  give Kpd, gm and the filter for loopmodel.step_response, with Kvco from the band search. The ring grid,
  the other ratios, the ripple and the noise are left to the model bench.
- Trim. A whole-deck run at the searched vctrl, with the reference from 46 ns, gives the ring's frequency
  and its crossings and divider edges before the first edge. vctrl takes one step along the search's Kvco.
- Reference placement. The samplers' kick drives the ring 7 to 9 degrees an edge near lock from the trim,
  so a probe of five edges at one phase, from 8 degrees before the sampler sweep's lock point, gives the
  vctrl at which the ring holds its phase there. The steady run at that vctrl (12 edges, 25 ps later every
  fourth edge, pump on, helper off) gives the pump's balance, the lock point and the vctrl shift at the
  lock point. Both runs are placed on the trim run's crossings, rescaled to their vctrl. A last frame run
  at the shifted vctrl places the first edge 20 degrees from the lock point with the ring lagging, on the
  crossing whose divider edge gives the smallest PFD skew.
- Closed loop. Both pumps and the dead zone are on from the first edge. The loop runs loop.SETTLE, the
  reference steps 25 ps later (5.4 degrees), and it runs loop.AFTER more (1.0 and 0.7 us at commit
  3a85586, which is too short at ss, see Run time).
- Helper polarity. Two more runs hold the sub-sampling pump off, turn the dead zone off and move the
  reference 3 ns early and 3 ns late, for six reference cycles. vctrl must fall when the reference leads and rise when it lags.

Every run starts with the filter's integrating node (between R and C1 in lpf) at the same voltage as vctrl,
so no current flows in R at the start and the filter's zero leaves no slow tail of its own. The closed loop also starts with no held
difference on the samplers (vs_p and vs_n at the ring's crossing level), and with each dummy sampler at the
ring's level half a reference period before the first sample. In the product the samplers have followed the
reference for microseconds before handover. A stale difference left by the settling run would act on the
first pump pulses, and a stale dummy kicks the ring at the first edge.

## Verdict

lock.locked is 1 when every test below holds.

| Test | Figure | Bound |
|---|---|---|
| The step has been corrected: mean phase error over the last 16 reference cycles against its mean over the 16 cycles before the step | step_residual_deg | within 1 degree |
| The phase error is still over the last 16 cycles (maximum minus minimum) | move_deg | less than 0.25 degrees |
| The loop holds the phase where the sub-sampling detector balances its pump: mean phase error over the last 16 cycles against lock_point_deg | lock_offset_deg | within 5 degrees |
| Mean frequency over the last 16 cycles | freq_error_ppm | within 1000 ppm of 600 MHz |
| fire stays low over the last 32 cycles | fired | 0 |
| The helper pulls the right way with the reference early and late | helper_lead_mv, helper_lag_mv | lead below 0, lag above 0 |

The phase error is read at each rising crossing of ref_in against the nearest rising crossing of
ck0 - ck180, positive when the ring leads. A free ring either keeps the 5.4 degree step, or its frequency
error undoes the step and it then moves more than 0.25 degrees over 16 cycles, so no free ring passes.

A ring that something other than the sub-sampling pump holds in phase passes those tests, and the lock
offset catches it. The samplers' kick on the ring pulls its phase toward a point of its own, so with the
pump held off the ring trimmed for the lock point stays locked to the reference 17 degrees away from it
(negative control below). A helper parked at the dead zone's edge (design review R2) would also settle away
from the detector's lock point. The run at a steady phase finds the lock point within about 1 degree of
where the loops with the pump on settled (0.46 degrees at tt on the extracted ring, 0.9 and 0.14 degrees in
the hand runs of attempt 5 in doc/attempts/loop.md), so 5 degrees leaves room for the placement's error.

The bench also prints the following figures, which no row judges.

| Figure | Meaning |
|---|---|
| phase_start_deg | phase error at the first edge, less the mean over the last 16 cycles |
| lock_offset_deg | mean phase error over the last 16 cycles less lock_point_deg, judged in the verdict above |
| cycle_slips | whole ring cycles gained or lost over the run |
| lock_point_deg | lock point from the run at a steady phase, as a phase error |
| lock_point_sampler_deg | the sampler sweep's rising zero of the held difference, which seeds the placement |
| pump_balance_mv | held difference at which the sub-sampling pump leaves no charge in the filter |
| vctrl_shift_mv | change of vctrl from the trim that holds the ring's phase at the lock point |
| out_duty_pct | duty of out0, out90, out180 and out270 (in this order) over the last 32 reference cycles, judged by row qbuf_duty_loop |
| closed_loop_s, bench_s, bench_cpu_s | wall time of the closed-loop run and of the whole bench, and the bench's CPU time (itself and every ngspice it waited for) |

The run folder also holds phase_error.csv (every reference edge) and step_response.csv. The latter lists each
edge from the step on, with the phase error less its mean over the 16 cycles before the step. It is the
transistor side of model_agreement, which measure.model_error_pct compares with the model's response at the
same edges.

## Reference placement

The loop does not settle where the held difference is zero. The pump's output nodes sit away from vctrl
between pulses and share their charge with it at every pul, so the loop settles where the held difference
cancels that charge. The filter's charge is read 1 ns before each reference edge of the steady run as C1
times nzero plus C2 times vctrl, both against vreg. A line through the charge per period against the held
difference, inside 0.3 V, gives the balance (pump_balance_mv) where it crosses zero. A line through the
held difference against the phase error, from the second edge on, gives the phase error at which the held
difference equals the balance (lock_point_deg). The sampler sweep's rising zero of the held difference,
which seeds both runs, is printed as lock_point_sampler_deg.

The samplers' kicks move the ring's phase at every edge by an amount that depends on where the edge meets
the ring. Each pair of edges at one reference phase gives the drift from one edge to the next, and with the
mean vctrl against vreg between them and Kvco from the band search, the vctrl at which the ring would hold
that phase. A line through these shifts against the phase is read at the seed (probe) and at the lock
point (steady run). vctrl_shift_mv is the sum against the trim.

A run placed on rescaled crossings lands within about 3 degrees of the phase asked for (the probe's first
edge read -49.1 degrees at ss against -46.2 asked).

The first cut placed the reference from the first rising zero of the held difference, read 3 ns after each
edge of a steady 110 ps sweep. At ff that sweep ended before a rising zero, and at tt and ss the runs started
5.5 and 3.8 degrees from the phase they settled at rather than 20. We found these causes in a diagnostic run
at ff (`python3 benches/lock.py --corner ff --workdir build/diag`, the first-cut runner with the divider probe
mended) and the first tt run of the new verdict.

- The read time was not a cause. The held difference read 1, 2, 3 and 6 ns after each edge agreed within
  1 mV.
- At ff the sweep was too short in phase. The search deck ran 3.7% faster than the whole deck at the same
  vctrl, so the trim moved vctrl from 0.497 to 0.376 V and the ring's current rose. The regulator, started
  from its operating point at the old current, sagged from 1.2601 to 1.2519 V over 165 ns and rang back. The
  ring ran 595.6 to 597.7 MHz instead of 600, which cancelled most of the sweep, and the phase moved 190
  degrees in 22 edges instead of 520. The warm start and the second trim remove this.
- The samplers' carry-over made the held difference lag the sweep and look offset. The fit gives 0.46 at ff
  on that run (0.37 to 0.57 at tt over two runs), against the 0.25 to 0.33 estimated in the sspd note.
- The offset of the detector itself is small. The fit gives -29 mV at ff on that sweep and -31 to +2 mV at tt.
- The first edge was placed by the start of the source's ramp, while the phase errors are read at ref_in's
  crossing 75 ps later. That put every start 16 degrees closer to the lock point than meant.
- The first pump pulses acted on the held difference that the settling run had left (0.61 V at tt), which
  pushed the phase 12 degrees away before the loop took over.

## Results on the extracted ring

In the whole `bash .ci/run` on a clean clone of commit abc6cf2 the bench locked at tt and ss and not at ff,
where the step was corrected to 0.024 degrees but a ripple of 0.289 degrees with a period of four to five
reference cycles stayed over the last 16 cycles. Every corner settled within 0.7 degrees of its lock point.
The figures of every step at each corner are in doc/attempts/loop.md (the whole run on commit abc6cf2).

## Results on the repaired blocks

One run of `signoff sim signoff/bauquad.toml lock --corner tt` on the schematic of the repaired blocks (the
ring with wide band windows, the regulator on a bandgap, the self-biased buffers, the equalized sampler, the
PMOS transconductor with its output mirrors at an eighth, the filter at 3 kohm, 160 pF and 6 pF, and the
helper at 20 uA), at commit 326b542 with another lock run beside it. The loop pulls in from 21 degrees,
corrects the step within about 0.3 us and settles without ringing (doc/plots/lock_tt.png, from this run's
phase_error.csv by benches/plot_lock.py).

| Figure | tt |
|---|---|
| band, vctrl at the start (V) | 27, 0.5448 |
| kvco_mhz_per_v at the lock point | -1671.1 |
| sampler delay (ps), carry-over, offset (mV) | 173.7, 0.00, 1.0 |
| lock_point_deg | -37.58 |
| phase_start_deg | -21.40 |
| cycle_slips | 0 |
| step_residual_deg | 0.069 |
| move_deg | 0.024 |
| freq_error_ppm | -11.3 |
| helper_lead_mv, helper_lag_mv | -5.61, 8.19 |
| fired | 0 |
| out_duty_pct | 51.39 to 51.42 |
| ref_spur_dbc | -41.15 |
| power_mw | 3.661 |
| model_error_pct | 27.8 |
| locked | 1 |
| bench_s | 1,562 |

With the transconductor's degeneration at 580 um instead (pulsed gm 7.9 uS, three to four times the loop's
design gain) the same bench read locked = 0 at tt: the step was corrected to 1.23 degrees and the error moved
0.33 degrees over the last 16 cycles (doc/attempts/loop.md, attempt 2).

The model's response to the step (the sampled loop in python/bauquad/loopmodel.py with Kpd 1.287 V/rad and
gm 2.48 uS from the bench's own block measurements and the lock point's Kvco) falls faster over the first
ten edges and then keeps a tail of about -0.6 degrees from the filter's zero, where the transistors' error
settles near zero. The largest gap is 1.5 degrees at the fourth and fifth edges, 27.8% of the 5.4 degree step.

## Results on the first cut

Each column is one run of `signoff sim signoff/bauquad.toml lock --corner <corner>` on the schematic. The
ff and ss runs used copies of the configuration under build/cfg/ so that the three corners could run side by
side in their own folders, sharing three ngspice slots. tt and ff ran at commit afec35e and ss at 08520ae,
which differs only in leaving the ring's tuning nodes to the operating point.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl at the start (V) | 12, 0.4540 | 27, 0.6438 | 4, 0.3681 |
| sampler delay (ps), carry-over, offset (mV) | 196.7, 0.57, -30.8 | 222.7, 0.32, -9.5 | 150.7, 0.38, 20.4 |
| lock_point_deg | -41.26 | -47.63 | -33.41 |
| phase_start_deg | -15.06 | -32.25 | -19.83 |
| cycle_slips | 0 | -4 | 0 |
| step_residual_deg | 0.294 | -107.3 | -15.336 |
| move_deg | 0.114 | 13.448 | 0.644 |
| freq_error_ppm | -14.3 | 295.3 | -22.1 |
| helper_lead_mv, helper_lag_mv | -50.33, 61.64 | -86.71, 128.51 | -39.87, 51.86 |
| fired | 0 | 1 | 0 |
| out_duty_pct (out0, out90, out180, out270) | 23.36, 23.38, 23.40, 23.38 | 30.40, 30.40, 30.41, 30.39 | 16.68, 16.71, 16.71, 16.71 |
| ref_spur_dbc | -44.61 | -47.01 | -43.75 |
| power_mw | 4.082 | 4.205 | 3.975 |
| locked | 1 | 0 | 0 |

At tt the loop pulls in from 15 degrees, corrects the step within about 0.2 us and rings at about 7 MHz
before it settles (doc/plots/lock_tt.png, benches/plot_lock.py on the run's phase_error.csv).

At ff the loop does not settle inside the run. vreg was still recovering from the trim's change of ring
current after the 400 ns warm start and rose 3.7 mV (1.2569 to 1.2606 V) over the first microsecond. The
loop tracked the ring's rising frequency with the held difference at +0.2 to +0.36 V while C1 charged, so
the phase error moved from -58 to -3 degrees and back to -25 degrees by the step. It ended near -38.5
degrees with the held difference at -0.12 V and a ripple of 0.64 degrees over the last 16 cycles. This is the
fast corner's loop gain of design review R9 and a regulator that settles over microseconds. The bench reads
it as unlocked.

At ss the sub-sampling loop does not hold the phase. The error runs through a whole cycle every 0.2 to
0.4 us (four slips in all), fire is high from the operating point and again from 1.5 us, and vreg falls
6 mV (1.1454 to 1.1389 V) by 2 us, which moves the ring by about 3 MHz at ss. The helper then pulls vctrl
down 70 mV and the error is still settling near -33 degrees at the end of the run. phase_start_deg is
measured against that end, so at ss it does not give the distance from a lock point.

The buffer duty misses qbuf_duty_loop at every corner run. It is the first-cut buffer, whose threshold
sits above the ring's mid-swing (design review R10).

## Negative control

Each control runs the closed-loop deck of a lock bench by hand with the sub-sampling pump held off (en_ss
low from the start, which stops pul and so the pump, while the samplers still sample) and everything else
unchanged, and judges it with the bench's own verdict:

```
mkdir -p build/negative
sed 's/^Ven_ss .*/Ven_ss en_ss 0 0/' build/signoff/bauquad.sim.lock/spec/lock/tt/closed_loop/deck.sp > build/negative/deck.sp
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/negative/
(cd build/negative && PDK=ihp-sg13g2 ngspice -b deck.sp > ngspice.log)
python3 benches/lock_verdict.py build/negative --corner tt --lock-point <lock_point_deg of that bench> \
    --settle <the closed loop's settling time>
```

On the extracted ring, the deck is the one of `signoff sim signoff/bauquad.toml lock --corner tt` on commit
227f1e1 (bench 2,030 s, lock_point_deg -32.17), and the control took 1,311 s. The figures in the first two
columns come from the verdict as it stood then, without the lock offset.

| Figure | Pump on | Pump held off | Pump on, with the lock offset | Pump held off, with the lock offset |
|---|---|---|---|---|
| cycle_slips | 0 | 0 | 0 | 0 |
| step_residual_deg | 0.195 | 0.231 | 0.195 | 0.231 |
| move_deg | 0.098 | 0.119 | 0.098 | 0.119 |
| freq_error_ppm | -9.2 | -30.8 | -9.2 | -30.8 |
| fired | 0 | 0 | 0 | 0 |
| lock_offset_deg | | | 0.46 | -16.95 |
| locked (closed loop alone, without the helper runs) | 1 | 1 | 1 | 0 |

With the pump held off, vctrl stays within 0.5347 to 0.5350 V, the helper never fires, and yet the ring
holds its phase near -49 degrees and pulls back there after the 25 ps step. The samplers' kick at every
reference edge depends on where the edge meets the ring, so it acts as a second phase detector that pulls
the ring a little each period (design review R19). The bench trims vctrl for the ring to hold its phase
at the lock point, so that pull is enough to hold it. The verdict without the lock offset passed this run,
and the lock offset was added to it (doc/failures/loop-negative-control-kick.md). With the pump on, the
loop settles at -31.7 to -32.4 degrees, where the detector balances its pump.

The first cut's tt deck, on the schematic, read locked = 0 with the pump held off under the verdict of that
time: the phase wandered (step_residual_deg 113.983, move_deg 3.118, two cycle slips) and the dead zone let
pulses through (fired 1). Its samplers were smaller and had no equalizer.

The negative control has not been run on the shortened loop of commit 3a85586 (1.0 us before the step).
The record above is the last one, on the 3.3 us loop of commit 227f1e1.

## Run time

The CI run of commit 5e32513 (`bash .ci/run` on a clean clone, extracted ring) took 2,432 s (tt), 2,289 s
(ss) and 2,681 s (ff) of wall time for the bench, of which the closed loop (3.3 us) took 1,332, 1,283 and
1,515 s. Its CPU time was not recorded.

The shortened bench of commit 3a85586 ran once at each corner with
`BAUQUAD_NGSPICE_SLOTS=build/slots:3 signoff sim signoff/bauquad.toml lock --corner tt,ss,ff -j 3`, so the ring
is the drawn ring's extraction and every other block its schematic. The three corners shared three
ngspice slots on a machine loaded with 8 to 11 other runs, so the wall times measure the queue. CPU times
are user plus system, from the bench's own bench_cpu_s and, for single runs, from /usr/bin/time around each
ngspice.

| Figure | tt | ss | ff |
|---|---|---|---|
| closed loop (1.7 us), ngspice CPU (s) | 972 | 986 | 1,190 |
| closed loop wall, closed_loop_s | 1,606 | 1,286 | 1,471 |
| transconductor deck (blocks.transconductor), CPU (s) | 269 | 245 | 283 |
| sampler sweep (blocks.sampler_sweep), CPU (s) | 126 | 128 | 140 |
| probe, steady run, CPU (s) | 90, 152 | 53, 136 | 64, 188 |
| helper runs, CPU (s) | 134, 99 | 78, 84 | 114, 108 |
| bench_cpu_s | 2,071 | 1,865 | 2,266 |
| bench_s | 3,258 | 2,527 | 2,746 |
| lock_point_deg (lock_point_sampler_deg) | -31.34 (-33.52) | -38.24 (-38.16) | -29.11 (-30.28) |
| pump_balance_mv, vctrl_shift_mv | 48.2, 0.875 | 1.7, 1.221 | 27.2, 0.752 |
| phase_start_deg | -17.74 | -19.05 | -13.81 |
| cycle_slips | 0 | 0 | -1 |
| step_residual_deg | 0.429 | -1.067 | 10.364 |
| move_deg | 0.113 | 0.034 | 1.501 |
| lock_offset_deg | -1.18 | -0.53 | -4.34 |
| freq_error_ppm | -8.4 | -7.0 | 15.0 |
| helper_lead_mv, helper_lag_mv | -12.18, 11.28 | -12.80, 18.31 | -10.63, 11.16 |
| fired | 0 | 0 | 0 |
| out_duty_pct | 52.85 to 52.93 | 56.90 to 57.02 | 50.69 to 50.76 |
| power_mw, ref_spur_dbc | 4.362, -41.34 | 4.317, -40.35 | 4.617, -40.44 |
| model_kpd_v_per_rad, model_gm_us | 1.2015, 2.467 | 0.8209, 2.512 | 1.4166, 3.301 |
| model_error_pct | 16.5 | 30.5 | 205.8 |
| locked | 1 | 0 | 0 |

The bench stays far over its share of 17 core-minutes. The transconductor deck and the sampler sweep
alone take 370 to 420 s of CPU, the placement and the helper runs about 500 s, and the closed loop
runs at 570 to 700 s of CPU a microsecond on the loaded machine.

Neither cut of the closed loop holds. At tt the start settles within 0.05 degrees by 0.8 us and the step
by 0.5 us after it. At ss the filter's tail is still moving 0.3 degrees over the 16 cycles before the step
at 1.0 us, so the step residual reads -1.067 degrees against 1 (doc/failures/loop-short-settle-ss.md). At
ff the first edge met the divider 2.7 ns early instead of 0.6 ns late, outside the dead zone, so the
helper pulled the ring the wrong way and it slipped a cycle (doc/failures/loop-placement-divider-state.md).
The loop lengths and the placement of this commit are therefore not the bench's verdict. The helper runs
of six cycles read their sign within the first cycle after the reference moves (ff: -8.2 and +6.7 mV one
cycle after, -11.9 and +12.1 mV after five).
