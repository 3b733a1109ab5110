# qbuf

qbuf turns one ring phase into a full-swing clock on vdd. The ring node is AC-coupled through a cap_cmim to
the gate of an input inverter, and a long-channel transmission gate from that inverter's output (mid)
back to its gate sets the gate's DC level. mid drives two second-stage inverters, one for out and one for aux,
so the load on aux reaches out only through mid. Four identical instances sit on ck0, ck90, ck180 and ck270.

The input stage does not switch at a fixed level. Through the feedback gate, the mean of the gate settles at
the mean of mid, which falls as the output's duty rises. The effective threshold therefore settles between the
mean of the ring waveform and the level at which ck0 and ck180 cross. Only that crossing level gives exactly
half a period, because ck180 is ck0 delayed by half a period. It lies at 0.08 to 0.28 V, well below the ring's
mid-swing (doc/failures/qbuf-ring-swing.md). The input inverter is sized with a strong NMOS so that its own
threshold sits below vdd/2, which centres the duty over the bands and corners measured below.

The file also holds qbuf_dummy, the contract inverter (NMOS 1u, PMOS 2u, both 0.13u) with 5 fF of wire on its
output. It is the aux load of the ck180 and ck270 buffers.

| Port | Direction | Description |
|---|---|---|
| in | input | ring phase, AC-coupled, no DC load on the ring |
| out | output | serializer clock, one sg13g2_dfrbp_1 clock pin plus 20 fF of wire |
| aux | output | prescaler ck (ck0), pulser ck90 (ck90) or qbuf_dummy (ck180, ck270) |
| vdd, vss | supply | core supply and ground |

## Sizes

| Device | Size | Reason |
|---|---|---|
| coupling capacitor | cap_cmim 6u x 6u (about 55 fF) | kept from the first cut, so the self-bias's time constant stays near 14 ns, and the gate keeps about two thirds of the ring's swing |
| feedback gate, NMOS and PMOS | 0.15u / 4u each | a few hundred kohm, settling within 40 ns |
| input stage | NMOS 6.6u, PMOS 3u, l = 0.26u | 2.2 to 1 keeps the threshold below vdd/2, and three times the first cut's current drives the drivers' gates |
| out driver | NMOS 4u, PMOS 8u, l = 0.26u | fanout of about 4 into the serializer load, at twice the length to halve the length spread |
| aux driver | NMOS 2u, PMOS 4u, l = 0.26u | half the out driver, with the same length |

The sizes are set by mismatch as much as by the duty. The kit draws each device's length and width with an
absolute spread (2 nm and 4 nm) besides the threshold's area term, so at 0.13u the length spread alone moves a
driver's current by about 1.5%. With the first cut's sizes the four buffers' delays spread by up to 25 ps from
sample to sample, which is up to 5 degrees at 600 MHz. Twice the length halves the length spread's share, and
the larger areas (four times in the drivers, twelve times in the input stage) cut the threshold's spread by
two and by about 3.5. The larger driver gates load mid four times as heavily, so the input stage carries three
times the first cut's current at the same 2.2 to 1 ratio. Without that, mid rises late and the duty reads up
to 69% (failure note "qbuf duty with the larger drivers"). The search that led here is in the quad attempts
(attempt 6).

