# Quadrature bench

The quad bench measures how evenly the four serializer clocks are spaced. It runs the ring on its own
regulator (bias and ldo from vdda) with everything that loads its phases in the top netlist, finds the band and vctrl for 600 MHz and for 450 MHz as
the band search would, and reads the rising crossings of out0, out90, out180 and out270 at vdd/2. It is a
command bench, benches/quad.py, that writes plain ngspice decks from signoff's header and netlist, so it will
run unchanged on the extracted ring once the drawing lands.

## What the deck holds

| Part | As in the deck |
|---|---|
| ring | vco_ring on vreg, with the wire estimates of the top netlist (10 fF on every phase) |
| vreg | bias and ldo from vdda as in the top netlist (en high, fast low, the bias block's other outputs into diode loads), started at their operating point with the ring's mean current as load |
| vctrl | a source through 10 kohm into the lpf cell, as in the vco bench |
| buffers | four qbuf on vdd, each out into an inverter of sg13g2_inv_1's size with 3 fF, plus 20 fF of wire |
| aux loads | the prescaler itself on aux0 (modulus high), the pulser on aux90, qbuf_dummy on aux180 and aux270, 5 fF of wire each |
| sampler | sspd on all four phases, clocked by the pulser's ref and refb (5 fF of wire each) |
| reference | a pulse source through 50 ohm into the pulser's ref_in, with 150 ps edges |
| pul, vs_p, vs_n | 20 fF of transconductor switch gates and 5 fF of wire on pul, 10 fF on each held node |

No ideal source, switch or delay stands between the blocks. The ldo's gate network answers in about
0.2 us, so over one run of under 100 ns the ring's load is carried by the 1.2 nF on vreg, and a run must
start with the regulator already at the ring's current. Before every transient the bench finds the
operating point of bias and ldo alone with a DC load in place of the ring (a first guess of 3.3 pA/Hz times
the target, then the current that the ring drew in the run before), and the transient starts from an
operating point that holds every node of bias and ldo at those values as .ic. The ring's current is read
from vdda's draw less the regulator's own current at its operating point, less 1.36 nF times vreg's slope.
A main run whose vreg moves by more than 1 mV over the window is repeated from the current it measured. A
mismatch sample draws its own regulator, so vreg moves from sample to sample. bias and ldo come first in
every deck, so the operating point's deck and the transient draw the same mismatch for them.

## Band, vctrl and reference

Every run starts from the ring's kick (ck0 and ck90 at vreg, ck180 and ck270 at 0 V), held in the
transient's operating point with the regulator's nodes. uic cannot serve, because the devices' internal
nodes would start at 0 V (doc/failures/quad-uic-regulator.md). For each target the bench keeps the highest
band whose frequency at vctrl 0.55 V is at most the target, which is the band that the sequencer's
successive approximation finds while the frequency rises with the code. It starts at the band that the
extracted ring takes at tt (31 for 600 MHz, 19 for 450 MHz), jumps along the frequency's slope over the
codes, and stops once two adjacent bands bracket the target, or band 31 is under it. A tt sample at 600 MHz
therefore needs one trial where the full approximation needed five. The bench then trims vctrl by secant
steps until the ring is within 0.25% of the target, with a first step from a gain of -2.4 (600 MHz) or -2.9
(450 MHz) times the frequency per volt. These trials read the frequency over one reference period from 16 ns. They run on the sample's own devices, because every deck of one sample holds the
same devices in the same order and so draws the same mismatch from signoff's seed.

At lock the reference samples ck0 and ck180 at their rising crossing, and the sampler's switches then kick
the phases at fixed places in the cycle. The main run therefore runs the reference at exactly N trimmed ring
periods (N = 8 at 600 MHz, 6 at 450 MHz) and moves its first edge until the reference edge at the pulser's
output lands within 12 degrees of that crossing after 50 ns. The first placement comes from the last trial.
No reference edge comes before 16 ns, in the trials or in the main runs, because the ring's phase over its
first 15 ns depends on where a sampler edge kicks it. A main run more than 0.5% from the target moves vctrl
along the trim's slope, and one off the crossing moves the reference. The bench allows six main runs, after
which it fails.

## How the figure is read

The ring runs ck0, ck270, ck180, ck90 along its main path, every stage inverting, so ck90 lags ck0 by a
quarter period, and the adjacent pairs are out0 to out90, out90 to out180, out180 to out270 and out270 to the
next out0. The buffers settle within 40 ns of the operating point, so the window opens at the first rising edge of out0 after 50 ns
and lasts two reference periods (16 cycles at 600 MHz, 12 at 450 MHz), so that every sampler edge is seen
twice. For every cycle and pair, the lag from the leading output's rising crossing at vdd/2 to the next rising
crossing of the lagging output is taken as a share of the mean period of the four outputs, in degrees, less 90.

| Figure | Meaning |
|---|---|
| phase_error_deg | largest deviation of any pair in any cycle, 600 MHz, judged by quad_error_mismatch and quad_error_corners (at most 2.5 degrees) |
| phase_error_mean_deg | largest of the four pairs' mean deviations, 600 MHz |
| pair_0_90_deg, pair_90_180_deg, pair_180_270_deg, pair_270_0_deg | each pair's mean deviation, signed, 600 MHz |
| period_ps | mean output period |
| ref_offset_deg | distance of the placed reference edge from the ring's crossing |
| the same with _450 | in the 450 MHz band |
| bench_cpu_s | CPU time of the bench and its ngspice runs, user and system, from resource.getrusage |

python/bauquad/quadrature.py holds the measurement, with tests in tests/test_quadrature.py. It fails when an
output lacks an edge, when the outputs do not run at one frequency or when the record is garbled. A mismatch
sample measures 600 MHz only, the band that its row judges, to halve the twenty samples' time. The 450 MHz
figures come from the corners. The log also carries, for every main run, the ring's own spacing (from the
crossings of opposite phases) and each buffer's delay from its phase's crossing to its rising output.

