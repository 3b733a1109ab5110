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
ip/bauquad.spice joins them. The ports, levels and polarities are in doc/interfaces.md, and each block has a
note in doc/blocks/. The start-up logic (pll_ctrl), the loop model, the quadrature bench and the drawn ring are
not built yet.

## Results

Schematic figures at the typical corner (tt, 27 C, vdd 1.2 V, vdda 1.5 V) unless a corner is named, from
`signoff run signoff/bauquad.toml` on a clean clone (SIGNOFF OPEN). Each run is named by the command that makes
the same figure by hand. Every figure here comes from a transistor simulation of the
schematic with estimated wire loads; none comes from a model or an extracted layout yet.

| Figure | Limit | Value | Status | Run |
|---|---|---|---|---|
| Lock on transistors, tt (lock.locked) | 1 | 1 (0.03 deg moved over the last 16 cycles, -14 ppm) | met | `make lock CORNER=tt` |
| Lock on transistors, ss | 1 | 1 (0.88 deg moved over the last 16 cycles, 18 ppm) | met | `make lock CORNER=ss` |
| Lock on transistors, ff | 1 | no figure: the reference placement finds no lock point | pending | `make lock CORNER=ff` |
| Reference spur | at most -35 dBc | -44.5 dBc (tt), -47.0 dBc (ss), none at ff | pending at ff | `make lock CORNER=<corner>` |
| Power, both rails, 600 MHz, tt | at most 20 mW | 4.08 mW | met | `make lock CORNER=tt` |
| Oscillator low end, lowest band at vctrl 0.8 V | at most 450 MHz | 298.8 / 208.3 / 425.2 MHz (tt/ss/ff) | met | `make bench BLOCK=vco CORNER=<corner>` |
| Oscillator high end, highest band at vctrl 0.3 V | at least 600 MHz | 1128 / 774.5 / 1602 MHz | met | `make bench BLOCK=vco CORNER=<corner>` |
| Adjacent band overlap | at least 15% | 26.6 / 22.8 / 30.9% | met | `make bench BLOCK=vco CORNER=<corner>` |
| Regulator settling after enable (R1) | at most 2 us | 1.00 / 1.55 / 0.71 us | met | `make bench BLOCK=ldo CORNER=<corner>` |
| Regulator rejection at 5 MHz (R7) | at most -33 dB | -39.0 / -41.2 / -34.5 dB | met | `make bench BLOCK=ldo CORNER=<corner>` |
| Helper silent window, ref leads / div leads (R2) | 1.3 to 3 ns | 2.10 / 2.65 / 1.65 ns, 2.20 / 2.75 / 1.70 ns | met | `make bench BLOCK=pfd CORNER=<corner>` |
| Transconductor linear within 10% (R8) | at least 0.25 V | 0.4 V (end of sweep), every corner | met | `make bench BLOCK=sscp CORNER=<corner>` |
| Integrated jitter, bandwidth, phase margin, lock time, supply jitter, model agreement | specification | not built | pending | the model |
| Quadrature error | at most 2.5 deg | not built | pending | the quad bench |

The full list of what is not met or not built, with reasons, is signoff/pending, which CI prints.

## The closed-loop run

benches/lock.py is the lock bench. It runs the top netlist with every block on transistors, from a settled
start 20 degrees from the lock point, and steps the reference by 25 ps after 1.2 us. Its steps, the lock
verdict, the negative control and the runs at each corner are in doc/lock.md.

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
