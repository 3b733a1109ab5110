# vco_ring layout

The ring, its five band switches and its tuning converter are drawn by layout/vco_ring.py, a klayout.db
script that places the kit's PCells (SG13_dev) and wires them with plain rectangles. `make layout`
writes build/gds/vco_ring.gds. The sizes are named constants at the top of the script and equal those
of ip/vco_ring.spice, which LVS holds. The picture is doc/plots/vco_ring_layout.png, drawn by
layout/plot_layout.py from the GDS.

## Floorplan

- The four stages are stacked, 6.8 um apart, in the order stage0, stage270, stage180, stage90 from the
  bottom. Every second stage is flipped, so stage0 and stage270 share a vreg rail and its NWell,
  stage270 and stage180 a vss rail, and so on.
- Each stage is two rows. The NMOS row (main, 4 fingers of 2u, and feed-forward, 4 of 1.5u) sits on the
  vss rail, and the PMOS row (cross-coupled 0.8u, base 5 fingers of 1.6u, band fingers of 1.3u with 16,
  8, 4, 2 and 1 fingers) hangs from the vreg rail. The gate bars of both rows face the gap between them.
- Six Metal3 tracks at a 0.5 um pitch run the height of the stack (27.2 um) on the left: vss, ck0, ck90,
  ck180, ck270, vss. Each stage reaches them with five Metal2 stubs (NMOS drains, feed-forward gate,
  main gate, cross-coupled gate, PMOS drains), and every stub starts at the ck0 track whatever track it
  lands on. Each phase net therefore holds one track, two output stubs, one main stub and two opposite
  stubs, each as long as its counterpart on the other phases.
- Six Metal3 tracks (vtune, tune4 to tune0) run over the PMOS they drive and land on the gate bar of
  that device in every stage. A channel of six Metal2 lines under the stack takes them to the switches.
- The five band switches sit in one row under the channel, 6.6 um apart, with their PMOS (inverter,
  hold-off and pass) next to the channel. The converter is a row of the same pattern below them, and its
  three rppd resistors (19u, 19u and 45u) lie straight in three rows at the bottom.
- Every rail is Metal1 on a ptap1 or ntap1 strip. A vss spine on the left and a vreg spine on the right
  join the rails, and an NWell spine at the right edge joins the stage, switch and converter wells into
  one NWell.
- The ports are labelled in the top cell with their net names: ck0 to ck270 on their tracks, band0 to
  band4 on each switch's band jumper (Metal3), vctrl on the converter's input line (Metal2), vreg and
  vss on their spines (Metal1).

The block is 47.4 by 54.6 um, vco_ring.area_um2 = 2590. Before the GDS is written the script checks
every pair of its own nets for spacing on poly and the three metals, and prints any near miss as a
warning. LVS is the check that counts.

## Wiring

From build/extracted/vco_ring.spice (`signoff extract signoff/vco_ring.toml vco_ring`), capacitance
only, each net's total of the extracted wiring capacitors:

| Net | Wiring (fF) | Largest parts |
|---|---|---|
| ck0 | 26.13 | vss 8.24, ck90 5.76, vreg 4.87, ck180 2.23, ck270 2.21 |
| ck90 | 26.17 | ck180 6.18, ck0 5.76, vreg 4.83, vss 4.65, ck270 2.23 |
| ck180 | 26.19 | ck90 6.18, ck270 5.90, vreg 4.86, vss 4.47, ck0 2.23 |
| ck270 | 26.15 | vss 8.45, ck180 5.90, vreg 4.86, ck90 2.23, ck0 2.21 |
| vtune | 39.56 | |
| vctrl | 5.43 | |
| tune4 to tune0 | 25.24, 15.07, 12.19, 12.94, 13.75 | |

The four phases are within 0.06 fF of each other. The edge tracks (ck0, ck270) see a vss shield where
the inner ones see a second phase, so their coupling to other phases is 10.2 and 10.3 fF against 14.2
and 14.3 fF for ck90 and ck180. Every phase couples 2.23 fF to its opposite phase. The whole block
holds 218.3 fF of wiring (vco_ring.wiring_fF). The schematic's estimate was 15 fF on each phase and
20 fF on vtune.

## Checks

`signoff run signoff/vco_ring.toml -j 1` at commit 21af1b9 ended in SIGNOFF PASS (lock, drc, lvs, pex,
spec and faults passed, lef, rebuilt and goals not applicable):

