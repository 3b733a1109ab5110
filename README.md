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
ring. The jitter budget and the logic's flow are not built yet.

## Results

Figures at each corner (tt 27 C, vdd 1.2 V, vdda 1.5 V; ss 125 C, 1.14 V, 1.425 V; ff -40 C, 1.26 V,
1.575 V). Unless a row names another run, they come from one whole `signoff run signoff/bauquad.toml` inside
`bash .ci/run` on a clean clone at commit a3a1b10, on the schematic with estimated wire loads. None comes from
an extracted layout yet. `make lock CORNER=<corner>` or `make bench BLOCK=<block> CORNER=<corner>` gives the
same figure by hand.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock on transistors (lock.locked) | 1 | 1 | 0 | 1 | schematic |
| Step left uncorrected, move over the last 16 cycles (deg) | 1, 0.25 | 0.07, 0.02 | 2.64, 0.11 | 0.54, 0.12 | schematic |
| Reference spur (dBc) | at most -35 | -41.2 | -41.4 | -39.7 | schematic |
| Power, both rails, 600 MHz (mW) | at most 20 | 3.66 | | | schematic |
| Model against transistors on the 25 ps step (%) | at most 20 | 27.1 | 54.0 | 13.5 | model and schematic |
| Closed-loop duty at the serializer inputs (%) | 45 to 55 | 51.4 | 55.3 | 48.4 | schematic |
| Oscillator low end, lowest band at vctrl 0.8 V (MHz) | at most 450 | 154 | 130 | 197 | schematic |
| Oscillator high end, highest band at vctrl 0.3 V (MHz) | at least 600 | 1257 | 992 | 1558 | schematic |
| Adjacent band overlap (%) | at least 15 | 98.8 | 97.9 | 99.1 | schematic |
| Tuning slope, steepest over flattest | at most 1.5 | 1.28 | 1.33 | 1.31 | schematic |
| Regulator settling after enable (us) | at most 2 | 1.66 | 2.03 | 1.58 | schematic |
| Regulator rejection at 5 MHz (dB) | at most -33 | -41.8 | -41.1 | -38.1 | schematic |
| vreg over vdda 1.425 to 1.575 V (% from 1.2 V) | at most 3 | 0.26 | 0.62 | 0.56 | schematic |
| qbuf duty on the ring, 600 and 450 MHz bands (%) | 45 to 55 | 48.4 to 50.9 | 51.2 to 53.3 | 46.3 to 48.2 | schematic |
| Sampler gain, 600 MHz band (V/rad) | 0.9 to 1.5 | 1.40 | 0.80 | 1.64 | schematic |
| Transconductor gm (uS) | 2.0 to 3.3 | 2.63 | 2.28 | 3.33 | schematic |
| Helper silent window, ref leads and div leads (ns) | 1.3 to 3 | 2.20, 2.25 | 2.70, 2.80 | 1.85, 1.80 | schematic |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | RTL around the model |
| Bandwidth over N = 6, 7, 8 and both window ends (MHz) | 1.5 to 5 | 1.52 to 4.45 | 1.13 to 2.27 | 1.91 to 7.08 | model |
| Phase margin (deg) | at least 50 | 60.7 to 64.1 | 63.4 to 65.5 | 55.9 to 63.3 | model |
| Lock time from reset (us) | at most 20 | 15.1 | 15.1 | 15.1 | model |
| Supply-induced jitter, 20 mV 5 MHz on vdda (ps pp) | at most 25 | 4.49 | 6.24 | 4.02 | model |

In the whole run the vco bench stopped at ff, because the regulator's operating point there did not
converge without a shunt. With the shunt added, `signoff sim signoff/bauquad.toml vco --corner ff` gave the ff
column of the oscillator rows (every vco row met there but ring_cross_450, 0.123 V).

The model bench ran past its 15 minutes in the whole run, where it shared the cores with three lock benches,
so its rows were not judged there; its minutes are now 45. The model rows above are from `signoff sim signoff/bauquad.toml model --corner <corner>` on commit a3a1b10 with
the bench's minutes raised to 45, run beside the end of the whole run (28 to 30 minutes each there). The full list of what is not met or
not built, with reasons, is signoff/pending, which CI prints.

## The closed-loop run

benches/lock.py is the lock bench. It runs the top netlist with every block on transistors, from a settled
start 20 degrees from the lock point, and steps the reference by 25 ps after 2.0 us. It also runs the model's
block measurements beside the transistor runs and compares the model's step response with the transistors'.
Its steps, the lock verdict, the negative control and the runs at each corner are in doc/lock.md.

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
read_slang), Magic and Netgen (which signoff runs for the drawn ring), a Python with the klayout module in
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
| `bash .ci/run` on a clean clone | 4,844 s (81 min) at commit 87c92a4 | over the 60 minutes asked (pending, ci_time); the vco bench stopped at tt and ff there, fixed since (its operating point) |
| `make lock CORNER=<corner>` | 2,391 to 2,626 s in the whole run, 1,562 s at tt with one other lock run beside it | over the plan's 25 minutes; its minutes are 90 |
| `make model CORNER=<corner>` | 8 to 11 min alone, over 15 min in the whole run | its minutes are 45 |
| `make bench BLOCK=vco` | about 8 min a corner | |
| `make logic` | about 25 s | |