The input stage's gate capacitance (about 2.5 um2 of gate) takes part of the coupled swing. A small-signal run
at the operating point with the gate at its threshold puts 0.67 of a 600 MHz ring swing on the gate at tt
(0.90 with the first cut's input stage). From the same run, each ring phase sees about 18 fF through the
coupling capacitor, against about 6 fF with the first cut. The quad bench trims the ring to 600 MHz at every
corner with this load, at ss in band 31 with vctrl at 0.489 V.

Both drivers switch above the input stage's threshold. With the ring stopped the input stage sits at its own
threshold (0.44 V at tt, 0.41 V at ss, 0.46 V at ff), and out and aux then rest within 0.06 V of vdd (scratch
operating point at tt, ss and ff, with the dummy and serializer loads) rather than at mid-rail, so the kit
flip-flops behind aux see a defined clock level at the operating point. The gate carries 2 fF of estimated
bottom-plate and wire load.

## Bench

benches/qbuf.sp runs the buffers on the ring itself. vco_ring runs from a 1.2 V source through 2 ohm, the
regulated level at every corner, with vctrl at 0.55 V through 10 kohm and the loop filter. Every phase carries
its qbuf, the sampler (sspd, tracking) and 10 fF of wire. out drives an inverter of sg13g2_inv_1's size with
3 fF plus 20 fF of wire, and aux drives the prescaler (ck0), the pulser (ck90) or qbuf_dummy (ck180, ck270).
A band search in the deck keeps, for 600 MHz and for 450 MHz, the highest band whose frequency at vctrl 0.55 V
is at most the target. Each main run lasts 60 ns of settling and 12 cycles. Every figure below is read after
the settling.

- duty_pct is the high time at vdd/2 over four whole cycles, for each of out0, out90, out180 and out270, in
  both bands. Each value is judged by the row qbuf_duty (45 to 55%).
- delay_ps is the mean delay from the crossing of a phase with its opposite to the rising output at vdd/2,
  and delay_spread_ps is the spread of that delay over the four instances.
- spacing_error_deg is the largest departure of the four rising outputs from 90 degree steps. It is for
  information, because without mismatch it stays near zero.
- power_mw is the power of the four buffers and their serializer pins from vdd, without the aux loads.

## Results

Figures of the schematic qbuf on the extracted ring, from `signoff sim signoff/bauquad.toml qbuf --corner
tt,ss,ff -j 3` with the netlist of commit 6442e00. The duty is the same on all four phases to within 0.1%.

| Figure | tt 600 | tt 450 | ss 600 | ss 450 | ff 600 | ff 450 |
|---|---|---|---|---|---|---|
| band | 26 | 16 | 31 | 23 | 17 | 9 |
| f_mhz | 573.2 | 445.2 | 508.9 | 430.2 | 580.9 | 444.6 |
| ring_high_v | 1.121 | 1.098 | 1.132 | 1.123 | 1.090 | 1.049 |
| ring_low_v | 0.071 | 0.050 | 0.120 | 0.093 | 0.044 | 0.030 |
| ring_cross_v | 0.348 | 0.277 | 0.471 | 0.398 | 0.258 | 0.200 |
| duty_pct | 51.06 | 49.02 | 53.42 | 51.76 | 49.04 | 47.54 |
| delay_ps | 285.3 | 328.2 | 339.7 | 372.9 | 240.6 | 271.2 |
| delay_spread_ps | 1.88 | 2.69 | 2.31 | 2.48 | 2.09 | 2.82 |
| spacing_error_deg | 0.285 | 0.335 | 0.251 | 0.289 | 0.348 | 0.412 |
| power_mw (four buffers) | 0.515 | 0.416 | 0.397 | 0.341 | 0.670 | 0.558 |

duty_pct gives the highest of the four phases. qbuf_duty is met at every corner in both bands, from 47.46%
(ff, 450 MHz) to 53.42% (ss, 600 MHz), with 2.46% and 1.58% of margin. The band is the search's choice at
vctrl 0.55 V, so f_mhz lies up to one band step below the target. At ss the top band reaches only 508.9 MHz
at 0.55 V with these input stages as load (547.8 MHz with the first cut's), so the ss 600 MHz column is read
at that frequency.

The first cut on the same bench and extracted ring read 48.51% to 51.22% at tt, 51.51% to 54.26% at ss and
46.21% to 48.36% at ff. Its tt figures in a hand run of signoff's tt deck were 316.4 and 379.3 ps of delay,
0.268 and 0.209 mW, and 2.38 and 3.15 ps of delay spread (600 and 450 MHz). The delay spread and the spacing
error without mismatch therefore come mostly from the extracted ring and the unequal aux loads, not from these
sizes. The power stays well inside the 1.5 mW budget of the four buffers with their serializer loads, though
it is about twice the first cut's.

The figures before the drawn ring came from the schematic ring, on which the first cut read 46.03% to
54.35% over the same corners.

## Negative control

With the first-cut ip/qbuf.spice in a scratch copy of the tree, the same bench reads a duty of 22.66% in the
600 MHz band and 19.21% in the 450 MHz band at tt (`signoff sim signoff/bauquad.toml qbuf --corner tt`), so
qbuf_duty fails on the buffer it was written for.

## Crossings

`make crossings BLOCK=qbuf` runs the same bench at ss_cold and ff_hot (schematic).

| Figure | ss_cold 600 | ss_cold 450 | ff_hot 600 and 450 |
|---|---|---|---|
| band | 12 | 6 | 7 to 14 |
| f_mhz | 593.7 | 444.9 | 445.5 to 585.5 |
| ring_cross_v | 0.142 | 0.100 | 0.170 to 0.230 |
| duty_pct | 56.40 | 51.63 | 48.46 to 50.51 |
| delay_ps | 457.5 | 566.0 | not kept |

ff_hot is met. ss_cold misses in the 600 MHz band by 1.4%, and the miss is listed in signoff/pending. The
figures over the corners and crossings run from 46.03% (ff, 450 MHz) to 56.40% (ss_cold, 600 MHz), wider
than the 10% window, so no centring of this input stage meets both. The integrating loop of attempt 3 is the
repair. These figures are of the first cut on the schematic ring. The crossings have not been run with the
present sizes or on the extracted ring.

## Settling

The coupling settles from an uncharged capacitor within 40 ns of the ring starting. In scratch copies of the
bench deck at a fixed band, started with every buffer node at 0 V, the duty read at 40 ns equalled the bench's
figure to 0.02% at ss (600 MHz) and ff (450 MHz). That check was made before the 2 fF of plate and wire
load was added on the gate, which moved the figures by at most 0.07%. That is far inside the regulator's start and the 200 ns of
settling before each band search step, and a band change during the search is followed as quickly. The
coupling's time constant is at most about 10 ns, so its corner lies more than a decade below 450 MHz. The
droop of the coupled waveform over a half period is part of every figure above.

That check was made on the first cut. The present input stage adds about 20 fF of gate, which lengthens the
time constant by about a third, to about 14 ns, and the check has not been repeated. The duty read by the
bench from 60 ns matches over all four phases to within 0.1%.

## Notes

- The duty follows the ring's shape and the input stage's threshold against vdd. Over the three corners it is
  highest at ss in the 600 MHz band (ring crossing at 0.47 V on the extracted ring) and lowest at ff in the
  450 MHz band (0.20 V), with 1.58% and 2.46% of margin. On the schematic ring, at ss_cold the crossing is low
  (0.14 V) and the duty still reads 56.4%, so the cold threshold counts as much as the ring's shape. If the
  ring's sizing moves the crossing toward mid-swing, the duty rises and the input stage must be re-centred. In
  the first cut's scratch runs, 1.5u of NMOS instead of 1.1u raised both corner ends by about 1%, and 1u of
  PMOS instead of 0.5u (with a 2u NMOS) lowered the ff 450 MHz figure by 4.5%.
- The duty also depends on how fast mid rises against the drivers' gates. With the drivers at their present
  size and the first cut's input stage, it reads 67.2% at ss in the 600 MHz band (scratch run of the bench's
  ss deck).
- The self-bias removes only part of the shape dependence, because its loop gain is about one. An integrating
  loop on out's mean holds the duty far better and is in doc/attempts/qbuf.md, where it missed on settling.
- The input stage conducts through its threshold while the ring is stopped, so a buffer draws a static current
  before the ring starts: 135 uA at tt, 95 uA at ss and 219 uA at ff (scratch operating point, with its
  dummy and serializer loads), against 52, 35 and 90 uA for the first cut. Four buffers then draw 0.43 to
  1.10 mW, more than while the ring runs.
- The bench runs the ring at 1.2 V only. The regulated range of 1.164 to 1.236 V has not been run.
- Jitter of the buffers has not been estimated. Mismatch, and with it the spacing error of the four outputs,
  is left to the quad bench.
- The benches include ip/qbuf.spice themselves to reach qbuf_dummy (see doc/failures/qbuf-dummy-netlist.md).