- drc: no violation in the kit's KLayout deck.
- lvs: 71 devices and 12 ports match.
- spec, ring_fmax on Magic's extracted ring (benches/ring.sp): 1373.7 MHz at tt, 1013.1 at ss and
  1785.1 at ff, against at least 600.
- faults: fault_layout was caught by spec:ring_fmax, 93.5 to 195.0 MHz (below).

The buffers of commit 5faa254 load each phase more heavily. The same configuration in the whole
`bash .ci/run` on a clean clone of commit 3f32e08 ended in SIGNOFF PASS again, with ring_fmax at 1198.5 MHz
(tt), 878.2 (ss) and 1565.1 (ff), and fault_layout caught (68.2 to 142.3 MHz).

The ring bench runs the ring alone on vreg at the corner's vdd, in band 31 with vctrl held at 0.30 V
through 10 kohm of rppd and 1 pF of cap_cmim. Every phase drives its qbuf, with a serializer input on
out, qbuf_dummy on aux and the top netlist's wire estimates, as the row names the buffer loads. It
prints the mean frequency of ck0 over 10 cycles after 6 ns, and runs a slower ring again for long
enough to see 10 cycles. A failed measure prints no figure.

The tables below were run before the ring bench and the vco bench took the real next stages
(doc/failures/vco_ring-bench-light-load.md), with each phase loaded by the first cut's qbuf input and an
open sampler switch. On that load ring_fmax read 1361.4, 1005.6 and 1767.3 MHz.

## Extracted against schematic

The ring bench on both netlists, `signoff sim signoff/vco_ring.toml ring --corner C` and the same
with `--schematic`. The schematic here has no wire loads, so the ratio is what extraction costs:

| ring.fmax_mhz | tt | ss | ff |
|---|---|---|---|
| schematic | 1531.5 | 1136.8 | 1970.4 |
| extracted | 1361.4 | 1005.6 | 1767.3 |
| ratio | 0.889 | 0.885 | 0.897 |

The vco bench, with the regulator and bias as they are now on this branch, on the extracted ring
(`signoff sim signoff/bauquad.toml vco --corner C -j 2`, ff with -j 1) and on the schematic without
wire loads (the same with `--schematic`). The note columns are the vco_ring note's Results, from the
schematic with its estimated wire loads on the first-cut regulator, so their vreg differs.

| Figure | tt extracted | tt schematic | tt note | ss extracted | ss schematic | ss note | ff extracted | ff schematic | ff note |
|---|---|---|---|---|---|---|---|---|---|
| vreg (V) | 1.1970 | 1.1970 | 1.2017 | 1.2074 | 1.2074 | 1.1429 | 1.1933 | 1.1933 | 1.2608 |
| fmin_mhz | 154.58 | 191.09 | 156.2 | 130.52 | 161.32 | 107.4 | 197.16 | 241.86 | 242.4 |
| fmax_mhz | 1238.16 | 1396.62 | 1263 | 983.93 | 1114.98 | 919.1 | 1524.21 | 1706.15 | 1670 |
| overlap_pct | 98.4 | 98.4 | 98.8 | 97.5 | 97.5 | 98.9 | 98.7 | 98.7 | 97.7 |
| tuning_slope_ratio | 1.294 | 1.337 | 1.279 | 1.364 | 1.402 | 1.291 | 1.315 | 1.423 | 1.377 |
| drift_up_pct | 48.2 | 41.2 | 50.4 | 49.3 | 43.8 | 53.2 | 40.0 | 31.2 | 29.6 |
| drift_down_pct | 58.3 | 53.0 | 59.7 | 57.2 | 53.2 | 67.6 | 53.2 | 46.3 | 44.5 |
| kvco_600_mhz_per_v | -1477.1 | -1363.6 | -1502 | -1370.6 | -1289.7 | -1606 | -1353.8 | -1240.4 | -1094 |
| kvco_450_mhz_per_v | -994.8 | -884.7 | -1038 | -995.2 | -914.5 | -1285 | -864.8 | -730.0 | -707 |
| ring_ma | 1.333 | 1.080 | 1.325 | 1.477 | 1.213 | 1.433 | 1.239 | 0.994 | 1.240 |
| kvreg_mhz_per_v | -216.3 | -146.4 | -224 | -239.3 | -186.1 | -275 | -120.3 | -27.3 | -35.6 |
| ring_cross_v_450 | 0.199 | 0.158 | 0.181 | 0.309 | 0.256 | 0.293 | 0.137 | 0.106 | 0.124 |
| ring_cross_v_600 | 0.280 | 0.230 | 0.251 | 0.424 | 0.357 | 0.375 | 0.193 | 0.157 | 0.169 |
| bands for 450, 525, 600 MHz | 8, 13, 18 | 4, 8, 12 | 8, 13, 17 | 14, 20, 26 | 9, 14, 19 | 20, 28, 31 | 3, 7, 10 | 0, 3, 6 | 1, 3, 6 |

