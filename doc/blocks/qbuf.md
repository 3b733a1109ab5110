# qbuf

qbuf turns one ring phase into a full-swing clock on vdd. The ring node is AC-coupled through a cap_cmim to
the gate of a small input inverter, and a long-channel transmission gate from that inverter's output (mid)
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
| coupling capacitor | cap_cmim 6u x 6u (about 55 fF) | about ten times the input stage, so the gate keeps most of the ring's swing |
| feedback gate, NMOS and PMOS | 0.15u / 4u each | a few hundred kohm, settling within 40 ns |
| input stage | NMOS 1.1u, PMOS 0.5u, l = 0.13u | threshold below vdd/2, centring the duty |
| out driver | NMOS 2u, PMOS 4u | fanout of about 4 into the serializer load |
| aux driver | NMOS 1u, PMOS 2u | fanout of about 1 into the contract inverter |

Both drivers switch above the input stage's threshold. With the ring stopped the input stage sits at its own
threshold, and out and aux then rest within 0.06 V of vdd (scratch operating point at tt, ss and ff) rather
than at mid-rail, so the kit flip-flops behind aux see a defined clock level at the operating point. The gate
carries 2 fF of estimated bottom-plate and wire load.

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

Schematic figures from `signoff sim signoff/bauquad.toml qbuf --corner <corner>` (tt, ss, ff). The duty is
the same on all four phases to within 0.002%. The delay spread and the spacing error come only from the
unequal aux loads, since the bench has no mismatch.

| Figure | tt 600 | tt 450 | ss 600 | ss 450 | ff 600 | ff 450 |
|---|---|---|---|---|---|---|
| band | 12 | 6 | 23 | 13 | 6 | 2 |
| f_mhz | 578.4 | 440.0 | 594.9 | 443.9 | 585.0 | 446.4 |
| ring_high_v | 0.890 | 0.838 | 0.957 | 0.908 | 0.820 | 0.768 |
| ring_low_v | 0.023 | 0.011 | 0.056 | 0.033 | 0.010 | 0.001 |
| ring_cross_v | 0.174 | 0.124 | 0.281 | 0.207 | 0.117 | 0.081 |
| duty_pct | 50.49 | 47.97 | 54.35 | 50.90 | 48.01 | 46.03 |
| delay_ps | 378.5 | 449.0 | 402.3 | 492.1 | 323.1 | 368.6 |
| delay_spread_ps | 0.12 | 0.05 | 0.02 | 0.04 | 0.12 | 0.16 |
| spacing_error_deg | 0.006 | 0.002 | 0.003 | 0.004 | 0.004 | 0.011 |
| power_mw (four buffers) | 0.269 | 0.210 | 0.235 | 0.181 | 0.330 | 0.261 |

The band is the search's choice, so f_mhz lies up to one band step below the target. The power stays well inside the 1.5 mW budget of the four buffers with their serializer loads. The first-cut
buffer drew 0.253 mW at tt in the 600 MHz band on the same bench, and its delay from the crossing was 526 ps
(600 MHz) and 723 ps (450 MHz), because it switched on the slow top of the ring's rise.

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
repair.

## Settling

The coupling settles from an uncharged capacitor within 40 ns of the ring starting. In scratch copies of the
bench deck at a fixed band, started with every buffer node at 0 V, the duty read at 40 ns equalled the bench's
figure to 0.02% at ss (600 MHz) and ff (450 MHz). That check was made before the 2 fF of plate and wire
load was added on the gate, which moved the figures by at most 0.07%. That is far inside the regulator's start and the 200 ns of
settling before each band search step, and a band change during the search is followed as quickly. The
coupling's time constant is at most about 10 ns, so its corner lies more than a decade below 450 MHz. The
droop of the coupled waveform over a half period is part of every figure above.

## Notes

- The duty follows the ring's shape and the input stage's threshold against vdd. Over the three corners it
  is highest at ss in the 600 MHz band (ring crossing at 0.28 V) and lowest at ff in the 450 MHz band
  (0.08 V), with 0.65% and 1.0% of margin. At ss_cold the crossing is low (0.14 V) and the duty still reads
  56.4%, so the cold threshold counts as much as the ring's shape. If the ring's sizing moves the crossing
  toward mid-swing, the duty rises and the input stage must be re-centred. In the scratch runs, 1.5u of NMOS
  instead of 1.1u raised both corner ends by about 1%, and 1u of PMOS instead of 0.5u (with a 2u NMOS)
  lowered the ff 450 MHz figure by 4.5%.
- The self-bias removes only part of the shape dependence, because its loop gain is about one. An integrating
  loop on out's mean holds the duty far better and is in doc/attempts/qbuf.md, where it missed on settling.
- The input stage conducts through its threshold while the ring is stopped, so a buffer draws a static current
  before the ring starts: 52 uA at tt, 35 uA at ss and 90 uA at ff (scratch operating point, with its
  dummy load). Four buffers then draw 0.21 to 0.45 mW, about as much as while the ring runs.
- The bench runs the ring at 1.2 V only. The regulated range of 1.164 to 1.236 V has not been run.
- Jitter of the buffers has not been estimated. Mismatch, and with it the spacing error of the four outputs,
  is left to the quad bench.
- The benches include ip/qbuf.spice themselves to reach qbuf_dummy (see doc/failures/qbuf-dummy-netlist.md).
