# CI time

CI (`bash .ci/run` on a clean clone) must finish within 45 minutes of wall time and 240 core-minutes of
CPU (user plus system) on 8 cores with the stock ngspice, so that a machine with four cores still ends
well inside CI's 120 minutes. Every row, corner, sample and fault of the last run is still run. This note
gives each bench's share, what the clean-clone run measured, and what each cut was.

## How the time is taken

The run is timed by hand, never inside CI:

```
python3 tools/cpu_monitor.py --output build/ci_cpu -- /usr/bin/time -v bash .ci/run
```

/usr/bin/time gives the run's wall time and its total CPU time, which is exact. signoff runs benches side
by side, so the share of each bench comes from tools/cpu_monitor.py. It reads utime plus stime of every
process of the run's tree from /proc every 0.25 s and groups them by signoff run folder ($SIGNOFF_DIR where
it is set, else the working directory). A bench's wall time is the span from the first process of its
group seen to the last. A process that ends between two samples loses at most its last 0.25 s, so the
sum of the groups falls a little short of the exact total, and both are given.

## Shares

| Bench | Share (core-minutes) |
|---|---|
| lock | 17 a corner (15 minutes of wall time) |
| model | 7 a corner, noise runs at ss included, and the same again for fault_circuit_model |
| vco | 7 a corner |
| quad | 1.3 a run, 23 runs |
| sspd, sscp | 3.5 a corner each |
| ldo_start, ldo_psrr, vreg_peak, ldo_band_step | 2 a corner each |
| every other deck (bias, lpf, qbuf, pulser, pfd_dz, divider, vreg_line) | 3 a corner in all |
| logic, flow, the drawn ring's configuration, extraction, venv, tests, datasheet and the other faults | 12 in all |
| reserve for the open work (quad at 450, 525 and 600 MHz, three band steps, the model's new decks, the two-path ring's devices, the track-raised loop) | 30 |
| total | 240 |

A change that adds a bench, a corner or a sample says here what it costs.

## The cuts

Each cut was timed at one corner by hand with `/usr/bin/time -v signoff sim signoff/bauquad.toml BENCH
--corner C` on the shared 8-core machine (eight benches were being cut side by side, so the load swung
between 2 and 14 and CPU times vary by about a tenth for the same work). Figures are CPU seconds, user plus
system, before (commit 5e32513) and after.