## Results

Extracted ring on bias and ldo, commit 4660284. The corners come from
`signoff sim signoff/bauquad.toml quad --corner tt,ss,ff --samples 0 -j 2` (10 min 46 s of wall time,
1,013 s of CPU for the three). Samples 12 and 14 were run by hand with signoff's tt header on the kit's
mismatch sections and `.option seed=N`, as signoff writes a sample.

| Figure | tt | ss | ff | sample 12 | sample 14 |
|---|---|---|---|---|---|
| phase_error_deg | 0.949 | 1.258 | 1.311 | 2.017 | 1.190 |
| phase_error_mean_deg | 0.213 | 0.317 | 0.292 | 1.014 | 0.992 |
| ref_offset_deg | -0.8 | -2.5 | 10.4 | -3.6 | -3.3 |
| phase_error_450_deg | 1.542 | 1.409 | 1.004 | | |
| bench_cpu_s | 253.8 | 364.5 | 390.2 | 87.2 | 91.2 |

In the whole `bash .ci/run` on a clean clone of commit 040b36e the 20 mismatch samples at tt read 0.809 to
2.210 degrees (sample 4), so quad_error_mismatch is met there; the corners read as in the table.

quad_error_corners is met at every corner. At 5e32513, with vreg from a source, the same runs read 1.233
(tt), 1.316 (ss) and 0.729 (ff) degrees, and samples 12 and 14 read 3.101 and 2.967. Every sample now draws
bias and ldo before the ring, so the ring's devices draw other numbers from the same seed and a sample's
figure is not the same draw as before. The worst cycle depends on where the reference edge falls within the
12 degrees that the bench allows, by about 0.05 degrees a degree (tt read 1.569, 0.642 and 0.949 degrees
at +8.9, -9.3 and -0.8 degrees), so a figure moves by some tenths with any change that moves the placement.

## Results with vreg from a source

