# Bauquad

Bauquad is a quadrature clock IP for the transmitter of a 2.4 Gb/s serial link on IHP SG13G2. It makes four
600 MHz phases (also 450 and 525 MHz) from a 75 MHz reference for a quarter-rate serializer. A four-stage
feed-forward quadrature ring oscillator on its own regulator is phase-locked by a sub-sampling loop, and a
frequency-locked helper with a divider sets the harmonic.

```
            vdda 1.5 V                              vdd 1.2 V (everything else)
               |
  bias ---ib---> ldo --vreg--+
   |                         |            ck0 ck90 ck180 ck270
   | ib                 vco_ring ==========> qbuf x4 ==> serializer
   v                      ^   |  ck0,ck180    | aux(ck0)  aux(ck90)
 ref_in --> pulser --ref--+-> sspd --vs--> sscp --+
              |  pul (one ring period, timed by ck90)
              |                                   v
              +--ref--> pfd --up/dn--> dzpump --> lpf (returns to vreg) --vctrl--> vco_ring
                          ^              | fire     ^ preset
                         div <-- counter <-- prescaler <-- aux(ck0)
```

Every analog block is a hand-written ngspice subcircuit on the kit's devices in ip/, one block a file, and
ip/bauquad.spice joins them. The start-up logic is synthesisable SystemVerilog in rtl/ (pll_ctrl: reset and
fast start, the band search by counting, the helper's lock, handover, lock and loss-of-lock detection, the
loss-of-reference watch in the divider clock's domain, and a register block in doc/registers.md). Each block
has a real-number model in model/, joined around the real pll_ctrl for the cold start, and
python/bauquad/loopmodel.py holds the linear loop. The ports, levels and polarities are in doc/interfaces.md,
each block has a note in doc/blocks/, and doc/design_review.rst is the table of the design review's findings.
The ring and its band switches are drawn (layout/vco_ring.py), and every loop bench simulates the extracted
ring. pll_ctrl goes through the stock OpenROAD flow (flow/), and python/bauquad/jitter.py is the jitter budget,
an estimate from the ring's impulse sensitivity and the blocks' .noise runs (doc/jitter.md). The datasheet,
doc/datasheet.md, is generated from a whole signoff run by `make datasheet`.

## Results

Figures at each corner (tt 27 C, vdd 1.2 V, vdda 1.5 V; ss 125 C, 1.14 V, 1.425 V; ff -40 C, 1.26 V,
1.575 V), from one whole `bash .ci/run` on a clean clone at commit 040b36e (`signoff run` on
signoff/bauquad.toml and signoff/vco_ring.toml), which gave SIGNOFF OPEN for the product (54 of 66 rows,
every failure on the pending list, 3 of 3 faults caught) and SIGNOFF PASS for the drawn ring, passed its
770 tests and exited 0. doc/datasheet.md is generated from that run's tables (kept in doc/results/) and
gives every row, the project's block rows too. The source column says what was simulated. "Extracted ring"
means the drawn ring's capacitance-only extraction (fingers joined) with every other block on its
schematic; every bench that holds the ring runs it so, including the regulator's benches, whose load is the
ring. signoff's report marks those rows "schematic", because the other blocks in them are. "Model" means the
linear loop and the real-number model on parameters that the model bench measures on the same netlists.
`make lock CORNER=<corner>` or `make bench BLOCK=<block> CORNER=<corner>` gives a figure by hand.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock on transistors (lock.locked) | 1 | 1 | 0 | 0 | extracted ring |
| Model against transistors on the 25 ps step (%) | at most 20 | 16.5 | 33.2 | 205.8 | model and extracted ring |
| Reference spur (dBc) | at most -35 | -41.34 | -40.35 | -40.44 | extracted ring |
| Power, both rails, 600 MHz (mW) | at most 20 | 4.362 | | | extracted ring |
| Closed-loop duty at the serializer inputs (%) | 45 to 55 | 52.85 to 52.93 | 56.90 to 57.02 | 50.69 to 50.76 | extracted ring |
| Quadrature error, worst cycle (deg) | at most 2.5 | 0.949 | 1.258 | 1.311 | extracted ring |
| Quadrature error, 20 mismatch samples at tt (deg) | at most 2.5 | 2.210 (sample 4) | | | extracted ring |
| Oscillator low end, lowest band at vctrl 0.8 V (MHz) | at most 450 | 96.89 | 83.63 | 123.33 | extracted ring |
| Oscillator high end, highest band at vctrl 0.3 V (MHz) | at least 600 | 953.27 | 754.85 | 1184.19 | extracted ring |
| Adjacent band overlap (%) | at least 15 | 98.5 | 97.6 | 98.7 | extracted ring |
| Bandwidth over N = 6, 7, 8 and both window ends (MHz) | 1.5 to 5 | 1.437 to 3.718 | 1.049 to 1.839 | 2.045 to 7.036 | model |
| Phase margin (deg) | at least 50 | 62.5 to 64.5 | 62.7 to 65.5 | 56.0 to 63.7 | model |
| Lock time from reset (us) | at most 20 | 15.1 | 15.1 | 15.1 | model |
| Supply-induced jitter, 20 mV 5 MHz on vdda (ps pp) | at most 25 | 5.07 | 6.58 | 6.15 | model |
| Integrated jitter at 600 MHz, 10 kHz to 37.5 MHz (ps rms, estimate) | at most 10 | | 27.32 | | model, extracted ring and block .noise |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | RTL around the model |
| Logic setup and hold slack, worse of the slow and fast corners, 5% derate (ns) | at least 0 | 0.676, 0.095 | | | routed logic with extracted parasitics |

The lock verdict also holds the settled phase within 5 degrees of the sub-sampling detector's lock point.
The closed-loop deck of the tt lock bench with the sub-sampling pump held off, run once by hand on the
earlier 3.3 us loop, read locked = 0 with it (the samplers' kick held the ring 17 degrees away) and
locked = 1 without it (doc/lock.md); it has not been run on the shortened loop. On the shortened loop ss
leaves 1.07 degrees of the step (at most 1) because the filter's tail still moves before the step, and
ff meets its divider outside the dead zone at the first edge and slips a cycle (doc/lock.md).

The integrated jitter is an estimate from the ring's impulse sensitivity and the blocks' .noise runs
(doc/jitter.md). At ss the tuning converter alone gives 25.9 ps of the 27.3, as design review R15 found,
because it tunes every band finger with a Kvco near 1 GHz/V; the ring gives 5.4 ps thermal and 5.4 ps
flicker. The split tuning is the remedy. The supply sweep (doc/supply_sweep.md) meets the 5 MHz row, but the
same ripple at 0.5 to 2 MHz gives up to 134 ps peak-to-peak at ss, where the regulator rejects only about
-20 dB; that is on the pending list too.

The full list of what is not met or not built, with reasons, is signoff/pending, which CI prints.

## The closed-loop run

benches/lock.py is the lock bench. It runs the top netlist with every block on transistors, from a settled
start 20 degrees from the lock point, steps the reference by 25 ps after 1.0 us and runs 0.7 us more. For the
model it measures only its own point (Kpd, gm and the filter with the model bench's functions, and Kvco from
its own band search) and compares the model's step response with the transistors'. Its steps, the lock
verdict, the negative control and the runs at each corner are in doc/lock.md. The shortened loop locks at tt
and not yet at ss and ff (pending, lock_corners).

## The drawn ring

![vco_ring layout](doc/plots/vco_ring_layout.png)

layout/vco_ring.py draws vco_ring with the kit's PCells: four identical stages stacked and alternately
flipped, the four phases on Metal3 tracks of equal length between vss shields, the five band switches and
the tuning converter below them, 47.4 by 54.6 um. `make layout` writes build/gds/vco_ring.gds, and `make extract`
extracts it with `signoff extract` and joins each transistor's fingers for the loop benches (doc/blocks/vco_ring_layout.md
explains why). signoff/vco_ring.toml judges the drawing on its own: DRC, LVS, the capacitance-only
extraction, and ring_fmax on Magic's extracted netlist. doc/plots/vco_ring_layout.png is made by
`make layout-plot`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every
figure above against the specification's limits at the typical, slow and fast corners, in two
configurations: signoff/bauquad.toml (every block, kind models) and signoff/vco_ring.toml (the drawn ring,
kind analog). Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

It also needs ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Verilator and Yosys (with
read_slang), OpenROAD-flow-scripts with its ihp-sg13g2 platform under $FLOW_HOME (OpenROAD and OpenSTA for the
flow bench), Magic and Netgen (which signoff runs for the drawn ring), a Python with the klayout module in
$PYTHON_EXE, all present on the project's machines, and python3 with numpy, pytest and matplotlib.

## Set-up and test

On a fresh machine, from the project's root:

```
python3 -m venv build/venv && build/venv/bin/pip install numpy pytest matplotlib
PATH=$PWD/build/venv/bin:$PATH make test
```

`bash .ci/run` draws and extracts the ring (`make extract`), does both, then runs `signoff run` on every configuration in
signoff/ (the drawn ring's beside the product's) and prints the pending list. It is what CI runs.

## Commands

| Command | What it does |
|---|---|
| `make bench BLOCK=ldo CORNER=ss` | one block's benches at one corner (blocks: ldo, bias, vco, lpf, qbuf, pulser, sspd, sscp, pfd, dzpump, prescaler, counter) |
| `make crossings BLOCK=ldo` | the same benches at the crossings ss_cold and ff_hot (benches/crossings.toml) |
| `make lock CORNER=tt` | the whole loop on transistors, with the model's comparison, as signoff runs it |
| `make model CORNER=tt` | the block measurements, the linear loop and the cold start of the real-number model |
| `make logic` | pll_ctrl's self-checking bench on Icarus around the real-number model |
| `make lint` | Verilator's lint and a Yosys synthesis of pll_ctrl that must hold no latch |
| `make flow` | pll_ctrl through OpenROAD-flow-scripts at the slow and fast corners, as signoff's flow bench runs it: slack, route violations, area, and the logic bench on the routed netlist |
| `make gates` | the logic bench on the routed netlist of the last `make flow` |
| `make sweep-supply` | supply-induced jitter against ripple frequency (10 kHz to 10 MHz) at every corner, into doc/supply_sweep.md and doc/plots/supply_sweep.png |
| `make phase-noise-plot` | build/plots/phase_noise_ss.png from the jitter budget of a model bench run at ss (NOISE_BUDGET names its file); the committed plot is drawn by `make datasheet` from the named run |
| `make datasheet` | doc/datasheet.md from the last signoff run's tables, or from the recorded run in doc/results/ |
| `make loop-behavioural CORNER=tt` | the loop on the blocks' bench models (not refitted to the repaired blocks) |
| `make swaps CORNER=tt` | the loop moved from bench models to transistors one block at a time, tabulated in doc/swaps.md |
| `make test` | the tests of the project's measurements and runners |
| `make layout` | draws the ring into build/gds/vco_ring.gds |
| `make extract` | the drawing, Magic's extraction of it, and the netlist with its fingers joined that the loop benches simulate |
| `make layout-plot` | redraws doc/plots/vco_ring_layout.png from the GDS |
| `make signoff` | `signoff run` on signoff/vco_ring.toml, then on signoff/bauquad.toml |

## Run times

Wall-clock times with the stock ngspice 45 on the 8-core machine.

| Run | Time | Notes |
|---|---|---|
| `bash .ci/run` on a clean clone | 3,757 s (62.6 min) of wall time and 328.4 core-minutes of CPU (user 19,583 s, system 118 s), measured with `/usr/bin/time -v` under tools/cpu_monitor.py at commit 040b36e on an otherwise idle machine; it exited 0: SIGNOFF OPEN for the product (54 of 66 rows, every failure on the pending list, 3 of 3 faults caught), SIGNOFF PASS for the drawn ring, 770 tests passed; the spec check took 2,294 s and the faults 1,397 s | over the 45 minutes and 240 core-minutes asked (pending, ci_time); each bench's share is in doc/ci_time.md; the run at 5e32513 took 70 minutes and 451 core-minutes |
| `make lock CORNER=<corner>` | 1,610 s (tt), 1,437 s (ss) and 1,714 s (ff) in that run, 26 to 33 core-minutes a corner | over its share of 17 core-minutes (pending, lock_bench_time); its minutes are 90 |
| `make model CORNER=<corner>` | 834 s (tt), 911 s (ss, with the noise runs) and 744 s (ff) in that run, 12 to 14 core-minutes a corner | over its share of 7 (pending, model_bench_time); its minutes are 25 |
| `make flow` | 220 s in that run (flow, two timing runs and the gate-level bench) | two threads |
| `make sweep-supply` | 1,888 s with the model bench's files in build/model, three runs side by side | |
| `make bench BLOCK=vco` | 557 to 637 s a corner in that run | |
| `make logic` | about 25 s | |
