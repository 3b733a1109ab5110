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
| coupling capacitor | cap_cmim 8u x 8u (about 97 fF) | about twice the input stage's gate, so the gate keeps about two thirds of the ring's swing |
| feedback gate, NMOS and PMOS | 0.15u / 2u each | about half the first cut's resistance, so the larger coupling settles about as fast |
| input stage | NMOS 9.9u, PMOS 4.5u, l = 0.39u | 2.2 to 1 keeps the threshold below vdd/2, and three times the first cut's current drives the drivers' gates |
| out driver | NMOS 4u, PMOS 8u, l = 0.26u | fanout of about 4 into the serializer load, at twice the length to halve the length spread |
| aux driver | NMOS 2u, PMOS 4u, l = 0.26u | half the out driver, with the same length |

The sizes are set by mismatch as much as by the duty. The kit draws each device's length and width with an
absolute spread (2 nm and 4 nm) besides the threshold's area term, so at 0.13u the length spread alone moves a
driver's current by about 1.5%. With the first cut's sizes the four buffers' delays spread by up to 25 ps from
sample to sample, which is up to 5 degrees at 600 MHz. Twice the length in the drivers and three times in the
input stage cut the length spread's share by two and three, and the larger areas (four times in the drivers,
27 times in the input stage) cut the threshold's spread by two and by about five. The larger driver gates load
mid four times as heavily, so the input stage carries three times the first cut's current at the same 2.2 to 1
ratio. Without that, mid rises late and the duty reads up to 69% (failure note "qbuf duty with the larger
drivers"). The coupling capacitor grows with the input stage's gate, so that the gate keeps the same share of
the ring's swing. The search that led here is in the quad attempts (attempts 6 and 8).

The input stage's gate (about 5.6 um2) takes part of the coupled swing. A small-signal run at the operating
point with the gate at its threshold puts 0.66 of a 600 MHz ring swing on the gate at tt, as with the sizes of
attempt 6 (0.67 with 55 fF and an input stage of 2.5 um2, 0.90 with the first cut's). From the same run, each
ring phase sees about 33 fF through the coupling capacitor, against about 6 fF with the first cut. The quad
bench trims the ring to 600 MHz at every corner with this load, at ss in band 31 with vctrl at 0.4525 V (and at tt in band 31 at 0.536 V).

Both drivers switch above the input stage's threshold. With the ring stopped the input stage sits at its own
threshold (0.41 V at tt, 0.38 V at ss, 0.42 V at ff), and out and aux then rest within 0.04 V of vdd (scratch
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
tt,ss,ff -j 3` with the netlist of commit 5faa254. The duty is the same on all four phases to within 0.1%.

| Figure | tt 600 | tt 450 | ss 600 | ss 450 | ff 600 | ff 450 |
|---|---|---|---|---|---|---|
| band | 30 | 19 | 31 | 26 | 21 | 12 |
| f_mhz | 567.7 | 440.4 | 468.3 | 422.2 | 586.1 | 449.5 |
| ring_high_v | 1.127 | 1.106 | 1.130 | 1.126 | 1.102 | 1.068 |
| ring_low_v | 0.082 | 0.059 | 0.122 | 0.106 | 0.054 | 0.038 |
| ring_cross_v | 0.377 | 0.300 | 0.474 | 0.428 | 0.285 | 0.224 |
| duty_pct | 52.47 | 50.34 | 54.20 | 53.15 | 50.62 | 49.05 |
| delay_ps | 260.1 | 296.3 | 331.2 | 349.5 | 209.4 | 231.7 |
| delay_spread_ps | 1.55 | 2.28 | 2.04 | 2.10 | 1.74 | 2.36 |
| spacing_error_deg | 0.289 | 0.323 | 0.274 | 0.298 | 0.328 | 0.361 |
| power_mw (four buffers) | 0.553 | 0.452 | 0.397 | 0.364 | 0.750 | 0.641 |

duty_pct gives the highest of the four phases. qbuf_duty is met at every corner in both bands, from 48.97%
(ff, 450 MHz) to 54.20% (ss, 600 MHz), with 3.97% and 0.80% of margin. The band is the search's choice at
vctrl 0.55 V, so f_mhz lies up to one band step below the target. With these input stages as load the top
band reaches only 468.3 MHz at ss at 0.55 V (547.8 MHz with the first cut's), so the ss 600 MHz column is read
at that frequency, and the ss 450 MHz column in band 26 at 422.2 MHz.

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
repair. These figures are of the first cut on the schematic ring.

With the sizes of attempt 6 in the quad attempts (commit 6442e00) on the extracted ring, `make crossings
BLOCK=qbuf` (7 min 12 s) read 48.34% to 51.05% at ss_cold (bands 24 and 14, ring crossing 0.32 and 0.25 V)
and 51.60% to 53.80% at ff_hot (bands 29 and 18), inside the window at both.

The kept sizes of commit 5faa254 were run at the crossings on commit 227f1e1 (`signoff sim
benches/crossings.toml qbuf --corner ss_cold,ff_hot -j 2`, 3 min 16 s, extracted ring). ss_cold read 49.53% to
52.02% (band 27 at 575.3 MHz and band 17 at 447.0 MHz). ff_hot read 55.33% to 55.42% in band 31, which
reaches only 542.2 MHz at the bench's vctrl of 0.55 V, and 53.37% to 53.46% in band 21 at 438.2 MHz. The
first is just over the 55% limit and is listed in signoff/pending (qbuf_duty_crossing). The ring's low level
at ff_hot reads 0.095 to 0.129 V, the highest of any corner or crossing.

## Settling

The coupling settles from an uncharged capacitor within 40 ns of the ring starting. In scratch copies of the
bench deck at a fixed band, started with every buffer node at 0 V, the duty read at 40 ns equalled the bench's
figure to 0.02% at ss (600 MHz) and ff (450 MHz). That check was made before the 2 fF of plate and wire
load was added on the gate, which moved the figures by at most 0.07%. That is far inside the regulator's start and the 200 ns of
settling before each band search step, and a band change during the search is followed as quickly. The
coupling's time constant is at most about 10 ns, so its corner lies more than a decade below 450 MHz. The
droop of the coupled waveform over a half period is part of every figure above.

That check was made on the first cut. The present coupling capacitor and input stage put about 150 fF on the
gate, and the feedback gate at half the length has about half the resistance, so the time constant is about
12 ns, against at most about 10 ns before. The check has not been repeated. The duty read by the bench from
60 ns matches over all four phases to within 0.1%.

## Notes

- The duty follows the ring's shape and the input stage's threshold against vdd. Over the three corners it is
  highest at ss in the 600 MHz band (ring crossing at 0.47 V on the extracted ring) and lowest at ff in the
  450 MHz band (0.22 V), with 0.80% and 3.97% of margin. On the schematic ring, at ss_cold the crossing is low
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
  before the ring starts: 129 uA at tt, 92 uA at ss and 208 uA at ff (scratch operating point, with its
  dummy and serializer loads), against 52, 35 and 90 uA for the first cut. Four buffers then draw 0.42 to
  1.05 mW, more than while the ring runs.
- The bench runs the ring at 1.2 V only. The regulated range of 1.164 to 1.236 V has not been run.
- Jitter of the buffers has not been estimated. Mismatch, and with it the spacing error of the four outputs,
  is left to the quad bench.
- The benches include ip/qbuf.spice themselves to reach qbuf_dummy (see doc/failures/qbuf-dummy-netlist.md).