| Bench | Before | After | What was cut |
|---|---|---|---|
| lock | not recorded (2,289 to 2,681 s of wall time in CI) | 1,865 to 2,266 s (bench_cpu_s, commit 3a85586, doc/lock.md) | only the bench's own point is measured for the model (Kpd, gm, filter, Kvco from its own search); the warm start and second trim replaced by one frame run; placement by a probe and one steady run; closed loop 1.7 us in place of 3.3 us; helper runs of 6 cycles |
| model | tt 702, ss 1,249 | tt 683 to 715, ss 777 | ring runs without the bias, which nothing reads with vreg held; 14 sweep edges; ripple fit from 50 ns; 16 ISF kicks three cycles apart at ss |
| vco | tt 1,138 | tt 383, ss 372 | one ngspice run a band with alterparam between its five points; 50 steps a cycle, 3 cycles after 7 ns; the sweep at reltol 1e-3 (every row within 1% of its limit against 1e-4); the ring on the regulator |
| quad | tt corner 271 to 351, sample 133 to 142 | tt 254, ss 365, ff 390, sample 87 to 91 | band walk from the band of the last search, 50 ns window, aimed first placement; the ring on the regulator makes each step 37% dearer; reltol 1e-4 kept (0.22 degrees moved at 1e-3) |
| sspd | tt 492 | tt 388 | 20 ps steps, the 450 MHz search reuses the 600 MHz trials; reltol 1e-4 kept (the gain moved 0.076 V/rad at 1e-3) |
| sscp | tt 503 | tt 221 | reltol 1e-3 (gm within 0.003 uS), 30 ps steps, reused search trials, staircases with the ring stopped |
| ldo_start, ldo_psrr, vreg_peak, ldo_band_step | 4.9 to 8.9 minutes of wall time each in CI | about 100 to 140 each at tt | reltol 1e-3 and a 100 ps step limit (figures in each bench's comment); ldo_psrr from the operating point; ldo_start runs 3 us |
| qbuf, pfd_dz | | 79, 78 at tt | reltol 1e-3 (pfd_dz keeps 1e-4 for its reset run) and fewer runs |
| divider | tt 143, ff 158 | tt 42, ss 36, ff 39, with eight more rows | one run a rate with the ratio stepped, three periods a ratio, reltol 1e-3 |
| ring (drawn ring's configuration) | | 20 at tt | not cut |

The model bench's copy of the transconductor deck keeps reltol 1e-4, because at 1e-3 its gm_s moved by
2.1% and a bandwidth by 0.029 MHz, more than 1% of bandwidth_min.

## The clean-clone run

`bash .ci/run` on a clean clone of commit 040b36e (CI=true, an empty HOME, the stock ngspice, 8 cores, an
otherwise idle machine), under the monitor and /usr/bin/time as above, exited 0: SIGNOFF OPEN for the
product (54 of 66 rows, every failure on the pending list, 3 of 3 faults caught), SIGNOFF PASS for the drawn
ring, 770 tests passed. It took 3,757 s (62.6 minutes) of wall time and 19,702 s (328.4 core-minutes) of CPU,
of which the monitor itself took 132 s. The spec check took 2,294 s and the faults 1,397 s. The run at
5e32513 took 4,204 s and 451 core-minutes, so CI is still over both bounds (pending, ci_time).

| Bench | Wall time a corner (s) | CPU a corner (s) | CPU in all (core-minutes) | Share (core-minutes) |
|---|---|---|---|---|
| lock | 1,610 (tt), 1,437 (ss), 1,714 (ff) | 1,786, 1,555, 1,958 | 88.3 | 51 |
| model | 834, 911, 744 | 714, 840, 786 | 39.0 | 21 |
| fault_circuit_model (the model bench again) | 1,392 for the three corners | 2,588 in all | 43.1 | 21 |
| quad | 289 (tt), 407 (ss), 423 (ff); 89 to 206 a sample | 270, 388, 405; 83 to 145 a sample | 54.1 | 30 |
| vco | 595, 557, 637 | 386, 356, 425 | 19.4 | 21 |
| sspd | 459, 358, 578 | 457, 355, 577 | 23.1 | 10.5 |
| sscp | 223, 197, 253 | 222, 197, 252 | 11.2 | 10.5 |
| ldo_start, ldo_psrr, vreg_peak, ldo_band_step | 80 to 135 each | 76 to 135 each | 20.7 | 24 |
| qbuf, pulser, pfd_dz, divider, vreg_line, lpf, bias | | | 15.1 | 9 |
| flow, logic and its fault, fault_circuit, the drawn ring's configuration, extraction, venv, tests, datasheet | | | 11.9 | 12 |
| reserve | | | | 30 |

The groups add to 326 core-minutes against 328.4 from the resource usage. The lock benches set the
spec check's wall time (their preparation and model measurements run 10 to 12 minutes before the closed
loop, which takes 14 to 17 minutes), and signoff runs the fault's model bench two corners at a time, so its
ff run (about 12 minutes) waits for tt and ss. The quadrature samples on the regulator and sspd, which keeps
reltol 1e-4, are the other benches most over their shares.

## Where the next cuts are

- lock: the model's transconductor deck and sampler sweep (370 to 420 s a corner) and the placement and
  helper runs (about 500 s); the closed loop itself is about 1,000 s.
- fault_circuit_model: it reruns the whole model bench to move supply_jitter, while only the ripple run and
  the loop's response take part in that row.
- quad: the ring on the regulator costs 37% a step; the samples' band search and placement.
- sspd: its gain needs reltol 1e-4, so only fewer or shorter runs are left.
