# qbuf

qbuf turns one ring phase into a full-swing clock on vdd. It has two inverter stages. A small input inverter
loads the ring node, and it drives two second-stage inverters of its own, one for out and one for aux. Because
aux has its own inverter, the load on aux reaches out only through the shared input stage's output node. Four
identical instances sit on ck0, ck90, ck180 and ck270, so every ring node sees the same input.

The file also holds qbuf_dummy, the contract inverter (NMOS 1u, PMOS 2u, both 0.13u) with 5 fF of wire on its
output. It is the aux load of the ck180 and ck270 buffers.

| Port | Direction | Description |
|---|---|---|
| in | input | ring phase, vss to vreg |
| out | output | serializer clock, one sg13g2_dfrbp_1 clock pin plus 20 fF of wire |
| aux | output | prescaler ck (ck0), pulser ck90 (ck90) or qbuf_dummy (ck180, ck270) |
| vdd, vss | supply | core supply and ground |

## Sizes

| Stage | NMOS | PMOS | Reason |
|---|---|---|---|
| input | 1u / 0.13u | 2u / 0.13u | small ring load, threshold near mid-rail |
| out driver | 2u / 0.13u | 4u / 0.13u | fanout of about 4 into the serializer load, balanced edges |
| aux driver | 1u / 0.13u | 2u / 0.13u | fanout of about 1 into the contract inverter |

The input presents about 6.0 fF to the ring node (charge over swing for a 200 ps ramp, Miller effect
included, tt). Every device has minimum length, for speed.

## Results

Every figure comes from `benches/qbuf.sp` on the schematic with estimated wire loads. The input is a 600 MHz
square wave through 1 kOhm into 100 fF (about 240 ps edges, 10 to 90%). Delays are taken at vdd/2 on rising
edges.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay_ps | 167.5 | 214.1 | 133.2 |
| aux_delay_ps | 162.5 | 206.5 | 129.7 |
| duty_pct | 49.85 | 49.82 | 49.60 |

Runs: `make bench BLOCK=qbuf CORNER=tt`, `CORNER=ss` and `CORNER=ff`, schematic.

We also checked, in a hand-run copy of the bench at tt, how much the aux load moves out. Raising the wire on
aux from 5 fF to 50 fF shifts the out delay by 1.5 ps. One buffer with its serializer pin and dummy load draws
66 uA from vdd at 600 MHz (79 uW).

## Notes

- Jitter of the buffers has not been estimated yet. Output edges are 70 to 80 ps (10 to 90%) at tt.
- The benches include ip/qbuf.spice themselves to reach qbuf_dummy (see doc/failures/qbuf-dummy-netlist.md).