Extraction costs 11 to 12% of fmax (0.886 at tt, 0.882 at ss, 0.893 at ff), close to the ring bench's
ratio, and the extracted ring lands within 2% of the note's estimate at tt. At ss fmax is 983.9 MHz,
64% over 600 MHz, so the wiring was not shrunk and no device was resized. Because the extracted ring
is slower, each target falls three to seven bands higher than on the bare schematic, which takes the
ring current at the 600 MHz lock point up by 22 to 25% (1.333 mA at tt) and raises the crossings.

Every row of the vco bench is met on the extracted ring at tt, ss and ff except ring_cross_450 at ff,
0.137 V against its 0.15 V floor, which was pending before (0.124 V in the note, 0.106 V on the bare
schematic now).

## Fault

tests/faults/fault_layout.patch adds a via stack from every band switch's tune jumper down to the
switch row's vreg rail. A selected band then holds its fingers off and, through its pass gate, pulls
vtune up to vreg. The [[fault]] entry of signoff/vco_ring.toml (build = "make layout", fails =
"spec:ring_fmax") plants it in a copy.

Negative control, by hand: the patch applied with `patch -p1` to a scratch copy of the worktree,
`make layout` there (which printed the tune-to-vreg contacts as warnings), then
`signoff sim signoff/vco_ring.toml ring --corner ss` in that copy, read 90.0 MHz, and the row
ring_fmax was missed. In the signoff run above the faults check caught it at every corner, with
90.0 to 190.4 MHz.

## Other benches on the extracted ring

The model bench ran once on the extracted ring, `signoff sim signoff/bauquad.toml model --corner tt
-j 3`, in 1064 s (bench_s), against 8 to 11 minutes on the schematic. Its rows held at tt except
bandwidth_min, 1.402 MHz against at least 1.5 (N = 6 at the low end of the window, Kvco -604.7
MHz/V there), and jitter_rms, which the bench does not print yet. The vco bench also took about three
times as long as on the schematic (ss 22 minutes with -j 2). The extracted netlist holds every finger
as its own device (271 transistors against 71 in the schematic), which is most of that time. The
model bench was not run at ss or ff on the extracted ring, and the quad and lock benches were not run
on it at all.

The model bench at ss on the extracted ring (`signoff sim signoff/bauquad.toml model --corner ss -j 2`,
at commit 58fa575) gave bandwidth 1.197 to 2.388 MHz, against 1.125 to 2.267 on the schematic with
estimated wire loads, phase margin at least 63.9 degrees, lock time 15.1 us and supply-induced jitter
5.52 ps. Kvco at 600 MHz runs from -831.5 (band 18, low end of the window) to -1094.7 MHz/V (band 31).

## Fingers in the extracted netlist

Magic lists every finger of a drawn transistor as a device of its own, so its netlist of the ring holds
271 transistors where the schematic has 68, and every bench that runs the ring took about three times
as long on it. `make extract` therefore runs `signoff extract` and layout/join_fingers.py after the drawing, which
joins the fingers that share all four nets, model and length into one device with ng fingers and the
summed width, junction areas and perimeters, and keeps every wiring capacitor. signoff/bauquad.toml
points vco_ring's `extracted` key at that file, so the vco, quad, model and lock benches simulate it.
signoff/vco_ring.toml keeps Magic's own netlist, so ring_fmax, DRC and LVS are judged on it as signoff
extracts it.

The two netlists are not the same to the kit's model. The ring bench at tt gives 1459.2 MHz on the
joined netlist and 1361.4 MHz on Magic's (5 s against 16 s of run time). In an AC test at 0.6 V on the
drain, with the junction areas set to zero, a PMOS finger of 1.3 um holds 0.490 fF of drain capacitance
as a one-finger device and 0.367 fF as one finger of a sixteen-finger device, so the model's ng itself
takes about 0.12 fF a finger off. The joined netlist is how the kit models a multi-finger transistor
(the schematic's ng devices get the same), and Magic's split is the more pessimistic of the two by
about 7% in frequency. The loop benches' figures on the extracted ring are therefore from the joined
netlist, and each note that quotes them says so.