Schematic figures, with the ring's estimated wire loads. The corners come from
`signoff sim signoff/bauquad.toml quad --corner tt,ss,ff --samples 0 -j 3`.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| 600 MHz band, vctrl (V), vreg (V) | 27, 0.5473, 1.1969 | 31, 0.4905, 1.2072 | 17, 0.5488, 1.1935 | |
| phase_error_deg | 2.066 | 1.513 | 1.846 | at most 2.5 (quad_error_corners) |
| phase_error_mean_deg | 0.137 | 0.200 | 0.113 | |
| pair_0_90, 90_180, 180_270, 270_0 (deg) | 0.091, 0.002, 0.045, -0.137 | 0.137, 0.019, 0.044, -0.200 | 0.074, 0.030, 0.007, -0.113 | |
| period_ps | 1673.1 | 1669.9 | 1668.1 | |
| ref_offset_deg | 5.5 | -11.8 | 8.8 | |
| phase_error_450_deg | 2.052 | 2.165 | 0.546 | |
| phase_error_mean_450_deg | 0.163 | 0.229 | 0.032 | |
| period_450_ps | 2221.3 | 2234.4 | 2226.3 | |

quad_error_corners is met at every corner. Without mismatch the four pairs' means stay within 0.23 degrees,
and the worst cycle is the one after a sampler edge, where single cycles move by up to about 2 degrees. At
ss the 450 MHz outputs' period over the window is 0.54% long, though the ring's frequency over the whole main
run is within the bench's 0.5%.

The twenty mismatch samples at tt come from `signoff sim signoff/bauquad.toml quad --corner tt,ss,ff
--samples 20 -j 3`, read from each sample's log (the run was stopped once it went on to samples at ss, so
signoff printed no verdict for it). They measure 600 MHz only.

| Twenty samples, tt | phase_error_deg | worst pair's mean |
|---|---|---|
| worst | 7.006 (seed 14) | 5.280 (seed 14) |
| mean | 2.852 | 2.237 |
| sigma | 1.428 | 1.250 |
| samples over 2.5 degrees | 10 of 20 | |

quad_error_mismatch is missed and stays pending. The buffers set it: their delays from their phase's
crossing to their rising output spread by 3.1 to 24.9 ps from sample to sample, while the ring's own spacing
stays within 1.08 degrees. Removing the buffers' mismatch from seed 1 took it from 4.03 to 1.89 degrees
(doc/attempts/quad.md, attempt 3).

Over the samples, the regulator's own mismatch puts vreg between 1.1575 and 1.2381 V, and the search picks
bands 23 to 31 for 600 MHz. With the real phase loads the ring runs much slower than in the vco bench, whose
loads are lighter. For 600 MHz this bench's search picks bands 27, 31 and 17 at tt, ss and ff (at ss with
vctrl trimmed to 0.49 V), where the vco bench's table gives bands 17, 31 and 6.

## Negative control

A scratch copy of ip/ with 30 fF more wire on ck90 inside the ring (Cwire90 45 fF instead of 15 fF) was run
by hand with `python3 benches/quad.py --corner tt --only 600 --cells build/scratch_ip`. The bench then reads
phase_error_deg = 4.236 (out0 to out90 +4.07 degrees on average, out90 to out180 -2.94), against 2.066 degrees
for the unchanged ring in signoff's tt run, so the figure fails quad_error_corners on that slip. Hand runs use ngspice's default
reltol rather than signoff's 1e-4.

## Notes

- Every figure in the tables above comes from the schematic ring with its estimated wire loads. When the drawn
  ring lands, signoff gives the bench the extracted ring through $SIGNOFF_NETLIST and the bench runs
  unchanged. Its band search and trim then find the extracted ring's own band and vctrl.
- The ring's own mismatch leaves under 1.15 degrees of steady error in every sample. The buffers' mismatch set
  the figure with the first cut's qbuf. With the longer qbuf devices and larger coupling of commit 5faa254
  (quad attempts, attempt 8), on the extracted ring, the twenty tt samples read 1.052 to 3.102 degrees (mean
  1.574, 2 of 20 over 2.5) and the corners 0.729 to 1.316 degrees, so quad_error_mismatch stays missed. The
  worst cycle of those two samples carries about 1.9 degrees from the cycle after a sampler edge.
- The worst cycle without mismatch is the one after a sampler edge. The reference is placed where the loop
  holds it, but the bench does not close the loop, so the sampler's hold and the pump are not those of a
  locked run.
- The ring is benched at the regulator's operating point only. The regulated range of 1.164 to 1.236 V and
  temperature have not been run (the crossings are not set up for this bench).
