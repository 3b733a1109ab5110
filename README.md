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
The drawn ring, the quadrature bench, the jitter budget and the logic's flow are not built yet.

## Results

Figures at each corner (tt 27 C, vdd 1.2 V, vdda 1.5 V; ss 125 C, 1.14 V, 1.425 V; ff -40 C, 1.26 V,
1.575 V), each from the run named beside it on the schematic with estimated wire loads. None comes from an
extracted layout yet. Model figures come from the model bench, which measures the blocks on transistors at
the corner and then runs the loop's equations and the real-number cold start.

| Figure | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lock on transistors (lock.locked) | 1 | 1 | RESULT_LOCK_SS | RESULT_LOCK_FF | schematic | `make lock CORNER=<corner>` |
| Step corrected, move over the last 16 cycles (deg) | 1, 0.25 | 0.07, 0.02 | | | schematic | `make lock CORNER=tt` |
| Reference spur (dBc) | at most -35 | -41.2 | | | schematic | `make lock CORNER=<corner>` |
| Power, both rails, 600 MHz (mW) | at most 20 | 3.66 | | | schematic | `make lock CORNER=tt` |
| Model against transistors on the 25 ps step (%) | at most 20 | 27.8 | | | model and schematic | `make lock CORNER=tt` |
| Closed-loop duty at the serializer inputs (%) | 45 to 55 | 51.4 | | | schematic | `make lock CORNER=tt` |
| Bandwidth, closed-loop -3 dB (MHz) | 1.5 to 5 | 1.54 to 3.78 | | | model | `make model CORNER=<corner>` |
| Phase margin (deg) | at least 50 | 62.4 to 64.2 | | | model | `make model CORNER=<corner>` |
| Lock time from reset (us) | at most 20 | 15.1 | | | model | `make model CORNER=<corner>` |
| Supply-induced jitter, 20 mV 5 MHz on vdda (ps pp) | at most 25 | 5.0 | | | model | `make model CORNER=<corner>` |
| Oscillator low end, lowest band at vctrl 0.8 V (MHz) | at most 450 | 154 | 130 | | schematic | `make bench BLOCK=vco CORNER=<corner>` |
| Oscillator high end, highest band at vctrl 0.3 V (MHz) | at least 600 | 1257 | 992 | | schematic | `make bench BLOCK=vco CORNER=<corner>` |
| Adjacent band overlap (%) | at least 15 | 98.8 | 97.9 | | schematic | `make bench BLOCK=vco CORNER=<corner>` |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | RTL around the model | `make logic` |

The bandwidth and margin ranges cover N = 6, 7 and 8 with Kvco at both ends of the tuning window. The model
bench at tt above is a run on a copy with the fault_circuit_model patch, which changes only the regulator's
gate capacitor and so leaves every loop figure but the supply jitter as they are; the supply jitter is the
run of the product. The full list of what is not met or not built, with reasons, is signoff/pending, which CI
prints.

## The closed-loop run

benches/lock.py is the lock bench. It runs the top netlist with every block on transistors, from a settled
start 20 degrees from the lock point, and steps the reference by 25 ps after 1.2 us. It also runs the model's
block measurements beside the transistor runs and compares the model's step response with the transistors'.
Its steps, the lock verdict, the negative control and the runs at each corner are in doc/lock.md.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every
figure above against the specification's limits at the typical, slow and fast corners. Only its last line
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

It also needs ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT, both present on the project's machines, and
python3 with numpy, pytest and matplotlib.

## Set-up and test

On a fresh machine, from the project's root:

```
python3 -m venv build/venv && build/venv/bin/pip install numpy pytest matplotlib
PATH=$PWD/build/venv/bin:$PATH make test
```

`bash .ci/run` does both, then runs `signoff run` on every configuration in signoff/ and prints the pending
list. It is what CI runs.

## Commands

| Command | What it does |
|---|---|
| `make bench BLOCK=ldo CORNER=ss` | one block's benches at one corner (blocks: ldo, bias, vco, lpf, qbuf, pulser, sspd, sscp, pfd, dzpump, prescaler, counter) |
| `make lock CORNER=tt` | the whole loop on transistors, as signoff runs it |
| `make loop-behavioural CORNER=tt` | the same loop on the blocks' bench models |
| `make swaps CORNER=tt` | the loop moved from bench models to transistors one block at a time, tabulated in doc/swaps.md |
| `make test` | the tests of the project's measurements |
| `make signoff` | `signoff run signoff/bauquad.toml` |

## Run times

The times below are wall-clock on the 8-core development machine, whose ngspice is a faster build than
the stock ngspice 45 that CI runs. The stock build took 4.2 to 5 times as long on the same closed-loop deck.

| Run | Time here | Notes |
|---|---|---|
| `make lock CORNER=tt` | 8 min (closed loop 6 min) | stock ngspice: about 35 min estimated from the ratio; the plan's 25 minutes is met here only |
| `make bench BLOCK=vco` | 5 to 9 min a corner | |
| `make bench BLOCK=ldo` | 4 to 5 min a corner for each of its two benches | |
| `make bench BLOCK=sspd` | 1.5 min a corner | |
| other block benches | under 1 min a corner | |
| `signoff run signoff/bauquad.toml` | 8 min | every bench at three corners side by side; about 45 min estimated on the stock ngspice |
